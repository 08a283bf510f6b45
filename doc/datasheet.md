# sram128x8 datasheet

sram128x8 is a single-port 128 x 8 bit SRAM hard macro on the sky130A PDK. It holds 16 rows of 64 of its own 6T cells behind an 8:1 column mux, with a pulsed predecoded row decoder, PMOS precharge, NMOS write and PMOS read legs, cross-coupled write drivers and StrongARM sense amplifiers. A controller on sky130_fd_sc_hd latches the inputs while clk is low, precharges in the low phase and asserts the wordline and write enable on the rising edge. A replica column times the wordline pulse, and a tapped inverter chain fires sense enable.

Every figure names its source. Rows and corner figures are from the sign-off run of .ci/run on a clean clone of commit b33841e on 8 cores. That run is of the circuit with the 7.43 um cell, not of the present circuit, whose figures the README gives.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | input | clock, 100 MHz; precharge while low, access from the rising edge |
| rst_n | input | asynchronous reset of the input latches, active low |
| en | input | access enable, latched while clk is low |
| we | input | write enable (1 write, 0 read), latched while clk is low |
| a[6:0] | input | word address; a[6:3] select the row, a[2:0] the column of each bit |
| d[7:0] | input | write data, latched while clk is low in a write |
| q[7:0] | output | read data, held until the next read |
| vdd_array, vdd_periph, vdd_dec, vdd_ctrl | supply | cells, column periphery, decoder, controller; 1.62 to 1.98 V |
| vss | ground | |

## Operating conditions

| Corner | Process (NMOS, PMOS) | Supply (V) | Temperature (C) |
|---|---|---:|---:|
| tt | typical | 1.8 | 27 |
| ss | slow, slow | 1.62 | 105 |
| sf | slow, fast | 1.62 | -40 |
| ff | fast, fast | 1.98 | -40 |
| fs | fast, slow | 1.98 | 105 |

## Timing

Times are from the rising edge of clk at the pin, on the whole circuit with the extracted column 63 (macro bench of the sign-off run of .ci/run on a clean clone of commit b33841e on 8 cores). Access is to the last dout bit to cross half the supply, into 20 fF.

| Corner | Access (ns) | Far wordline rise (ns) | sae (ns) | Bitline split at sae (mV) |
|---|---:|---:|---:|---:|
| tt | 1.90 | 0.60 | 1.31 | 215 |
| ss | 2.82 | 0.87 | 1.90 | 160 |
| sf | 2.31 | 0.70 | 1.55 | 171 |
| ff | 1.34 | 0.43 | 0.94 | 304 |
| fs | 1.69 | 0.55 | 1.18 | 233 |

### Setup and hold

Hold is the time that every input (en, we, a, d) must stay after each rising edge of clk, found at ss and ff by a bisection of 6 steps over -1 to 3 ns. Every step is a run of the whole circuit with the extracted column 63, without mismatch, in which the inputs move that long after each rising edge, through a write of 0xA5 to 0x7F, a write of 0x5A to 0x7E and a read of 0x7F. The time is taken where the input's 100 ps ramp starts at its source, which drives the pin through 200 ohm. A step passes when no check of the bench fails, and a negative hold lets the inputs leave before the edge. The table gives the last passing time of each search and the failing one below it, so the true time lies between the two.

| Corner | Hold (ns) | Hold fails at (ns) |
|---|---:|---:|
| ss | 0.12 | 0.06 |
| ff | 0.06 | 0.00 |

No setup time is given. On the present circuit a write at ss fails with every input arriving 1 ns before the clock's rising edge. The deck that `make datasheet` writes for setup gave two bit errors there on the whole circuit with the extracted column (`signoff sim benches/datasheet.toml setup --corner ss --samples 0` at commit de26ca6). The setup figures that the same search gave for the circuit with the 7.43 um cell are withdrawn.

One run of the whole circuit at each corner moves every input 0.5 ns after each rising edge, through two writes and two reads of 0x7F and 0x7E (`make datasheet`, extracted column, no mismatch).

| Corner | Hold of 0.5 ns: errors |
|---|---:|
| tt | 0 |
| ss | 0 |
| sf | 0 |
| ff | 0 |
| fs | 0 |

## Power

Alternating reads and writes at 100 MHz draw 0.839 mW at tt (read 8.84 pJ, write 7.95 pJ a cycle), from the macro bench of the sign-off run of .ci/run on a clean clone of commit b33841e on 8 cores on the whole circuit with the extracted column. The specification asks for at most 0.6 mW, so this row is missed; the design notes give the cause and the five attempts.

## Figures against the specification

