# critical column of sram128x8: 16 bitcells, precharge, mux leg, write driver, sense amplifier

# device sizes (w l), from the block netlists in spice/
array set size {
    pass_gate     {0.42 0.30}
    pull_down     {0.84 0.15}
    pull_up       {0.42 0.30}
    precharge     {0.42 0.15}
    precharge_eq  {0.42 0.15}
    mux_write     {1.0 0.15}
    mux_read      {1.26 0.15}
    wd_inv_n      {0.42 0.15}
    wd_inv_p      {0.84 0.15}
    wd_reset      {0.42 0.15}
    wd_stack      {2.0 0.15}
    wd_hold       {0.42 0.15}
    sa_precharge  {0.42 0.15}
    sa_eq         {0.42 0.15}
    sa_tail       {4.0 0.15}
    sa_input      {6.0 0.5}
    sa_latch_n    {4.0 0.3}
    sa_latch_p    {2.0 0.3}
    sa_reset_out  {0.42 0.15}
    sa_reset_in   {0.42 0.15}
    sr_set_p      {0.84 0.15}
    sr_hold_p     {0.42 0.15}
    sr_stack      {0.84 0.15}
    dout_n        {1.0 0.15}
    dout_p        {2.0 0.15}
}

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.165}] [expr {$x + 0.17}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc port {name layer x y} {
    rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    label $name c $layer
}

# generated devices, placed by the centre of their gates
set centre [dict create]
proc device {name kind w l nf args} {
    global centre
    load $name -silent
    sky130::sky130_fd_pr__${kind}_01v8_draw [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] \
        [dict create w $w l $l nf $nf guard 0 viasrc 0 viadrn 0 viagate 0] $args]
    select clear
    box values -100um -100um 100um 100um
    select area $kind
    dict set centre $name [select bbox]
    select clear
    save $name
    if {[info exists ::top]} {load $::top}
}
proc place {name x y} {
    global centre
    lassign [dict get $centre $name] x1 y1 x2 y2
    box values 0 0 0 0
    getcell $name child [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] parent [format %.3fum $x] [format %.3fum $y]
}

source [file join [file dirname [info script]] bitcell.tcl]

