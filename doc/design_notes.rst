Design notes
============

Failures met while the first cut was built, each with its cause and fix.

Wordline pulse too long
   With a full three-stage quarter-size replica driver and three inverters before the end tap, the wordline pulse at tt was 0.35 ns, and half-selected bitlines fell about 1.5 V because the cell current is near 100 uA. The replica row now has the row NAND2 and a quarter of the last driver stage only, and the end tap is one inverter after the replica wordline.

Sense enable before the wordline
   The first tap chain fired sae before the far-end wordline had risen, which gave almost no split. The five inverters of the sae tap have a channel length of 0.21 um, so the chain tracks the cell's long pass gate.

Sense enable tap set on the wrong load
   The decoder bench first had one sense amplifier on sae, so sae came about 80 ps early against the eight of the macro. The bench now carries all eight, and the sae NAND3 and driver were enlarged.

Systematic offset from the output latch
   The NAND SR latch loaded the two StrongARM outputs differently with its stored state, which gave about 40 mV of offset. The NMOS driven by each StrongARM output now sits at the vss end of its stack.

Offset sigma with the starting sizes
   An input pair of 3/0.5 with 2/0.3 latch NMOS gave 11 mV of offset sigma at fs. The pair is 6/0.5, the latch NMOS 4/0.3 and the latch PMOS 2/0.3.

Controller reset lost in synthesis
   Yosys folded the asynchronous clear of the input latches into their enables. The latches are mapped straight onto sky130_fd_sc_hd__dlrtn_1.

din latches open in a read
   Enabled from the latched we, the din latches opened briefly in a read that followed a write. They now open on clk low and we.

Access measured from the wrong clock edge
   The macro bench's first access measures counted clock rises from the start of each cycle's window, so they found no edge. They now start a fixed delay before the cycle's edge.