Each row's worst figure over its corners, from `spec/table.md` of the sign-off run of .ci/run on a clean clone of commit b33841e on 8 cores. `signoff` runs this configuration as kind models and labels its netlists schematic, but column 63 is its extraction wherever the source below says so.

| Row | Limit | Worst | Unit | Where | Source | Status |
|---|---|---:|---|---|---|---|
| read_access | at most 4 | 2.8176 | ns | ss | whole circuit, extracted column | met |
| bitline_split | at least 120 | 160 | mV | ss | whole circuit, extracted column | met |
| average_power | at most 0.6 | 0.83948 | mW | tt | whole circuit, extracted column | missed |
| function_corners | at most 0 | 0 |  | tt | whole circuit, extracted column | met |
| function_typical | at most 0 | 0 |  | tt | whole circuit, extracted column | met |
| sa_offset_sigma | at most 10 | 7.4182 | mV | fs, sigma of 40 samples | extracted column | met |
| write_flip | at least 1 | 1 |  | sf sample 1 | extracted column | met |
| read_disturb | at most 350 | 120.05 | mV | fs | extracted column | met |
| snm_mean | at least 50 | 327.95 | mV | fs vdd=1.62, mean of 40 samples | schematic cell | met |
| snm_sigma | at most 190 | 12.676 | mV | fs vdd=1.62, sigma of 40 samples | schematic cell | met |
| model_split_agreement | at most 15 | 11.573 | % | fs | model, against the whole circuit with the extracted column | met |
| logic_bench | at most 0 | 0 |  | tt | gate-level netlist in Icarus | met |
| logic_reset | at most 0 | 0 |  | tt | gate-level netlist in Icarus | met |
| logic_setup_slack | at least 0 | 0.0539 | ns | tt | OpenROAD flow, slow and fast Liberty | met |
| logic_hold_slack | at least 0 | 0.313 | ns | tt | OpenROAD flow, slow and fast Liberty | met |
| logic_routing | at most 0 | 0 |  | tt | OpenROAD flow, slow and fast Liberty | met |
| access_stretch | at most 3 | 2.8176 | ns | ss | whole circuit, extracted column | met (stretch) |
| read_fail_probability | at most 1e-09 | 6.6991e-94 |  | ss | model, against the whole circuit with the extracted column | met (stretch) |
| decoder_read_pulses | at least 1, at most 1 | 1 |  | tt | schematic | met |
| decoder_write_pulses | at least 1, at most 1 | 1 |  | tt | schematic | met |
| decoder_read_sae | at least 1, at most 1 | 1 |  | tt | schematic | met |
| decoder_write_sae | at most 0 | 0 |  | tt | schematic | met |
| decoder_write_rsel_off | at most 0 | 0 |  | tt | schematic | met |
| decoder_read_rsel_off | at least 1, at most 1 | 1 |  | tt | schematic | met |
| column_read | at least 1 | 1 |  | tt | extracted column | met |
| controller_sequence | at most 0 | 0 |  | tt | schematic of the controller's cells | met |
| write_flip_hot | at least 1 | 1 |  | sf temp=105 sample 1 | extracted column | met |
| sense_margin | at least 1 | 3.3938 | ns | ss | whole circuit, extracted column | met |
| sa_offset_mean | at least -5, at most 5 | -1.0219 | mV | ss, mean of 40 samples | extracted column | met |
| dout_hold | at most 0 | 0 |  | tt | whole circuit, extracted column | met |

## Model

The model (model/read.py) predicts the split at sense enable from the alpha-power fits, the loads of the whole circuit with the extracted column and the timing of the tapped chain, all simulated at the same corner in the same run, and the read-failure probability from that split, the sense amplifier's offset sigma and its noise. The noise is an estimate from `.noise` on the sense amplifier at its decision point, since ngspice has no periodic noise analysis and its devices are silent in a transient run.

The read-failure probability is the chance that a read resolves the wrong way. Three spreads are added in quadrature and set against the nominal split at sense enable: the read cell's split, the sense amplifier's offset (with its mean) and its input noise. The cell's spread comes from the threshold mismatch of its access and driver devices, by the PDK's formula, with the split taken as proportional to the cell current. The offset is that of the offset bench's own deck, 20 seeds on the extracted column in a read's conditions. The figure does not cover a read still undecided when sae falls with the clock, which the macro bench's sense margin bounds.

The failure probability is far below what a double can hold, so the bench prints it as 0 beside its base-10 logarithm, which the table gives at each corner's own supply. The specification states it at 1.62 V, the supply of ss and sf.

