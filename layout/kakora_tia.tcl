source layout/kakora.tcl

# SIZES
set nx_in 1                 ;# each half of Q1 and Q2
set nx_out 2                ;# Q3, Q4 and the replica Q5
set load {1 54 3}           ;# R1, R2 w l, in an odd number of segments
set feedback {1 8}          ;# R3a, R3b, R4a, R4b w l
set cb {25.6 25.6 6}        ;# C1 unit w l and count, in two rows
set filter {5 20}           ;# R5 w l
set filter_cap 3            ;# C2 units of C1's size, a third row over C1
set replica {1 2}           ;# R6, R7 w l
set collector {2 4}         ;# R8 w l
set bypass {10 10}          ;# C3 w l
set reference {20 1 2}      ;# M1 w l ng
set tail {150 1 15}         ;# M2
set follower {40 0.5 8}     ;# M3, M4, M8
set precharge {20 0.45 4}   ;# M7
set clamp_reference {0.3 1.8 1}  ;# M9
set clamp_bias {0.3 60 1}        ;# M10, and M18 its copy
set sense {24 0.45 4}            ;# M11
set sense_load {0.3 30 1}        ;# M12
set clamp_sink {24 0.45 6}       ;# M13
set hold {0.5 0.45 1}            ;# M14
set hold_source {3 1.8 1}        ;# M15
set hold_switch {2 0.45 1}       ;# M16
set hold_diode {0.6 1.8 1}       ;# M17

# DEVICES
proc segment {size} {
    lassign $size w l count
    return "w=${w}u l=[expr {round($l / $count * 200) / 200.0}]u"
}
proc mos {size} {
    lassign $size w l ng
    return "w=${w}u l=${l}u ng=$ng"
}
proc wl {size} {
    lassign $size w l
    return "w=${w}u l=${l}u"
}
devices kakora_tia [list \
    "kakora_tia_qin npn13G2 Nx=$nx_in" \
    "kakora_tia_qout npn13G2 Nx=$nx_out" \
    "kakora_tia_rload rsil [segment $load]" \
    "kakora_tia_rfeedback rppd [wl $feedback]" \
    "kakora_tia_rfilter rsil [wl $filter]" \
    "kakora_tia_rreplica rppd [wl $replica]" \
    "kakora_tia_rcollector rppd [wl $collector]" \
    "kakora_tia_cb cmim w=[lindex $cb 0]u l=[lindex $cb 1]u" \
    "kakora_tia_cbypass cmim [wl $bypass]" \
    "kakora_tia_mref nmosHV [mos $reference]" \
    "kakora_tia_mtail nmosHV [mos $tail]" \
    "kakora_tia_mfollower nmosHV [mos $follower]" \
    "kakora_tia_mprecharge nmosHV [mos $precharge]" \
    "kakora_tia_mclampref pmosHV [mos $clamp_reference]" \
    "kakora_tia_mclampbias nmosHV [mos $clamp_bias]" \
    "kakora_tia_msense pmosHV [mos $sense]" \
    "kakora_tia_msenseload nmosHV [mos $sense_load]" \
    "kakora_tia_mclampsink nmosHV [mos $clamp_sink]" \
    "kakora_tia_mhold nmosHV [mos $hold]" \
    "kakora_tia_mholdsource pmosHV [mos $hold_source]" \
    "kakora_tia_mholdswitch nmosHV [mos $hold_switch]" \
    "kakora_tia_mholddiode nmosHV [mos $hold_diode]"]
cellname create kakora_tia
load kakora_tia

# The centre of the n-th metal1 stripe of a placed MOS, counted from the left
proc stripe {name n} {
    return [centre [lindex [shapes_of $name m1] $n]]
}

# A gate contact on a poly tab under a long gate, at x. Returns the contact's height.
proc gate_tab {name x} {
    set bottom [lindex [shape $name poly 0] 1]
    rect poly [expr {$x - 0.3}] [expr {$bottom - 0.52}] [expr {$x + 0.3}] $bottom
    rect pc [expr {$x - 0.22}] [expr {$bottom - 0.44}] [expr {$x + 0.22}] [expr {$bottom - 0.08}]
    return [expr {$bottom - 0.26}]
}

