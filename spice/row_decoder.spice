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

.subckt row_decoder_nor2 a b y vdd vss wn=0.42 wp=1.68
* sizes set per instance, a nearest the output
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* sizes set per instance
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* sizes set per instance
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* sizes set per instance
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt row_decoder_row pa pb wl vdd vss
* pa carries the pulse, so both edges are sharp
xsel pa pb sel_b vdd vss row_decoder_nand2 wn=3.0 wp=3.0
* drives the 64-cell wordline, pmos for the rising edge that starts the read
xdrv sel_b wl vdd vss row_decoder_inv wn=6.0 wp=12.0
.ends

.subckt row_decoder_replica_section in out vdd vss
rstrap in out sky130_fd_pr__res_generic_m1 w={wl_strap_w} l={wl_strap_l}
cwire out vss {wl_wire_c}
* pass gate of a cell holding 0, channel on under the gate
xpass0 vss out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pass gate of a cell holding 1, both sides at vdd
xpass1 vdd out vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt row_decoder_replica_cell bl wl vdd vss
* pass gate and pull-down of the bitcell, storage node held at 0
xpass bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdown q vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt row_decoder_read_replica_cell bl wl rd vdd vss
* as the replica cell, but its pull-down conducts in reads only
xpass bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdown q rd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt row_decoder_dummy_cell bl vss
* pass gate held off, a bitline's junction load
xpass bl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt row_decoder ra0 ra1 ra2 ra3 wl_en rd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae rsel_off vdd vss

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
* The replica bitline enters the nand directly, since a buffer on it would add two
* gate delays to the pulse. It stays low until wl_en falls, so the pulse ends once.
xpe_b wl_en rbl_rep pe_b vdd vss row_decoder_nand2 wn=2.0 wp=3.0
* four predecoder nands of 2.9 um of gate each
xpe pe_b pe vdd vss row_decoder_inv wn=2.0 wp=4.0

* predecoder, row address bits 1 and 0, gated by the pulse
* The pulse enters here rather than at every row, so pe drives four gates instead
* of sixteen and only one pa line moves in a cycle.
* into one 9 um inverter, small to keep pe's load down
xpa0_b ra1_b ra0_b pe pa0_b vdd vss row_decoder_nand3 wn=1.68 wp=1.26
* drives four row nands along the 16-row column
xpa0 pa0_b pa0 vdd vss row_decoder_inv wn=3.0 wp=6.0
xpa1_b ra1_b ra0 pe pa1_b vdd vss row_decoder_nand3 wn=1.68 wp=1.26
xpa1 pa1_b pa1 vdd vss row_decoder_inv wn=3.0 wp=6.0
xpa2_b ra1 ra0_b pe pa2_b vdd vss row_decoder_nand3 wn=1.68 wp=1.26
xpa2 pa2_b pa2 vdd vss row_decoder_inv wn=3.0 wp=6.0
xpa3_b ra1 ra0 pe pa3_b vdd vss row_decoder_nand3 wn=1.68 wp=1.26
xpa3 pa3_b pa3 vdd vss row_decoder_inv wn=3.0 wp=6.0

* predecoder, row address bits 3 and 2
* Predecoding settles in the low phase while the latches are open. In a read, end pulls
* the pb lines down four stages after the replica bitline falls, where pe takes six,
* so a read's pulse ends two gate delays sooner than its start would allow. The pb
* lines rise again as wl_en falls, after pe has taken the pa lines down.
xpb0_b ra3_b ra2_b pb0_b vdd vss row_decoder_nand2 wn=0.84 wp=0.84
* nmos for the fall that ends a read's pulse into four row nands; pmos rises in the low phase
xpb0 pb0_b end pb0 vdd vss row_decoder_nor2 wn=2.0 wp=2.0
xpb1_b ra3_b ra2 pb1_b vdd vss row_decoder_nand2 wn=0.84 wp=0.84
xpb1 pb1_b end pb1 vdd vss row_decoder_nor2 wn=2.0 wp=2.0
xpb2_b ra3 ra2_b pb2_b vdd vss row_decoder_nand2 wn=0.84 wp=0.84
xpb2 pb2_b end pb2 vdd vss row_decoder_nor2 wn=2.0 wp=2.0
xpb3_b ra3 ra2 pb3_b vdd vss row_decoder_nand2 wn=0.84 wp=0.84
xpb3 pb3_b end pb3 vdd vss row_decoder_nor2 wn=2.0 wp=2.0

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
* Two gates from wl_en against six for a real row, so the replica wordline leads.
* A write's pulse lasts about the replica bitline's fall plus four gate delays, a
* read's the fall plus two.
xrep_b wl_en vdd rep_b vdd vss row_decoder_nand2 wn=1.68 wp=1.68
* half the row driver's last stage into an eighth of its load, so the replica leads
xrep rep_b rwl0 vdd vss row_decoder_inv wn=3.0 wp=6.0

