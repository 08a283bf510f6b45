.subckt row_decoder_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
* sizes set per instance
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* sizes set per instance
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt row_decoder_nand2 a b y vdd vss wn=0.84 wp=0.84
* sizes set per instance, a nearest the output
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* sizes set per instance
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* sizes set per instance
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* sizes set per instance
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt row_decoder_nand3 a b c y vdd vss wn=1.26 wp=0.84
* sizes set per instance, a nearest the output
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* sizes set per instance
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* sizes set per instance
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* sizes set per instance
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* sizes set per instance
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* sizes set per instance
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt row_decoder_row pa pb wl vdd vss
* stack of two, twice the unit nmos
xsel pa pb sel_b vdd vss row_decoder_nand2 wn=0.84 wp=0.84
* fanout near 3 per stage into about 190 ff: 128 pass gates and the met1 strap
xd1 sel_b d1 vdd vss row_decoder_inv wn=0.55 wp=1.1
* fanout near 3
xd2 d1 d2 vdd vss row_decoder_inv wn=1.7 wp=3.4
* drives the 64-cell wordline, pmos for the rising edge that starts the read
xd3 d2 wl vdd vss row_decoder_inv wn=5.0 wp=10.0
.ends

.subckt row_decoder_replica_section in out vdd vss
rstrap in out sky130_fd_pr__res_generic_m1 w={wl_strap_w} l={wl_strap_l}
cwire out vss {wl_wire_c}
* pass gate of a cell holding 0, channel on under the gate
xpass0 vss out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pass gate of a cell holding 1, both sides at vdd
xpass1 vdd out vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt row_decoder ra0 ra1 ra2 ra3 wl_en rd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae vdd vss

* address complements
* minimum, each drives two predecoder gates
xra0 ra0 ra0_b vdd vss row_decoder_inv wn=0.42 wp=0.84
* minimum
xra1 ra1 ra1_b vdd vss row_decoder_inv wn=0.42 wp=0.84
* minimum
xra2 ra2 ra2_b vdd vss row_decoder_inv wn=0.42 wp=0.84
* minimum
xra3 ra3 ra3_b vdd vss row_decoder_inv wn=0.42 wp=0.84

* pulse enable
* The end tap cuts the pulse enable of the 16 rows only. The replica row never sees it,
* so it cannot ring through its own end tap.
* unit nand, drives one inverter
xpe_b wl_en end_b pe_b vdd vss row_decoder_nand2 wn=0.84 wp=0.84
* fanout near 4 into eight predecoder gates and their wire
xpe pe_b pe vdd vss row_decoder_inv wn=1.0 wp=2.0

* predecoder, row address bits 1 and 0
* three in series, three times the unit nmos
xpa0_b ra1_b ra0_b pe pa0_b vdd vss row_decoder_nand3 wn=1.26 wp=0.84
* drives four row nands along the 16-row column
xpa0 pa0_b pa0 vdd vss row_decoder_inv wn=0.84 wp=1.68
* three in series
xpa1_b ra1_b ra0 pe pa1_b vdd vss row_decoder_nand3 wn=1.26 wp=0.84
* drives four row nands
xpa1 pa1_b pa1 vdd vss row_decoder_inv wn=0.84 wp=1.68
* three in series
xpa2_b ra1 ra0_b pe pa2_b vdd vss row_decoder_nand3 wn=1.26 wp=0.84
* drives four row nands
xpa2 pa2_b pa2 vdd vss row_decoder_inv wn=0.84 wp=1.68
* three in series
xpa3_b ra1 ra0 pe pa3_b vdd vss row_decoder_nand3 wn=1.26 wp=0.84
* drives four row nands
xpa3 pa3_b pa3 vdd vss row_decoder_inv wn=0.84 wp=1.68

* predecoder, row address bits 3 and 2
* three in series
xpb0_b ra3_b ra2_b pe pb0_b vdd vss row_decoder_nand3 wn=1.26 wp=0.84
* drives four row nands
xpb0 pb0_b pb0 vdd vss row_decoder_inv wn=0.84 wp=1.68
* three in series
xpb1_b ra3_b ra2 pe pb1_b vdd vss row_decoder_nand3 wn=1.26 wp=0.84
* drives four row nands
xpb1 pb1_b pb1 vdd vss row_decoder_inv wn=0.84 wp=1.68
* three in series
xpb2_b ra3 ra2_b pe pb2_b vdd vss row_decoder_nand3 wn=1.26 wp=0.84
* drives four row nands
xpb2 pb2_b pb2 vdd vss row_decoder_inv wn=0.84 wp=1.68
* three in series
xpb3_b ra3 ra2 pe pb3_b vdd vss row_decoder_nand3 wn=1.26 wp=0.84
* drives four row nands
xpb3 pb3_b pb3 vdd vss row_decoder_inv wn=0.84 wp=1.68