# A metal1 stub from the n-th stripe of a MOS to height y, 0.16 wide inside the stripe
proc stripe_to {name n y} {
    lassign [lindex [shapes_of $name m1] $n] x1 y1 x2 y2
    rect m1 $x1 [expr {min($y1, $y)}] $x2 [expr {max($y2, $y)}]
}

# A sink whose gate bar lies over its fingers rather than under them, so that the gate line under
# the row passes it. Returns the drain bar's height and the gate contact row's.
proc sink_gated_above {name ground_top} {
    lassign [bars $name] source_y drain_y
    set stripes [shapes_of $name m1]
    rect m2 [expr {[lindex [centre [lindex $stripes 0]] 0] - 0.18}] $ground_top \
        [expr {[lindex [centre [lindex $stripes end]] 0] + 0.18}] [expr {$source_y + 0.18}]
    set gates [shapes_of $name poly]
    set left [lindex $gates 0 0]
    set right [lindex $gates end 2]
    set top [lindex $gates 0 3]
    rect poly $left $top $right [expr {$top + 0.52}]
    rect pc [expr {$left + 0.08}] [expr {$top + 0.08}] [expr {$right - 0.08}] [expr {$top + 0.44}]
    return [list $drain_y [expr {$top + 0.26}]]
}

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

# FOLLOWERS
lassign [pair kakora_tia_qout $nx_out $row {c1 vcc outn} {c2 vcc outp}] offset pair_x pair_y
set y [expr {$pair_y + 4.5}]
foreach net {c1 c2 outn outp} {
    set line_y($net) $y
    set y [expr {$y + 0.8}]
}

# R6 and R7 over the lines, either side of the loads' drops to c1 and c2: outn and outp up to their
# lower ends, their upper ends joined on metal3 as m
lassign $replica replica_w replica_l
lassign $extent(kakora_tia_rreplica) - replica_bottom - replica_top
set replica_y [expr {$line_y(outp) + 1.2 - $replica_bottom}]
foreach {name net x} {R6 outn -3.9 R7 outp 3.9} {
    place $name kakora_tia_rreplica [expr {$x - $replica_w / 2.0}] $replica_y
    lassign [shape $name m1 0] x1 y1 x2 y2
    rect m1 [expr {$x - 0.2}] [expr {$line_y($net) - 0.2}] [expr {$x + 0.2}] $y2
    via $x $line_y($net) 1 3
    on_line $net $line_y($net) $x
    lassign [centre [shape $name m1 1]] x m_y
    via $x $m_y 1 3
    on_line m $m_y $x
}
set resistors_y [expr {$replica_y + $replica_top + 1.2}]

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
foreach net {c1 c2 outn outp} {
    via $column($net) $line_y($net) 2 3
    on_track $net $line_y($net)
    on_line $net $line_y($net) $column($net)
}

