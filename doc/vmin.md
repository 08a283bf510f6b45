# Minimum supply

The whole circuit, with the extracted column 63, writes 0xa5 into word 0x7f (whose row starts at the complement of the data, with the other 15 cells of column 63 holding 0) and reads it back, at 100 MHz. Each chain starts at 1.62 V and steps the supply down by 100 mV until every sample fails. Every sample is a fixed-seed mismatch draw of all transistors (seeds 1 to 5 of `signoff sim --samples`). The same seeds are used at every supply, so a sample's lowest passing supply is the last supply of its unbroken run of passes from the top.

A run fails when any of the bench's checks fails. Its kinds are: write (a target cell does not hold its bit at the end of the write cycle), read (dout differs from the word in the read cycle), disturb (a cell outside the written word ends wrong), control (a wordline or sae pulse count is wrong), hold (dout moves before the read) and simulation (ngspice gave no result, which counts as a failure).

| Corner | Temperature (C) | Samples | Lowest passing supply of each sample (V) | Worst (V) |
|---|---:|---:|---|---:|
| ss | -40 | 5 | 1.42, 1.42, 1.42, 1.42, 1.42 | 1.42 |
| ss | 105 | 5 | 1.42, 1.42, 1.32, 1.32, 1.32 | 1.42 |
| sf | -40 | 5 | 1.52, 1.52, 1.42, 1.42, 1.52 | 1.52 |
| sf | 105 | 5 | 1.52, 1.52, 1.42, 1.42, 1.42 | 1.52 |

## Failures

| Corner | Temperature (C) | Supply (V) | Sample | Kinds | Detail |
|---|---:|---:|---:|---|---|
| sf | -40 | 1.42 | 1 | read | read 0x25 |
| sf | -40 | 1.42 | 2 | read | read 0x25 |
| sf | -40 | 1.42 | 5 | read | read 0x25 |
| sf | -40 | 1.32 | 1 | read | read 0x25 |
| sf | -40 | 1.32 | 2 | read | read 0x25 |
| sf | -40 | 1.32 | 3 | read | read 0x25 |
| sf | -40 | 1.32 | 4 | read | read 0x25 |
| sf | -40 | 1.32 | 5 | read | read 0x25 |
| sf | 105 | 1.42 | 1 | read | read 0x25 |
| sf | 105 | 1.42 | 2 | read | read 0x25 |
| sf | 105 | 1.32 | 1 | read | read 0x25 |
| sf | 105 | 1.32 | 2 | read | read 0x25 |
| sf | 105 | 1.32 | 3 | read | read 0x25 |
| sf | 105 | 1.32 | 4 | read | read 0x25 |
| sf | 105 | 1.32 | 5 | read | read 0x25 |
| ss | -40 | 1.32 | 1 | write, read | bits 0 2 3 6 7 not written; read 0x68 |
| ss | -40 | 1.32 | 2 | write, read | bits 0 1 2 3 4 5 6 7 not written; read 0x5a |
| ss | -40 | 1.32 | 3 | write, read | bits 0 1 2 3 4 5 6 7 not written; read 0x5a |
| ss | -40 | 1.32 | 4 | write, read | bits 0 1 2 3 4 5 6 7 not written; read 0x5a |
| ss | -40 | 1.32 | 5 | write, read | bits 0 1 2 3 4 5 7 not written; read 0x1a |
| ss | 105 | 1.32 | 1 | read | read 0x25 |
| ss | 105 | 1.32 | 2 | read | read 0x25 |
| ss | 105 | 1.22 | 1 | read | read 0x25 |
| ss | 105 | 1.22 | 2 | read | read 0x25 |
| ss | 105 | 1.22 | 3 | read | read 0x25 |
| ss | 105 | 1.22 | 4 | read | read 0x25 |
| ss | 105 | 1.22 | 5 | read | read 0x25 |

## Run

Run on 2026-12-24 at commit bf32db7 with `make vmin`, 85 whole-circuit runs (27 failed) in 52 minutes, four ngspice runs at a time. Every figure is from the whole circuit with the extracted column. Each run's deck and log are under `build/vmin/`, and `doc/vmin.csv` holds every run's result.
