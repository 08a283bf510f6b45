row decoder timing into a loaded wordline

.include $ROOT/spice/wire_loads.spice

vdd vdd 0 {vdd}

* inputs
* Row 15 is read in the first cycle, row 0 written in the second and row 15 read
* again in the third. The address and rd change in the low phase, as the controller's
* transparent latches let them; rd rises just after the write's falling edge, while the
* replica bitline is still being restored from the write's discharge.
vra0 ra0_s 0 pwl(0 0 0.5n 0 0.58n {vdd} 9.5n {vdd} 9.58n 0 17.1n 0 17.18n {vdd})
vra1 ra1_s 0 pwl(0 0 0.5n 0 0.58n {vdd} 9.5n {vdd} 9.58n 0 17.1n 0 17.18n {vdd})
vra2 ra2_s 0 pwl(0 0 0.5n 0 0.58n {vdd} 9.5n {vdd} 9.58n 0 17.1n 0 17.18n {vdd})
vra3 ra3_s 0 pwl(0 0 0.5n 0 0.58n {vdd} 9.5n {vdd} 9.58n 0 17.1n 0 17.18n {vdd})
vrd rd_s 0 pwl(0 0 0.5n 0 0.58n {vdd} 9.5n {vdd} 9.58n 0 17.1n 0 17.18n {vdd})
vclk clk_s 0 pwl(0 0 2n 0 2.08n {vdd} 7n {vdd} 7.08n 0 12n 0 12.08n {vdd} 17n {vdd} 17.08n 0 22n 0 22.08n {vdd} 27n {vdd} 27.08n 0)
rra0 ra0_s ra0 1k
rra1 ra1_s ra1 1k
rra2 ra2_s ra2 1k
rra3 ra3_s ra3 1k
rrd rd_s rd 1k
rwl_en clk_s wl_en 1k
rpre_b clk_s pre_b 1k

xdecoder ra0 ra1 ra2 ra3 wl_en rd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12
+ wl13 wl14 wl15 sae rsel_off vdd 0 row_decoder

* critical wordline
.subckt wordline_section in out vdd vss
rstrap in out sky130_fd_pr__res_generic_m1 w={wl_strap_w} l={wl_strap_l}
cwire out vss {wl_wire_c}
xcell vdd vdd out vdd vss bitcell
.ic v(xcell.q)=0
.ends

