source layout/kakora.tcl

# SIZES
set nx_in 1                 ;# each half of Q1 and Q2
set nx_out 2                ;# Q3, Q4
set load {1 54 3}           ;# R1, R2 w l, in an odd number of segments
set feedback {1 8}          ;# R3a, R3b, R4a, R4b w l
set cb {25.6 25.6 6}        ;# C1 unit w l and count, in two rows
set reference {5 0.5 1}     ;# M1 w l ng
set tail {75 0.5 15}        ;# M2
set follower {50 0.5 10}    ;# M3, M4
set pullup {10 0.4 2}       ;# M5
set pullup_inn {20 0.4 4}   ;# M6
set precharge {20 0.45 4}   ;# M7

# DEVICES
proc segment {size} {
    lassign $size w l count
    return "w=${w}u l=[expr {round($l / $count * 200) / 200.0}]u"
}
proc mos {size} {
    lassign $size w l ng
    return "w=${w}u l=${l}u ng=$ng"
}
devices kakora_tia [list \
    "kakora_tia_qin npn13G2 Nx=$nx_in" \
    "kakora_tia_qout npn13G2 Nx=$nx_out" \
    "kakora_tia_rload rsil [segment $load]" \
    "kakora_tia_rfeedback rppd w=[lindex $feedback 0]u l=[lindex $feedback 1]u" \
    "kakora_tia_cb cmim w=[lindex $cb 0]u l=[lindex $cb 1]u" \
    "kakora_tia_mref nmosHV [mos $reference]" \
    "kakora_tia_mtail nmosHV [mos $tail]" \
    "kakora_tia_mfollower nmosHV [mos $follower]" \
    "kakora_tia_mpullup pmosHV [mos $pullup]" \
    "kakora_tia_mpullup_inn pmosHV [mos $pullup_inn]" \
    "kakora_tia_mprecharge nmosHV [mos $precharge]"]
cellname create kakora_tia
load kakora_tia

# CHANNEL
# The npn13G2 stand in two columns about x = 0. Metal2 tracks run up the channel between them.
# inp has quiet neighbours at a wider spacing, because each fF on it costs bandwidth.
foreach net {outn c1 tail inp inn c2 outp} x {-3.0 -2.1 -1.2 0 1.2 2.1 3.0} {
    set column($net) $x
}
set column(vcc) $column(inp)
set row 7.11

# INPUT QUAD
quad kakora_tia_qin $nx_in 5.3 $row {inp c1 tail} {inn c2 tail}

# FOLLOWERS AND PULL-UPS
# The pull-ups M5 and M6 stand outside the followers, each in its own well with a tie over it.
lassign [pair kakora_tia_qout $nx_out $row {c1 vcc outn} {c2 vcc outp}] offset pair_x pair_y
set y [expr {$pair_y + 4.5}]
foreach net {c1 c2 outn outp inn pdb} {
    set line_y($net) $y
    set y [expr {$y + 0.8}]
}
set resistors_y [expr {$y + 0.8}]
lassign $extent(kakora_tia_mpullup) - - pullup_right
set x [expr {[lindex $extent(kakora_tia_qout) 0] - $offset - $pair_x - 2.5 - $pullup_right}]
set pullup_y [expr {$pair_y - 2.5}]
place M5 kakora_tia_mpullup $x $pullup_y
lassign $extent(kakora_tia_mpullup_inn) - - pullup_inn_right
place M6 kakora_tia_mpullup_inn [expr {$pullup_inn_right - $pullup_right - $x}] $pullup_y h
set pullups {}
foreach {name net} {M5 outn M6 inn} {
    lassign [bars $name 0.25 0.75] source_y drain_y
    set stripes [shapes_of $name m1]
    set gates [shapes_of $name poly]
    set tap_y [expr {[lindex $gates 0 3] + 1.2}]
    foreach stripe [list [lindex $stripes 0] [lindex $stripes end]] {
        lappend pullups [lindex [centre $stripe] 0] $source_y
        via [lindex [centre $stripe] 0] $tap_y 1 2
    }
    set drain [lindex [centre [lindex $stripes 1]] 0]
    vwire m2 $drain $drain_y $line_y($net)
    via $drain $line_y($net) 2 3
    on_line $net $line_y($net) $drain
    set gate_y [gates $name]
    set gate_x [expr {$name eq "M5" ? [lindex $gates 0 0] - 1.5 : [lindex $gates end 2] + 1.5}]
    hwire m1 $gate_y $gate_x [lindex [centre [lindex $gates 0]] 0] 0.36
    vwire m1 $gate_x $gate_y $line_y(pdb)
    via $gate_x $line_y(pdb) 1 3
    on_line pdb $line_y(pdb) $gate_x

    # Well tie just over the device, on the source straps
    set x1 [expr {[lindex $gates 0 0] - 0.9}]
    set x2 [expr {[lindex $gates end 2] + 0.9}]
    rect nwell [expr {$x1 - 0.4}] [expr {$pullup_y - 0.62}] [expr {$x2 + 0.4}] [expr {$tap_y + 0.75}]
    rect nsd $x1 [expr {$tap_y - 0.35}] $x2 [expr {$tap_y + 0.35}]
    rect nsc [expr {$x1 + 0.1}] [expr {$tap_y - 0.25}] [expr {$x2 - 0.1}] [expr {$tap_y + 0.25}]
}

