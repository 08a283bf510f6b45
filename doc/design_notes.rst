Design notes
============

Failures met while the first cut was built, each with its cause and fix. Figures are from the schematic, in the block bench named, at the corner given.

Wordline pulse too long
   With a full three-stage quarter-size replica driver and three inverters before the end tap, the wordline pulse was 0.35 ns and half-selected bitlines fell about 1.5 V (disturb bench, tt) because the cell current is near 100 uA. The replica row now has the row NAND2 and a quarter of the last driver stage only, and the end tap is one inverter after the replica wordline.

Sense enable before the wordline
   The first tap chain fired sae before the far-end wordline had risen, which gave almost no split. The five inverters of the sae tap have a channel length of 0.21 um, so the chain tracks the cell's long pass gate.

Sense enable tap set on the wrong load
   The decoder bench first had one sense amplifier on sae, so sae came about 80 ps early against the eight of the macro (decoder bench, tt). The bench now carries all eight, and the sae NAND3 and driver were enlarged.

Systematic offset from the output latch
   The NAND SR latch loaded the two StrongARM outputs differently with its stored state, which gave about 40 mV of offset (offset bench, tt). The NMOS driven by each StrongARM output now sits at the vss end of its stack.

Offset sigma with the starting sizes
   An input pair of 3/0.5 with 2/0.3 latch NMOS gave 11 mV of offset sigma at fs (offset bench). The pair is 6/0.5, the latch NMOS 4/0.3 and the latch PMOS 2/0.3.

Controller reset lost in synthesis
   Yosys folded the asynchronous clear of the input latches into their enables. The latches are mapped straight onto sky130_fd_sc_hd__dlrtn_1.

din latches open in a read
   Enabled from the latched we, the din latches opened briefly in a read that followed a write. They now open on clk low and we.

Access measured from the wrong clock edge
   The macro bench's first access measures counted clock rises from the start of each cycle's window, so they found no edge. They now start a fixed delay before the cycle's edge.

Fit stuck at its starting point
   The first alpha-power fit worked on currents in amperes, and for the 0.42/0.30 pfet at ss and sf it stayed at its starting values, with 24 % and 34 % of full current in error (``make fit``). The gate and drain sweeps are now fitted normalised to their largest current, and the worst error at any corner is 1.2 %.

Parameterised devices unread by the fit
   ``make fit`` first read only devices with literal sizes, so it stopped at the row decoder, whose inverters take their widths as subcircuit parameters. The sweep now resolves each instance's parameters from its subcircuit's defaults (``model/netlist.py``, ``device_sizes``).

The failures below were met while corners, mismatch and power were closed and the critical column was drawn. Runs named ``macro`` are ``signoff sim signoff/sram128x8.toml macro --corner C``, and ``column`` and ``write`` the block benches of the same configuration. Each figure says whether the circuit had estimated wire loads or the extracted column with the wire loads typed from it.

Write lost behind a late wsel
   After the pulse was timed by the replica column, the write of 0x3C to 0x7B, right after a write to row 11, failed in every bit (macro, tt, estimated wires). wsel rose about 0.45 ns after the clock edge through the wl_en gating and met only the end of a pulse timed for reads. Two of the replica cells now discharge in reads only, so a write gets a longer pulse, and wsel opens while the address settles in the low phase, so that a write waits only for wen.

Sense amplifier kickback on the bitlines
   rsel_b7 rose 0.1 ns after sae, and the high bitline of column 63 fell 475 mV while the wordline was still up (macro, tt, estimated wires). The decoder now gives rsel_off from the fifth stage of the tap chain, which closes the read legs through the controller, and sae comes from the sixteenth stage. In the macro the controller's path from rsel_off to rsel_b7 takes about 0.3 ns, twice what the column bench's three-gate stand-in suggested, so the chain was lengthened until rsel_b7 rose 0.15 ns before sae (macro, tt, extracted column).

Read lines left low after sae
   With sae held until wl_en fell, the StrongARM input pair drew the read lines down to about 0.9 V, and every read paid to restore 16 read lines (rl_cm_drop 914 mV, macro, tt, estimated wires). sae is now a pulse of seven chain stages. Once the output latch holds the data the sense amplifier resets, its input pair gives the charge back, and the read lines end the cycle 120 to 170 mV below vdd.

Pulse counter counting two sae pulses for one
   The macro bench counted the rises of a 20 mV wide threshold of sae by integrating its derivative, and with 20 ps steps a steep sae edge counted as two (macro, tt). The threshold is now 0.15 V wide, which spreads the edge over several steps.