xw1 wl15 w1 vdd 0 wordline_section
xw2 w1 w2 vdd 0 wordline_section
xw3 w2 w3 vdd 0 wordline_section
xw4 w3 w4 vdd 0 wordline_section
xw5 w4 w5 vdd 0 wordline_section
xw6 w5 w6 vdd 0 wordline_section
xw7 w6 w7 vdd 0 wordline_section
xw8 w7 w8 vdd 0 wordline_section
xw9 w8 w9 vdd 0 wordline_section
xw10 w9 w10 vdd 0 wordline_section
xw11 w10 w11 vdd 0 wordline_section
xw12 w11 w12 vdd 0 wordline_section
xw13 w12 w13 vdd 0 wordline_section
xw14 w13 w14 vdd 0 wordline_section
xw15 w14 w15 vdd 0 wordline_section
xw16 w15 w16 vdd 0 wordline_section
xw17 w16 w17 vdd 0 wordline_section
xw18 w17 w18 vdd 0 wordline_section
xw19 w18 w19 vdd 0 wordline_section
xw20 w19 w20 vdd 0 wordline_section
xw21 w20 w21 vdd 0 wordline_section
xw22 w21 w22 vdd 0 wordline_section
xw23 w22 w23 vdd 0 wordline_section
xw24 w23 w24 vdd 0 wordline_section
xw25 w24 w25 vdd 0 wordline_section
xw26 w25 w26 vdd 0 wordline_section
xw27 w26 w27 vdd 0 wordline_section
xw28 w27 w28 vdd 0 wordline_section
xw29 w28 w29 vdd 0 wordline_section
xw30 w29 w30 vdd 0 wordline_section
xw31 w30 w31 vdd 0 wordline_section
xw32 w31 w32 vdd 0 wordline_section
xw33 w32 w33 vdd 0 wordline_section
xw34 w33 w34 vdd 0 wordline_section
xw35 w34 w35 vdd 0 wordline_section
xw36 w35 w36 vdd 0 wordline_section
xw37 w36 w37 vdd 0 wordline_section
xw38 w37 w38 vdd 0 wordline_section
xw39 w38 w39 vdd 0 wordline_section
xw40 w39 w40 vdd 0 wordline_section
xw41 w40 w41 vdd 0 wordline_section
xw42 w41 w42 vdd 0 wordline_section
xw43 w42 w43 vdd 0 wordline_section
xw44 w43 w44 vdd 0 wordline_section
xw45 w44 w45 vdd 0 wordline_section
xw46 w45 w46 vdd 0 wordline_section
xw47 w46 w47 vdd 0 wordline_section
xw48 w47 w48 vdd 0 wordline_section
xw49 w48 w49 vdd 0 wordline_section
xw50 w49 w50 vdd 0 wordline_section
xw51 w50 w51 vdd 0 wordline_section
xw52 w51 w52 vdd 0 wordline_section
xw53 w52 w53 vdd 0 wordline_section
xw54 w53 w54 vdd 0 wordline_section
xw55 w54 w55 vdd 0 wordline_section
xw56 w55 w56 vdd 0 wordline_section
xw57 w56 w57 vdd 0 wordline_section
xw58 w57 w58 vdd 0 wordline_section
xw59 w58 w59 vdd 0 wordline_section
xw60 w59 w60 vdd 0 wordline_section
xw61 w60 w61 vdd 0 wordline_section
xw62 w61 w62 vdd 0 wordline_section
xw63 w62 w63 vdd 0 wordline_section
xw64 w63 wl15_far vdd 0 wordline_section

* other wordlines
* Lumped: 128 pass gates and the strap, about 190 fF. They are only held low.
cwl0 wl0 0 190f
cwl1 wl1 0 190f
cwl2 wl2 0 190f
cwl3 wl3 0 190f
cwl4 wl4 0 190f
cwl5 wl5 0 190f
cwl6 wl6 0 190f
cwl7 wl7 0 190f
cwl8 wl8 0 190f
cwl9 wl9 0 190f
cwl10 wl10 0 190f
cwl11 wl11 0 190f
cwl12 wl12 0 190f
cwl13 wl13 0 190f
cwl14 wl14 0 190f

* sense enable load
* Eight sense amplifiers with idle read lines, and the sae wire across 64 columns.
.subckt sense_load sae pre_b vdd vss
xsense vdd vdd sae pre_b dout vdd vss sense_amp
cdout dout vss 20f
.ic v(xsense.q)=0 v(xsense.qb)={vdd}
.ends
xs0 sae pre_b vdd 0 sense_load
xs1 sae pre_b vdd 0 sense_load
xs2 sae pre_b vdd 0 sense_load
xs3 sae pre_b vdd 0 sense_load
xs4 sae pre_b vdd 0 sense_load
xs5 sae pre_b vdd 0 sense_load
xs6 sae pre_b vdd 0 sense_load
xs7 sae pre_b vdd 0 sense_load
csae sae 0 {64*periphery_wire_c}

* rsel_off load
* 16 cell pitches of wire to the controller, and the controller's inv_8 on it
crsel_off rsel_off 0 {16*periphery_wire_c}
xrsel_load rsel_off rsel_on vdd 0 row_decoder_inv wn=5.2 wp=8.0

.save v(vdd) v(wl_en) v(sae) v(rsel_off) v(xdecoder.rsel_off_b) v(wl15_far) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6)
+ v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.tran 5p 28n

.control
run
let half = v(vdd)[0] / 2

