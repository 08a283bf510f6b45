# Sizing table

Written by `make size` (model/size.py) from the alpha-power fits in model/params. Every figure here is from the model.

| figure | tt | ss | sf | ff | fs |
|---|---:|---:|---:|---:|---:|
| R1 of the cell, (W/L) driver over (W/L) access | 4.00 | 4.00 | 4.00 | 4.00 | 4.00 |
| R1 needed at 3 sigma, equation (9) | 1.28 | 1.06 | nan | 1.51 | 1.49 |
| 0-node rise in a read, mean (mV) | 147 | 110 | 109 | 187 | 178 |
| 0-node rise in a read, 3 sigma (mV) | 155 | 111 | 115 | 202 | 186 |
| threshold it must stay under, -3 sigma (mV) | 704 | 672 | 799 | 713 | 620 |
| R2 of the cell, (W/L) load over (W/L) access | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| R2 allowed at 3 sigma, equation (10) | 3.01 | 2.02 | 3.16 | 4.40 | 2.36 |
| 1-node level in a write, mean (mV) | 108 | 149 | 79 | 80 | 145 |
| 1-node level in a write, 3 sigma (mV) | 157 | 224 | 127 | 114 | 197 |
| threshold it must fall under, -3 sigma (mV) | 634 | 605 | 731 | 675 | 545 |
| wordline load, equation (1) plus wire (fF) | 119 | 118 | 119 | 120 | 119 |
| wordline strap resistance (ohm) | 160 | 160 | 160 | 160 | 160 |
| last driver PMOS width for 0.4 ns, equation (2) (um) | 1.68 | 2.52 | 1.68 | 1.26 | 1.68 |
| wordline driver stages after the NAND2 | 1 | 1 | 1 | 1 | 1 |
| bitline load, equation (4) with 16 cells and periphery (fF) | 14.4 | 15.1 | 15.1 | 13.8 | 13.7 |
| selected read path, bitline and read line (fF) | 40.2 | 41.1 | 40.6 | 39.4 | 39.8 |
| cell read current (uA) | 118 | 67 | 93 | 191 | 136 |
| time to a 120 mV split, equation (5) (ps) | 41 | 74 | 52 | 25 | 35 |
| time to a 180 mV split, equation (5) (ps) | 62 | 110 | 79 | 37 | 53 |
| chain inverter delay, equation (2) (ps) | 10 | 16 | 12 | 7 | 10 |
| 180 mV window in chain inverters | 5.9 | 7.1 | 6.8 | 5.1 | 5.3 |
| half-selected bitline swing (mV) | 1800 | 1620 | 1620 | 1980 | 1980 |
| wordline power, equation (3) (uW) | 39.4 | 32.0 | 31.9 | 47.7 | 47.7 |
| bitline power, equation (6) at one access in two (uW) | 149 | 126 | 127 | 173 | 172 |