Pulse too short at sf with the drawn cell's wordline
   The drawn cell is 7.43 um wide, and its extracted wordline carries 1.8 fF a cell against the estimate of 0.35 fF. With the pulse enable at the last NAND of each row, the far-end wordline peaked at 1.14 V at 1.62 V and the split was 104 mV (column, sf, extracted wire loads). The pulse enable now gates the four pa predecode lines, each row is a NAND2 and a 6/12 driver, and the replica wordline carries an eighth of the row's load, so it leads the real one by more.

Write failure at ss with four write replica cells
   With four of eight replica cells active in writes, bit 7 of 0x7F stayed 0 at ss (macro, ss, extracted column, split -109 mV in the next read). The far-end wordline peaked at 1.47 V of 1.62 V, and the high side of column 63 sagged to 1.1 V, because the NMOS write leg passes only up to wsel minus a threshold and the cell pulled that side down. The write bench at sf still passed 100 seeds with 83 ps of margin, so the write bench alone did not show it. Two replica cells now act in writes and two more in reads.

Split lost to the read line
   At sae the read line holds the bitline's fall shared with its own capacitance: the extracted read line carries 12 fF of wiring, eight legs and the 6/0.5 input pair, about three times a bitline. With eight replica cells in reads the split was 138 mV at tt and 92 mV at ss (macro, extracted column). Four replica cells in reads give 219 mV at tt, 162 mV at ss and 176 mV at sf (macro, extracted column), at the cost of a half-selected swing of 780 mV at tt.

Sizing tool stopped by the sae pulse
   ``make size`` expected one inverter into the sae gate, and the sae pulse adds a second from the end of the chain. The tap is now the input nearest the replica bitline. Where the pulse's own gate delays outlast the time to the split target, the table gives the replica cell count as inf instead of stopping on a negative time.

Power row missed after four attempts
   The average_power row (at most 0.6 mW at tt, read and write alternating at 100 MHz) is still missed. Each attempt below is a macro run at tt.

   1. First cut: 0.656 mW (schematic, estimated wire loads). Half-selected bitlines swung 1.09 V, and three clkbuf_16 drove pre_b.
   2. Precharge PMOS of 0.42 um, pre_b from one clkbuf_8, the pulse ended by the replica column: 0.600 mW (schematic, estimated wire loads).
   3. sae as a pulse, read legs closed before sae, six replica cells in reads: 0.579 mW (schematic, estimated wire loads).
   4. The extracted column in the whole circuit, with the wire loads typed from it: 0.692 mW with eight replica cells in reads, and 0.754 mW with the two in writes and four in reads that the split and the write at ss need (read 7.82 pJ, write 7.25 pJ). With the two reads of 0x7E added to the bench, the CI run of commit 9d54b0e gives 0.752 mW (read 7.89 pJ, write 7.15 pJ).

   The drawn cell is 7.43 um wide and 1.96 um tall, against the 2.8 by 3.4 um of the first estimate. Every line that runs across the 64 columns (wordline, pre_b, wsel, rsel_b, wen, sae) now carries about 91 fF of wire, and these lines take about 2.2 pJ of each cycle. Bitline energy does not depend on the bitline's capacitance to first order, since the cell current and the pulse set the charge, so a narrower, taller cell with the two inverters in two device rows would save most of that wire. That needs the bitcell and the column's precharge and mux rows redrawn.

Controller bench windows after wsel moved into the low phase
   Once wsel opened in the low phase, the controller bench still expected wsel low during a write's set-up, and its glitch window started 1 ns after the falling edge. At ss, 1.62 V and -40 C wsel falls about 1.5 ns after that edge, when the opened latches have passed the next cycle's we, and rsel_b took more than 0.9 ns to settle after rsel_off (``make crossings``, ss_cold and ss_rc_low). The bench now expects wsel high in a write's set-up, watches for wsel from halfway through the low phase, and reads the released rsel_b 1.9 ns after rsel_off. The macro bench keeps its own check that rsel_b rises before sae.

Write and disturb benches on the schematic column
   The write and read-disturb benches built their column from schematic cells and bitline sections, so the write_flip and read_disturb rows were judged without the drawn column. Both benches now instantiate the drawn column, which signoff simulates from its extraction. At sf the write of 100 seeds still flips in every run, with at least 135 ps to spare before the far-end wordline falls (write, sf, extracted column). The SNM benches stay on the schematic bitcell: the extraction holds capacitance only, which a DC butterfly does not see, and LVS ties the drawn cell's devices to the schematic's sizes.

