* sram128x8 estimated wire loads, per cell pitch, until the column is extracted
.param cell_width=2.8u cell_height=3.4u
* wordline strap on met1, bitlines on met2, both 0.14 um wide
.param wl_strap_w=0.14 wl_strap_l=2.8 bl_wire_w=0.14 bl_wire_l=3.4
.param wl_wire_c=0.35f bl_wire_c=0.40f bl_couple_c=0.12f
.param wl_couple_c=0.10f