# LOADS
# R1 R2 side by side over the followers, with room between them for the vcc track
set gap 1.0
lassign $load load_w - load_count
set width [expr {$load_count * ($load_w + $gap) - $gap}]
folded R1_ kakora_tia_rload $load_count [expr {-1.0 - $width}] $resistors_y $gap 0
folded R2_ kakora_tia_rload $load_count 1.0 $resistors_y $gap
set last_load [expr {$load_count - 1}]
foreach {name net} [list R1_$last_load c1 R2_0 c2] {
    to_line $name 0 $net $line_y($net) $column($net)
}
foreach net {c1 c2 outn outp inn} {
    via $column($net) $line_y($net) 2 3
    on_track $net $line_y($net)
    on_line $net $line_y($net) $column($net)
}
set top [lindex [shape R1_0 m1 1] 3]
set vcc_y [expr {$top + 2.5}]
foreach {x source_y} $pullups {
    vwire m2 $x $source_y [expr {$vcc_y + 0.5}]
    via $x [expr {$vcc_y + 0.5}] 1 2
}

# FEEDBACK
# R3a R4a R4b R3b under the quad, placed between the tracks that pass them. Lines above gather
# their upper ends (inp, inn) and lines below their lower ends (outp, outn).
set quad_bottom [expr {-$row / 2 - 3.33}]
set y [expr {$quad_bottom - 0.7}]
foreach net {inp inn} {
    set rf_y($net) $y
    set y [expr {$y - 0.8}]
}
lassign $feedback feedback_w feedback_l
lassign $extent(kakora_tia_rfeedback) - - - rf_top
set feedback_y [expr {$y - 0.2 - $rf_top}]
foreach {name centre} {R3a -3.9 R4a -2.1 R4b 2.1 R3b 3.9} {
    place $name kakora_tia_rfeedback [expr {$centre - $feedback_w / 2.0}] $feedback_y
}
set y [expr {$feedback_y - 1.3}]
foreach net {outp outn} {
    set rf_y($net) $y
    set y [expr {$y - 0.8}]
}
foreach {name top bottom} {R3a inp outn  R4a inn outp  R4b inn outp  R3b inp outn} {
    to_line $name 1 rf_$top $rf_y($top)
    to_line $name 0 rf_$bottom $rf_y($bottom)
}
foreach net {outn outp inp inn} {
    via $column($net) $rf_y($net) 2 3
    on_track $net $rf_y($net)
    on_line rf_$net $rf_y($net) $column($net)
}

# PRECHARGE SWITCH
# M7 beside the feedback resistors: inn on its drains, outp on its sources
lassign $extent(kakora_tia_mprecharge) switch_left - switch_right
set x [expr {6.0 - $switch_left}]
place M7 kakora_tia_mprecharge $x [expr {$rf_y(outp) + 1.4}]
lassign [bars M7 0.25 0.75] outp_y inn_y
foreach {net y} [list outp $outp_y inn $inn_y] {
    set stripe [lindex [shapes_of M7 m1] [expr {$net eq "outp" ? 0 : 1}]]
    set x [lindex [centre $stripe] 0]
    vwire m2 $x $y $rf_y($net)
    via $x $rf_y($net) 2 3
    on_line rf_$net $rf_y($net) $x
}
set pre_y [gates M7]
set pre_right [expr {[lindex [shape M7 poly -1] 2] + 1.5}]
hwire m1 $pre_y [lindex [shape M7 poly 0] 0] $pre_right 0.36

# SINKS
# M1 M3 | M2 | M4 in one row, the tail sink under the channel so that the tail track lands on its drains
set sinks_y [expr {$rf_y(outn) - 4.0 - 5.0}]
set ground_y [expr {$sinks_y - 2.2}]
set ground_top [expr {$ground_y + 1.0}]
lassign $extent(kakora_tia_mtail) tail_left - tail_right
place M2 kakora_tia_mtail [expr {-($tail_left + $tail_right) / 2.0}] $sinks_y
lassign $extent(kakora_tia_mfollower) follower_left - follower_right
set x [expr {($tail_right - $tail_left) / 2.0 + 1.0 - $follower_left}]
place M4 kakora_tia_mfollower $x $sinks_y
place M3 kakora_tia_mfollower [expr {-$x}] $sinks_y h
lassign $extent(kakora_tia_mref) ref_left - ref_right
set x [expr {[lindex [shapes_of M3 m1] 0 0] - 1.3 - $ref_right}]
place M1 kakora_tia_mref $x $sinks_y
foreach name {M1 M2 M3 M4} {
    set drain_y [sink $name $ground_top]
}
on_track tail $drain_y
set y [expr {$sinks_y + 5.8}]
foreach {name net} {M3 outn M4 outp} {
    set x [lindex [centre [lindex [shapes_of $name m1] [expr {$net eq "outn" ? "end-1" : 1}]]] 0]
    vwire m2 $x $drain_y $y
    via $x $y 2 3
    via $column($net) $y 2 3
    hwire m3 $y $x $column($net)
    on_track $net $y
    set y [expr {$y + 0.8}]
}

