# Device mismatch

Written by `make mismatch` (model/mismatch.py): 40 copies of each matched device, seed 1, at corner tt,
each copy drawing its own mismatch. Sigma Vt is the sample deviation of the operating-point threshold at |Vds| = 50 mV,
beside the kit formula that `make size` uses. Both are from the schematic and the model, not from a layout.

| block | device | W/L (um) | sigma Vt, 40 copies (mV) | kit formula (mV) |
|---|---|---|---:|---:|
| bitcell | xpgl (nfet) | 0.42/0.3 | 23.4 | 25.5 |
| bitcell | xpdl (nfet) | 0.84/0.15 | 24.8 | 24.3 |
| bitcell | xpul (pfet) | 0.42/0.3 | 14.3 | 16.5 |
| sense_amp | xinl (nfet) | 6/0.5 | 1.9 | 2.2 |
| sense_amp | xlnl (nfet) | 4/0.3 | 3.8 | 4.0 |
| sense_amp | xlpl (pfet) | 2/0.3 | 7.5 | 7.6 |
