source layout/kakora.tcl

# SIZES
set nx_in 1                 ;# each half of Q1 and Q2
set nx_out 2                ;# Q3, Q4
set degeneration {6 7.335}  ;# R1 w l
set feedback {2 58.7 4}     ;# R2, R3 w l, in an even number of segments
set load {3 127.3 7}        ;# R4, R5 w l, in an odd number of segments
set reference {5 0.5 1}     ;# M1 w l ng
set split {50 0.5 10}       ;# M2, M3
set tail {100 0.5 20}       ;# M4, drawn as two halves

# DEVICES
proc segment {size} {
    lassign $size w l count
    return "w=${w}u l=[expr {round($l / $count * 200) / 200.0}]u"
}
proc nmos {size {parts 1}} {
    lassign $size w l ng
    return "w=[expr {$w / $parts}]u l=${l}u ng=[expr {$ng / $parts}]"
}
devices kakora_ch [list \
    "kakora_ch_qin npn13G2 Nx=$nx_in" \
    "kakora_ch_qout npn13G2 Nx=$nx_out" \
    "kakora_ch_rdegen rsil w=[lindex $degeneration 0]u l=[lindex $degeneration 1]u" \
    "kakora_ch_rfeedback rsil [segment $feedback]" \
    "kakora_ch_rload rsil [segment $load]" \
    "kakora_ch_mref nmosHV [nmos $reference]" \
    "kakora_ch_msplit nmosHV [nmos $split]" \
    "kakora_ch_mtail nmosHV [nmos $tail 2]"]
cellname create kakora_ch
load kakora_ch

# CHANNEL
# The npn13G2 stand in two columns about x = 0. Metal2 tracks run up the channel between them.
set pitch 0.9
foreach net {inp xn ea tail eb xp inn} n {-3 -2 -1 0 1 2 3} {
    set column($net) [expr {$n * $pitch}]
}
set column(outp) $column(inp)
set column(outn) $column(inn)
set row 7.11

# INPUT QUAD
quad kakora_ch_qin $nx_in 5.0 $row {inp xn ea} {inn xp eb}

# OUTPUT PAIR
lassign [pair kakora_ch_qout $nx_out $row {xn outp tail} {xp outn tail}] offset pair_x pair_y

# LOADS AND FEEDBACK
# The loads R4 R5 side by side over the pair, the feedback resistors R2 and R3 beside the npn13G2,
# and between them the lines that gather their ends
set y [expr {$pair_y + 4.5}]
foreach net {outp xn xp outn} {
    set line_y($net) $y
    set y [expr {$y + 0.8}]
}
set gap 1.0
lassign $load load_w - load_count
set span [expr {2 * $load_count * ($load_w + $gap) - $gap}]
set x [folded R4_ kakora_ch_rload $load_count [expr {-$span / 2}] [expr {$y + 0.8}] $gap 0]
folded R5_ kakora_ch_rload $load_count [expr {$x + $gap}] [expr {$y + 0.8}] $gap
lassign $feedback feedback_w - feedback_count
set width [expr {$feedback_count * ($feedback_w + $gap) - $gap}]
lassign $extent(kakora_ch_rfeedback) - bottom - top
set y [expr {$line_y(outp) - 0.8 - $top}]
set x [expr {-$pair_x - 4.275 - 2.5}]
folded R2_ kakora_ch_rfeedback $feedback_count [expr {$x - $width}] $y $gap 0
folded R3_ kakora_ch_rfeedback $feedback_count [expr {-$x}] $y $gap 0
set last_feedback [expr {$feedback_count - 1}]
set last_load [expr {$load_count - 1}]
# The loads' inner ends drop at their own output's column, clear of the xn and xp tracks beside it
foreach {name end net x} [list R4_$last_load 0 outp $column(outp) R5_0 0 outn $column(outn) \
        R2_0 1 outp "" R2_$last_feedback 1 xn "" R3_0 1 xp "" R3_$last_feedback 1 outn ""] {
    to_line $name $end $net $line_y($net) $x
}
foreach net {outp xn xp outn} {
    via $column($net) $line_y($net) 2 3
    on_track $net $line_y($net)
    on_line $net $line_y($net) $column($net)
}

