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
     - One end tap for reads and writes, a quarter-load replica row, din captured only in writes, and power per supply group.
     - The macro bench prints ``power_mw``, the power of each supply group and ``half_swing_mv``.
   * - R5
     - Equation (4) as printed counts 8 cells on a bitline and no periphery, so the model's split comes out 2 to 3 times too large.
     - model row
     - The model counts 16 cells, the periphery and, for the selected column, the read line, from the block netlists.
     - ``tests/test_model.py::test_net_load_known_answer`` and ``test_bitline_counts_the_rows``. The model agreement bench is not built yet.
   * - R6
     - Wire loads as lumped capacitance make every cell of a row see the same edge.
     - binding row
     - The selected and replica wordlines are 64-section ladders of the kit's met1 resistor and the critical bitline 16 sections of met2.
     - The macro bench measures access and split at the far-end cell (row 15, column 63) and prints its wordline edge.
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
     - The time of each bench as signoff reports it. The run on two cores has not been made yet.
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