lassign [gate_line $sinks_y M1 M4] gate_y sinks_left sinks_right

# CB
# The units in two rows right of the core. One metal5 plate under them all is ground; the top
# plates are joined on TopMetal1 and reach inn through a via stack left of the array.
lassign $cb cb_w cb_l cb_count
set columns [expr {($cb_count + 1) / 2}]
set core_right [expr {max($sinks_right, [lindex [shapes_of M6 m1] end 2] + 2.0)}]
set cb_x [expr {$core_right + 6.0}]
set cb_y [expr {$ground_top + 3.0}]
set cb_pitch_x [expr {$cb_w + 1.66}]
set cb_pitch_y [expr {$cb_l + 1.66}]
for {set n 0} {$n < $cb_count} {incr n} {
    place C1_$n kakora_tia_cb [expr {$cb_x + ($n % $columns) * $cb_pitch_x}] [expr {$cb_y + ($n / $columns) * $cb_pitch_y}]
}
set cb_right [expr {$cb_x + ($columns - 1) * $cb_pitch_x + $cb_w}]
set cb_top [expr {$cb_y + $cb_pitch_y + $cb_l}]
rect m5 [expr {$cb_x - 0.6}] [expr {$ground_y - 0.8}] [expr {$cb_right + 0.6}] [expr {$cb_top + 0.6}]
for {set n 0} {$n < $columns} {incr n} {
    set x [expr {$cb_x + $n * $cb_pitch_x}]
    rect m6 [expr {$x + $cb_w / 2.0 - 1.0}] $cb_y [expr {$x + $cb_w / 2.0 + 1.0}] $cb_top
}
set y [expr {$cb_y + $cb_l / 2.0}]
rect m6 [expr {$cb_x - 5.0}] [expr {$y - 1.0}] $cb_right [expr {$y + 1.0}]
rect m6 [expr {$cb_x - 5.0}] [expr {$y + $cb_pitch_y - 1.0}] $cb_right [expr {$y + $cb_pitch_y + 1.0}]
set stack_x [expr {$cb_x - 4.0}]
rect m6 [expr {$stack_x - 1.5}] [expr {min($rf_y(inn), $y) - 1.5}] [expr {$stack_x + 1.5}] [expr {max($rf_y(inn), $y) + 1.5}]
via $stack_x $rf_y(inn) 3 6 2.0
on_line rf_inn $rf_y(inn) $stack_x
for {set x [expr {$cb_x + 1.0}]} {$x < $cb_right} {set x [expr {$x + 3.0}]} {
    via $x [expr {$ground_y - 0.3}] 2 5 1.0
}

# The outp line reaches out to its port, since no pull-up lands on it
on_line outp $line_y(outp) [expr {$column(outp) * 2.0}]
on_track vcc [expr {$vcc_y + 0.5}]
finish

# SUPPLIES AND PORTS
set left [expr {min([lindex [shapes_of M5 m1] 0 0], $sinks_left) - 3.0}]
set right [expr {$cb_right + 2.0}]
ground_strap $left $right $ground_y $ground_top
foreach name [list R1_0 R2_$last_load] {
    lassign [shape $name m1 1] x1 y1 x2 y2
    rect m1 $x1 $y1 $x2 $vcc_y
}
via $column(vcc) [expr {$vcc_y + 0.5}] 1 2
pin vcc m1 $left $vcc_y $right [expr {$vcc_y + 2.0}]
pin ib m1 $left [expr {$gate_y - 0.18}] [expr {$left + 0.8}] [expr {$gate_y + 0.18}]
hwire m1 $gate_y $left $sinks_left 0.36
pin pre m1 [expr {$pre_right - 0.6}] [expr {$pre_y - 0.18}] $pre_right [expr {$pre_y + 0.18}]

# Signal ports sit on the lines at the channel, to be reached from above.
foreach net {inp inn} {
    set x [expr {$column($net) * 2.0}]
    pin $net m3 [expr {$x - 0.4}] [expr {$rf_y($net) - 0.2}] [expr {$x + 0.4}] [expr {$rf_y($net) + 0.2}]
}
foreach net {outn outp pdb} {
    set x [expr {$net eq "pdb" ? 0.0 : $column($net) * 2.0}]
    pin $net m3 [expr {$x - 0.4}] [expr {$line_y($net) - 0.2}] [expr {$x + 0.4}] [expr {$line_y($net) + 0.2}]
}

gds write build/layout/kakora_tia.gds
quit -noprompt
