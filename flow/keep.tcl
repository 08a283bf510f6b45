# The line drivers and the pre_b clock buffer, which the RTL names and which drive the
# ports, keep their kit cell, because the whole circuit simulates exactly those sizes
# against the array. So does the inv_1 on rsel_off, which the decoder's small inverter
# drives. Everything else is left to the flow.
set block [ord::get_db_block]

set kept 0
foreach instance [$block getInsts] {
    if {[string match "_*" [$instance getName]]} {
        continue
    }
    foreach iterm [$instance getITerms] {
        set net [$iterm getNet]
        if {$net eq "NULL"} {
            continue
        }
        if {([$iterm isOutputSignal] && [llength [$net getBTerms]]) || [$net getName] eq "rsel_off"} {
            $instance setDoNotTouch 1
            incr kept
            break
        }
    }
}
if {!$kept} {
    error "no port driver named in the RTL"
}
puts "dont_touch on $kept port drivers and rsel_off loads named in the RTL"

