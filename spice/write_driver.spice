.subckt write_driver wd wen wbl wblb vdd vss
* data inverter
xdin wdb wd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* data inverter
xdip wdb wd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* write lines held high while wen is low, so a selected leg never dumps a low line onto a bitline
xrbl wbl wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* write lines held high while wen is low
xrblb wblb wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-down stack to wbl, writes a 0; two in series, each twice the leg width
xebl wbl wen sbl vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down stack to wbl, data side
xdbl sbl wdb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down stack to wblb, writes a 1
xeblb wblb wen sblb vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down stack to wblb, data side
xdblb sblb wd vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled hold of the high side, weak against the pull-down stack
xhbl wbl wblb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* cross-coupled hold of the high side, weak against the pull-down stack
xhblb wblb wbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