The failures below were met while the controller's flow, its cocotb testbench, the split model and the minimum-supply sweep were built. Runs named ``ctrl_flow``, ``ctrl_bench`` and ``model`` are the command benches of ``signoff/sram128x8.toml``, run through ``signoff sim``.

Clock-tree synthesis stopped on kept cells
   With the latches and the pre_b clock buffer marked don't-touch, clock-tree synthesis stopped with ODB-0370, because they sat on the clock net it had to rewire. Only the cells that drive ports are kept now, and the tree is built on din_gate_n alone. clk drives wl_en, wen, rsel_b, pre_b and the latches directly, as in the whole circuit, since a tree on clk added about 0.2 ns to wl_en (``ctrl_flow``).

Repair after the clock tree stopped
   repair_timing after clock-tree synthesis stopped with ODB-0445. The tree is now built with ``-apply_ndr none``.

pre_b driver removed by buffer removal
   The flow's buffer removal took out the clkbuf_8 on pre_b and left the clk port driving 281 fF. The port drivers are marked don't-touch from the floorplan on.

Hold repair blocked by borrowing latches
   A latch that borrows shows zero setup slack, so hold repair would not add delay in front of it and din kept -0.18 ns of hold slack. After clock-tree synthesis the flow runs a second hold repair that may cost setup, with a setup margin of 0 and a hold margin of 0.2 ns, because a setup margin of 0.05 ns made repair speed the hold buffers up again after global routing.

Setup missed on the read-leg gates
   The first flow run missed setup by 0.65 ns at the slow Liberty corner, all on rsel_b. Synthesis had put rsel_off and clk through one and4bb_4 with a fanout of eight, then an or3b and the buf_8 line driver, 1.37 ns from rsel_off against a window of 0.9 ns (rsel_b must close 0.1 ns before sae) and 1.9 ns from clk against 1.28 ns. Each attempt below is ``ctrl_flow``, worst setup slack at the slow corner.

   1. One inverter on rsel_off, a nand3_2 and a buf_16 for each line: -0.049 ns. The flow upsized the inverter, which loads the port.
   2. One inv_8 on rsel_off, an and2 of clk, column and rd, and a nand2_8 that drives each line with no buffer behind it: -0.123 ns. The close path missed by 0.04 ns, and the rest came from or3b cells in the column decode.
   3. As 2, with abc kept from cells with inverted inputs and the rsel_off inverter kept as drawn: -0.0075 ns, with hold at 0.33 ns and no routing violation.

   At the transistor level the new gates close rsel_b 0.23 ns after rsel_off at ss, against 0.57 ns before, so the read legs close 0.15 to 0.22 ns earlier (macro, tt and ss, extracted column). The flow's model of rsel_off's driver, an inv_2, alone costs 0.22 ns of the window, and any structure needs two inverting stages after the port, so the last 8 ps need a stronger rsel_off driver in the row decoder, gated by rd so that writes leave the eight gates quiet.

   4. rsel_off from a NAND2 of ts4 and rd and an inverter of the kit's inv_4 widths, in place of the 0.84/1.68 um inverter on ts5. The decoder testbench now loads rsel_off as the controller does (16 cell pitches of wire and an inv_8's gates) and prints the times that the constraints take. Its ss run gave 0.57 ns from wl_en to the driver's input, 0.68 ns to rsel_off and 1.57 ns to sae. The constraint file had taken rsel_off at 0.58 ns at the driver's output and then added an inv_2's delay on top; it now takes the driver's input, with inv_4 as the driving cell (``signoff sim ... decoder --corner ss``). ``ctrl_flow``: setup +0.054 ns at the slow corner, hold 0.31 ns, no routing violation. The row is met.

   The stronger driver closes the read legs earlier: at tt, on the whole circuit with the extracted column, the legs close 0.93 ns after the edge against 1.02 ns, sae fires at 1.32 ns in both, and the split falls from 216 to 202 mV (``signoff sim ... macro --corner tt`` on both versions). At ss the legs close at 1.36 ns against 1.49 ns and the split is 157 mV against 162 mV (the sign-off runs of commits b7bc047 and 71bac1a), still 37 mV above its row. Average power moved from 0.7889 to 0.7873 mW in the same two runs: rsel_off now stays low in writes (decoder testbench, ``rsel_off_write_pulses`` 0), so a write takes 7.46 pJ against 7.55 pJ, but a read takes 8.29 pJ against 8.23 pJ, the decoder's share growing by 0.05 pJ with the inv_4.