* read cycle edges
meas tran t_en when v(wl_en)=$&half rise=1
meas tran t_wl_rise when v(wl15_far)=$&half rise=1
meas tran t_wl_fall when v(wl15_far)=$&half fall=1
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_wl_near when v(wl15)=$&half rise=1
meas tran t_ro_drive when v(xdecoder.rsel_off_b)=$&half fall=1
meas tran t_ro when v(rsel_off)=$&half rise=1
let wl_far_rise_ns = (t_wl_rise - t_en) * 1e9
let wl_far_fall_ns = (t_wl_fall - t_en) * 1e9
let wl_pulse_ns = (t_wl_fall - t_wl_rise) * 1e9
let sae_rise_ns = (t_sae - t_en) * 1e9
let sae_to_wl_fall_ns = (t_wl_fall - t_sae) * 1e9
echo wl_far_rise_ns = $&wl_far_rise_ns
echo wl_far_fall_ns = $&wl_far_fall_ns
echo wl_pulse_ns = $&wl_pulse_ns
echo sae_rise_ns = $&sae_rise_ns
echo sae_to_wl_fall_ns = $&sae_to_wl_fall_ns

* sae holds until wl_en falls; rsel_off follows sae, so the legs are open while it fires
meas tran t_en_fall when v(wl_en)=$&half fall=1
meas tran t_sae_fall when v(sae)=$&half fall=1
let sae_fall_ns = (t_sae_fall - t_en_fall) * 1e9
let rsel_off_after_sae_ns = (t_ro - t_sae) * 1e9
echo sae_fall_ns = $&sae_fall_ns
echo rsel_off_after_sae_ns = $&rsel_off_after_sae_ns

* times that the controller's timing constraints take, after wl_en: the
* wordline's near end, and rsel_off at its driver's input and at its output
let wl_near_rise_ns = (t_wl_near - t_en) * 1e9
let rsel_off_drive_ns = (t_ro_drive - t_en) * 1e9
let rsel_off_rise_ns = (t_ro - t_en) * 1e9
echo wl_near_rise_ns = $&wl_near_rise_ns
echo rsel_off_drive_ns = $&rsel_off_drive_ns
echo rsel_off_rise_ns = $&rsel_off_rise_ns

* pulse counts
* Rising crossings of vdd/2 in each cycle, summed over all 16 wordlines at the
* driver end. A cycle runs from its rising edge to the next, so the write's window
* holds the low phase in which the next read is set up.
let n = length(time)
let in_read = time[1,n-1] lt 12e-9
let in_write = (time[1,n-1] ge 12e-9) * (time[1,n-1] lt 22e-9)
let in_second = time[1,n-1] ge 22e-9
let wl_read = 0
let wl_write = 0
let wl_second = 0
foreach line wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
  let high = v($line) gt half
  let up = (high[1,n-1] - high[0,n-2]) gt 0
  let wl_read = wl_read + mean(up * in_read) * (n - 1)
  let wl_write = wl_write + mean(up * in_write) * (n - 1)
  let wl_second = wl_second + mean(up * in_second) * (n - 1)
end
let high = v(sae) gt half
let up = (high[1,n-1] - high[0,n-2]) gt 0
let sae_pulses = mean(up * in_read) * (n - 1)
let sae_write_pulses = mean(up * in_write) * (n - 1)
let sae_second_pulses = mean(up * in_second) * (n - 1)
let high = v(rsel_off) gt half
let up = (high[1,n-1] - high[0,n-2]) gt 0
let rsel_off_pulses = mean(up * in_read) * (n - 1)
let rsel_off_write_pulses = mean(up * in_write) * (n - 1)
let rsel_off_second_pulses = mean(up * in_second) * (n - 1)

* the read counts are the worse of the two reads
let wl_pulses = wl_read
if abs(wl_second - 1) > abs(wl_pulses - 1)
  let wl_pulses = wl_second
end
if abs(sae_second_pulses - 1) > abs(sae_pulses - 1)
  let sae_pulses = sae_second_pulses
end
if abs(rsel_off_second_pulses - 1) > abs(rsel_off_pulses - 1)
  let rsel_off_pulses = rsel_off_second_pulses
end
echo wl_pulses = $&wl_pulses
echo wl_write_pulses = $&wl_write
echo sae_pulses = $&sae_pulses
echo sae_write_pulses = $&sae_write_pulses
echo rsel_off_pulses = $&rsel_off_pulses
echo rsel_off_write_pulses = $&rsel_off_write_pulses
.endc

.end
