untrimmed sense amplifier offset of the drawn column in a read's conditions, bisection on the bitline split
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/column_mux.spice
.option klu

* read conditions from the macro bench at tt, the read of cycle 2 (signoff sim signoff/sram128x8.toml
* macro --corner tt, commit c6e5012): bl63 and blb63 stand at 1.779 and 1.503 V as sae rises, 0.159 V
* under vdd on average; sae rises in 240 ps (10-90 %), which this driver and load give from a 330 ps
* input ramp; rsel_b7 reaches vdd/2 480 ps after sae does, which the controller's pull-up here gives
* from an input delay of 605 ps
.param vcm_drop=0.159
.param sae_ramp=330p
.param legs_delay=605p
.param hold_end=40p
.param sae_start=60p

vdd vdd 0 {vdd}

* bitlines: set to the split, then released to float as after the wordline's fall
vdiff diff 0 0
bsrcl srcl 0 v = v(vdd) - vcm_drop + v(diff)/2
bsrcr srcr 0 v = v(vdd) - vcm_drop - v(diff)/2
vhold hold 0 pwl(0 1 {hold_end} 1 {hold_end + 10p} 0)
sholdl srcl bl hold 0 release
sholdr srcr blb hold 0 release
.model release sw vt=0.5 vh=0.1 ron=100 roff=1e15
cbn bl 0 {16*bl_neighbour_c}

* sae as the row decoder drives it, into the other seven sense amplifiers and the wire
vsaein sae_in 0 pwl(0 {vdd} {sae_start} {vdd} {sae_start + sae_ramp} 0)
xsaen sae sae_in 0 0 sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsaep sae sae_in vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtails tails sae 0 0 sky130_fd_pr__nfet_01v8 w=14.0 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xresets vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=25.4 ps=25.4
csae sae 0 {63*periphery_wire_c}

* rsel_b as the controller's inv_4 pulls it up, into seven other legs and the wire
vlegsin legs_in 0 pwl(0 {vdd} {sae_start + legs_delay} {vdd} {sae_start + legs_delay + 60p} 0)
xlegsp rsel_b legs_in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlegsn rsel_b legs_in 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=6.38 ps=6.38
xlegs1 vdd vdd 0 rsel_b vdd vdd vdd vdd vdd 0 column_mux
xlegs2 vdd vdd 0 rsel_b vdd vdd vdd vdd vdd 0 column_mux
xlegs3 vdd vdd 0 rsel_b vdd vdd vdd vdd vdd 0 column_mux
xlegs4 vdd vdd 0 rsel_b vdd vdd vdd vdd vdd 0 column_mux
xlegs5 vdd vdd 0 rsel_b vdd vdd vdd vdd vdd 0 column_mux
xlegs6 vdd vdd 0 rsel_b vdd vdd vdd vdd vdd 0 column_mux
xlegs7 vdd vdd 0 rsel_b vdd vdd vdd vdd vdd 0 column_mux
crsel rsel_b 0 {63*periphery_wire_c}

* drawn column: wordlines and precharge off, read leg on rsel_b, write driver idle
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl blb vdd 0 rsel_b wbl wblb rbl rblb 0 0 sae dout vdd vdd 0 column

* the seven idle legs on the read lines and their wire
xidle1 vdd vdd 0 vdd vdd vdd rbl rblb vdd 0 column_mux
xidle2 vdd vdd 0 vdd vdd vdd rbl rblb vdd 0 column_mux
xidle3 vdd vdd 0 vdd vdd vdd rbl rblb vdd 0 column_mux
xidle4 vdd vdd 0 vdd vdd vdd rbl rblb vdd 0 column_mux
xidle5 vdd vdd 0 vdd vdd vdd rbl rblb vdd 0 column_mux
xidle6 vdd vdd 0 vdd vdd vdd rbl rblb vdd 0 column_mux
xidle7 vdd vdd 0 vdd vdd vdd rbl rblb vdd 0 column_mux
crl rbl 0 {7*periphery_wire_c}
crlb rblb 0 {7*periphery_wire_c}
cdout dout 0 20f

.ic v(xcol.xsense.q)=0 v(xcol.xsense.qb)={vdd}
.save v(xcol.xsense.ol) v(xcol.xsense.or)

* bisection: v(ol) low at the end means the bl side won
* values live in shell variables because each tran starts a new plot
* nine steps over 48 mV either side, about six sigma at fs, leave a bracket of 0.19 mV; each
* transient ends 0.9 ns after sae, 0.45 ns after the legs have closed
* a sample beyond either edge of the window leaves that edge unmoved and prints no offset_mv,
* so the run fails rather than pass the edge as a figure
.control
set low = -0.048
set high = 0.048
set first_low = $low
set first_high = $high
repeat 9
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vdiff dc = $middle
  tran 10p 1.2n
  let gap = v(xcol.xsense.ol)[length(time) - 1] - v(xcol.xsense.or)[length(time) - 1]
  if gap < 0
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
if $low = $first_low
  echo "offset below $first_low V, no figure"
else
  if $high = $first_high
    echo "offset above $first_high V, no figure"
  else
    let offset_mv = 1000*($low + $high)/2
    echo "offset_mv = $&offset_mv"
  end
end
.endc

.end