Power attempt 5
   The new read-leg gates swing 137 fF behind the rsel_off inverter in every access, writes included, because rsel_off toggles in writes too. The controller takes 2.44 pJ a read and 2.34 pJ a write against 2.15 and 1.98 pJ, and the power row went from 0.752 to 0.789 mW (macro, tt, extracted column). The rd-gated rsel_off driver of setup attempt 4 took back 0.09 pJ of the write and added 0.06 pJ to the read: 0.787 mW at tt (same runs, extracted column).

Split model with a constant cell current
   Equation (5) with the cell current at full wordline and a window from wordline rise to the closing of the read legs gave 531 mV at tt against 228 mV on the transistors (``model``, +133 %). The far-end wordline peaks at 1.59 V and spends much of its window on its edges. The model now steps equation (5) in time on the wordline, pre_b, rsel_b and sae waveforms of a timing block run at the same corner, with the cell current balanced between access device and driver, channel-length modulation from the drain sweep, charge sharing through the PMOS read leg by the square law on the fit's linear-region slope, the couplings of the extracted column and the neighbour's pull. That gave +9.0, +6.4 and then, with the half-selected bitlines free to load the wordline in the timing block, +3.4 % at tt. The worst corner is fs at 10.9 %: there the sense amplifier's tail conducts before sae reaches half the supply, and the input pair pulls the higher read line down, which a model of the sense amplifier as its input capacitance does not see.

Access time of the model
   The model's access time (``model/timing.py``, from the committed fits with no simulation) reads 1.09 ns at tt and 1.59 ns at ss against 1.91 and 2.83 ns on the whole circuit. Equation (2) gives 16.5 ps for a minimum inverter driving its twin at tt, where ngspice gives 26.9 ps, the clock buffer's high-threshold PMOS is not among the fitted devices, and the drawn column's sense amplifier is 230 ps slower from its wiring. The controller's cocotb testbench takes its read delay from this function, so its dout arrives early against the circuit. It must only come within the clock's high phase.

Write failure at sf and 105 C with mismatch
   The first run of ``make vmin`` (``doc/vmin.md`` as committed in 71bac1a, on the controller before its read-leg gates changed) found one of five mismatch samples at sf, 1.62 V and 105 C that did not write bit 7 of 0x7F, the far cell of the drawn column, at 1.62, 1.52 and 1.42 V. The locked write row is at sf and -40 C, where all 100 seeds of the write bench flip, and the crossings of ``doc/crossings.md`` have no mismatch. A rerun of the failing deck outside ``signoff`` drew other mismatch and wrote correctly, so the failing draw was not examined further. The second run, on the final controller, passed all five samples there down to 1.52 V, but its draws differ because the device list changed, so this is no fix. It is listed in the design review as open.

Two sign-offs side by side
   Running the drawn column's sign-off beside the whole circuit's, to fill idle cores, slowed every whole-circuit run: a macro corner took 14.1 minutes against 7.8, and the spec check 25.2 minutes against 19.6 (clean-clone ``.ci/run`` of commit bf32db7 on 8 cores, stopped after its spec check, against that of b7bc047). Eight cores were already busy, so the column's 200 offset runs only shared them. ``make signoff`` runs the two one after the other again (commit eaff636).

The failures below were met while the read and the write were given margin over corners, temperature and mismatch. Runs named ``macro`` and ``decoder`` are ``signoff sim signoff/sram128x8.toml BENCH --corner C`` on the whole circuit with the extracted column 63, and ``margin`` is ``make margin``.

Decision at the end of the sae pulse
   Column 63's StrongARM output crossed half the supply 0.42 ns after sae rose and 0.16 ns before the seven-stage sae pulse ended at ss (macro, commit 2ceb0ec), so its output latch flipped while sae was already falling. The read legs had closed before sae, and the input pair's kickback drew the floating read lines down to 1.12 and 0.99 V, where the pair had little overdrive left. sae now holds until wl_en falls, and the read legs close six chain stages after sae rises, so the kickback is shared with the bitline while the pair decides. At ss the decision comes 0.39 ns after sae with 3.39 ns to spare before sae falls, and the read lines stand near 1.35 and 1.2 V when it is made (macro, ss, commit 173baae, and the CI run of b33841e). The read lines now end the high phase about 0.58 V below vdd at tt against 0.15 V, and a read takes 8.61 pJ against 8.29 pJ (macro, tt, commit 173baae).

