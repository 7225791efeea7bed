# DEVICES
# KLayout draws the kit's PCells into build/layout/CELL_devices.gds. Magic reads them with
# 'gds readonly true', so that they reach the output GDS exactly as the PCells drew them.
proc devices {cell specs} {
    global extent shapes env
    set list build/layout/${cell}_devices.txt
    set file [open $list w]
    foreach spec $specs {puts $file $spec}
    close $file
    set env(KLAYOUT_PATH) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
    exec klayout -zz -r layout/devices.py -rd devices=$list -rd gds=build/layout/${cell}_devices.gds \
        -rd shapes=build/layout/${cell}_shapes.tcl >@ stdout 2>@ stderr
    gds readonly true
    gds rescale false
    gds read build/layout/${cell}_devices.gds
    source build/layout/${cell}_shapes.tcl
}

# PLACEMENT
# orient is one of 0, h (mirrored left to right), v (mirrored top to bottom) and 180
proc place {name cell x y {orient 0}} {
    global placed
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
    set placed($name) [list $cell [snap $x] [snap $y] $orient]
}

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc um {value} {
    return [format %.3fum [snap $value]]
}

# The index-th shape of a layer in a placed device, counted from the lowest, as {x1 y1 x2 y2}
proc shape {name layer index} {
    global placed shapes
    lassign $placed($name) cell x y orient
    set found {}
    foreach one $shapes($cell) {
        if {[lindex $one 0] eq $layer} {lappend found [lrange $one 1 4]}
    }
    if {$index < 0} {set index [expr {[llength $found] + $index}]}
    if {$index < 0 || $index >= [llength $found]} {error "$name has no $layer shape $index"}
    lassign [lindex $found $index] x1 y1 x2 y2
    switch $orient {
        0 {}
        h {lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2}
        v {lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2}
        180 {lassign [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]] x1 y1 x2 y2}
    }
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc shapes_of {name layer} {
    global placed shapes
    set total 0
    foreach one $shapes([lindex $placed($name) 0]) {
        if {[lindex $one 0] eq $layer} {incr total}
    }
    set found {}
    for {set n 0} {$n < $total} {incr n} {lappend found [shape $name $layer $n]}
    return [lsort -real -index 0 $found]
}

