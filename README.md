# sram128x8

sram128x8 is a single-port 128 x 8 bit SRAM hard macro for the scratchpad of a SKY130 microcontroller, on the sky130A PDK. Its main figure is a read access of at most 4 ns at 1.62 V. It carries a published 0.18 um embedded SRAM (the alpha-power cell optimisation in the references below) to this process: our own 6T cell under logic rules, 16 rows of 64 columns behind an 8:1 column mux, hand-written SPICE blocks, a SystemVerilog controller mapped to sky130_fd_sc_hd, and a Python alpha-power-law model whose fits size the cell, the wordline driver and the sense window.

```
            addr[6:3]  en we clk rst_n    din[7:0]
                 |      |               |
          +------v------v----+          |
          |   controller     |  latches transparent while clk is low
          |  (sky130_fd_sc_hd)          |
          +--+-----+-----+---+          |
     ra[3:0] |  wl_en, rd  | pre_b, wsel[7:0], rsel_b[7:0], wen, wd[7:0]
   (bit-     |     |       |
  reversed)  v     v       v
  +-------------------+   +---------------------------------------------+
  | row_decoder       |   | 16 x 64 bitcells                            |
  | pulsed predecode, |==>| wordline: met1 strap, contacted every cell  |
  | NAND2 and driver, |   | bit b in column 8b + addr[2:0]              |
  | replica column,   |   | column 63 drawn and extracted               |
  | sae tap chain     |   +---------------------------------------------+
  +--------+----------+   | 64 precharge and equalise (PMOS)            |
           | sae          | 64 mux legs: NMOS write, PMOS read          |
           +------------->| 8 write drivers     8 StrongARM sense amps  |
                          +----------------------+----------------------+
                                                 v
                                             dout[7:0]
```

## Results

Figures are from the sign-off runs that `.ci/run` made on a clean clone of commit 8a0f0cb on 2 cores (`signoff run signoff/sram128x8.toml` and `signoff run signoff/column.toml`), with the cell at the array pitch and power attempts 10 to 12 of `doc/design_notes.rst`. The run of commit aafc2a3 on 8 cores, the same circuit, gave the same figures except at the model bench, which it could not finish at sf. In the whole circuit the critical column 63 with bit 7's write driver and sense amplifier is simulated from its extraction (capacitance only), and the other 63 columns, the decoder and the controller from their schematics with wire loads per cell pitch typed from that extraction. Rows not met stand in `signoff/pending` with their best figure. `doc/datasheet.md` (pins, timing, hold, plots) is still the one made from the CI run of commit b33841e, with the 7.43 um cell, and has not been made again for the cell at the array pitch or the present circuit. Its setup figures are withdrawn (design notes, "Write data late at ss").

| Row | Limit | Worst figure | Corner | Source | Status |
|---|---|---|---|---|---|
| read access, clock edge to dout | at most 4 ns | 2.89 ns | ss | extracted column in the whole circuit | met |
| bitline split at sense enable, 15 cells opposite, neighbour column against it | at least 120 mV | 187 mV | ss | extracted column in the whole circuit | met |
| average power, read and write alternating at 100 MHz | at most 0.6 mW | 0.671 mW | tt | extracted column in the whole circuit | missed, pending |
| function, whole circuit at 0x7F and at 0x6A and 0x7B, every corner (bit errors) | 0 | 0 | all | extracted column in the whole circuit | met |
| function, longer pattern at tt (bit errors) | 0 | 0 | tt | extracted column in the whole circuit | met |
| dout held through writes and idle cycles (errors) | 0 | 0 | all | extracted column in the whole circuit | met |
| sense decision to sae's fall, every bit of every read (project row) | at least 1 ns | 3.36 ns | ss | extracted column in the whole circuit | met |
| sense amplifier offset sigma, 40 seeds, bitlines split about their level at sae in a read (0.159 V under vdd) | at most 10 mV | 7.60 mV | fs | extracted column (both configurations) | met |
| sense amplifier offset mean, 40 seeds (project row) | -5 to 5 mV | 1.92 mV | fs | extracted column | met |
| write flips within the wordline pulse, 100 seeds, -40 C | all | all | sf | extracted column | met |
| write flips within the wordline pulse, 100 seeds, 105 C (project row) | all | all | sf | extracted column | met |
| storage-node rise in a read | at most 350 mV | 134 mV | fs | extracted column | met |
| read SNM at 1.62 V, mean of 40 seeds | at least 50 mV | 328 mV | fs | schematic cell (DC, which a capacitance-only extraction does not change) | met |
| read SNM sigma at 1.62 V, 40 seeds | at most 190 mV | 12.7 mV | fs | schematic cell (DC) | met |
| model against transistors on split | within 15 % | 8.7 % | fs | model against the whole circuit with the extracted column | met |
| controller testbench against the behavioural array (failures) | 0 | 0 | | gate-level netlist in Icarus | met |
| unknown controller outputs after reset | 0 | 0 | | gate-level netlist in Icarus | met |
| controller setup slack, slow and fast Liberty with 5 % derate | at least 0 | 0.0015 ns | slow | OpenROAD flow, routed | met |
| controller hold slack | at least 0 | 0.31 ns | fast | OpenROAD flow, routed | met |
| controller routing violations | 0 | 0 | | OpenROAD flow | met |
| access, stretch | at most 3 ns | 2.89 ns | ss | extracted column in the whole circuit | met |
| read-failure probability per access at 1.62 V, stretch | at most 1e-9 | 3.9e-92 | sf | model, with the read cell's mismatch | met |