# LOCAL SUPPLY
# vccf is a metal4 bus over the loads' upper ends. R5 stands right of R2 from the vcc strap down
# and reaches the bus on metal2 beside itself.
set top [lindex [shape R1_0 m1 1] 3]
set vccf_y [expr {$top + 0.9}]
set vcc_y [expr {$top + 2.7}]
foreach name [list R1_0 R2_$last_load] {
    lassign [shape $name m1 1] x1 y1 x2 y2
    rect m1 $x1 $y1 $x2 [expr {$vccf_y + 0.3}]
    via [expr {($x1 + $x2) / 2.0}] $vccf_y 1 4
}
set vccf_left [lindex [shape R1_0 m1 1] 0]
lassign $extent(kakora_tia_rfilter) filter_left - - filter_top
set filter_x [expr {[lindex [shape R2_$last_load m1 1] 2] + 2.5 - $filter_left}]
place R5 kakora_tia_rfilter $filter_x [expr {$vcc_y - 0.3 - $filter_top}]
lassign [shape R5 m1 1] x1 y1 x2 y2
rect m1 $x1 $y1 $x2 [expr {$vcc_y + 0.5}]
lassign [shape R5 m1 0] x1 y1 x2 y2
set foot_y [expr {($y1 + $y2) / 2.0}]
set foot_x [expr {$x1 - 0.9}]
rect m1 $foot_x [expr {$foot_y - 0.2}] $x2 [expr {$foot_y + 0.2}]
via $foot_x $foot_y 1 2
vwire m2 $foot_x $foot_y $vccf_y
via $foot_x $vccf_y 2 4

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
# M1 M13 M3 | M2 | M4 M8 in one row, the tail sink under the channel so that the tail track lands on its
# drains. The tail's fingers are four times as tall as the followers', so outn and outp reach
# their sinks over it.
lassign $extent(kakora_tia_mtail) tail_left - tail_right tail_top
set sinks_y [expr {$rf_y(outn) - 2.4 - $tail_top}]
set ground_y [expr {$sinks_y - 2.2}]
set ground_top [expr {$ground_y + 1.0}]
place M2 kakora_tia_mtail [expr {-($tail_left + $tail_right) / 2.0}] $sinks_y
lassign $extent(kakora_tia_mfollower) follower_left - follower_right
set x [expr {($tail_right - $tail_left) / 2.0 + 1.0 - $follower_left}]
place M4 kakora_tia_mfollower $x $sinks_y
place M3 kakora_tia_mfollower [expr {-$x}] $sinks_y h
place M8 kakora_tia_mfollower [expr {$x + $follower_right - $follower_left + 1.3}] $sinks_y
lassign $extent(kakora_tia_mclampsink) - - sink_right
place M13 kakora_tia_mclampsink [expr {[lindex [shapes_of M3 m1] 0 0] - 1.3 - $sink_right}] $sinks_y
lassign $extent(kakora_tia_mref) ref_left - ref_right
set x [expr {[lindex [shapes_of M13 m1] 0 0] - 1.3 - $ref_right}]
place M1 kakora_tia_mref $x $sinks_y
foreach name {M1 M2 M3 M4 M8} {
    set drain_y($name) [sink $name $ground_top]
}
lassign [sink_gated_above M13 $ground_top] drain_y(M13) sink_gate_y
on_track tail $drain_y(M2)
set y [expr {$sinks_y + $tail_top + 0.8}]
foreach {name net} {M3 outn M4 outp} {
    set x [lindex [stripe $name [expr {$net eq "outn" ? "end-1" : 1}]] 0]
    vwire m2 $x $drain_y($name) $y
    via $x $y 2 3
    via $column($net) $y 2 3
    on_line sink_$net $y $x
    on_line sink_$net $y $column($net)
    on_track $net $y
    if {$net eq "outn"} {
        set x [lindex [stripe M13 1] 0]
        vwire m2 $x $drain_y(M13) $y
        via $x $y 2 3
        on_line sink_$net $y $x
    }
    set sink_y($net) $y
    set y [expr {$y + 0.8}]
}
lassign [gate_line $sinks_y M1 M8] gate_y sinks_left sinks_right

# REPLICA
# Q5 stands right of Q4. m comes over on metal3 from R6 and R7 and down beside Q5 to its base; its
# emitter, cm, runs down on metal2, over the sink row's stubs on metal3, and down to M8's drains. R8
# over Q5 feeds its collector from vccf, and C3 under the vccf bus holds the collector to vccf.
lassign $extent(kakora_tia_qout) q_left - q_right
set replica_x [expr {$pair_x - $offset + $q_right + 1.5 - $q_left}]
place Q5 kakora_tia_qout $replica_x $pair_y
set base [shape Q5 m1 0]
set base_y [expr {([lindex $base 1] + [lindex $base 3]) / 2.0}]
set m_x [expr {$replica_x + $q_left - 0.6}]
via $m_x $m_y 2 3
on_line m $m_y $m_x
vwire m2 $m_x $m_y $base_y
via $m_x $base_y 1 2
hwire m1 $base_y $m_x [lindex $base 0] 0.24
lassign [shape Q5 m2 0] ex1 ey1 ex2 ey2
set cm_x [expr {($ex1 + $ex2) / 2.0}]
set cm_y [expr {$sink_y(outp) + 1.0}]
vwire m2 $cm_x [expr {($ey1 + $ey2) / 2.0}] $cm_y 0.6
via $cm_x $cm_y 2 3 0.6
set x [lindex [stripe M8 1] 0]
hwire m3 $cm_y $cm_x $x 0.6
via $x $cm_y 2 3 0.6
vwire m2 $x $cm_y $drain_y(M8) 0.6
set cm_drain_x $x
lassign [shape Q5 m1 -1] cx1 cy1 cx2 cy2
place R8 kakora_tia_rcollector [expr {$cx1 + 0.2}] [expr {$cy2 + 1.2}]
lassign [shape R8 m1 0] x1 y1 x2 y2
rect m1 $x1 $cy1 $x2 $y2
lassign [centre [shape R8 m1 1]] x y
via $x $y 1 2
vwire m2 $x $y $vccf_y
via $x $vccf_y 2 4
set vccf_right [expr {$x + 0.5}]
hwire m4 $vccf_y $vccf_left $vccf_right 1.0

