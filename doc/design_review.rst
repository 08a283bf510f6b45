Design review
=============

The architecture was reviewed before design work started, from the specification and the architecture alone, by working concrete cases through it. Each finding below was then fixed in the architecture or in the design. The last column names the test or run that covers it. Where that part is not built yet, the row says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The kit's ``sf`` section has fast NMOS and slow PMOS, so a write run at a corner named sf would have met its easiest case.
     - binding row
     - Corner names give the NMOS first. Corner sf loads the kit's ``fs`` section and corner fs its ``sf`` section.
     - ``make fit`` at all five corners, and ``tests/test_model.py::test_skew_corners_load_the_right_kit_sections``, which compares fitted drives at 1.62 V.
   * - R2
     - The kit's mismatch of a minimum nfet_01v8 is about 55 mV by the kit's own formula, four times its bare matching constant, so the SNM and offset rows fail with devices sized from the constant.
     - binding row
     - Matched devices are sized from the kit's own formula (``model/sizing.py``, ``sigma_vt``). Pass gate 0.42/0.30, pull-down 0.84/0.15, StrongARM pair 3/0.5. Equations (9) and (10) are applied at 3 sigma.
     - ``tests/test_model.py::test_kit_mismatch_at_minimum_size``, the snm and offset rows. The device-mismatch run is not built yet.
   * - R3
     - Clock to wordline through flip-flops takes about 1.4 ns at ss (estimated by hand from the ss Liberty), which loses the 3 ns stretch row.
     - margin
     - Inputs are captured in latches transparent while clk is low, so only wl_en waits on the rising edge.
     - The macro bench prints ``wl_far_ns`` and ``sae_ns`` beside ``access_ns`` at every corner. The ctrl bench times clk to wl_en.
   * - R4
     - The power budget did not close (0.62 to 0.74 mW against 0.6 mW, estimated by hand from the tt Liberty and line capacitances).
     - binding row
     - One end tap for reads and writes, a reduced-load replica row (a quarter at first, an eighth since the wordline was extracted), din captured only in writes, and power per supply group.
     - The macro bench prints ``power_mw``, the power of each supply group and ``half_swing_mv``.
   * - R5
     - Equation (4) as printed counts 8 cells on a bitline and no periphery, so the model's split comes out 2 to 3 times too large.
     - model row
     - The model counts 16 cells, the periphery and, for the selected column, the read line, from the block netlists.
     - ``tests/test_model.py::test_net_load_known_answer`` and ``test_bitline_counts_the_rows``, and the model bench, whose split_error_pct the model_split_agreement row holds to 15 % at every corner.
   * - R6
     - Wire loads as lumped capacitance make every cell of a row see the same edge.
     - binding row
     - The selected and replica wordlines are 64-section ladders of the kit's met1 resistor and the critical bitline 16 sections of met2.
     - The macro bench measures access and split at the far-end cell (row 15, column 63) and prints its wordline edge. Since the column was drawn, column 63 is simulated from its capacitance-only extraction, so its bitline carries its drawn capacitance and no resistance. The wordlines keep their ladders.
   * - R7
     - An end tap that gates the replica row can ring.
     - function
     - The replica row is driven from wl_en alone. The end tap gates only the 16 rows.
     - The macro and pattern benches count wordline and sae pulses in every cycle and count a second pulse as a bit error.
   * - R8
     - Write enables left high through the low phase fight precharge.
     - function
     - wsel and wen are ANDed with wl_en in the controller.
     - The pattern bench writes two columns of one row back to back and writes then reads another row of the same column.
   * - R9
     - CI did not fit in 120 minutes on two cores.
     - CI
     - A CPU budget for each bench, one thread a run and short fixed-seed runs.
     - The time of each bench as signoff reports it. ``.ci/run`` on a clean clone of commit 71bac1a took 40 minutes on 8 cores (202 core-minutes), over the aim of 30 minutes, and was not repeated on two cores, where its core-minutes point to well over 100 minutes. The model bench and its planted fault, each with a whole-circuit deck at five corners, are the first places to cut. Open.
   * - S1
     - A write followed by a read fires the sense amplifiers in the low phase, because rd rises as the latches open while the sae tap is still high, and dout is overwritten.
     - function
     - sae is the sae tap AND rd AND wl_en, so it ends at the falling edge.
     - The macro and pattern benches check dout at the end of every cycle, writes included, against the last word read. The row ``dout_hold`` of ``signoff/sram128x8.toml`` holds the macro bench's errors in write and idle cycles at zero.
   * - S2
     - An end tap placed after the sae tap makes the wordline pulse as long as the whole sense window, so half-selected bitlines discharge fully and the power row is missed.
     - binding row
     - The end tap comes before the sae tap, placed so that the far-end wordline falls just after sae fires.
     - The macro bench prints ``half_swing_mv``, ``wl_far_fall_ns`` and ``power_mw``. In the macro bench at tt, on the schematic, the far-end wordline falls 0.11 ns after sae, but half-selected bitlines still swing 1.09 V and the power row is missed (0.656 mW), so it stands in ``signoff/pending``.

