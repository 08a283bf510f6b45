# 6t cell at the array pitch and the substrate tap row of the array; sourced by column.tcl

# pass gates and pull-downs on one n diffusion, pull-ups on one p diffusion above it, each
# inverter's gate one poly across both; neighbours in a column are mirrored, so a pair shares
# its bitline contacts at one edge and its supply line and n-well taps at the other
set cell_w 2.32
set cell_h 3.22
set bl_x 0.35
set bl_wire_w 0.14
set blb_x [expr {$cell_w - $bl_x}]
set vss_x [expr {$cell_w / 2}]
set wl_strap {0.29 0.52}

# cells are painted flat into the column, so shared contacts are single shapes
set cell_origin 0
set cell_flip 0
proc draw {layer x1 y1 x2 y2} {
    global cell_origin cell_flip cell_h
    if {$cell_flip} {
        rect $layer $x1 [expr {$cell_origin + $cell_h - $y2}] $x2 [expr {$cell_origin + $cell_h - $y1}]
    } else {
        rect $layer $x1 [expr {$cell_origin + $y1}] $x2 [expr {$cell_origin + $y2}]
    }
}

# a shape and its mirror image about the cell's axis
proc pair {layer x1 y1 x2 y2} {
    global cell_w
    draw $layer $x1 $y1 $x2 $y2
    draw $layer [expr {$cell_w - $x2}] $y1 [expr {$cell_w - $x1}] $y2
}

proc bitcell {y0 upside_down} {
    global cell_w cell_h wl_strap bl_x bl_wire_w cell_origin cell_flip
    set cell_origin $y0
    set cell_flip $upside_down
    set c [expr {$cell_w / 2}]

    # diffusions: pass-gate legs down to the shared bitline contacts, pull-down strip, pull-up strip,
    # and an n-well tap on each side, shared with the next column in the array
    pair ndiffusion 0.14 -0.125 0.56 0.78
    draw ndiffusion 0.14 0.78 [expr {$cell_w - 0.14}] 1.62
    draw pdiffusion 0.395 2.565 [expr {$cell_w - 0.395}] 2.985
    pair nsubstratendiff -0.125 [expr {$cell_h - 0.205}] 0.125 [expr {$cell_h + 0.205}]
    draw nwell -0.305 2.385 [expr {$cell_w + 0.305}] $cell_h

    # wordline across both pass gates; inverter gates 0.15 long over the pull-downs, 0.30 over the pull-ups
    draw polysilicon 0 0.14 $cell_w 0.44
    pair polysilicon 0.66 0.65 0.81 1.70
    pair polysilicon 0.66 1.70 0.96 3.115

    # contacts: bitlines, storage nodes, ground, supply and taps, wordline and the two gates
    pair ndcontact 0.265 -0.085 0.435 0.085
    pair ndcontact 0.265 0.495 0.435 0.665
    pair pdcontact 0.435 2.69 0.605 2.86
    draw ndcontact [expr {$c - 0.085}] 1.115 [expr {$c + 0.085}] 1.285
    draw pdcontact [expr {$c - 0.085}] 2.69 [expr {$c + 0.085}] 2.86
    pair nsubstratencontact -0.085 [expr {$cell_h - 0.085}] 0.085 [expr {$cell_h + 0.085}]
    draw pcontact [expr {$c - 0.085}] 0.205 [expr {$c + 0.085}] 0.375
    draw pcontact 0.725 1.81 0.895 1.98
    draw pcontact [expr {$cell_w - 0.895}] 2.16 [expr {$cell_w - 0.725}] 2.33

    # storage nodes on li: q and qb each up their own side, then across to the other inverter's gate
    pair locali 0.265 -0.165 0.435 0.165
    pair locali 0.265 0.415 0.435 2.94
    pair locali 0.265 2.61 0.605 2.94
    draw locali 0.645 1.81 [expr {$cell_w - 0.265}] 1.98
    draw locali 0.265 2.16 [expr {$cell_w - 0.645}] 2.33
    draw locali [expr {$c - 0.085}] 1.035 [expr {$c + 0.085}] 1.365
    draw locali [expr {$c - 0.085}] 2.61 [expr {$c + 0.085}] [expr {2 * $cell_h - 2.61}]
    draw locali [expr {$c - 0.085}] 0.125 [expr {$c + 0.085}] 0.49
    pair locali -0.085 [expr {$cell_h - 0.165}] 0.085 [expr {$cell_h + 0.165}]

    # wordline strap and supply on met1, ground and bitlines on met2
    draw viali [expr {$c - 0.085}] 0.32 [expr {$c + 0.085}] 0.49
    draw metal1 0 [lindex $wl_strap 0] $cell_w [lindex $wl_strap 1]
    draw viali [expr {$c - 0.085}] [expr {$cell_h - 0.085}] [expr {$c + 0.085}] [expr {$cell_h + 0.085}]
    pair viali -0.085 [expr {$cell_h - 0.085}] 0.085 [expr {$cell_h + 0.085}]
    draw metal1 -0.145 [expr {$cell_h - 0.115}] [expr {$cell_w + 0.145}] [expr {$cell_h + 0.115}]
    draw viali [expr {$c - 0.085}] 1.115 [expr {$c + 0.085}] 1.285
    draw metal1 [expr {$c - 0.16}] 1.055 [expr {$c + 0.16}] 1.345
    draw via1 [expr {$c - 0.13}] 1.07 [expr {$c + 0.13}] 1.33
    draw metal2 [expr {$c - 0.13}] 0 [expr {$c + 0.13}] $cell_h
    pair viali 0.265 -0.085 0.435 0.085
    pair metal1 0.19 -0.145 0.51 0.145
    pair via1 0.22 -0.13 0.48 0.13
    pair metal2 [expr {$bl_x - $bl_wire_w / 2}] 0 [expr {$bl_x + $bl_wire_w / 2}] $cell_h
    pair metal2 0.19 -0.13 0.51 0.13
}

# p tap between two bitline edges, every eighth pair; the pass-gate legs run through it
set tap_h 0.36
proc array_tap {y0} {
    global cell_w tap_h cell_origin cell_flip
    set cell_origin $y0
    set cell_flip 0
    set c [expr {$cell_w / 2}]
    set y [expr {$tap_h / 2}]
    pair ndiffusion 0.14 0 0.56 $tap_h
    draw psubstratepdiff [expr {$c - 0.205}] [expr {$y - 0.125}] [expr {$c + 0.205}] [expr {$y + 0.125}]
    draw psubstratepcontact [expr {$c - 0.085}] [expr {$y - 0.085}] [expr {$c + 0.085}] [expr {$y + 0.085}]
    draw locali [expr {$c - 0.165}] [expr {$y - 0.085}] [expr {$c + 0.165}] [expr {$y + 0.085}]
    draw viali [expr {$c - 0.085}] [expr {$y - 0.085}] [expr {$c + 0.085}] [expr {$y + 0.085}]
    draw metal1 [expr {$c - 0.16}] [expr {$y - 0.145}] [expr {$c + 0.16}] [expr {$y + 0.145}]
    draw via1 [expr {$c - 0.13}] [expr {$y - 0.13}] [expr {$c + 0.13}] [expr {$y + 0.13}]
    draw metal2 [expr {$c - 0.13}] 0 [expr {$c + 0.13}] $tap_h
    pair locali 0.265 0 0.435 $tap_h
    pair metal1 0.19 0 0.51 $tap_h
    pair metal2 0.19 0 0.51 $tap_h
}
