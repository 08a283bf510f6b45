.subckt sense_amp rbl rblb sae pre_b dout vdd vss
* read-line precharge, minimum, since the read lines move only by the kickback
xprl rbl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* read-line precharge; each line reaches vdd alone within the low phase, so no equaliser
xprr rblb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail, short for speed; half the pair's width keeps its overdrive low and its gain high
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair, sigma vt near 2.7 mv each; its gate charge is the read lines' kickback,
* which the resets pay back in every read, so it is as small as the offset allows
xinl dl rbl tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, as above
xinr dr rblb tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* latch nmos, sigma vt near 4.6 mv, divided by the input pair gain; 2.0 um once
* gave an offset sigma of 11 mv
xlnl ol or dl vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* latch nmos
xlnr or ol dr vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* latch pmos, two thirds of the latch nmos
xlpl ol or vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch pmos
xlpr or ol vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch reset while sae is low, outputs and inner nodes
xrol ol sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* latch reset
xror or sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* inner node reset, keeps the pair from starting with a stale imbalance
xrdl dl sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* inner node reset
xrdr dr sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output latch, nand sr; ol low sets q, or low resets it
* set pull-up as wide as the stack, the latch output falls slowly
xsqp1 q ol vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* nand pull-up, holds only
xsqp2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nand stack, twice the width for two in series; the latch output gates the
* device at vss so its load does not depend on the stored state, which would
* otherwise add about 40 mV of offset
xsqn1 sq ol vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* nand stack
xsqn2 q qb sq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* reset pull-up as wide as the stack
xsbp1 qb or vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* nand pull-up, holds only
xsbp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nand stack, latch output at vss
xsbn1 sqb or vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* nand stack
xsbn2 qb q sqb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* dout driver for 20 fF
xdon dout qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dout driver, pmos twice the nmos for even edges
xdop dout qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