Review of the first cut
-----------------------

The first cut was then reviewed by reading its netlists and benches and by running it on a clean clone. Each finding below was fixed at its cause. Figures marked macro are from ``signoff sim signoff/sram128x8.toml macro`` on the whole circuit with the extracted column 63 and the wire loads typed from it, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Case
     - Finding
     - Fix
     - Test or run
   * - V1
     - CI timed out: the macro bench ran past its 10 minutes at four corners, and ``.ci/run`` took 19 minutes on 8 cores.
     - Every transient deck of the whole circuit and of the blocks uses ``.option klu`` (never a ``.noise`` deck). The macro and pattern benches save only the vectors that a figure reads. Each bench's ``minutes`` is at least three times its time in a full CI run.
     - ``.ci/run`` on a clean clone of commit 9d54b0e took 13 minutes on 8 cores (95 core-minutes), the macro bench at most 6.5 minutes a corner inside it, against its ``minutes = 30``. The README gives the time on 2 cores.
   * - V2
     - Power 0.656 mW at tt against 0.6 mW.
     - Precharge PMOS are 0.42 um, and pre_b is driven by one sky130_fd_sc_hd__clkbuf_8 placed in the controller's RTL rather than added by the netlist converter. The pulse ends when a replica column of cells discharges a replica bitline, and sae is a short pulse. The macro bench prints the energy of each supply group per read and per write, the half-selected swing and the wordline, pulse-end and sae edges at every corner.
     - Still missed: 0.752 mW at tt (macro, CI run of commit 9d54b0e), and 0.839 mW after the margins of V15 to V18 (CI run of commit b33841e). The drawn cell is 7.43 um wide, so every line across the array carries 91 fF of wire, against 22 fF estimated. The attempts and their figures are in the design notes, and the row stands in ``signoff/pending``.
   * - V3
     - Sense amplifier kickback pulled the selected bitline down while its wordline was up.
     - rsel_off from the tap chain closes the read legs through the controller before sae, and sae is a pulse, so the read lines take back their charge.
     - The macro bench prints ``bl_kick_mv`` (0 at tt) and ``rl_cm_dip_mv`` and ``rl_cm_drop_mv`` at every corner, and ``rsel_off_ns`` beside ``sae_ns``. V15 later moved the legs' closing after sae, once the wordline has fallen, and holds sae to the clock's fall; the kickback then reaches the bitline only after its cells are shut off (``bl_kick_mv`` 427 mV at tt).
   * - V4
     - Split 114 mV at ff against 120 mV.
     - sae fires well after the read legs close, so the split is frozen when it is sensed. The pulse has two replica cells in writes and four in reads.
     - Macro split at the five corners in the CI run of commit 9d54b0e: 219 mV tt, 162 mV ss, 176 mV sf, 296 mV ff and 238 mV fs.
   * - V5
     - The offset bench clipped an offset outside its window to the window's edge.
     - The offset bench now bisects on the drawn column's bitlines, ten times the 10 mV limit either side, and a sample outside that window prints no offset, so its run fails.
     - ``benches/column_offset.sp``, which both configurations run on the extracted column for their sa_offset_sigma rows.
   * - V6
     - The sizing table gave one driver stage, nan for R1 at sf, a swing saturated at vdd and inverter delays of 7 to 16 ps.
     - Driver stages come from the wordline load, the R1 search widens its bracket or fails, the swing follows the replica trip and gate delays, and the chain inverter delay takes its input edge. The table gives each size the circuit sets beside its equation.
     - ``tests/test_model.py``: ``test_wordline_stages_come_from_the_wordline_not_the_last_driver``, ``test_ratio_limit_widens_to_a_crossing_outside_its_range``, ``test_half_selected_swing_known_answer``, ``test_chain_inverter_against_the_kit_liberty`` and ``test_built_replica_column_and_taps_are_read``. ``doc/sizing.md``.
   * - V7
     - ``make read`` could pass with nothing working.
     - Its bench starts the word's cells and dout at the complement of DATA and checks the other words of the row.
     - ``make read ADDR=0x7F DATA=0xA5``, and ``make read DATA=0x00``, which now needs a write of zeros over ones.
   * - V8
     - The split was taken where no neighbour worked against it, and the README claimed that adjacent words are never physical neighbours.
     - In the macro bench's read of a 1 from 0x7F, column 62 (0x7E) holds a 1, so its falling blb lies beside column 63's high bl. Column 63's blb has no neighbour at the array's edge, so the bench also reads 0x7E, which has a neighbour on each side: a 1 with column 61 (0x7D) holding 1, and a 0 with column 63 holding 0, so that the line beside the high bitline falls in both polarities. Column 62 is a schematic column, and its rows other than 15 and 11 are lumped capacitance without leakage. The README states the mapping as it is.
     - The macro bench's split_mv is the smallest of its four reads of bit 7 in row 15, two of 0x7F and two of 0x7E.
   * - V9
     - Only 0x7F was tested at the corners.
     - The macro bench writes 0xA5 to 0x6A and 0x3C to 0x7B, each over the complement, then reads both. The two addresses differ in one row bit and one column bit.
     - The function_corners row at all five corners.
   * - V10
     - Four benches were run by no row.
     - Rows of the project's own configuration read their figures: decoder_read_pulses, decoder_write_pulses, decoder_read_sae, decoder_write_sae, column_read and controller_sequence.
     - ``signoff run signoff/sram128x8.toml``.
   * - V11
     - The model's split was never held to the transistors, and equation (5) with a constant cell current gave 531 mV at tt against 228 mV.
     - The model steps equation (5) in time on waveforms of a timing block run at the same corner, with loads from the extracted column and a cell current from the fits (design notes).
     - The model bench at every corner; the model_split_agreement row (worst 10.9 % at fs in the CI run of commit 71bac1a). The planted fault ``tests/faults/sense_amp_pair_length.patch`` must fail that row.
   * - V12
     - The controller had no logic-level testbench, and a wordline without a row, a read and a write at once, a write enable outside the pulse or precharge during the pulse would only show as wrong data at one corner.
     - A cocotb testbench in Icarus of the gate-level netlist against a behavioural array that flags each of these, with fixed-seed random and directed sequences, and a reset test that counts unknown outputs.
     - The logic_bench and logic_reset rows (ctrl_bench). The planted fault ``tests/faults/controller_wen_ungated.patch`` must fail logic_bench.
   * - V13
     - The read-leg gates missed setup by 0.65 ns at the slow Liberty corner of the controller's flow.
     - rsel_b was driven by a nand2_8 from one inverter on rsel_off and an and2 of clk, column and rd, and abc may not use cells with inverted inputs. Since power attempt 10 (design notes) it is an inv_4 behind an and3_1 of clk, column and rd and the read window, sized for the lines of the 2.32 um pitch.
     - The logic_setup_slack row: -0.0075 ns after three attempts; the fourth, a stronger rsel_off driver in the row decoder gated by rd and the constraint taking rsel_off at that driver's input, gave +0.054 ns (``ctrl_flow``). The read legs now close 0.09 ns earlier at tt and the split there fell from 216 to 202 mV (whole circuit, extracted column).
   * - V14
     - One of five mismatch samples at sf, 1.62 V and 105 C failed to write the far cell of the drawn column in the first run of ``make vmin``. The second run, with other draws on the next controller, and the third, on the rd-gated rsel_off driver, did not repeat it; in the third, every sample at sf and 105 C writes down to 1.32 V.
     - The write had no margin there, and the write bench did not see it (V16).
     - Closed by V16.

