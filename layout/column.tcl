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
    sa_tail       {2.0 0.15}
    sa_input      {4.0 0.5}
    sa_latch_n    {3.0 0.3}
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

proc at {offset} {
    expr {$::axis + $offset}
}

proc stub {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# one row: {kind size fingers offset nets}, the offset from the column axis and the nets d0 g0 d1 g1 ... dn;
# "tie" shorts a dummy gate to its outer contact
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
        lassign $device name fingers offset nets
        set x [at $offset]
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
    foreach {offset net} $taps {
        set x [at $offset]
        tap [expr {$kind eq "nfet" ? "p" : "n"}] $x $y0
        stub $x $y0 [reach [expr {[dict exists $contacts $net] ? $contacts : $gates}] $net $x]
    }
    return $below
}

proc spine {net offset args} {
    set x [at $offset]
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
# it keeps 2 um from blb, since beside it the strap loaded blb 2 fF more than bl
set vdd_strap_x [expr {$cell_w + 2.0}]
foreach y $supply_edges {
    rect metal1 $cell_w [expr {$y - 0.115}] [expr {$vdd_strap_x + 0.18}] [expr {$y + 0.115}]
    via1 $vdd_strap_x $y
}
rect metal2 [expr {$vdd_strap_x - 0.13}] [lindex $supply_edges 0] [expr {$vdd_strap_x + 0.13}] [lindex $supply_edges end]

# periphery under the pitch: write legs, p tap, read legs and precharge, each a row of fingers
# across the pitch whose gates hang from one poly comb, strapped on met1 as across the array
set axis [expr {$cell_w / 2}]

# contacts {x net}: the bitlines go up to met2, the others drop on li to a met1 line below the row
proc legs {kind device fingers top diffusions contacts gates} {
    global axis cell_w size
    lassign $size($device) width length
    set width [expr {$width / $fingers}]
    set type [expr {$kind eq "nfet" ? "n" : "p"}]
    set middle [expr {$top - $width / 2}]
    set comb [expr {$top + 0.33}]
    set line [expr {$middle - 0.42}]
    foreach {x1 x2} $diffusions {
        rect ${type}diffusion $x1 [expr {$top - $width}] $x2 $top
    }
    foreach x $gates {
        rect polysilicon [expr {$x - $length / 2}] [expr {$top - $width - 0.13}] [expr {$x + $length / 2}] $comb
    }
    rect polysilicon [expr {[lindex $gates 0] - 0.075}] [expr {$comb - 0.075}] [expr {[lindex $gates end] + 0.075}] [expr {$comb + 0.075}]
    rect polysilicon [expr {$axis - 0.165}] [expr {$comb - 0.135}] [expr {$axis + 0.165}] [expr {$comb + 0.135}]
    rect pcontact [expr {$axis - 0.085}] [expr {$comb - 0.085}] [expr {$axis + 0.085}] [expr {$comb + 0.085}]
    rect locali [expr {$axis - 0.085}] [expr {$comb - 0.165}] [expr {$axis + 0.085}] [expr {$comb + 0.165}]
    rect viali [expr {$axis - 0.085}] [expr {$comb - 0.085}] [expr {$axis + 0.085}] [expr {$comb + 0.085}]
    rect metal1 0 [expr {$comb - 0.115}] $cell_w [expr {$comb + 0.115}]
    foreach {x net} $contacts {
        rect ${type}dcontact [expr {$x - 0.085}] [expr {$middle - 0.085}] [expr {$x + 0.085}] [expr {$middle + 0.085}]
        if {$net in {bl blb}} {
            rect locali [expr {$x - 0.085}] [expr {$middle - 0.165}] [expr {$x + 0.085}] [expr {$middle + 0.165}]
            rect viali [expr {$x - 0.085}] [expr {$middle - 0.085}] [expr {$x + 0.085}] [expr {$middle + 0.085}]
            via1 $x $middle
        } else {
            rect locali [expr {$x - 0.085}] [expr {$line - 0.085}] [expr {$x + 0.085}] [expr {$middle + 0.165}]
            rect viali [expr {$x - 0.085}] [expr {$line - 0.085}] [expr {$x + 0.085}] [expr {$line + 0.085}]
        }
    }
    return [list $comb $middle $line]
}

# a read or write line from the row's contacts out to its spine
proc side {y inner spine} {
    set outer [expr {$spine < $inner ? $spine - 0.13 : $spine + 0.13}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.115}] [expr {max($inner, $outer)}] [expr {$y + 0.115}]
    via1 $spine $y
}

# two legs a side, mirrored about the axis, with the outer contacts on the pitch edges that
# mirrored columns share in the array
proc mirrored {left right} {
    global cell_w
    list 0 $left 0.44 bl 0.88 $left [expr {$cell_w - 0.88}] $right [expr {$cell_w - 0.44}] blb $cell_w $right
}
set legs_diffusions [list -0.135 1.015 [expr {$cell_w - 1.015}] [expr {$cell_w + 0.135}]]
set legs_gates [list 0.22 0.66 [expr {$cell_w - 0.66}] [expr {$cell_w - 0.22}]]