The offset bench splits the bitlines about 0.159 V under vdd, their mean level as sae rises in a read at tt (macro, tt, commit c6e5012), then lets them float and fires sae as the row decoder does. The offset depends on that common mode. With one bitline set to vdd instead and the other below it, the sigma of the same 40 seeds at fs (1.98 V, 105 C) is 8.86 mV against 7.60 mV (`signoff sim signoff/column.toml offset --corner fs --samples 40` on a copy of the deck so changed, commit de26ca6, extracted column).

The decoder bench's rows (one wordline pulse in each cycle, sae in reads only, and rsel_off once in each read and never from a write's rising edge to the next read's, in a read, a write and a read) and the column and controller benches' rows are met at every corner. The drawn column (`signoff run signoff/column.toml`, same runs) has no DRC violation in the kit's KLayout deck or Magic's rules, matches its schematic in LVS, and carries 168.3 fF of extracted wiring in 1357 um2. All four planted faults are caught: the layout fault (a latch finger's gate on the wrong net) by LVS, the sense amplifier's inputs crossed by the column_read row, the length of one input device typed 5.0 for 0.5 by the model_split_agreement row (the model follows the schematic, the transistors the drawn column), and wen left ungated by the clock by the controller testbench.

The macro bench at each corner, from the same runs (times from the clock's rising edge; the decision and the sense margin are the worst over every bit of the bench's six reads, the write margin the smaller of its two writes of the far cell of column 63):

| Corner | Access (ns) | Split (mV) | Far wordline rise / fall (ns) | sae (ns) | Read legs closed (ns) | Decision after sae (ns) | Sense margin (ns) | Write margin (ns) | Half-selected swing (mV) | Read lines after sae, dip / left (mV) |
|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---|
| tt | 1.93 | 226 | 0.54 / 0.72 | 1.26 | 1.74 | 0.29 | 3.95 | 0.154 | 724 | 559 / 545 |
| ss | 2.89 | 187 | 0.79 / 1.06 | 1.85 | 2.57 | 0.49 | 3.36 | 0.183 | 602 | 481 / 469 |
| sf | 2.35 | 205 | 0.63 / 0.85 | 1.51 | 2.06 | 0.37 | 3.69 | 0.166 | 639 | 470 / 457 |
| ff | 1.32 | 262 | 0.39 / 0.52 | 0.88 | 1.24 | 0.18 | 4.34 | 0.122 | 847 | 634 / 619 |
| fs | 1.72 | 237 | 0.49 / 0.65 | 1.14 | 1.58 | 0.25 | 4.07 | 0.142 | 796 | 645 / 631 |

At tt a read takes 6.93 pJ and a write 6.49 pJ (means over the bench's reads and writes), so alternating at 100 MHz draws 0.671 mW (`signoff sim signoff/sram128x8.toml macro --corner tt` at commit c6e5012, extracted column in the whole circuit). By supply group, per read and per write: array 1.48 and 3.18 pJ, sense amplifiers and write drivers 1.70 and 0.48 pJ, row decoder 1.93 and 1.11 pJ, controller 1.82 and 1.72 pJ. `doc/power.md` (`make power`, from the same run) splits these further by consumer. Against the first circuit with the cell at the array pitch (0.807 mW, commit 98d505c) a read's wordline pulse now ends through the pb predecoders two gate delays sooner, the sense amplifiers' input pair and latch are narrower, the sense-enable chain has four taps instead of sixteen, and the predecoders and the controller's drivers are sized for the lighter lines. The half-selected bitlines still take 3.75 pJ of the 13.43 pJ of a read and a write, most of it in the write, whose pulse the far cell's write time at sf and 105 C sets; the sense amplifiers of bits 0 to 6 take 1.34 pJ and pre_b 1.20 pJ. The row is missed by 0.071 mW and stays in `signoff/pending`. The thirteen attempts at it and what each gave are in `doc/design_notes.rst`.

The model bench (same runs) predicts the split at every corner from alpha-power fits, extracted loads, the sense amplifier's offset (20 seeds of the offset bench's own deck) and its noise (an estimate from `.noise`), all simulated in the same run, and simulates the split itself on the whole circuit, in two cycles from stored words: the far cell of column 63 read as 0, then its cell in row 11 read as 1, each with column 62 beside it holding the same bit. The read-failure probability adds the spread of the split from the read cell's own threshold mismatch, by the kit's formula, to the offset and the noise; it does not cover a read still undecided when sae falls with the clock, which the sense margin above bounds.

| Corner | Model split (mV) | Transistor split (mV) | Error (%) | Offset mean / sigma (mV) | Cell split sigma, read of 0 / 1 (mV) | Noise (mV rms) | Read failure per access (log10) |
|---|---:|---:|---:|---|---|---:|---:|
| tt | 237 | 224 | 5.8 | 0.07 / 6.51 | 6.8 / 7.9 | 1.37 | -136 |
| ss | 195 | 184 | 6.4 | -0.92 / 6.12 | 6.8 / 8.0 | 1.75 | -97 |
| sf | 206 | 199 | 3.2 | -1.37 / 5.87 | 8.1 / 9.6 | 0.71 | -91 |
| ff | 273 | 258 | 5.7 | 1.09 / 6.71 | 6.4 / 7.4 | 1.05 | -190 |
| fs | 261 | 240 | 8.7 | 1.55 / 7.20 | 5.8 / 6.7 | 1.67 | -172 |

The transistor split is the smaller of the two reads, the read of 0 at every corner.

`make margin` (outside CI, `doc/margin.md`) writes 0xA5 over 0x5A into 0x7F on the whole circuit, reads it, writes 0x5A and reads it, so that the far cell of the drawn column is written and read in both polarities, with 20 mismatch samples at ss and sf, -40 and 105 C, 1.62 and 1.52 V. All 160 runs pass on the circuit of commit 54a52ae (extracted column 63, 39 minutes on 8 cores). The longest decision is 0.573 ns after sae (ss, 105 C, 1.52 V), the smallest sense margin 3.04 ns (ss, -40 C, 1.52 V) and the smallest write margin 0.096 ns (sf, 105 C, 1.52 V); at 1.62 V the smallest write margin is 0.098 ns (sf, 105 C). Against the circuit of commit 64e2546 the narrower input pair decides up to 0.1 ns later and the write margin at sf and 105 C fell from 0.257 to 0.098 ns, mostly because two replica cells now time a write's pulse instead of one (power attempt 10, which left 119 ps as the smallest margin of the write bench's 100 seeds at sf and 105 C), and the slower pa predecoders of attempt 12 start the wordline a little later (111 ps on the same bench). `make vmin` (`doc/vmin.md`) was not rerun on this circuit; its sweep is from commit b7bc047, on the pulsed sae and the two-cell write pulse.