# C3 under the vccf bus, its lower plate on the bus
lassign $bypass bypass_w bypass_l
set bypass_x [expr {$replica_x - $bypass_w / 2.0 + 1.0}]
set bypass_y [expr {$vccf_y - 1.2 - $bypass_l}]
place C3 kakora_tia_cbypass $bypass_x $bypass_y
rect m5 [expr {$bypass_x - 0.6}] [expr {$bypass_y + $bypass_l}] [expr {$bypass_x + $bypass_w + 0.6}] [expr {$vccf_y + 0.5}]
for {set x [expr {$bypass_x + 0.5}]} {$x < $bypass_x + $bypass_w} {set x [expr {$x + 1.5}]} {
    via $x $vccf_y 4 5 0.6
}
# q5c: C3's top plate down to a stack right of Q5's collector
set q5c_x [expr {$bypass_x + $bypass_w - 1.6}]
set q5c_y [expr {($cy1 + $cy2) / 2.0}]
rect m1 $cx2 $cy1 [expr {$q5c_x + 0.3}] $cy2
via $q5c_x $q5c_y 1 6 2.0
rect m6 [expr {$q5c_x - 1.5}] [expr {$q5c_y - 1.5}] [expr {$q5c_x + 1.5}] [expr {$bypass_y + 1.0}]

# C1 AND C2
# C1's units in two rows right of the core. Their top plates are joined on TopMetal1 and reach inn
# through a via stack left of the array; their lower plates, one metal5 plate, are cm and reach
# M8's drains on metal5. C2's units are a third row over them: top plates vccf, down to the bus;
# lower plate ground, down the right edge to the ground strap.
lassign $cb cb_w cb_l cb_count
set columns [expr {($cb_count + 1) / 2}]
set core_right [expr {max($sinks_right, [lindex [shape Q5 m1 -1] 2] + 3.0, $bypass_x + $bypass_w + 1.0)}]
set cb_x [expr {$core_right + 6.0}]
set cb_y [expr {$ground_top + 3.0}]
set cb_pitch_x [expr {$cb_w + 1.66}]
set cb_pitch_y [expr {$cb_l + 1.66}]
for {set n 0} {$n < $cb_count} {incr n} {
    place C1_$n kakora_tia_cb [expr {$cb_x + ($n % $columns) * $cb_pitch_x}] [expr {$cb_y + ($n / $columns) * $cb_pitch_y}]
}
set cb_right [expr {$cb_x + ($columns - 1) * $cb_pitch_x + $cb_w}]
set cb_top [expr {$cb_y + $cb_pitch_y + $cb_l}]
rect m5 [expr {$cb_x - 0.6}] [expr {$cb_y - 0.6}] [expr {$cb_right + 0.6}] [expr {$cb_top + 0.6}]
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
via $cm_drain_x $drain_y(M8) 2 5 0.6
hwire m5 $drain_y(M8) $cm_drain_x $cb_x 1.0