proc centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# DRAWING
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# A stack of vias from metal a to metal b, one cut in each
set cuts {{} via1 via2 via3 via4 via5}
proc via {x y a b {size 0.4}} {
    global cuts
    set half [expr {$size / 2.0}]
    for {set level [expr {min($a, $b)}]} {$level < max($a, $b)} {incr level} {
        rect [lindex $cuts $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# A port: its metal, a label on it and Magic's port mark
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make
}

# TRACKS AND LINES
# A net's vertical metal2 track (at column(net)) and its horizontal metal3 lines (at y) grow
# to cover every point put on them, and are drawn by finish.
proc on_track {net y} {
    global reach
    lappend reach($net) $y
}

proc on_line {name y x} {
    global line
    lappend line($name) [list $y $x]
}

proc finish {} {
    global reach column line
    foreach net [array names reach] {
        vwire m2 $column($net) [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)]
    }
    foreach name [array names line] {
        set xs [lmap point $line($name) {lindex $point 1}]
        hwire m3 [lindex $line($name) 0 0] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# NPN13G2
# The base, collector or emitter of a placed npn13G2, brought out sideways to the track of a net.
# A device left of the track leaves on metal1. One right of it leaves on metal3, from a via stack
# beside its core, so the two devices of a row can reach any track at the same height.
proc npn_to_track {name terminal net} {
    global column
    set x $column($net)
    set emitter [shape $name m2 0]
    lassign $emitter ex1 ey1 ex2 ey2
    lassign [centre $emitter] ex ey
    switch $terminal {
        base {set strip [shape $name m1 0]; set y [expr {[lindex $strip 3] - 0.2}]}
        collector {set strip [shape $name m1 -1]; set y [expr {[lindex $strip 1] + 0.2}]}
        emitter {set strip [shape $name m1 -2]; set y $ey}
    }
    if {$x > $ex} {
        hwire m1 $y [lindex [centre $strip] 0] $x
        via $x $y 1 2
    } elseif {$terminal eq "emitter"} {
        via $ex $ey 2 3
        hwire m3 $y $ex $x
        via $x $y 2 3
    } else {
        set stack [expr {$ex1 - 0.6}]
        hwire m1 $y $stack [lindex [centre $strip] 0]
        via $stack $y 1 3
        hwire m3 $y $stack $x
        via $x $y 2 3
    }
    on_track $net $y
}

# RSIL
# Segments in series, left to right from x, joined alternately at the top and the bottom. The
# first join is at the top unless first is 0. Returns the x after the last segment.
proc folded {name cell count x y gap {first 1}} {
    global extent
    lassign $extent($cell) x1 y1 x2 y2
    set width [expr {$x2 - $x1 - 0.36}]
    for {set n 0} {$n < $count} {incr n} {
        place $name$n $cell [expr {$x + $n * ($width + $gap)}] $y
        if {$n > 0} {
            set end [expr {($n + $first + 1) % 2}]
            lassign [shape $name[expr {$n - 1}] m1 $end] a1 b1 a2 b2
            lassign [shape $name$n m1 $end] c1 d1 c2 d2
            rect m1 $a1 $b1 $c2 $d2
        }
    }
    return [expr {$x + $count * ($width + $gap) - $gap}]
}

# INPUT QUAD
# Q1a Q2a over Q2b Q1b about x = 0, the two halves of each side on opposite corners. q1 and q2 name
# the base, collector and emitter nets of each side.
proc quad {cell nx gap row q1 q2} {
    set offset [expr {($nx - 1) * 0.925}]
    set x [expr {$gap + $offset}]
    foreach {name column_x y} [list Q1a -$x 1 Q2a $x 1 Q2b -$x -1 Q1b $x -1] {
        place $name $cell [expr {$column_x - $offset}] [expr {$y * $row / 2}]
    }
    foreach {name nets} [list Q1a $q1 Q2a $q2 Q2b $q2 Q1b $q1] {
        lassign $nets base collector emitter
        npn_to_track $name base $base
        npn_to_track $name collector $collector
        npn_to_track $name emitter $emitter
    }
}

# UPPER PAIR
# Q3 and Q4 side by side a row and a half above the quad, each wired to the tracks of its base,
# collector and emitter. Returns the emitter offset, the half spacing and the height.
proc pair {cell nx row q3 q4} {
    set offset [expr {($nx - 1) * 0.925}]
    set pair_x [expr {6.0 + $offset}]
    set pair_y [expr {1.5 * $row}]
    place Q3 $cell [expr {-$pair_x - $offset}] $pair_y
    place Q4 $cell [expr {$pair_x - $offset}] $pair_y
    foreach {name nets} [list Q3 $q3 Q4 $q4] {
        lassign $nets base collector emitter
        npn_to_track $name base $base
        npn_to_track $name collector $collector
        npn_to_track $name emitter $emitter
    }
    return [list $offset $pair_x $pair_y]
}

# GROUND STRAP
# A substrate tie along the bottom under a metal2 strap, labelled gnd on metal1
proc ground_strap {left right ground_y ground_top} {
    rect psd [expr {$left + 0.4}] [expr {$ground_y - 0.35}] [expr {$right - 0.4}] [expr {$ground_y + 0.35}]
    rect psc [expr {$left + 0.5}] [expr {$ground_y - 0.25}] [expr {$right - 0.5}] [expr {$ground_y + 0.25}]
    rect m2 $left [expr {$ground_y - 1.0}] $right $ground_top
    for {set x [expr {$left + 1.0}]} {$x < $right - 1.0} {set x [expr {$x + 2.0}]} {
        via $x [expr {$ground_y - 0.5}] 1 2
    }
    pin gnd m1 $left [expr {$ground_y - 1.0}] $right $ground_top
}

# SINK GATE LINE
# The reference diode M1's drain joins a metal1 line under the sink row's gates, from the first
# device's first finger to the last device's last. Returns its height and ends.
proc gate_line {sinks_y first last} {
    set gate_y [expr {$sinks_y - 0.44}]
    lassign [lindex [shapes_of M1 m1] 1] x1 y1 x2 y2
    vwire m1 [expr {($x1 + $x2) / 2}] $gate_y [expr {$y1 + 0.5}] 0.3
    set sinks_left [lindex [shape $first poly 0] 0]
    set sinks_right [lindex [shapes_of $last poly] end 2]
    hwire m1 $gate_y $sinks_left $sinks_right 0.36
    return [list $gate_y $sinks_left $sinks_right]
}

# One end of a resistor segment (0 the lower, 1 the upper), brought in metal1 to a metal3 line,
# from the middle of its head or at a given x that still touches it
proc to_line {name end line_name y {x ""}} {
    set head [shape $name m1 $end]
    if {$x eq ""} {set x [lindex [centre $head] 0]}
    vwire m1 $x $y [lindex [centre $head] 1]
    via $x $y 1 3
    on_line $line_name $y $x
}

# MOS
# The source and drain stripes alternate from the left, the even ones first. Each set gets a
# metal2 bar across the fingers, at the given fraction of the finger's height. Returns the two
# bars' heights, even first.
proc bars {name {even 0.25} {odd 0.75}} {
    set stripes [shapes_of $name m1]
    lassign [lindex $stripes 0] x1 y1 x2 y2
    set heights [list [expr {$y1 + $even * ($y2 - $y1)}] [expr {$y1 + $odd * ($y2 - $y1)}]]
    set xs {{} {}}
    set n 0
    foreach stripe $stripes {
        set x [lindex [centre $stripe] 0]
        via $x [lindex $heights [expr {$n % 2}]] 1 2
        lset xs [expr {$n % 2}] end+1 $x
        incr n
    }
    foreach side {0 1} {
        hwire m2 [lindex $heights $side] [lindex $xs $side 0] [lindex $xs $side end]
    }
    return $heights
}

# The gates joined by a poly bar under the device, with a row of contacts. Returns the row's height.
proc gates {name} {
    set gates [shapes_of $name poly]
    set left [lindex $gates 0 0]
    set right [lindex $gates end 2]
    set bottom [lindex $gates 0 1]
    rect poly $left [expr {$bottom - 0.52}] $right $bottom
    rect pc [expr {$left + 0.08}] [expr {$bottom - 0.44}] [expr {$right - 0.08}] [expr {$bottom - 0.08}]
    return [expr {$bottom - 0.26}]
}

# A sink: sources on a metal2 plate down to the ground strap, drains on a bar high in the fingers.
# Returns the drain bar's height.
proc sink {name ground_top} {
    lassign [bars $name] source_y drain_y
    set stripes [shapes_of $name m1]
    rect m2 [expr {[lindex [centre [lindex $stripes 0]] 0] - 0.18}] $ground_top \
        [expr {[lindex [centre [lindex $stripes end]] 0] + 0.18}] [expr {$source_y + 0.18}]
    gates $name
    return $drain_y
}