### Layout

The cell is drawn at 2.32 um along the wordline and 3.22 um along the bitlines (7.47 um2), against 7.43 by 1.96 um (14.6 um2) before. Its pass gates and pull-downs share one n diffusion and its pull-ups one p diffusion above it, and each inverter's gate is one poly across both. Cells in a column are mirrored in pairs, so a pair shares its bitline contacts at one edge and its supply line at the other, where n-well taps sit on the cell's two x edges for the next columns of an array to share. A p-tap row of 0.36 um lies in the bitline edge after the fourth and the twelfth cell. Below the array the precharge, the equaliser and both mux legs fit one cell pitch in 5.75 um, with pre_b, rsel_b and wsel as poly combs under met1 straps across the pitch, and the write driver, sense amplifier and output latch take 13.5 um of the eight pitches (18.6 um) that a bit has. The drawn column passes DRC, LVS and extraction, and its planted layout fault is still caught (`signoff run signoff/column.toml`, commit 98d505c).

The lines across the array lost part of their wire (per cell pitch from the extraction, `make wire_loads`; totals from the netlist at tt):

| Line | 7.43 um cell | 2.32 um cell |
|---|---:|---:|
| wordline wire per cell (fF) | 1.80 | 0.64 |
| wordline across 64 cells, wire and pass gates (fF) | 212 | 138 |
| select, precharge, enable and sense-enable lines, wire per pitch (fF) | 1.44 | 0.99 |
| the same across 63 pitches (fF) | 91 | 62 |
| pre_b with its precharge gates (fF, from `doc/power.md`) | 187 | 157 |
| bitline wire per cell, tap rows and the run to the periphery shared out (fF) | 0.55 | 0.55 |