# substrate and well taps
proc tap {type x y} {
    if {$type eq "n"} {set diffusion nsd; set contact nsc} else {set diffusion psd; set contact psc}
    rect $diffusion [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# periphery: rows of generated devices between channels of met2 tracks; met1 stubs
# drop from each contact to its net's track, met3 spines join a net's tracks
set pitch 0.46
set cursor 0
set extent [dict create]
set vias [dict create]

proc channel {nets} {
    global cursor pitch
    set y [expr {round(($cursor - 0.30) * 200) / 200.0}]
    set tracks [dict create]
    foreach group $nets {
        foreach net [split $group |] {dict set tracks $net $y}
        set last $y
        set y [expr {$y - $pitch}]
    }
    set cursor $last
    return $tracks
}

proc fet {kind w l nf flip} {
    global built
    set name [string map {. p} "${kind}_${w}_${l}_${nf}"][expr {$flip ? "_f" : ""}]
    if {![info exists built($name)]} {
        set contacts [expr {$flip ? {topc 0 botc 1} : {topc 1 botc 0}}]
        device $name $kind $w $l $nf {*}$contacts viasrc 100 viadrn 100 viagate 100
        set built($name) 1
    }
    return $name
}

proc reach {tracks net x {via 1}} {
    global extent vias
    set y [dict get $tracks $net]
    dict lappend extent "$net $y" $x
    if {$via} {dict lappend vias "$net $y" $x}
    return $y
}

proc stub {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# one row: {kind size fingers x nets}, nets d0 g0 d1 g1 ... dn; "tie" shorts a dummy gate to its outer contact
proc row {kind flip above next devices {taps {}}} {
    global size cursor row_y
    set gpc [expr {$kind eq "nfet" ? 0.275 : 0.32}]
    set top 0
    set bottom 0
    foreach device $devices {
        lassign $device name fingers
        set w [expr {[lindex $size($name) 0] / $fingers}]
        set pad [expr {$w / 2 + $gpc + 0.115}]
        if {$flip} {
            set top [expr {max($top, $w / 2)}]
            set bottom [expr {max($bottom, $pad)}]
        } else {
            set top [expr {max($top, $pad)}]
            set bottom [expr {max($bottom, $w / 2)}]
        }
    }
    set y0 [expr {round(($cursor - 0.30 - $top) * 200) / 200.0}]
    set row_y $y0
    set cursor [expr {$y0 - $bottom}]
    set below [channel $next]
    set gates [expr {$flip ? $below : $above}]
    set contacts [expr {$flip ? $above : $below}]
    set side [expr {$flip ? -1 : 1}]
    foreach device $devices {
        lassign $device name fingers x nets
        lassign $size($name) w l
        set w [expr {$w / $fingers}]
        set nf [expr {([llength $nets] - 1) / 2}]
        set cell [fet $kind $w $l $nf $flip]
        place $cell $x $y0
        set he [expr {$nf == 1 ? $l / 2 : max($l / 2, 0.0925)}]
        set dx [expr {2 * $he + 0.29}]
        set gy [expr {$y0 + $side * ($w / 2 + $gpc)}]
        for {set j 0} {$j <= $nf} {incr j} {
            set xj [expr {$x + ($j - $nf / 2.0) * $dx}]
            stub $xj $y0 [reach $contacts [lindex $nets [expr {2 * $j}]] $xj]
        }
        for {set k 0} {$k < $nf} {incr k} {
            set xk [expr {$x + ($k - ($nf - 1) / 2.0) * $dx}]
            set net [lindex $nets [expr {2 * $k + 1}]]
            if {$net eq "tie"} {
                rect metal1 [expr {$xk - 0.2}] [expr {$gy - 0.115}] [expr {$xk + 0.2}] [expr {$gy + 0.115}]
                set xo [expr {$k == 0 ? $xk - $he - 0.145 : $xk + $he + 0.145}]
                rect locali [expr {$xo - 0.085}] [expr {min($y0, $gy - 0.085)}] [expr {$xo + 0.085}] [expr {max($y0, $gy + 0.085)}]
                rect locali [expr {min($xo, $xk) - 0.085}] [expr {$gy - 0.085}] [expr {max($xo, $xk) + 0.085}] [expr {$gy + 0.085}]
            } else {
                stub $xk $gy [reach $gates $net $xk]
            }
        }
    }
    foreach {x net} $taps {
        tap [expr {$kind eq "nfet" ? "p" : "n"}] $x $y0
        stub $x $y0 [reach [expr {[dict exists $contacts $net] ? $contacts : $gates}] $net $x]
    }
    return $below
}

proc spine {net x args} {
    set ys {}
    foreach place $args {
        set y [expr {[string is double $place] ? $place : [reach $place $net $x 0]}]
        via2 $x $y
        lappend ys $y
    }
    rect metal3 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
}

# vias closer than the via spacing merge into one
proc tracks {} {
    global extent vias
    dict for {key xs} $extent {
        lassign $key net y
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.13}]
    }
    dict for {key xs} $vias {
        lassign $key net y
        set xs [lsort -real -unique $xs]
        set first [lindex $xs 0]
        set last $first
        foreach x [concat [lrange $xs 1 end] 1e9] {
            if {$x - $last < 0.32} {set last $x; continue}
            rect metal1 [expr {$first - 0.13}] [expr {$y - 0.16}] [expr {$last + 0.13}] [expr {$y + 0.16}]
            rect metal2 [expr {$first - 0.16}] [expr {$y - 0.13}] [expr {$last + 0.16}] [expr {$y + 0.13}]
            rect via1 [expr {$first - 0.13}] [expr {$y - 0.13}] [expr {$last + 0.13}] [expr {$y + 0.13}]
            set first $x
            set last $x
        }
    }
}

# array: mirrored pairs, a p tap row in the bitline edge after the fourth and twelfth cells
set top column
load $top -silent
set y 0
set supply_edges {}
for {set k 0} {$k < 16} {incr k} {
    bitcell $y [expr {$k % 2}]
    set strap [expr {([lindex $wl_strap 0] + [lindex $wl_strap 1]) / 2}]
    port wl$k metal1 0.1 [expr {$k % 2 ? $y + $cell_h - $strap : $y + $strap}]
    set y [expr {$y + $cell_h}]
    if {$k % 2 == 0} {lappend supply_edges $y}
    if {$k == 3 || $k == 11} {
        array_tap $y
        set y [expr {$y + $tap_h}]
    }
}
set array_top $y

# the pairs' supply lines joined on met2 beside the column, as a strap column does in the array
foreach y $supply_edges {
    rect metal1 $cell_w [expr {$y - 0.115}] [expr {$cell_w + 0.45}] [expr {$y + 0.115}]
    via1 [expr {$cell_w + 0.27}] $y
}
set vdd_strap_x [expr {$cell_w + 0.27}]
rect metal2 [expr {$vdd_strap_x - 0.13}] [lindex $supply_edges 0] [expr {$vdd_strap_x + 0.13}] [lindex $supply_edges end]

# precharge and mux leg on the array supply
set c0 [channel {pre_b rsel_b}]
set c1 [row pfet 0 $c0 {bl blb vdd_array rbl|rblb wbl|wblb} {
    {mux_read 1 1.695 {rbl rsel_b bl}}
    {precharge 1 2.705 {vdd_array pre_b bl}}
    {precharge_eq 1 3.715 {bl pre_b blb}}
    {precharge 1 4.725 {blb pre_b vdd_array}}
    {mux_read 1 5.735 {blb rsel_b rblb}}
} {0.85 vdd_array 6.58 vdd_array}]
set b1 $row_y
set c2 [row nfet 1 $c1 {wsel vss wen wd wbl wblb} {
    {mux_write 1 1.695 {wbl wsel bl}}
    {mux_write 1 5.735 {blb wsel wblb}}
} {3.715 vss}]

# write driver
set c3 [row pfet 0 $c2 {vdd_periph wbl|wblb wdb sbl|sblb vss} {
    {wd_reset 1 1.695 {wbl wen vdd_periph}}
    {wd_hold 1 2.705 {wbl wblb vdd_periph}}
    {wd_inv_p 1 3.715 {wdb wd vdd_periph}}
    {wd_hold 1 4.725 {vdd_periph wbl wblb}}
    {wd_reset 1 5.735 {vdd_periph wen wblb}}
} {0.85 vdd_periph 6.58 vdd_periph}]
set w1 $row_y
set c4 [row nfet 1 $c3 {wen wdb wd pre_b sae} {
    {wd_stack 1 1.695 {wbl wen sbl}}
    {wd_stack 1 2.705 {sbl wdb vss}}
    {wd_inv_n 1 3.715 {wdb wd vss}}
    {wd_stack 1 4.725 {vss wd sblb}}
    {wd_stack 1 5.735 {sblb wen wblb}}
} {0.85 vss 6.58 vss}]

# sense amplifier: resets and read-line precharge, then the latch pmos, interdigitated
set c5 [row pfet 0 $c4 {rbl rblb vdd_periph dl|dr ol or} {
    {sa_reset_in 1 0.685 {dl sae vdd_periph}}
    {sa_reset_out 1 1.695 {ol sae vdd_periph}}
    {sa_precharge 1 2.705 {vdd_periph pre_b rbl}}
    {sa_eq 1 3.715 {rbl pre_b rblb}}
    {sa_precharge 1 4.725 {rblb pre_b vdd_periph}}
    {sa_reset_out 1 5.735 {vdd_periph sae or}}
    {sa_reset_in 1 6.745 {vdd_periph sae dr}}
} {-0.25 vdd_periph 7.68 vdd_periph}]
set s1 $row_y
set c6 [row pfet 0 $c5 {vdd_periph ol or qb q} {
    {sa_latch_p 4 3.715 {vdd_periph tie vdd_periph or ol or vdd_periph ol or ol vdd_periph ol or ol vdd_periph or ol or vdd_periph tie vdd_periph}}
} {-0.25 vdd_periph 7.68 vdd_periph}]

# output latch and dout driver
set c7 [row pfet 0 $c6 {vdd_periph q qb dout sq|sqb vss} {
    {sr_set_p 1 1.695 {q ol vdd_periph}}
    {sr_hold_p 1 2.705 {vdd_periph qb q}}
    {dout_p 1 3.715 {vdd_periph qb dout}}
    {sr_hold_p 1 4.725 {qb q vdd_periph}}
    {sr_set_p 1 5.735 {vdd_periph or qb}}
} {0.685 vdd_periph 6.745 vdd_periph}]
set s8 $row_y
set c8 [row nfet 1 $c7 {qb q ol or} {
    {sr_stack 1 1.695 {vss ol sq}}
    {sr_stack 1 2.705 {sq qb q}}
    {dout_n 1 3.715 {vss qb dout}}
    {sr_stack 1 4.725 {qb q sqb}}
    {sr_stack 1 5.735 {sqb or vss}}
} {0.685 vss 6.745 vss}]

# latch nmos and input pair, each a cross quad over two rows; dummies at the ends
set c9 [row nfet 0 $c8 {dl|dr ol|or} {
    {sa_latch_n 4 2.545 {dl tie dl or ol or dl}}
    {sa_latch_n 4 4.885 {dr ol or ol dr tie dr}}
}]
set c10 [row nfet 0 $c9 {dr dl ol or vss rbl|rblb} {
    {sa_latch_n 4 2.545 {dr tie dr ol or ol dr}}
    {sa_latch_n 4 4.885 {dl or ol or dl tie dl}}
}]
set c11 [row nfet 0 $c10 {tail dl|dr vss rblb rbl} {
    {sa_input 4 3.715 {tail tie tail rbl dl rbl tail rblb dr rblb tail tie tail}}
}]
set c12 [row nfet 0 $c11 {dl dr tail sae} {
    {sa_input 4 3.715 {tail tie tail rblb dr rblb tail rbl dl rbl tail tie tail}}
}]
set c13 [row nfet 0 $c12 {tail vss} {
    {sa_tail 2 3.21 {vss sae tail}}
    {sa_tail 2 4.22 {tail sae vss}}
} {2.2 vss 5.23 vss}]

# wells of the periphery
rect nwell 0.46 [expr {$b1 - [lindex $size(mux_read) 0] / 2 - 0.3}] 6.97 0
rect nwell 0.46 [expr {$w1 - [lindex $size(wd_inv_p) 0] / 2 - 0.3}] 6.97 [expr {$w1 + [lindex $size(wd_inv_p) 0] / 2 + 0.8}]
rect nwell -0.64 [expr {$s8 - [lindex $size(dout_p) 0] / 2 - 0.3}] 8.07 [expr {$s1 + [lindex $size(sa_precharge) 0] / 2 + 0.8}]

# bitlines down to their tracks, spines
rect metal2 0.36 [reach $c1 bl 0.43] 0.50 0
rect metal2 6.93 [reach $c1 blb 7.0] 7.07 0
spine vdd_array 3.715 0.18 $c1
spine vss 2.03 0.18 $c2
spine vss 5.40 0.18 $c2
spine pre_b 1.0 $c0 $c4
spine wd 4.3 $c2 $c4
spine wen 6.4 $c2 $c4
spine wdb 3.1 $c3 $c4

# sense amplifier spines mirrored about the column axis, sae on the axis; the two supplies
# flank dl and dr alike, vss tracks shield the read lines from ol and or, and ol and or
# run the same length where they share a channel
foreach tracks {c10 c11} {reach [set $tracks] vss 7.9 0}
foreach tracks {c5 c6} {
    reach [set $tracks] ol 7.09 0
    reach [set $tracks] or 0.34 0
}
spine vss -2.86 $c2 $c3 $c7 $c10 $c11 $c13
spine dl -2.22 $c5 $c9 $c10 $c11 $c12
spine wbl -0.94 $c1 $c2 $c3
spine rbl -0.3 $c1 $c5 $c10 $c11
spine ol 0.34 $c5 $c6 $c8 $c9 $c10
spine tail 0.34 $c11 $c12 $c13
spine sae 3.715 $c4 $c12
spine q 4.83 $c6 $c7 $c8
spine qb 2.6 $c6 $c7 $c8
spine tail 7.09 $c11 $c12 $c13
spine or 7.09 $c5 $c6 $c8 $c9 $c10
spine rblb 7.73 $c1 $c5 $c10 $c11
spine wblb 8.37 $c1 $c2 $c3
spine dr 9.65 $c5 $c9 $c10 $c11 $c12
spine vdd_periph 10.29 $c3 $c5 $c6 $c7
rect metal3 10.12 [expr {[dict get $c13 vss] - 0.165}] 10.46 [dict get $c7 vdd_periph]
tracks

# ports
port bl metal2 0.43 0.5
port blb metal2 7.0 0.5
port vdd_array metal3 3.715 0.18
port pre_b metal3 1.0 [dict get $c0 pre_b]
port rsel_b metal2 1.695 [dict get $c0 rsel_b]
port wsel metal2 1.695 [dict get $c2 wsel]
foreach {net x tracks} {wbl -0.94 c1 wblb 8.37 c1 rbl -0.3 c1 rblb 7.73 c1 wd 4.3 c2 wen 6.4 c2 sae 3.715 c4
                         vss -2.86 c2 vdd_periph 10.29 c3} {
    port $net metal3 $x [dict get [set $tracks] $net]
}
port dout metal2 3.935 [dict get $c7 dout]

save column
gds write column.gds
quit -noprompt
