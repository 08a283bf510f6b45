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