Review of the landed design
---------------------------

The whole circuit was reviewed again after the specification was built, by reading its netlists and benches and by running the macro bench with the sense amplifier's nodes saved and the minimum-supply deck with 20 mismatch samples at sf, 1.62 V and 105 C. Figures marked macro are from ``signoff sim signoff/sram128x8.toml macro --corner C`` on the whole circuit with the extracted column 63. Figures marked margin are from ``make margin`` (``doc/margin.md``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Case
     - Finding
     - Fix
     - Test or run
   * - V15
     - Column 63's StrongARM decided only 0.14 to 0.16 ns before its fixed sae pulse of seven chain stages ended, at tt, ss and sf (macro, commit 2ceb0ec). The read legs closed before sae, so the read lines floated on about 27 fF, and the input pair's kickback dragged them to 1.12 and 0.99 V at ss, where the pair has little overdrive left. In ``make vmin`` bit 7 read wrong at 1.42 V at sf in 3 of 5 samples.
     - sae is the last tap of the sense-enable chain AND rd AND wl_en, so it holds until the clock falls, and no decision is cut short. The read legs close a few chain stages after sae (rsel_off from a NAND3 of a later tap, rd and wl_en; six stages when this was found, two since power attempt 10), so the kickback is shared between read line and bitline while the pair decides. At ss the read lines stand near 1.35 and 1.2 V at the decision, against 1.12 and 0.99 V before (macro, ss, waveforms). The cost is the read lines' common-mode drag after the decision, which the precharge restores (``rl_cm_drop_mv`` 577 mV at tt against 153 mV).
     - The macro bench prints ``sense_decision_ns`` (sae's rise to the slowest StrongARM output's fall, every bit of every read) and ``sense_margin_ns`` (that decision to sae's fall) at every corner, and the project row ``sense_margin`` holds the margin at 1 ns or more. ``make margin`` prints both for each of 160 mismatch samples at ss and sf, -40 and 105 C, 1.62 and 1.52 V. The offset bench (V19) decides in the same conditions.
   * - V17
     - rsel_off pulsed in the low phase after every write that a read followed, because rd rose as the latches opened while ts4 still stood high from the write's replica discharge (macro, tt). The decoder bench ran a read and then a write, so it never saw this.
     - rsel_off is a NAND3 of its tap, rd and wl_en, so it can rise only in a read's high phase.
     - The decoder bench now runs a read, a write and a read, with rd rising just after the write's falling edge. The rows ``decoder_write_rsel_off`` (no pulse from the write's edge to the next read's) and ``decoder_read_rsel_off`` (one in each read) hold it. The committed decoder of commit 2ceb0ec gives ``rsel_off_write_pulses`` 1 on the new bench at tt, and the fixed one 0 at all five corners.
   * - V18
     - The write-data lines wd0 to wd7 carried no wire in the whole circuit.
     - ``scripts/make_sram.py`` loads wd\ *b* with the periphery wire of 8(\ *b* + 1) cell pitches, from the controller to the far end of the bit's eight columns, and wd7 with 63 pitches to column 63, whose own pitch is in its extraction.
     - ``tests/test_make_sram.py``.
   * - V19
     - The offset bench tied rsel_b low and held the bitlines through 100 kOhm, where a read never senses, and the model bench measured its own offset on a netlist cut to the sense amplifier.
     - ``benches/column_offset.sp`` sets the bitlines to the split and lets them float, as after the wordline's fall, drives sae through the row decoder's own output inverter into the load of the whole line, and closes the read legs after sae through a pull-up like the controller's rsel_b driver (a nand2_8 then, an inv_4 since power attempt 10), with the edges and common mode of the macro bench at tt. Both configurations and the model bench run this deck, and nine bisection steps over 48 mV either side resolve the offset to 0.1 mV in about 2 s a run, against 8.7 s.
     - The rows ``sa_offset_sigma`` (both configurations) and ``sa_offset_mean`` (at most 5 mV either way). At fs the extracted column gives 7.42 mV sigma and +0.72 mV mean, at tt 6.65 and -0.08 mV (``signoff sim signoff/column.toml offset``, 40 seeds).
   * - V20
     - The read-failure probability took the nominal split against the sense amplifier's offset and noise, and left out the spread of the split from the read cell's own mismatch.
     - ``model/read.py`` adds the cell's split sigma in quadrature for each read, from the threshold mismatch of its access and driver devices by the kit's formula, with the split proportional to the cell current. A read still undecided when sae falls is not counted, and the model and the datasheet say so.
     - ``tests/test_read_model.py``. The model bench prints ``cell_current_sigma_pct`` and ``split_sigma_read0_mv``/``split_sigma_read1_mv``; at tt the cell adds 6.7 and 7.6 mV of sigma to the split, about as much as the offset.
   * - V16
     - Three of 20 mismatch samples of the whole circuit at sf, 1.62 V and 105 C did not write bit 7 of 0x7F, the far cell of the drawn column, or wrote it only as the wordline fell (``make vmin`` deck, commit 2ceb0ec). With two replica cells timing a write, the pulse ended while the far end of the wordline stood at 1.54 V, and the high bitline sagged to 1.08 V through the NMOS write leg. The write bench flipped every seed there with at least 66 ps to spare, because its clock came through a kit buffer, wen drove one write driver instead of eight, and the wordline's cells were lumped capacitance, so its low write line had fallen to 0.24 V when the far wordline crossed half the supply, against 0.52 V in the whole circuit.
     - One replica cell times a write's pulse and four a read's, so a write's pulse at sf is 0.50 to 0.60 ns against 0.35 to 0.41 ns and its far end nears the supply. The read's pulse is unchanged (decoder bench, tt and ss). The write bench is typed by ``scripts/make_write_bench.py`` from the controller's netlist, with the whole circuit's clock source and loads, all eight write drivers on wen, and the pass gates and pull-down of a cell holding 0 at every wordline pitch. It gives 94 ps of margin without mismatch on the old decoder, against 96 ps in the whole circuit, and misses 4 of 100 seeds there at 105 C. A write at tt costs about 0.85 pJ more, because the half-selected bitlines discharge longer.
     - The locked write_flip row (sf, -40 C) and the project row ``write_flip_hot`` (sf, 105 C), 100 seeds each: at least 266 and 224 ps from the flip to the far wordline's fall (write bench). The whole circuit's samples 1 to 20 at sf, 1.62 V, 105 C and -40 C all write, samples 8, 12 and 20 with 237, 217 and 241 ps. ``make margin`` prints the write flip margin of every sample at ss and sf, both temperature ends, 1.62 and 1.52 V. This closes V14.
   * - V22
     - The datasheet named a path of the machine and gave setup and hold only as checked, not searched.
     - ``make datasheet`` searches the inputs' arrival for setup and for hold at ss and ff on a short whole-circuit deck (six bisection steps each, over -1 to 3 ns from the edge), records the steps with the command and commit, and names every run by command and commit.
     - ``tests/test_datasheet.py``; the setup and hold table of ``doc/datasheet.md``.
   * - V21
     - ``.ci/run`` took 44.7 minutes on 8 cores and 260 core-minutes on a clean clone of commit 2ceb0ec, more than a 2-core machine runs in the 120 minutes a landing allows. The write bench took 27 s a run and the offset bench 8.7 s, each 100 or 400 times.
     - The write bench simulates one write from the settled low phase (5 to 13 s a run), the offset deck nine bisection steps of 1.2 ns (about 2 s a run against 8.7 s), and the model bench uses that deck for its 20 offset seeds (about 2.5 minutes a corner against 4 to 7). The lock now judges the read-failure row at ss and sf, which run at 1.62 V already, so the model bench runs once a corner. The whole-circuit decks keep their 20 ps step, since a coarser one moved the split.
     - ``.ci/run`` on a clean clone of commit b33841e: 23 minutes 10 seconds on 8 cores and 126 core-minutes, green. Commit 8cbeef3 on 2 cores (``taskset -c 0,1``) with nothing else running: 61 minutes 32 seconds and 110 core-minutes, green. Inside the 8-core run the write bench took 25 core-minutes, the offset bench 9.4 in each configuration, the macro bench 38 and the model bench 15.
   * - V23
     - The datasheet's setup figures were of the 7.43 um cell. A write at ss now fails with every input 1 ns before the edge.
     - The datasheet gives hold only, and says so.
     - ``make datasheet``'s setup deck at ss, extracted column, commit de26ca6: two bit errors.