set cf_y [expr {$cb_top + 1.66 + 1.2}]
for {set n 0} {$n < $filter_cap} {incr n} {
    place C2_$n kakora_tia_cb [expr {$cb_x + $n * $cb_pitch_x}] $cf_y
}
set cf_top [expr {$cf_y + $cb_l}]
set cf_right [expr {$cb_x + ($filter_cap - 1) * $cb_pitch_x + $cb_w}]
set y [expr {$cf_y + $cb_l / 2.0}]
set vccf_stack [expr {$cb_x - 3.3}]
rect m6 [expr {$vccf_stack - 1.2}] [expr {$y - 1.0}] $cf_right [expr {$y + 1.0}]
rect m6 [expr {$vccf_stack - 1.5}] [expr {$y - 1.0}] [expr {$vccf_stack + 1.2}] [expr {$vccf_y + 1.5}]
hwire m4 $vccf_y $vccf_right $vccf_stack 1.0
via $vccf_stack $vccf_y 4 6 2.0
set edge [expr {max($cb_right, $cf_right) + 3.0}]
rect m5 [expr {$cb_x - 0.6}] [expr {$cf_y - 0.6}] [expr {$edge + 1.0}] [expr {$cf_top + 0.6}]
rect m5 [expr {$edge - 1.0}] [expr {$ground_y - 1.0}] [expr {$edge + 1.0}] [expr {$cf_top + 0.6}]
via $edge $ground_y 2 5 1.0

# INPUT CLAMP
# M13 stands in the sink row between M1 and M3, its drains on the outn stub over the tail and its
# gate contacted over it. M14, M16 and M17 stand left of M1. The p-channel devices share one well
# left of Q3, where M11's sources meet the outn line. M10 and M12, long and narrow, lie under the
# ground strap. r, d and dq run between them on metal2 down the left edge, across on metal3, and
# over the strap on metal3.

# hold: M14 (d to dq) and M16 (dq to dqm) under pdb, M17 the dqm diode
lassign $extent(kakora_tia_mhold) - - hold_right
place M14 kakora_tia_mhold [expr {[lindex [shapes_of M1 m1] 0 0] - 2.4 - $hold_right}] $sinks_y
lassign $extent(kakora_tia_mholdswitch) - - switch_right
place M16 kakora_tia_mholdswitch [expr {[lindex [shapes_of M14 m1] 0 0] - 1.6 - $switch_right}] $sinks_y
lassign $extent(kakora_tia_mholddiode) - - diode_right
place M17 kakora_tia_mholddiode [expr {[lindex [shapes_of M16 m1] 0 0] - 1.6 - $diode_right}] $sinks_y
foreach name {M14 M16 M17} {
    set gate_row($name) [gates $name]
}
hwire m1 $gate_y [lindex [shape M16 poly 0] 0] [lindex [shape M14 poly 0] 2] 0.36
set pdb_x [expr {([lindex [stripe M16 1] 0] + [lindex [stripe M14 0] 0]) / 2.0}]
via $pdb_x $gate_y 1 3
set d_x [expr {[lindex [stripe M14 1] 0] + 0.9}]
set d_top [expr {$sinks_y + 1.3}]
stripe_to M14 1 $d_top
hwire m1 $d_top [lindex [stripe M14 1] 0] $d_x 0.3
via $d_x $d_top 1 2
vwire m2 $d_x $d_top $sink_gate_y
via $d_x $sink_gate_y 2 3
set dq_y [expr {$sinks_y + 0.25}]
rect m1 [lindex [shapes_of M16 m1] 1 0] [expr {$dq_y - 0.15}] [lindex [shapes_of M14 m1] 0 2] [expr {$dq_y + 0.15}]
set dqm_y [expr {$sinks_y + 0.3}]
rect m1 [lindex [shapes_of M17 m1] 1 0] [expr {$dqm_y - 0.15}] [lindex [shapes_of M16 m1] 0 2] [expr {$dqm_y + 0.15}]
lassign [lindex [shapes_of M17 m1] 1] x1 y1 x2 y2
rect m1 [expr {[lindex [shape M17 poly 0] 2] - 0.3}] [expr {$gate_row(M17) - 0.18}] $x2 $y1
stripe_to M17 1 [expr {$gate_row(M17) - 0.18}]
stripe_to M17 0 $ground_top

# M13's gate, over it
set x [expr {[lindex [shape M13 poly -1] 2] - 0.3}]
via $x $sink_gate_y 1 3
hwire m3 $sink_gate_y $d_x $x