| Corner | Model split (mV) | Transistor split (mV) | Error (%) | Offset mean / sigma (mV) | Cell split sigma, read of 0 / 1 (mV) | Noise (mV rms) | log10 of read failures per access |
|---|---:|---:|---:|---|---|---:|---:|
| tt | 234 | 223 | 5.2 | -0.23 / 6.03 | 6.7 / 7.6 | 1.15 | -145 |
| ss | 174 | 164 | 5.9 | -1.14 / 5.70 | 6.0 / 7.1 | 1.52 | -93 |
| sf | 178 | 173 | 2.9 | -1.08 / 5.17 | 7.1 / 8.3 | 0.59 | -91 |
| ff | 328 | 310 | 5.9 | 0.81 / 6.16 | 7.7 / 8.3 | 0.87 | -243 |
| fs | 270 | 242 | 11.6 | 0.49 / 6.75 | 6.0 / 6.7 | 1.44 | -192 |

## Minimum supply

From `make vmin` (doc/vmin.md names its run, which may be of an earlier circuit): each fixed-seed mismatch sample of the whole circuit, with the extracted column, writes and reads a word at falling supplies. The sense and write margins of each mismatch sample at ss and sf, -40 and 105 C, 1.62 and 1.52 V are in doc/margin.md (`make margin`).

| Corner | Temperature (C) | Lowest passing supply of the worst sample (V) | Of the best sample (V) |
|---|---:|---:|---:|
| sf | -40 | 1.52 | 1.42 |
| sf | 105 | 1.52 | 1.42 |
| ss | -40 | 1.42 | 1.42 |
| ss | 105 | 1.42 | 1.32 |

## Plots

![read at ss](datasheet_read_ss.png)

A read of 0x7F at ss after the writes of 0xA5 and 0x3C (hold run above, extracted column): clock, the far end of wordline 15, the bitlines of column 63, the read lines of bit 7, sae and dout[7].

![butterfly](datasheet_butterfly.png)

Read butterfly of the schematic cell at tt and fs, 1.62 V, without mismatch (`make datasheet`).

![offset](datasheet_offset.png)

Offset of the sense amplifier on the extracted column, 40 seeds at each corner (offset bench of the sign-off run of .ci/run on a clean clone of commit b33841e on 8 cores).

![minimum supply](datasheet_vmin.png)

Lowest passing supply of each sample (`make vmin`).

![column layout](column_layout.png)

The drawn column 63: 16 cells, precharge, mux legs, write driver and sense amplifier (`make layout_png`).

## Changes from the reference design

The reference is the 128-byte, 8-bit embedded SRAM at 100 MHz of "Optimization of SRAM Memory Cell Based on Physical Alpha-Power Law MOSFET Model" (section 5), in a 0.18 um process with 0.4 V thresholds.

- The cell is our own 6T cell drawn under the kit's logic rules, 7.43 by 1.96 um, with a 0.42/0.30 access device, a 0.84/0.15 driver and a 0.42/0.30 load. The kit's SRAM cells and their tighter rules are not used.
- Its wire loads come from the extracted column. Every line across the 64 columns carries about 91 fF of wire, which the reference's array did not have and which costs the power row.
- R1 and R2 were re-derived with equations (9) and (10) refitted to nfet_01v8 and pfet_01v8 at each corner, with 3 sigma of threshold mismatch on each device (doc/sizing.md). R1 is 4 and R2 is 1, against the reference's limits of R1 above 1.1 and R2 below 2.2 at nominal threshold.
- The column mux reads through PMOS legs, which pass the bitline's level near vdd without a threshold drop, and writes through NMOS legs.
- 100 MHz is held at this kit's slow corner (ss, 1.62 V, 105 C) and at the crossings of doc/crossings.md, where the reference quotes a typical access.

The macro has no feedback amplifier and no self-biased block. The sense amplifier is a clocked latch, the write driver a cross-coupled pair that is driven, and the decoder and controller are logic, so no stability or start-up analysis applies.

## Run

Written by scripts/datasheet.py, the script of `make datasheet`, on 2026-12-25 from the sign-off run of .ci/run on a clean clone of commit b33841e on 8 cores. The drawn column's own sign-off ended PASS, and the macro's ended OPEN. The setup and hold searches ran with `simulate_timing and simulate_search of scripts/datasheet.py, run on their own` at commit 79c4a84 on 2026-12-25. The sentence on the circuit at the head and the setup and hold section without its setup figures were edited by hand on 2026-12-26. The access column of the 1 ns and 0.5 ns runs was taken out with the setup column, since it was the longer access of the two runs. The setup run at ss named there was the only new run. `make datasheet` on the present circuit searches setup again and prints its own figures.