# write legs, low enough that their n implant clears the cell's by the 0.38 um implant spacing
lassign [legs nfet mux_write 2 -0.77 $legs_diffusions [mirrored wbl wblb] $legs_gates] wsel_y - wbl_y
side $wbl_y 1.025 [at -4.655]
side $wbl_y [expr {$cell_w - 1.025}] [at 4.655]

set ptap_y [expr {$wbl_y - 0.44}]
tap p $axis $ptap_y
via1 $axis $ptap_y

# read legs
lassign [legs pfet mux_read 2 [expr {$ptap_y - 1.0}] $legs_diffusions [mirrored rbl rblb] $legs_gates] rsel_y - rbl_y
side $rbl_y 1.025 [at -4.015]
side $rbl_y [expr {$cell_w - 1.025}] [at 4.015]

# precharge and equaliser on one diffusion
lassign [legs pfet precharge 1 [expr {$rbl_y - 0.77}] [list -0.135 [expr {$cell_w + 0.135}]] \
    [list 0 vdd_array 0.44 bl [expr {$cell_w - 0.44}] blb $cell_w vdd_array] \
    [list 0.22 $axis [expr {$cell_w - 0.22}]]] pre_y bottom_y vdd_y
rect metal1 [at -2.715] [expr {$pre_y - 0.115}] 0 [expr {$pre_y + 0.115}]
via1 [at -2.715] $pre_y

# array supply: the strap, the precharge line and the n tap of the legs' well
rect metal1 -0.145 [expr {$vdd_y - 0.115}] $vdd_strap_x [expr {$vdd_y + 0.115}]
via1 $vdd_strap_x $vdd_y
rect metal2 [expr {$vdd_strap_x - 0.13}] $vdd_y [expr {$vdd_strap_x + 0.13}] [lindex $supply_edges 0]
set ntap_y [expr {$vdd_y - 0.35}]
tap n $axis $ntap_y
rect metal1 [expr {$axis - 0.115}] $ntap_y [expr {$axis + 0.115}] $vdd_y
rect nwell -0.32 [expr {$ntap_y - 0.385}] [expr {$cell_w + 0.32}] [expr {$rsel_y + 0.2}]

# bitlines down to their lowest legs, ground on to the periphery
foreach x [list $bl_x $blb_x] {
    rect metal2 [expr {$x - $bl_wire_w / 2}] $bottom_y [expr {$x + $bl_wire_w / 2}] 0
}
set cursor [expr {$vdd_y - 0.2}]
set c1 [channel {vss wen wd wbl wblb}]
reach $c1 vss $axis 0
rect metal2 [expr {$axis - 0.13}] [dict get $c1 vss] [expr {$axis + 0.13}] 0

# write driver
set c2 [row pfet 0 $c1 {vdd_periph wbl|wblb wdb sbl|sblb vss} {
    {wd_reset 1 -2.02 {wbl wen vdd_periph}}
    {wd_hold 1 -1.01 {wbl wblb vdd_periph}}
    {wd_inv_p 1 0 {wdb wd vdd_periph}}
    {wd_hold 1 1.01 {vdd_periph wbl wblb}}
    {wd_reset 1 2.02 {vdd_periph wen wblb}}
} {-2.865 vdd_periph 2.865 vdd_periph}]
set w1 $row_y
set c3 [row nfet 1 $c2 {wen wdb wd pre_b sae} {
    {wd_stack 1 -2.02 {wbl wen sbl}}
    {wd_stack 1 -1.01 {sbl wdb vss}}
    {wd_inv_n 1 0 {wdb wd vss}}
    {wd_stack 1 1.01 {vss wd sblb}}
    {wd_stack 1 2.02 {sblb wen wblb}}
} {-2.865 vss 2.865 vss}]

# sense amplifier: resets and read-line precharge, then the latch pmos, interdigitated
set c4 [row pfet 0 $c3 {rbl rblb vdd_periph dl|dr ol or} {
    {sa_reset_in 1 -3.03 {dl sae vdd_periph}}
    {sa_reset_out 1 -2.02 {ol sae vdd_periph}}
    {sa_precharge 1 -1.01 {vdd_periph pre_b rbl}}
    {sa_precharge 1 1.01 {rblb pre_b vdd_periph}}
    {sa_reset_out 1 2.02 {vdd_periph sae or}}
    {sa_reset_in 1 3.03 {vdd_periph sae dr}}
} {-3.965 vdd_periph 3.965 vdd_periph}]
set s1 $row_y
set c5 [row pfet 0 $c4 {vdd_periph ol or qb q} {
    {sa_latch_p 4 0 {vdd_periph tie vdd_periph or ol or vdd_periph ol or ol vdd_periph ol or ol vdd_periph or ol or vdd_periph tie vdd_periph}}
} {-3.965 vdd_periph 3.965 vdd_periph}]