The periphery lines gained less than the cell's width suggests, because each crosses the pitch as a poly comb and a met1 strap. `doc/power.md` (`make power`) gives the energy of every consumer at tt beside its C times swing times vdd, and says where the next picojoule is.

![The drawn critical column: 16 cells in mirrored pairs with two p-tap rows, then the precharge and mux legs at the cell pitch, write driver, sense amplifier and output latch](doc/column_layout.png)

![A mirrored pair of cells: bitline contacts shared at the lower edge, the supply line with the n-well taps at the pair's middle, the precharge row's combs below](doc/bitcell_layout.png)

The model's sizing table is `doc/sizing.md` (`make size`), and the device-mismatch run against the kit's formula is `doc/mismatch.md` (`make mismatch`, 40 copies a device at tt). Both are from the model and the schematic. Each block's shortest bench at the crossings of the supply and temperature ranges is in `doc/crossings.md` (`make crossings` at commit 79c4a84, schematic), where 29 of 30 runs pass. The one miss is the offset bench at sf, 1.62 V and 105 C: the schematic column's offset without mismatch is -6.09 mV, outside the -5 to 5 mV that the project's row holds the mean to at the locked corners. It is listed in `signoff/pending` and not mended.

## Blocks

| Block | File | Instances in the macro |
|---|---|---|
| bitcell | `spice/bitcell.spice` | 1024 (142 as transistors in the whole circuit: rows 15 and 11 of 63 columns, and the 16 of the drawn column 63) |
| row decoder, replica row and sense-enable chain | `spice/row_decoder.spice` | 1 |
| precharge and equalise | `spice/precharge.spice` | 64 |
| column mux leg | `spice/column_mux.spice` | 64 |
| write driver | `spice/write_driver.spice` | 8 |
| StrongARM sense amplifier, SR latch, dout driver | `spice/sense_amp.spice` | 8 |
| controller | `rtl/controller.sv`, netlist `spice/controller.spice` | 1 |
| critical column (16 cells, precharge, mux leg, write driver, sense amplifier) | `spice/column.spice`, layout `layout/column.tcl` with the cell and tap row of `layout/bitcell.tcl` | 1, as column 63 and bit 7 |
| wire loads per cell pitch | `spice/wire_loads.spice` | generated by `scripts/wire_loads.py` from the extracted column |
| whole circuit | `spice/sram128x8.spice` | generated by `scripts/make_sram.py` |
| whole circuit with each supply consumer metered, for the macro bench | `spice/sram128x8_metered.spice` | generated by `scripts/make_sram.py --metered` |
| write testbench | `benches/write.sp` | generated by `scripts/make_write_bench.py` from the controller's netlist |

The specification names an NMOS 8:1 column mux. An NMOS leg cannot pass a small split near vdd, because its gate-source voltage is then only the split itself. Each leg therefore has NMOS devices for writing and PMOS devices for reading.

