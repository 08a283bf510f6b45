# Sizing table

Written by `make size` (model/size.py) from the alpha-power fits in model/params. Every figure here is from the model,
except the built column, which is read from the netlists in spice/.

| figure | tt | ss | sf | ff | fs |
|---|---:|---:|---:|---:|---:|
| R1 of the cell, (W/L) driver over (W/L) access | 4.00 | 4.00 | 4.00 | 4.00 | 4.00 |
| R1 needed at 3 sigma, equation (9) | 1.28 | 1.06 | 1.25 | 1.51 | 1.49 |
| 0-node rise in a read, mean (mV) | 147 | 110 | 109 | 187 | 178 |
| 0-node rise in a read, 3 sigma (mV) | 155 | 111 | 115 | 202 | 186 |
| threshold it must stay under, -3 sigma (mV) | 704 | 672 | 799 | 713 | 620 |
| R2 of the cell, (W/L) load over (W/L) access | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| R2 allowed at 3 sigma, equation (10) | 3.01 | 2.02 | 3.16 | 4.40 | 2.36 |
| 1-node level in a write, mean (mV) | 108 | 149 | 79 | 80 | 145 |
| 1-node level in a write, 3 sigma (mV) | 157 | 224 | 127 | 114 | 197 |
| threshold it must fall under, -3 sigma (mV) | 634 | 605 | 731 | 675 | 545 |
| wordline load, equation (1) plus wire (fF) | 138 | 137 | 138 | 138 | 138 |
| wordline strap resistance (ohm) | 81 | 81 | 81 | 81 | 81 |
| last driver PMOS width for 0.4 ns, equation (2) (um) | 2.10 | 2.52 | 2.10 | 1.68 | 2.10 |
| optimum fanout of the driver chain | 3.17 | 3.22 | 3.18 | 3.13 | 3.16 |
| bitline load, equation (4) with 16 cells and periphery (fF) | 15.1 | 15.7 | 15.7 | 14.4 | 14.3 |
| read line, eight legs, sense amplifier and wire (fF) | 21.0 | 21.3 | 20.7 | 20.7 | 21.3 |
| selected read path, bitline and read line (fF) | 36.1 | 36.9 | 36.4 | 35.2 | 35.6 |
| cell read current (uA) | 118 | 67 | 93 | 191 | 136 |
| time to a 120 mV split, equation (5) (ps) | 37 | 66 | 47 | 22 | 31 |
| time to a 180 mV split, equation (5) (ps) | 55 | 99 | 71 | 33 | 47 |
| chain inverter delay, equation (2) with a real edge (ps) | 16.5 | 25.3 | 21.3 | 11.6 | 13.8 |
| 180 mV window in chain inverters | 3.3 | 3.9 | 3.3 | 2.9 | 3.4 |
| trip level of the pulse gate on the replica bitline (mV) | 969 | 898 | 874 | 1071 | 1112 |
| wordline pulse, replica trip plus gate delays (ps) | 71 | 110 | 85 | 48 | 62 |
| split left on the read path once shared (mV) | 232 | 199 | 217 | 259 | 236 |
| read-line settling to 5 % after the wordline falls (ps) | 75 | 98 | 78 | 60 | 74 |
| half-selected bitline swing, cell current times pulse over the bitline (mV) | 555 | 469 | 502 | 632 | 586 |
| wordline power, equation (3) (uW) | 45.6 | 36.9 | 36.9 | 55.2 | 55.2 |
| bitline power, equation (6) at one access in two (uW) | 62 | 50 | 52 | 73 | 69 |

## Sizes

Each size the circuit sets, as its equation gives it at each corner and as built.

| size | tt | ss | sf | ff | fs | built |
|---|---:|---:|---:|---:|---:|---:|
| pulse-end replica cells | 4.2 | 3.4 | 3.9 | 5.0 | 4.3 | 3.0 |
| replica bitline capacitance (fF) | 23.2 | 23.6 | 23.8 | 22.8 | 22.5 | 23.2 |
| sae tap, stages after the end tap | 6 | 5 | 5 | 7 | 7 | 4 |
| wordline driver stages after the NAND2 | 3 | 3 | 3 | 3 | 3 | 1 |
| bitline precharge PMOS width (um) | 0.08 | 0.11 | 0.08 | 0.06 | 0.08 | 0.42 |
| read leg PMOS width (um) | 4.01 | 3.33 | 3.79 | 4.77 | 4.17 | 1.26 |
| sense amplifier input pair width at its built length (um) | 1.61 | 1.61 | 1.61 | 1.61 | 1.61 | 4.00 |

The equations behind the sizes:

- Replica: the replica bitline is taken as tall as the array, equation (4) with sixteen cells, wire and
  a precharge device. The cells are the number that pulls it from vdd to the trip level of the pulse gate
  within the time to a 180 mV split on the read path, less the gate delays from the replica to the
  wordline. Built, its capacitance is every load on the replica bitline.
- The wordline pulse is the replica bitline's trip time, with the built cells and load, plus the gate
  delays between the replica wordline's rise and the real wordline's fall. Half-selected cells pull their
  bitline alone for that time; the selected cell's charge is shared with the read line after the wordline
  falls.
- sae tap: sae must come after the wordline has fallen and the read line has settled to 5 % through the
  read leg (three time constants of the leg into the series bitline and read-line capacitance), counting
  every gate at the chain inverter's delay.
- Wordline driver: stages from the row NAND2, taken as an inverter of half its NMOS width, to the
  wordline of equation (1) at the optimum fanout, which solves f (ln f - 1) = gamma for the chain
  inverter's own load over its input load. The count is made odd to keep the wordline's polarity.
- Precharge: the PMOS restores a bitline from 0 V to within 12 mV of vdd in the 5 ns low phase at 100 MHz.
  A width under the 0.42 um minimum means the minimum device is enough.
- Read leg: the width that minimises the pulse, which grows with the legs' drain load on the read path,
  plus the read-line settling, which falls with the leg's resistance.
- Input pair: the pair and the latch each take half of the variance that the 10 mV offset limit allows,
  so each pair device has sigma Vt of 5 mV by the kit's mismatch formula.
- Chain inverter: equation (2) without wire, its own C_DG and C_DB included, with the input edge that an
  identical stage before it gives (Sakurai and Newton's 10 to 90 % swing over 0.8, from the drain-current
  law of the fits). For sky130_fd_sc_hd__inv_1 into 2.30 fF with a 53 ps input transition, the fall delay
  comes to 31 ps at tt against 35 ps in the kit's tt Liberty.