* rows
xrow0 pa0 pb0 wl0 vdd vss row_decoder_row
xrow1 pa1 pb0 wl1 vdd vss row_decoder_row
xrow2 pa2 pb0 wl2 vdd vss row_decoder_row
xrow3 pa3 pb0 wl3 vdd vss row_decoder_row
xrow4 pa0 pb1 wl4 vdd vss row_decoder_row
xrow5 pa1 pb1 wl5 vdd vss row_decoder_row
xrow6 pa2 pb1 wl6 vdd vss row_decoder_row
xrow7 pa3 pb1 wl7 vdd vss row_decoder_row
xrow8 pa0 pb2 wl8 vdd vss row_decoder_row
xrow9 pa1 pb2 wl9 vdd vss row_decoder_row
xrow10 pa2 pb2 wl10 vdd vss row_decoder_row
xrow11 pa3 pb2 wl11 vdd vss row_decoder_row
xrow12 pa0 pb3 wl12 vdd vss row_decoder_row
xrow13 pa1 pb3 wl13 vdd vss row_decoder_row
xrow14 pa2 pb3 wl14 vdd vss row_decoder_row
xrow15 pa3 pb3 wl15 vdd vss row_decoder_row

* replica row
* The replica has the row nand and only the last driver stage, at a quarter of its
* width into a quarter of the load. A full three-stage copy alone takes longer than the
* wordline needs to stay up, since a cell moves a 40 fF read path by 200 mV within
* about 150 ps at tt.
* same nand as a row, second input tied high
xrep_b wl_en vdd rep_b vdd vss row_decoder_nand2 wn=0.84 wp=0.84
* quarter of the row driver's last stage
xrep rep_b rwl0 vdd vss row_decoder_inv wn=1.25 wp=2.5

* replica wordline, a quarter of the strap and of the pass gates
xrs1 rwl0 rwl1 vdd vss row_decoder_replica_section
xrs2 rwl1 rwl2 vdd vss row_decoder_replica_section
xrs3 rwl2 rwl3 vdd vss row_decoder_replica_section
xrs4 rwl3 rwl4 vdd vss row_decoder_replica_section
xrs5 rwl4 rwl5 vdd vss row_decoder_replica_section
xrs6 rwl5 rwl6 vdd vss row_decoder_replica_section
xrs7 rwl6 rwl7 vdd vss row_decoder_replica_section
xrs8 rwl7 rwl8 vdd vss row_decoder_replica_section
xrs9 rwl8 rwl9 vdd vss row_decoder_replica_section
xrs10 rwl9 rwl10 vdd vss row_decoder_replica_section
xrs11 rwl10 rwl11 vdd vss row_decoder_replica_section
xrs12 rwl11 rwl12 vdd vss row_decoder_replica_section
xrs13 rwl12 rwl13 vdd vss row_decoder_replica_section
xrs14 rwl13 rwl14 vdd vss row_decoder_replica_section
xrs15 rwl14 rwl15 vdd vss row_decoder_replica_section
xrs16 rwl15 rwl_far vdd vss row_decoder_replica_section

* end tap
* The wordline falls one decoder delay after this tap, so it sits right after the
* replica. The far-end wordline then falls about 90 ps after sae at tt, which bounds
* the half-selected bitline swing.
* minimum, chain stage
xte1 rwl_far end_b vdd vss row_decoder_inv wn=0.42 wp=0.84

* sae tap
* Five stages at l=0.21 put sae about 140 ps after the far-end wordline rise at tt,
* for about 210 mV on the 40 fF read path (170 to 220 mV over the five corners).
* slightly long channel, sets the tap delay
xts1 end_b ts1 vdd vss row_decoder_inv wn=0.42 wp=0.84 l=0.21
* slightly long channel, sets the tap delay
xts2 ts1 ts2 vdd vss row_decoder_inv wn=0.42 wp=0.84 l=0.21
* slightly long channel, sets the tap delay
xts3 ts2 ts3 vdd vss row_decoder_inv wn=0.42 wp=0.84 l=0.21
* slightly long channel, sets the tap delay
xts4 ts3 ts4 vdd vss row_decoder_inv wn=0.42 wp=0.84 l=0.21
* slightly long channel, sets the tap delay
xts5 ts4 sae_tap vdd vss row_decoder_inv wn=0.42 wp=0.84 l=0.21

* sense enable
* three in series at twice the unit, reads only, and it falls with wl_en
xsae_b sae_tap rd wl_en sae_b vdd vss row_decoder_nand3 wn=2.5 wp=1.7
* drives eight sense amplifier tails and resets across the 64 columns
xsae sae_b sae vdd vss row_decoder_inv wn=4.0 wp=8.0
.ends
