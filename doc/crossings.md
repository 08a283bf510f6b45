# Crossing corners

This page holds one run of each block's shortest bench at the crossings of the supply range (1.62 to 1.98 V) and the temperature range (-40 to 105 C) that the five locked corners leave out. `make crossings` writes it. Each bench runs once through `signoff sim`, one nominal sample without mismatch, and every figure is from the schematic.

Corner names give the NMOS first; the locked corners of the limits file map them to the kit's model sections. The first four crossings run a locked corner at another supply or temperature, and the last two a scratch corner in `build/crossings/crossings.toml` that sets res and cap against the transistors.

| Crossing | Corner | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | res and cap high |
| ff_hot_low | ff | 1.62 V | 105 C | res and cap low |
| sf_hot | sf | 1.62 V | 105 C | res and cap high |
| fs_cold | fs | 1.98 V | -40 C | res and cap low |
| ss_rc_low | ss | 1.62 V | 105 C | res and cap low |
| ff_rc_high | ff | 1.98 V | -40 C | res and cap high |

A figure with a row in the sign-off configuration is held to that row. The read SNM row asks for a mean over 40 samples at 1.62 V; here the one sample is held to its bar at the crossing's own supply. The offset row is a sigma and needs samples; the offset bench prints offset_mv only where its search brackets the trip point, so one run is held to printing it. Benches without a row are held to a functional check that they print: the decoder's pulse counts, the column read's dout_ok and the controller's bus codes in its write and read cycles, within the bench's own tolerance of 0.25. The controller bench's error count is not used, because `signoff sim` prints a bench's first 30 figures and that count comes later. For the bitcell, snm is the shortest of its three benches (snm, write and disturb). A run that crashes, times out or prints no figure fails.

| Block | Serves | Bench | Held to |
|---|---|---|---|
| bitcell | bitcell | snm | read_snm_mv >= 50 (row snm_mean) |
| row decoder | row decoder, replica row and sense-enable chain | decoder | wl_pulses = 1 (row decoder_read_pulses); wl_write_pulses = 1 (row decoder_write_pulses); sae_pulses = 1 (row decoder_read_sae); sae_write_pulses <= 0 (row decoder_write_sae); rsel_off_write_pulses <= 0 (row decoder_write_rsel_off); rsel_off_pulses = 1 (row decoder_read_rsel_off); wl_pulses = 1; wl_write_pulses = 1; sae_pulses = 1; sae_write_pulses = 0 |
| column | precharge, mux leg, write driver and sense amplifier in one column read | column | dout_ok >= 1 (row column_read); dout_ok = 1 |
| sense amplifier | sense amplifier | offset | offset_mv -5 to 5 (row sa_offset_mean); offset_mv printed |
| controller | controller cells | ctrl | errors <= 0 (row controller_sequence); write_wsel 127.75 to 128.25; write_wd 164.75 to 165.25; write_control 10.75 to 11.25; read_rsel 222.75 to 223.25; read_ra 4.75 to 5.25; read_control 12.75 to 13.25 |

| Block | Crossing | Figures | Result |
|---|---|---|---|
| bitcell | ss_cold | read_snm_mv 416.44 | pass |
| bitcell | ff_hot_low | read_snm_mv 375.71 | pass |
| bitcell | sf_hot | read_snm_mv 428.02 | pass |
| bitcell | fs_cold | read_snm_mv 433.58 | pass |
| bitcell | ss_rc_low | read_snm_mv 407.88 | pass |
| bitcell | ff_rc_high | read_snm_mv 464.38 | pass |
| row decoder | ss_cold | wl_pulses 1, wl_write_pulses 1, sae_pulses 1, sae_write_pulses 0, rsel_off_write_pulses 0, rsel_off_pulses 1 | pass |
| row decoder | ff_hot_low | wl_pulses 1, wl_write_pulses 1, sae_pulses 1, sae_write_pulses 0, rsel_off_write_pulses 0, rsel_off_pulses 1 | pass |
| row decoder | sf_hot | wl_pulses 1, wl_write_pulses 1, sae_pulses 1, sae_write_pulses 0, rsel_off_write_pulses 0, rsel_off_pulses 1 | pass |
| row decoder | fs_cold | wl_pulses 1, wl_write_pulses 1, sae_pulses 1, sae_write_pulses 0, rsel_off_write_pulses 0, rsel_off_pulses 1 | pass |
| row decoder | ss_rc_low | wl_pulses 1, wl_write_pulses 1, sae_pulses 1, sae_write_pulses 0, rsel_off_write_pulses 0, rsel_off_pulses 1 | pass |
| row decoder | ff_rc_high | wl_pulses 1, wl_write_pulses 1, sae_pulses 1, sae_write_pulses 0, rsel_off_write_pulses 0, rsel_off_pulses 1 | pass |
| column | ss_cold | dout_ok 1 | pass |
| column | ff_hot_low | dout_ok 1 | pass |
| column | sf_hot | dout_ok 1 | pass |
| column | fs_cold | dout_ok 1 | pass |
| column | ss_rc_low | dout_ok 1 | pass |
| column | ff_rc_high | dout_ok 1 | pass |
| sense amplifier | ss_cold | offset_mv -2.5312 | pass |
| sense amplifier | ff_hot_low | offset_mv -4.9688 | pass |
| sense amplifier | sf_hot | offset_mv -6.0938 | **fail**: offset_mv -6.0938, needs -5 to 5 |
| sense amplifier | fs_cold | offset_mv -3.8438 | pass |
| sense amplifier | ss_rc_low | offset_mv -4.9688 | pass |
| sense amplifier | ff_rc_high | offset_mv -2.3438 | pass |
| controller | ss_cold | errors 0, write_wsel 128, write_wd 165, write_control 10.948, read_rsel 223, read_ra 5, read_control 12.948 | pass |
| controller | ff_hot_low | errors 0, write_wsel 128, write_wd 165, write_control 11, read_rsel 223, read_ra 5, read_control 13 | pass |
| controller | sf_hot | errors 0, write_wsel 128, write_wd 165, write_control 10.999, read_rsel 223, read_ra 5, read_control 12.999 | pass |
| controller | fs_cold | errors 0, write_wsel 128, write_wd 165, write_control 10.999, read_rsel 223, read_ra 5, read_control 12.999 | pass |
| controller | ss_rc_low | errors 0, write_wsel 128, write_wd 165, write_control 10.983, read_rsel 223, read_ra 5, read_control 12.983 | pass |
| controller | ff_rc_high | errors 0, write_wsel 128, write_wd 165, write_control 11, read_rsel 223, read_ra 5, read_control 13 | pass |

Run on 2026-12-25 at commit 79c4a84, from the schematic, two ngspice runs at a time, in 8.1 minutes. 1 of 30 runs failed. Each run's deck and log are under `build/crossings/CROSSING/BENCH`.
