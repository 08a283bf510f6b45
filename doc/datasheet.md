# sram128x8 datasheet

sram128x8 is a single-port 128 x 8 bit SRAM hard macro on the sky130A PDK. It holds 16 rows of 64 of its own 6T cells behind an 8:1 column mux, with a pulsed predecoded row decoder, PMOS precharge, NMOS write and PMOS read legs, cross-coupled write drivers and StrongARM sense amplifiers. A controller on sky130_fd_sc_hd latches the inputs while clk is low, precharges in the low phase and asserts the wordline and write enable on the rising edge. A replica column times the wordline pulse, and a tapped inverter chain fires sense enable.

Every figure names its source. Rows and corner figures are from the sign-off run of .ci/run on a clean clone of commit bf32db7 with an empty HOME, 2 cores.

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

Times are from the rising edge of clk at the pin, on the whole circuit with the extracted column 63 (macro bench of the sign-off run of .ci/run on a clean clone of commit bf32db7 with an empty HOME, 2 cores). Access is to the last dout bit to cross half the supply, into 20 fF.

| Corner | Access (ns) | Far wordline rise (ns) | sae (ns) | Bitline split at sae (mV) |
|---|---:|---:|---:|---:|
| tt | 1.92 | 0.59 | 1.32 | 202 |
| ss | 2.85 | 0.85 | 1.92 | 157 |
| sf | 2.35 | 0.68 | 1.57 | 170 |
| ff | 1.34 | 0.42 | 0.94 | 245 |
| fs | 1.70 | 0.53 | 1.19 | 213 |

Setup and hold were checked, not searched. Two runs of the whole circuit at each corner move every input (en, we, a, d) 1 ns before each rising edge, or 0.5 ns after it, through two writes and two reads of 0x7F and 0x7E (`make datasheet`, extracted column, no mismatch).

| Corner | Setup of 1 ns: errors | Hold of 0.5 ns: errors | Access in these runs (ns) |
|---|---:|---:|---:|
| tt | 0 | 0 | 1.92 |
| ss | 0 | 0 | 2.84 |
| sf | 0 | 0 | 2.34 |
| ff | 0 | 0 | 1.34 |
| fs | 0 | 0 | 1.70 |

## Power

Alternating reads and writes at 100 MHz draw 0.787 mW at tt (read 8.29 pJ, write 7.46 pJ a cycle), from the macro bench of the sign-off run of .ci/run on a clean clone of commit bf32db7 with an empty HOME, 2 cores on the whole circuit with the extracted column. The specification asks for at most 0.6 mW, so this row is missed; the design notes give the cause and the five attempts.

## Figures against the specification

Each row's worst figure over its corners, from `spec/table.md` of the sign-off run of .ci/run on a clean clone of commit bf32db7 with an empty HOME, 2 cores. `signoff` runs this configuration as kind models and labels its netlists schematic, but column 63 is its extraction wherever the source below says so.

| Row | Limit | Worst | Unit | Where | Source | Status |
|---|---|---:|---|---|---|---|
| read_access | at most 4 | 2.8522 | ns | ss | whole circuit, extracted column | met |
| bitline_split | at least 120 | 156.85 | mV | ss | whole circuit, extracted column | met |
| average_power | at most 0.6 | 0.78733 | mW | tt | whole circuit, extracted column | missed |
| function_corners | at most 0 | 0 |  | tt | whole circuit, extracted column | met |
| function_typical | at most 0 | 0 |  | tt | whole circuit, extracted column | met |
| sa_offset_sigma | at most 10 | 7.6734 | mV | fs, sigma of 40 samples | extracted column | met |
| write_flip | at least 1 | 1 |  | sf sample 1 | extracted column | met |
| read_disturb | at most 350 | 120.06 | mV | fs | extracted column | met |
| snm_mean | at least 50 | 327.95 | mV | fs vdd=1.62, mean of 40 samples | schematic cell | met |
| snm_sigma | at most 190 | 12.676 | mV | fs vdd=1.62, sigma of 40 samples | schematic cell | met |
| model_split_agreement | at most 15 | 11.375 | % | fs | model, against the whole circuit with the extracted column | met |
| logic_bench | at most 0 | 0 |  | tt | gate-level netlist in Icarus | met |
| logic_reset | at most 0 | 0 |  | tt | gate-level netlist in Icarus | met |
| logic_setup_slack | at least 0 | 0.0539 | ns | tt | OpenROAD flow, slow and fast Liberty | met |
| logic_hold_slack | at least 0 | 0.313 | ns | tt | OpenROAD flow, slow and fast Liberty | met |
| logic_routing | at most 0 | 0 |  | tt | OpenROAD flow, slow and fast Liberty | met |
| access_stretch | at most 3 | 2.8522 | ns | ss | whole circuit, extracted column | met (stretch) |
| read_fail_probability | at most 1e-09 | 0 |  | tt vdd=1.62 | model, against the whole circuit with the extracted column | met (stretch) |
| decoder_read_pulses | at least 1, at most 1 | 1 |  | tt | schematic | met |
| decoder_write_pulses | at least 1, at most 1 | 1 |  | tt | schematic | met |
| decoder_read_sae | at least 1, at most 1 | 1 |  | tt | schematic | met |
| decoder_write_sae | at most 0 | 0 |  | tt | schematic | met |
| column_read | at least 1 | 1 |  | tt | extracted column | met |
| controller_sequence | at most 0 | 0 |  | tt | schematic of the controller's cells | met |
| dout_hold | at most 0 | 0 |  | tt | whole circuit, extracted column | met |

## Model

The model (model/read.py) predicts the split at sense enable from the alpha-power fits, the loads of the whole circuit with the extracted column and the timing of the tapped chain, all simulated at the same corner in the same run, and the read-failure probability from that split, the sense amplifier's offset sigma and its noise. The noise is an estimate from `.noise` on the sense amplifier at its decision point, since ngspice has no periodic noise analysis and its devices are silent in a transient run.

The failure probability is far below what a double can hold, so the bench prints it as 0 beside its base-10 logarithm, which the table gives. Offset sigma and noise are the model bench's own, from 20 seeds of the sense amplifier and its read legs cut from the extracted column, and from `.noise`.

| Corner | Model split (mV) | Transistor split (mV) | Error (%) | Offset sigma (mV) | Noise (mV rms) | log10 of read failures per access at 1.62 V |
|---|---:|---:|---:|---:|---:|---:|
| tt | 220 | 211 | 4.4 | 4.4 | 1.17 | -449 |
| ss | 171 | 163 | 4.7 | 4.2 | 1.55 | -320 |
| sf | 177 | 173 | 1.9 | 3.9 | 0.61 | -429 |
| ff | 289 | 267 | 8.3 | 4.5 | 0.88 | -659 |
| fs | 251 | 226 | 11.4 | 4.9 | 1.45 | -412 |

## Minimum supply

From `make vmin` (doc/vmin.md names its run): each fixed-seed mismatch sample of the whole circuit, with the extracted column, writes and reads a word at falling supplies.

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

Offset of the sense amplifier on the extracted column, 40 seeds at each corner (offset bench of the sign-off run of .ci/run on a clean clone of commit bf32db7 with an empty HOME, 2 cores).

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

Written by `make datasheet` (scripts/datasheet.py) on 2026-12-25 from the sign-off run of .ci/run on a clean clone of commit bf32db7 with an empty HOME, 2 cores. The drawn column's own sign-off (/tmp/clean2/build/signoff/column) ended PASS, and the macro's (/tmp/clean2/build/signoff/sram128x8) ended OPEN.