Logical row r (addr[6:3]) drives physical wordline bitrev4(r), and bit b of a word is physical column 8b + addr[2:0] (the de-sequenced wordline and interval bitline decoding of the crosstalk reference below). Words whose addresses differ only in the lowest row bit sit on wordlines eight rows apart, and the eight bits of one word sit eight columns apart. Words that differ only in addr[2:0] share a row and sit in adjacent columns: 0x7E and 0x7F are columns 62 and 63 of row 15. The critical cell is physical row 15, column 63 (address 0x7F, bit 7), farthest from both the wordline driver and the sense amplifier, The macro bench reads a 1 from it while 0x7E holds a 1, so that the neighbour's falling line lies beside its high bitline. Column 63 has no neighbour beyond its blb, so the bench also reads a 1 and a 0 from 0x7E between a column 61 holding 1 and a column 63 holding 0, and the split row takes the smallest of the four reads.

The pulse that opens the wordline ends when a replica column, three cells on a replica bitline of sixteen cell loads, has discharged that bitline. Two of the cells act in every access and one in reads only, through the read-enable, so a write's pulse lasts about half as long again as a read's. In a read the replica bitline's fall also raises `end`, a NOR of the replica bitline and the read enable, which takes the selected pb predecoder line down and so ends a read's pulse two gate delays sooner than the pulse enable would. A chain of four taps from `end`, the middle two with long channels for the delay of sixteen minimum inverters, fires sae, which holds until wl_en falls with the clock, so no decision of a sense amplifier is cut short. The read legs are still open when sae rises, so the input pair's kickback is shared between read line and bitline, and two stages later rsel_off closes them through the controller (in reads only, and only while wl_en is high). In writes the chain stays still.

## Use

Two commands do all the set-up on a fresh machine with the tools below. The first writes 0xA5 to 0x7F on the whole circuit at the typical corner and reads it back, the second runs the tests and the sign-off:

```
python3 -m pip install -r requirements.txt && make all read
python3 -m pip install -r requirements.txt && make check
```

| Target | Does |
|---|---|
| `make rtl` | synthesises the controller with Yosys and types out its kit-cell netlist into `build/rtl` |
| `make fit CORNER=ss` | sweeps every device size of the blocks in ngspice and fits alpha, threshold and drive into `model/params/ss.json` |
| `make fits` | `make fit` at the five corners |
| `make size` | applies the model's equations to the fits and writes `doc/sizing.md` |
| `make netlist` | types out the whole circuit, its metered copy, its two long benches and the write testbench into `build/netlist` |
| `make views` | copies the built controller, whole circuit and benches over the committed ones |
| `make layout` | draws the critical column with Magic into `build/layout/column.gds` |
| `make wire_loads` | extracts the drawn column through `signoff extract` and types the wire loads per cell pitch |
| `make read CORNER=sf ADDR=0x2D DATA=0xA5` | writes then reads one word on the whole circuit, with that word's row held as transistors, starting from its complement |
| `make crossings` | runs each block's shortest bench at the crossings of the supply and temperature ranges, outside CI, into `doc/crossings.md` |
| `make layout_png` | renders the drawn column to `doc/column_layout.png` and a pair of its cells to `doc/bitcell_layout.png` with KLayout, outside CI |
| `make logic` | runs the controller's cocotb testbench and reset test in Icarus (`logic/run.py`) |
| `make flow` | takes the controller through the stock OpenROAD flow on sky130hd and prints its slack at the slow and fast corners (`flow/run.py`) |
| `make vmin` | sweeps the supply of the whole circuit with mismatch at ss and sf, -40 and 105 C, outside CI (about 50 minutes on four cores), into `doc/vmin.md` and `doc/vmin.csv` |
| `make margin` | writes and reads the far cell of the drawn column in both polarities on the whole circuit with 20 mismatch samples at ss and sf, -40 and 105 C, 1.62 and 1.52 V, outside CI, and prints each sample's sense decision and write flip margins into `doc/margin.md` |
| `make power` | runs the macro bench at tt into `build/power` and writes the energy of every supply consumer per read and per write into `doc/power.md` (`scripts/power.py`) |
| `make datasheet RUN="..."` | writes `doc/datasheet.md` and its plots from the last `signoff run`, the model bench in it and `doc/vmin.csv`, with its own setup, hold and waveform runs, outside CI |
| `make test` | pytest of the fitting, sizing, model, netlist and measurement code |
| `make check` | all of the above, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

The corners are tt, ss, sf, ff and fs, named with the NMOS first. The kit's model sections are named the other way round, so corner sf loads the kit's fs section and corner fs its sf section.

## Sign-off