# output latch and dout driver
set c6 [row pfet 0 $c5 {vdd_periph q qb dout sq|sqb vss} {
    {sr_set_p 1 -2.02 {q ol vdd_periph}}
    {sr_hold_p 1 -1.01 {vdd_periph qb q}}
    {dout_p 1 0 {vdd_periph qb dout}}
    {sr_hold_p 1 1.01 {qb q vdd_periph}}
    {sr_set_p 1 2.02 {vdd_periph or qb}}
} {-3.03 vdd_periph 3.03 vdd_periph}]
set s8 $row_y
set c7 [row nfet 1 $c6 {qb q ol or} {
    {sr_stack 1 -2.02 {vss ol sq}}
    {sr_stack 1 -1.01 {sq qb q}}
    {dout_n 1 0 {vss qb dout}}
    {sr_stack 1 1.01 {qb q sqb}}
    {sr_stack 1 2.02 {sqb or vss}}
} {-3.03 vss 3.03 vss}]

# latch nmos and input pair, each a cross quad over two rows; dummies at the ends
set c8 [row nfet 0 $c7 {dl|dr ol|or} {
    {sa_latch_n 4 -1.17 {dl tie dl or ol or dl}}
    {sa_latch_n 4 1.17 {dr ol or ol dr tie dr}}
}]
set c9 [row nfet 0 $c8 {dr dl ol or vss rbl|rblb} {
    {sa_latch_n 4 -1.17 {dr tie dr ol or ol dr}}
    {sa_latch_n 4 1.17 {dl or ol or dl tie dl}}
}]
set c10 [row nfet 0 $c9 {tail dl|dr vss rblb rbl} {
    {sa_input 4 0 {tail tie tail rbl dl rbl tail rblb dr rblb tail tie tail}}
}]
set c11 [row nfet 0 $c10 {dl dr tail sae} {
    {sa_input 4 0 {tail tie tail rblb dr rblb tail rbl dl rbl tail tie tail}}
}]
set c12 [row nfet 0 $c11 {tail vss} {
    {sa_tail 2 -0.505 {vss sae tail}}
    {sa_tail 2 0.505 {tail sae vss}}
} {-1.515 vss 1.515 vss}]

# wells of the periphery
rect nwell [at -3.255] [expr {$w1 - [lindex $size(wd_inv_p) 0] / 2 - 0.3}] [at 3.255] [expr {$w1 + [lindex $size(wd_inv_p) 0] / 2 + 0.8}]
rect nwell [at -4.355] [expr {$s8 - [lindex $size(dout_p) 0] / 2 - 0.3}] [at 4.355] [expr {$s1 + [lindex $size(sa_precharge) 0] / 2 + 0.8}]

# spines
spine pre_b -2.715 $pre_y $c3
spine wd 0.585 $c1 $c3
spine wen 2.685 $c1 $c3
spine wdb -0.615 $c2 $c3

# sense amplifier spines mirrored about the column axis, sae on the axis; the two supplies
# flank dl and dr alike, vss tracks shield the read lines from ol and or, and ol and or
# run the same length where they share a channel
foreach tracks {c9 c10} {reach [set $tracks] vss [at 4.185] 0}
foreach tracks {c4 c5} {
    reach [set $tracks] ol [at 3.375] 0
    reach [set $tracks] or [at -3.375] 0
}
spine vss -6.575 $c1 $c2 $c6 $c9 $c10 $c12
spine dl -5.935 $c4 $c8 $c9 $c10 $c11
spine wbl -4.655 $wbl_y $c1 $c2
spine rbl -4.015 $rbl_y $c4 $c9 $c10
spine ol -3.375 $c4 $c5 $c7 $c8 $c9
spine tail -3.375 $c10 $c11 $c12
spine sae 0 $c3 $c11
spine q 1.115 $c5 $c6 $c7
spine qb -1.115 $c5 $c6 $c7
spine tail 3.375 $c10 $c11 $c12
spine or 3.375 $c4 $c5 $c7 $c8 $c9
spine rblb 4.015 $rbl_y $c4 $c9 $c10
spine wblb 4.655 $wbl_y $c1 $c2
spine dr 5.935 $c4 $c8 $c9 $c10 $c11
spine vdd_periph 6.575 $c2 $c4 $c5 $c6
rect metal3 [at 6.405] [expr {[dict get $c12 vss] - 0.165}] [at 6.745] [dict get $c6 vdd_periph]
tracks

# ports
port bl metal2 $bl_x [expr {$cell_h / 2}]
port blb metal2 $blb_x [expr {$cell_h / 2}]
port vdd_array metal2 $vdd_strap_x $vdd_y
port pre_b metal1 $axis $pre_y
port rsel_b metal1 $axis $rsel_y
port wsel metal1 $axis $wsel_y
foreach {net offset y} [list wbl -4.655 $wbl_y wblb 4.655 $wbl_y rbl -4.015 $rbl_y rblb 4.015 $rbl_y \
                            wd 0.585 [dict get $c1 wd] wen 2.685 [dict get $c1 wen] sae 0 [dict get $c3 sae] \
                            vss -6.575 [dict get $c1 vss] vdd_periph 6.575 [dict get $c2 vdd_periph]] {
    port $net metal3 [at $offset] $y
}
port dout metal2 [at 0.22] [dict get $c6 dout]

save column
gds write column.gds
quit -noprompt