rsel_off in the low phase after a write
   The NAND of rd and ts4 that drove rsel_off rose 0.6 ns after the clock fell on a write, since rd rose as the latches opened for the next read while ts4 still stood high from the write's replica discharge, and the read-leg gates swung for nothing (macro, tt). The decoder bench ran a write only after a read, so it did not show this; run with a read after the write, the old decoder gives one rsel_off pulse in the write's cycle (decoder, tt). rsel_off is now a NAND3 that takes wl_en as well, and a write takes 7.06 pJ against 7.46 pJ (macro, tt, commit 173baae).

Write short at sf and 105 C with mismatch
   One of 20 mismatch samples of the whole circuit did not write bit 7 of 0x7F, the far cell of the drawn column, at sf, 1.62 V and 105 C, and two more wrote with 25 and 27 ps to spare (``make vmin`` deck on the held sae). With two replica cells in writes, the pulse ended while the far end of the wordline stood at 1.54 V. The high bitline sagged to 1.08 V through the NMOS write leg, so the cell sat near its trip point while the wordline was high and resolved only after it fell. One replica cell now discharges in writes and all four in reads. The write pulse at sf is 0.50 to 0.60 ns against 0.35 to 0.41 ns, and all 20 samples write with at least 217 ps before the wordline falls at 105 C and 261 ps at -40 C. The read pulse is unchanged (decoder, tt and ss). A write at tt costs 7.76 pJ against 6.91 pJ on the same deck, because the half-selected bitlines discharge longer.

Write bench blind to the write failure
   The write bench flipped all 100 seeds at sf and 105 C with at least 66 ps to spare while the whole circuit missed a write there. Its clock came through a kit buffer, wen drove one write driver instead of eight, and each cell on the wordline was a lumped 1.2 fF. In the whole circuit the low write line was still at 0.52 V when the far end of the wordline crossed half the supply, against 0.24 V in the bench. The bench is now typed by ``scripts/make_write_bench.py``. It holds the controller cells on the write's paths with the latches at their levels, the whole circuit's clock source and loads, eight write drivers on wen, and at every wordline pitch the pass gates and pull-down of a cell holding 0. Without mismatch it gives 94 ps of margin against 96 ps in the whole circuit, and on the old decoder it misses 4 of 100 seeds at 105 C. It simulates one write in about 5 s at 105 C and 8 s at -40 C, against 10 and 14 s.

Offset measured outside the read's conditions
   The offset bench tied rsel_b low and held the bitlines through 100 kOhm, while a read senses with the bitlines floating after the wordline's fall and, since the change above, the read legs open as sae rises. The model bench ran its own deck on a netlist cut to the sense amplifier, and its offset (3.9 to 4.9 mV sigma) disagreed with the row's (7.7 mV at fs). The deck now floats the bitlines from the split, drives sae through the row decoder's own inverter into the whole line's load and closes the legs through a pull-up like the controller's, with the edges and common mode of the macro bench at tt. Both configurations and the model bench run it. The extracted column gives 7.42 mV sigma and +0.72 mV mean at fs (``signoff sim signoff/column.toml offset --corner fs --samples 40``).

Model bench voided by a solved operating point
   In the 2-core CI run of commit 792c615 the model bench's whole-circuit deck at fs printed a singular-matrix warning on xsram.rblb7 at its operating point, which dynamic gmin stepping then solved, and ran to its end with every measure found. The bench voided every run whose log named a singular matrix, so the model_split_agreement row had no value at fs and the run failed. A singular matrix now voids a run only where no gmin or source stepping completes after it; an error, an abort or a timestep too small still void it (``tests/test_model_deck.py``). The same deck gives 11.6 % at fs (``signoff sim signoff/sram128x8.toml model --corner fs``).

The failures below were met while the cell was redrawn at the array's pitch and the power row was worked on. Runs named ``column`` are ``signoff run signoff/column.toml``, and ``macro`` is ``signoff sim signoff/sram128x8.toml macro --corner C`` on the whole circuit with the extracted column 63 and the wire loads typed from it.

Butted well tap beside the pull-ups
   The first compact cell placed its n-well tap between the two pull-up gates, butted against the pull-up diffusion, so that the supply contact and the tap shared one place. Magic's full rules refused it twice: a pFET must keep 0.27 um from any n diffusion (diff/tap.3), and the p diffusion beside a butted junction 0.125 um (nsd.5b). Meeting both there would have made the cell 0.15 um taller. The taps now sit on the cell's two x edges at the pair's supply edge, where the next columns of an array share them, and the cell stayed at 2.32 by 3.22 um.

