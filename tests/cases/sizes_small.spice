* a parameterised inverter used twice, once at its defaults
.subckt inverter a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt chain a y vdd vss
xone a m vdd vss inverter
xtwo m y vdd vss inverter wn=1.0 wp=2.0 l=0.3
xfixed y vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.1 as=0.1 pd=1 ps=1
.ends