# p-channel devices left of Q3: M15 M9 M11 in one well, the tap over them
lassign $extent(kakora_tia_msense) - - sense_right sense_top
set pmos_y [expr {$pair_y - 2.5}]
place M11 kakora_tia_msense [expr {[lindex [shape Q3 m1 0] 0] - 4.5 - $sense_right}] $pmos_y
lassign $extent(kakora_tia_mclampref) - - ref_right_p
place M9 kakora_tia_mclampref [expr {[lindex [shapes_of M11 m1] 0 0] - 2.0 - $ref_right_p}] $pmos_y
lassign $extent(kakora_tia_mholdsource) - - hold_right_p
place M15 kakora_tia_mholdsource [expr {[lindex [shapes_of M9 m1] 0 0] - 2.0 - $hold_right_p}] $pmos_y
lassign [bars M11 0.25 0.75] sense_source_y sense_drain_y
foreach name {M15 M9 M11} {
    set gate_row($name) [gates $name]
}
hwire m1 $gate_row(M15) [lindex [shape M15 poly 0] 0] [lindex [shape M11 poly -1] 2] 0.36
lassign [lindex [shapes_of M9 m1] 1] x1 y1 x2 y2
rect m1 $x1 [expr {$gate_row(M9) - 0.18}] $x2 $y2
set tap_y [expr {$pmos_y + $sense_top + 1.0}]
set well_left [expr {[lindex [shapes_of M15 m1] 0 0] - 1.0}]
set well_right [expr {[lindex [shapes_of M11 m1] end 2] + 1.0}]
rect nwell [expr {$well_left - 0.4}] [expr {$pmos_y - 0.62}] [expr {$well_right + 0.4}] [expr {$tap_y + 0.75}]
rect nsd $well_left [expr {$tap_y - 0.35}] $well_right [expr {$tap_y + 0.35}]
rect nsc [expr {$well_left + 0.1}] [expr {$tap_y - 0.25}] [expr {$well_right - 0.1}] [expr {$tap_y + 0.25}]
foreach name {M15 M9} {
    lassign [stripe $name 0] x y
    via $x $y 1 2
    vwire m2 $x $y [expr {$vcc_y + 0.5}]
    via $x $tap_y 1 2
    via $x [expr {$vcc_y + 0.5}] 1 2
}
lassign [stripe M11 0] x -
vwire m2 $x $sense_source_y $line_y(outn)
via $x $line_y(outn) 2 3
on_line outn $line_y(outn) $x

# the left edge: r, d and dq on metal2
set r_x [expr {[lindex [shape M17 m1 0] 0] - 1.6}]
set dqv_x [expr {$r_x - 1.0}]
set dv_x [expr {$r_x - 2.0}]
set d_line [expr {$tap_y + 3.0}]
lassign [stripe M11 1] x -
vwire m2 $x $sense_drain_y $d_line
via $x $d_line 2 3
hwire m3 $d_line $dv_x $x
via $dv_x $d_line 2 3
vwire m2 $dv_x $d_line $sink_gate_y
via $dv_x $sink_gate_y 2 3
hwire m3 $sink_gate_y $dv_x $d_x
hwire m1 $gate_row(M15) $r_x [lindex [shape M15 poly 0] 0] 0.36
via $r_x $gate_row(M15) 1 2
lassign [stripe M15 1] x y
set dq_line [expr {$gate_row(M15) - 1.0}]
via $x $y 1 3
vwire m3 $x $y $dq_line
hwire m3 $dq_line $dqv_x $x
via $dqv_x $dq_line 2 3
set dq_x [lindex [stripe M14 0] 0]
set dq_h [expr {$sinks_y + 3.0}]
vwire m2 $dqv_x $dq_line $dq_h
via $dqv_x $dq_h 2 3
hwire m3 $dq_h $dqv_x $dq_x
via $dq_x $dq_h 2 3
vwire m2 $dq_x $dq_h $dq_y
via $dq_x $dq_y 1 2