Supply strap beside blb
   The met2 strap that joins the pairs' supply lines in the drawn column first ran 0.35 um from blb along the whole array, and the extraction gave blb 11.0 fF of wiring against 9.0 fF on bl. The strap now runs 2 um away, and the two bitlines carry 9.04 and 8.97 fF (``signoff extract signoff/column.toml column``, commit 98d505c). In an array the strap column would sit beside the last column, where the pair must stay matched as well.

Power attempt 6
   With the cell at 2.32 um a wordline carries 0.64 fF of wire per cell against 1.80 fF, and the select, precharge and enable lines 0.99 fF per pitch against 1.44 fF (wire loads typed from the column's extraction). The periphery lines gained less than the cell's width suggests, since each runs across the pitch as a poly comb under a met1 strap. The whole circuit gives 0.807 mW against 0.839 mW (macro, tt, commit 98d505c): a read takes 8.70 pJ and a write 7.45 pJ. The decoder and the controller lost 0.30 and 0.32 pJ a read and 0.24 and 0.23 pJ a write, but the array gained 0.48 pJ a read. The lighter wordline reaches the far cells sooner while the pulse still ends a fixed number of gates after the replica bitline trips, so the split at sae grew from 202 to 325 mV at tt and from 160 to 246 mV at ss (macro, tt and ss). The waveforms at tt show where the rest goes. In a read the half-selected bitlines fall about 1.1 V in a wordline pulse of about 0.3 ns, three times the selected column's 0.36 V, whose bitline carries the read line, and the sense amplifier's kickback then draws the selected bitline and both read lines about 0.4 V further down. In a write the half-selected bitlines fall to ground, while the far cell has flipped 0.25 ns before the wordline falls.

Power attempt 7, not kept
   A write replica ended the write's wordline pulse. A replica cell holding 0 was written with a 1 in every write, through copies of the write driver, the write line's wire and idle legs, the NMOS write leg and a bitline with the column's loads, and its flip discharged the replica bitline through four more pull-downs. Its wordline was wl_en itself, passed in writes only, so that it ran ahead of the far cell by the time that the pulse's end takes to reach the far wordline (about 490 ps at tt). On the circuit with the 7.43 um cell a write took 7.75 pJ against 7.95 pJ, and the power row came to 0.831 mW against 0.839 mW (macro, tt, commit 4c4d501 with the change), while the smallest write margin over 100 seeds at sf and 105 C fell from 224 to 143 ps (write bench, sf). A version that watched the replica's other storage node saved twice as much and missed one seed by 1.2 ps. About 50 devices and a second self-timed event for 1 % of the power were not worth keeping. Both pulses are set less by their replica than by the path from the pulse's end to the far wordline, which reads and writes share, and a shorter path there is where the next attempt on the bitlines' energy belongs.

Power attempt 8, not kept
   The sense amplifiers of bits 0 to 6 take 1.63 pJ a read (``doc/power.md``), and the charge of their inner nodes accounts for only 40 % of it. Halving the tail to 2.0 um in those seven (schematic; bit 7 stayed as drawn) lowered that figure to 1.58 pJ and the power row to 0.801 mW against 0.807 mW, with the access 0.02 ns shorter, since sae carries less gate (macro, tt and ss, commit 0de3e2b with the change). So the current through the latch while it resolves is not where the rest goes. By charge balance the read lines' kickback dip, about 0.66 V at tt, is paid in this row, and the input pair's size sets both that dip and the offset. The tail was left at 4.0 um.

Power attempt 9, not kept
   A weaker cell would lower the charge that each half-selected column loses in a pulse of the same length. The pass gates were lengthened from 0.30 to 0.40 um in the macro deck at tt, in the schematic cells, the replica cells and the extracted column's 32 pass gates alike (deck of commit 96ed7b5, edited by hand, not a committed change). The half-selected bitlines took 1.64 pJ a read against 1.84 pJ and 2.95 pJ a write against 3.00 pJ, the split fell from 325 to 286 mV and the power row came to 0.801 mW against 0.807 mW. The write's pulse is timed by one replica cell, which the change weakens as much as the far cell, so the write's pulse grew and its half-selected bitlines still fell to ground. The cell was left as drawn.

Power attempt 10
   Four changes were made together on the lines that the energy table of ``doc/power.md`` pointed to. A read's wordline pulse now ends from the replica bitline through ``end`` onto the pb predecoders, which became NOR2 gates, two gate delays sooner than the pulse enable allows. ``end`` is gated by rd and wl_en, so the tap chain stays still in writes, and the replica column holds two cells that discharge in every access and one that discharges in reads only. The read-leg release delay lost four of its six stages and its driver shrank to about an inv_1, since it only has to close the legs after the decision has started. The controller's drivers were resized for the lines of the 2.32 um pitch (wl_en and wsel on buf_4, wd on buf_2, the read-window gate an and3_1). The read-line equaliser was removed and the StrongARM tail halved to 2.0 um in all eight bits, the drawn one included.

   On the whole circuit with the extracted column the power row came to 0.716 mW against 0.807 mW, a read taking 7.66 pJ and a write 6.66 pJ (``macro``, tt, commit d5899be). The half-selected bitlines took 1.42 pJ a read and 2.57 pJ a write against 1.84 and 3.00 pJ, and their swing 817 and 1506 mV against 1066 and 1748 mV. The read-window gates fell from 0.42 to 0.07 pJ a read, the sae line from 0.56 to 0.49 pJ and rsel_off from 0.19 to 0.10 pJ, while the tap chain now spends 0.31 pJ in a read and nothing in a write. Read access is 1.94 ns and the split 244 mV at tt, and 2.92 ns and 201 mV at ss (``macro``, ss, same commit). All 100 seeds of the write bench flip at sf, with at least 149 ps before the wordline falls at -40 C and 119 ps at 105 C (``signoff sim signoff/sram128x8.toml write --corner sf``, same commit).

   Removing the bitline equaliser as well was tried in a worktree and not kept, because the specification names a PMOS precharge-and-equalise pair. Its effect on power was not measured alone.

   The tt waveforms of the same run show the wordline's far end high for about 0.25 ns in a read, rising at 0.55 ns after the clock and falling by 0.85 ns, and sae rising 0.45 ns after it has fallen. The selected column's bitlines stand 292 mV apart when sae rises, and the input pair's kickback then takes the read lines and the selected bitlines down by about 0.4 V before the read legs close. In a write the far cell of the drawn column flips 0.72 ns after the clock and the wordline falls 0.13 ns later, while the half-selected bitlines fall to 0.24 V and the selected column's high bitline sags to 0.97 V through the NMOS write leg.

Power attempt 11
   The sense amplifiers' input pair was narrowed from 6.0 to 4.0 um at 0.5 um and the latch NMOS from 4.0 to 3.0 um, in the schematic and in the drawn column alike, because the pair's gate charge is the read lines' kickback and the resets pay it back in every read. The sae driver shrank to 3.0/6.0 um behind a 1.5/1.0 um NAND3, and the sense-enable chain became four taps, two of them with 0.68 um channels, for the delay of the sixteen minimum taps before. The read-leg release taps went to 0.28 um so that the legs still close as long after sae as before. Alone on top of attempt 10 this gave 0.692 mW against 0.716 mW, 7.19 pJ a read against 7.66 pJ, with the access 1.93 ns and the split 258 mV at tt and 2.89 ns and 213 mV at ss (``macro``, tt and ss, commit 00c6833). The offset sigma on the extracted column is 7.79 mV at fs and 6.51 mV at ss (``signoff sim signoff/column.toml offset``, same commit). A 1.0 um tail on top gave 0.688 mW but 3.12 ns of access at ss, past the stretch row, and was not kept. A chain whose first tap had a long channel loaded ``end`` and delayed the end of the read's pulse, so the half-selected bitlines took more (0.704 mW), and was not kept either.

Power attempt 12
   The pulse enable's inverter shrank from 3.0/6.0 to 2.0/4.0 um and the pa predecoders' NAND3 gates from 2.5/1.7 to 1.68/1.26 um, and the ra and wd drivers went from buf_2 to buf_1. Alone on top of attempt 10 this gave 0.697 mW (``macro``, tt, commit f785e52). About half of the saving is in the array: the slower pa edge makes the wordline rise a little later while a read's pulse still ends at the same time, so the half-selected bitlines took 1.28 pJ a read against 1.42 pJ, and the split fell from 244 to 218 mV at tt and from 201 to 176 mV at ss (same runs). The controller flow closed with 0.0015 ns of setup slack at the slow corner. Resizing the row nand and the wordline driver as well gave 0.689 mW, but five of its sizes lie outside the model's fitted table and its split at ss fell to 174 mV, so it was not kept. A clkbuf_4 on pre_b saves 0.04 pJ a cycle in a deck of its own, but leaves pre_b at 98 % of vdd only 1.27 ns after the falling edge at ss against 0.72 ns, and was not kept.

Power attempt 13, not kept
   All three replica cells were made to discharge in writes as well, and the write legs widened from 1.0 to 2.0 um and the write driver's pull-down stack from 2.0 to 3.0 um so that the far cell still flips in time at sf. The write's half-selected swing at tt fell from 1506 to 1223 mV and its energy from 2.57 to 2.17 pJ, but the wider write path took 0.35 pJ back in the write drivers, wen and wsel, and the power row moved only from 0.716 to 0.713 mW (``macro``, tt, commit 12596f6 on attempt 10). The smallest write margin over 100 seeds at sf fell from 149 to 132 ps at -40 C and from 119 to 109 ps at 105 C (``write``, sf, same commits). Ending the write's pulse through the pb lines as a read's is ended left under 100 ps there, because the far cell needs about 180 ps after its wordline rises at sf and 105 C. A 0.3 % gain for 10 ps of the write's margin and a wider drawn write path was not worth keeping.

Attempts 10 to 12 together
   With attempts 10, 11 and 12 the power row is 0.671 mW at tt, a read taking 6.93 pJ and a write 6.49 pJ (``macro``, tt, commit c6e5012, and ``doc/power.md`` from the same run). It is still 0.071 mW over the row and 0.13 mW over the 0.54 mW that leaves room for later blocks. The half-selected bitlines take 3.75 pJ of the 13.43 pJ of a read and a write, the sense amplifiers of bits 0 to 6 1.34 pJ and pre_b 1.20 pJ. The write's half-selected swing of 1455 mV is set by the far cell's write time at sf and 105 C, not by the replica, and each further cut found here trades the split at ss or the write's margin at sf for a few tenths of a picojoule. The row stays in ``signoff/pending``.

Model bench without a regeneration figure at sf
   The first clean-clone CI run after attempts 10 to 12 (commit aafc2a3, 8 cores) failed at the model bench at sf. Its regeneration deck, which raises sae on a sense amplifier with 1 mV between its inputs and times the latch outputs' gap from 2 % to 20 % of vdd, ran for 2 ns, and at sf and -40 C the gap reached 20 % only at 2.14 ns. Both outputs hang near 0.7 V, where the slow NMOS and the fast PMOS of the latch leave little gain, and the time constant is 493 ps. It was 475 ps with the old 6.0 um pair, 4.0 um latch NMOS and 4.0 um tail, which decided in 1.63 ns and so stayed inside the window (the same deck run by hand with the sizes changed). The model_split_agreement row therefore had no value at sf, and the planted pair-length fault, which must fail that row, could catch nothing. The deck now runs for 4 ns. In a read the split at sae is at least 186 mV (macro, ss), the slowest decision with mismatch is 0.573 ns after sae and the sense margin at least 3.04 ns (``make margin``), so the slow regeneration of a split near zero costs no read. At sf sae stays high for about 4.0 ns (decision 0.37 ns plus sense margin 3.69 ns, macro, sf, commit c6e5012), so even a 1 mV split, deciding 2.0 ns after sae, is decided before sae falls. With the longer window the model bench gives 3.2 % at sf (``signoff sim signoff/sram128x8.toml model --corner sf``).

Timing model stopped at the replica bitline
   Once ``end`` became a NOR2 of the replica bitline and the read enable (attempt 10), the model's access time raised an error, because its walk along the tap chain followed inverters only. The controller's cocotb testbench takes its read delay from that function, so ``make logic`` and one pytest case failed with it, and the power table still named sixteen taps. The walk now takes the NOR2 (its series PMOS counted as one device of half the width), the last tap is the one that feeds the sae NAND, and the power table reads the tap nets from the decoder netlist (``tests/test_power.py``, ``tests/test_read_model.py``). The model's access time is 1.09 ns at tt and 1.60 ns at ss, as before.

Write data late at ss
   With every input arriving 1 ns before the clock's rising edge at ss, the write of 0xA5 to 0x7F leaves bit 7 at 0, and the reads give two bit errors (setup deck of ``make datasheet`` on the whole circuit with the extracted column, ``signoff sim benches/datasheet.toml setup --corner ss``, commit de26ca6, with probes added). wd7, on a buf_1 since attempt 12 and loaded with 62 fF of wire, crosses half the supply 0.50 ns after the edge, as wen does (0.52 ns), and reaches 90 % only at 1.63 ns, after the far wordline has risen (0.79 ns). The write driver first pulls wbl7, the line that writes a 0, down to 0.25 V, and wblb7 falls too late to flip the far cell within the pulse. The macro and pattern benches move the inputs long before the edge, so they never saw it. It is not mended, and the setup figures of the datasheet, which were found on the 7.43 um cell, are withdrawn.