* replica wordline, an eighth of the strap and of the pass gates
xrs1 rwl0 rwl1 vdd vss row_decoder_replica_section
xrs2 rwl1 rwl2 vdd vss row_decoder_replica_section
xrs3 rwl2 rwl3 vdd vss row_decoder_replica_section
xrs4 rwl3 rwl4 vdd vss row_decoder_replica_section
xrs5 rwl4 rwl5 vdd vss row_decoder_replica_section
xrs6 rwl5 rwl6 vdd vss row_decoder_replica_section
xrs7 rwl6 rwl7 vdd vss row_decoder_replica_section
xrs8 rwl7 rwl_far vdd vss row_decoder_replica_section

* replica column
* Cells on the far end of the replica wordline discharge a bitline of sixteen cell
* loads, so the pulse end follows the cell current over corners. The replica
* bitline is restored whenever wl_en is low.
xrpre rbl_rep wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
crwire rbl_rep vss {16*bl_wire_c}
xrc0 rbl_rep rwl_far vdd vss row_decoder_replica_cell
* 1 of the 3 discharges in reads only, so a write's replica fall takes half as long
* again as a read's. That leaves the far cell at sf over 0.1 ns beyond its flip, hot
* and cold, where the high bitline sags through its NMOS write leg.
xrc1 rbl_rep rwl_far vdd vss row_decoder_replica_cell
* A fourth read cell would leave the split at ss and sf near 150 mV, too little for mismatch.
xrc2 rbl_rep rwl_far rd vdd vss row_decoder_read_replica_cell
xrc3 rbl_rep vss row_decoder_dummy_cell
xrc4 rbl_rep vss row_decoder_dummy_cell
xrc5 rbl_rep vss row_decoder_dummy_cell
xrc6 rbl_rep vss row_decoder_dummy_cell
xrc7 rbl_rep vss row_decoder_dummy_cell
xrc8 rbl_rep vss row_decoder_dummy_cell
xrc9 rbl_rep vss row_decoder_dummy_cell
xrc10 rbl_rep vss row_decoder_dummy_cell
xrc11 rbl_rep vss row_decoder_dummy_cell
xrc12 rbl_rep vss row_decoder_dummy_cell
xrc13 rbl_rep vss row_decoder_dummy_cell
xrc14 rbl_rep vss row_decoder_dummy_cell
xrc15 rbl_rep vss row_decoder_dummy_cell

* sense-enable chain
* end rises once in a read's high phase, when the replica bitline falls, and falls with
* wl_en, so neither tap can pulse at the start of a cycle and the chain is still in
* writes and in the low phase.
* small; read_b settles long before the replica bitline falls
xts0 rd wl_en read_b vdd vss row_decoder_nand2 wn=0.84 wp=0.84
* series pmos into four pb nors and the chain, with the least load on the replica bitline
xend rbl_rep read_b end vdd vss row_decoder_nor2 wn=1.0 wp=4.0
* Two long-channel taps between minimum ones give the delay of sixteen minimum taps
* at tt and ss with less gate to swing.
* minimum, since end also takes the pb lines down to end a read's pulse
xts1 end ts1 vdd vss row_decoder_inv wn=0.42 wp=0.84
* long channel for the delay
xts2 ts1 ts2 vdd vss row_decoder_inv wn=0.42 wp=0.84 l=0.68
* long channel
xts3 ts2 ts3 vdd vss row_decoder_inv wn=0.42 wp=0.84 l=0.68
* minimum, sharpens the slow edge into the sae nand
xts4 ts3 ts4 vdd vss row_decoder_inv wn=0.42 wp=0.84

* read-leg release delay
* The read legs stay open while sae fires, so the input pair's kickback is shared
* with the bitline, and close two stages later and through three gates of the
* controller, once the decision is under way.
* minimum width; the longer channel keeps the legs' release as far behind sae as
* before, since sae now rises more slowly
xtp1 ts4 tp1 vdd vss row_decoder_inv wn=0.42 wp=0.84 l=0.28
* as xtp1
xtp2 tp1 tp2 vdd vss row_decoder_inv wn=0.42 wp=0.84 l=0.28

* read-leg release
* rsel_off closes the read legs through the controller once the sense amplifier has
* started, and holds them shut until wl_en falls. wl_en gates it as well as rd,
* because after a read the chain takes several stages to reset once wl_en has
* fallen, and rd can rise early in the low phase before the next read.
* three in series, 0.84 um for the 2.5 um of gate of xro
xro_b tp2 rd wl_en rsel_off_b vdd vss row_decoder_nand3 wn=0.84 wp=0.84
* about the kit's inv_1 with the faster standard-threshold PMOS; drives 16 cell pitches
* of wire and the controller's inv_1, with no deadline but the falling edge
xro rsel_off_b rsel_off vdd vss row_decoder_inv wn=0.84 wp=1.68

* sense enable, reads only
* sae holds until wl_en falls, so the sense amplifier's decision is never cut short
* by a fixed pulse; the cost is the read lines' drag after the decision.
* three in series, 1.5 um for the 9 um of gate of xsae
xsae_b ts4 rd wl_en sae_b vdd vss row_decoder_nand3 wn=1.5 wp=1.0
* drives eight sense amplifier tails and resets across the 64 columns; 3 um keeps
* its own drain and its gate small against the line, for a 50 ps slower edge
xsae sae_b sae vdd vss row_decoder_inv wn=3.0 wp=6.0
.ends