# DEGENERATION
# R1 hangs under the quad, across the channel: ea reaches its upper end and eb its lower one.
set quad_bottom [expr {-$row / 2 - 3.33}]
foreach net {inp inn} {
    on_track $net [expr {$quad_bottom - 0.6}]
}
lassign $degeneration degeneration_w degeneration_l
set degeneration_y [expr {$quad_bottom - 1.6 - $degeneration_l}]
place R1 kakora_ch_rdegen [expr {-$degeneration_w / 2.0}] $degeneration_y
foreach {net end} {eb 0 ea 1} {
    set y [lindex [centre [shape R1 m1 $end]] 1]
    via $column($net) $y 1 2
    on_track $net $y
}

# SINKS
# M4a M1 M2 | M3 M4b in one row, the split sinks at the channel so that ea and eb land on their drains
set sinks_y [expr {$degeneration_y - 2.0 - 5.0}]
set ground_y [expr {$sinks_y - 2.2}]
set ground_top [expr {$ground_y + 1.0}]
lassign [lrange $extent(kakora_ch_msplit) 0 2] split_left - split_right
set x [expr {-$split_right - 1.3}]
place M2 kakora_ch_msplit $x $sinks_y
place M3 kakora_ch_msplit [expr {-$x}] $sinks_y h
lassign $extent(kakora_ch_mref) ref_left - ref_right
set x [expr {$x + $split_left - 1.0 - $ref_right}]
place M1 kakora_ch_mref $x $sinks_y
lassign $extent(kakora_ch_mtail) tail_left - tail_right
set x [expr {$x + $ref_left - 1.0 - $tail_right}]
place M4a kakora_ch_mtail $x $sinks_y
place M4b kakora_ch_mtail [expr {-$x}] $sinks_y h
foreach name {M1 M2 M3 M4a M4b} {
    set drain_y [sink $name $ground_top]
}
foreach {name net} {M2 ea M3 eb} {
    set stripe [lindex [shapes_of $name m1] [expr {$net eq "ea" ? "end-1" : 1}]]
    hwire m2 $drain_y [lindex [centre $stripe] 0] $column($net)
    on_track $net $drain_y
}
foreach name {M4a M4b} {
    set x [lindex [centre [lindex [shapes_of $name m1] 1]] 0]
    via $x $drain_y 2 3
    on_line tail $drain_y $x
}
via $column(tail) $drain_y 2 3
on_track tail $drain_y

lassign [gate_line $sinks_y M4a M4b] gate_y sinks_left sinks_right

finish

# SUPPLIES AND PORTS
set left [expr {min(-$span / 2, $sinks_left) - 2.0}]
set right [expr {max($span / 2, $sinks_right) + 2.0}]
ground_strap $left $right $ground_y $ground_top
set top [lindex [shape R4_0 m1 1] 3]
set vcc_y [expr {$top + 1.5}]
foreach name [list R4_0 R5_$last_load] {
    lassign [shape $name m1 1] x1 y1 x2 y2
    rect m1 $x1 $y1 $x2 $vcc_y
}
pin vcc m1 $left $vcc_y $right [expr {$vcc_y + 2.0}]
pin ib m1 $left [expr {$gate_y - 0.18}] [expr {$left + 0.8}] [expr {$gate_y + 0.18}]
hwire m1 $gate_y $left $sinks_left 0.36

# Signal ports sit on the tracks and lines at the channel, to be reached from above.
foreach net {inp inn} {
    set x $column($net)
    set y [expr {$quad_bottom - 0.6}]
    pin $net m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.4}]
}
foreach net {outp outn} {
    set x [expr {$column($net) * 1.5}]
    pin $net m3 [expr {$x - 0.4}] [expr {$line_y($net) - 0.2}] [expr {$x + 0.4}] [expr {$line_y($net) + 0.2}]
}

gds write build/layout/kakora_ch.gds
quit -noprompt