The project needs `signoff`, installed on this machine, to judge it. Only its last line, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that every failing item is on the pending list `signoff/pending`, which CI prints. The locked limits are `signoff/sram128x8.limits.toml` and `signoff/column.limits.toml`. `signoff/sram128x8.toml` judges the whole circuit, in which column 63 is simulated from its extraction, and `signoff/column.toml` the drawn column alone (DRC, LVS, extraction and the offset row). The project also needs ngspice, Yosys (with read_slang), Magic, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, the sky130A PDK under `PDK_ROOT`, and Python 3.11 with numpy, scipy, pytest and cocotb; `make layout_png` needs KLayout's Python module and `make datasheet` matplotlib.

CI (`.ci/run`) installs the Python packages (and Icarus Verilog from Debian's packages where it is missing), builds the controller, the fits, the sizing table and the whole circuit from source, runs pytest and `signoff run` on every configuration, and prints the pending list.

Times of whole `.ci/run` runs on clean clones with an empty HOME and a read-only copy of the shared folder beside them. Commit 8a0f0cb, the present circuit, took 61 minutes 24 seconds on 2 cores (`taskset -c 0,1`) with nothing else simulating, and 109 core-minutes (6,531 s of user and system time), green: the column ended SIGNOFF PASS and the whole circuit SIGNOFF OPEN with only the rows of `signoff/pending`. Inside it the whole circuit's spec check took 43.4 minutes and its planted faults 13.3 minutes, and the longest runs were macro 7.0 minutes, model 3.8, pattern 3.0, controller flow 1.0, disturb 0.9 and decoder 0.7 (from the run folders' file times). Commit aafc2a3, the same circuit with the model bench's regeneration deck at 2 ns, took 20 minutes 56 seconds on 8 cores and 114 core-minutes, and failed at the model bench at sf (design notes, "Model bench without a regeneration figure at sf"). Commit 54c370a, which changes only the power table's script and documents after 8a0f0cb, took 20 minutes 43 seconds on 8 cores and 113 core-minutes, green with the same verdicts. Earlier heads: commit f54629a took 25 minutes 18 seconds on 8 cores and 139 core-minutes, and commit 8cbeef3 61 minutes 32 seconds on 2 cores and 110 core-minutes, both green. Every bench's `minutes` is at least three times its longest run inside these runs (macro at most 8.9 minutes against 60, model 5.2 against 25, pattern 5.3 against 30, controller flow 1.2 against 10, cocotb testbench 0.2 against 3, offset 0.13 against 3, write 0.22 and the other decks at most 2.8 against the default of 30).

## Documents

| Document | Holds |
|---|---|
| `doc/design_review.rst` | the review of the architecture: each failing case, its fix and the test or run that covers it |
| `doc/design_notes.rst` | design failures met while building, with cause and fix |
| `doc/power.md` | energy of every consumer per read and per write at tt beside its C times swing times vdd, and where the next picojoule is (generated by `make power`) |
| `doc/sizing.md` | the sizing table of the model (generated) |
| `doc/mismatch.md` | sigma Vt of the matched devices against the kit's formula (generated) |
| `doc/crossings.md` | each block's shortest bench at the crossings of the supply and temperature ranges (generated) |
| `doc/column_layout.png`, `doc/bitcell_layout.png` | the drawn critical column and a pair of its cells (generated by `make layout_png`) |
| `doc/margin.md` | sense decision and write flip margins of each mismatch sample of the whole circuit at the slow corners and both temperature ends (generated by `make margin`) |
| `doc/vmin.md`, `doc/vmin.csv` | lowest passing supply of each mismatch sample of the whole circuit (generated by `make vmin`) |
| `doc/datasheet.md` | pins, timing, power, every row's figure with its source, the model, plots and the changes from the reference design (generated by `make datasheet`) |

## References

- Gu Ming, Yang Jun, "Optimization of SRAM Memory Cell Based on Physical Alpha-Power Law MOSFET Model", Journal of Electronics & Information Technology, 2007, vol. 29, no. 1. Sections 2.2 (equations (1) to (6)), 2.3 (cell ratios) and 3 (read-disturb and write-flip conditions (9) and (10)).
- Feng Guochen, Zheng Xinjian, Shen Xubang, "A New Memory Array Structure Decreasing Disturb Between Memory Cells", Chinese Journal of Semiconductors, 2005, vol. 26, no. 1. Section 3 (de-sequenced wordline and interval bitline decoding).