# M12 and M10 under the strap: d and r at their left ends, ground at their right ends
lassign $extent(kakora_tia_msenseload) - - - load_top
set m12_y [expr {$ground_y - 2.0 - $load_top}]
set m10_y [expr {$m12_y - 2.4}]
set long_x [expr {$dv_x - 3.0}]
place M12 kakora_tia_msenseload $long_x $m12_y
place M10 kakora_tia_mclampbias $long_x $m10_y
foreach name {M12 M10} {
    lassign [lindex [shapes_of $name m1] end] x1 y1 x2 y2
    rect m1 $x1 $y1 $x2 [expr {$ground_y - 0.9}]
    set tab_y($name) [gate_tab $name $r_x]
}
vwire m2 $r_x $tab_y(M10) $tab_y(M12)
via $r_x $tab_y(M10) 1 2
via $r_x $tab_y(M12) 1 3
set over_strap [expr {$ground_top + 1.0}]
vwire m3 $r_x $tab_y(M12) $over_strap
via $r_x $over_strap 2 3
vwire m2 $r_x $over_strap $gate_row(M15)
lassign [lindex [shapes_of M10 m1] 0] x1 y1 x2 y2
rect m1 $x1 [expr {$tab_y(M10) - 0.18}] [expr {$r_x + 0.22}] $y2
lassign [lindex [shapes_of M12 m1] 0] x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2.0}]
rect m1 $x1 $y1 [expr {$dv_x + 0.2}] $y2
via $dv_x $y 1 3
vwire m3 $dv_x $y $over_strap
via $dv_x $over_strap 2 3
vwire m2 $dv_x $over_strap $sink_gate_y

# M18 in M10's row right of it: source up to the strap beside M10's, gate on r, drain under C1 and
# up to C1's lower plate on metal5
lassign $extent(kakora_tia_mclampbias) bias_left - bias_right
place M18 kakora_tia_mclampbias [expr {$long_x + $bias_right - $bias_left + 1.5}] $m10_y
lassign [lindex [shapes_of M18 m1] 0] x1 y1 x2 y2
rect m1 $x1 $y1 $x2 [expr {$ground_y - 0.9}]
set tab_x [expr {$x2 + 2.0}]
set tab_y(M18) [gate_tab M18 $tab_x]
via $tab_x $tab_y(M18) 1 2
hwire m2 $tab_y(M18) $r_x $tab_x
lassign [lindex [shapes_of M18 m1] end] x1 y1 x2 y2
set keeper_x [expr {$x2 + 0.8}]
if {$keeper_x < $cb_x || $keeper_x > $cb_right} {error "M18's drain at $keeper_x is not under C1 ($cb_x to $cb_right)"}
set y [expr {($y1 + $y2) / 2.0}]
rect m1 $x1 [expr {$y - 0.3}] [expr {$keeper_x + 0.3}] [expr {$y + 0.3}]
via $keeper_x $y 1 5
vwire m5 $keeper_x $y $cb_y 1.0

# The output lines reach out to their ports
foreach net {outn outp} {
    on_line $net $line_y($net) [expr {$column($net) * 2.0}]
}

# vcc track of the followers' collectors
via $column(vcc) [expr {$vcc_y + 0.5}] 1 2
on_track vcc [expr {$vcc_y + 0.5}]

finish

# SUPPLIES AND PORTS
set left [expr {$long_x - 2.0}]
set right [expr {$edge + 2.0}]
ground_strap $left $right $ground_y $ground_top
pin vcc m1 $left $vcc_y $right [expr {$vcc_y + 2.0}]
set ib_right [expr {$cb_x - 1.5}]
hwire m1 $gate_y $sinks_right $ib_right 0.36
pin ib m1 [expr {$ib_right - 0.8}] [expr {$gate_y - 0.18}] $ib_right [expr {$gate_y + 0.18}]
pin pre m1 [expr {$pre_right - 0.6}] [expr {$pre_y - 0.18}] $pre_right [expr {$pre_y + 0.18}]
pin pdb m3 [expr {$pdb_x - 0.3}] [expr {$gate_y - 0.3}] [expr {$pdb_x + 0.3}] [expr {$gate_y + 0.3}]

# Signal ports sit on the lines at the channel, to be reached from above.
foreach net {inp inn} {
    set x [expr {$column($net) * 2.0}]
    pin $net m3 [expr {$x - 0.4}] [expr {$rf_y($net) - 0.2}] [expr {$x + 0.4}] [expr {$rf_y($net) + 0.2}]
}
foreach net {outn outp} {
    set x [expr {$column($net) * 2.0}]
    pin $net m3 [expr {$x - 0.4}] [expr {$line_y($net) - 0.2}] [expr {$x + 0.4}] [expr {$line_y($net) + 0.2}]
}

gds write build/layout/kakora_tia.gds
quit -noprompt
