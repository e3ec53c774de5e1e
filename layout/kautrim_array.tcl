namespace eval kautrim::layout {
    variable columns 64
    variable rows 16
    variable cells 15
    variable bits 6
    variable tile 4

    # unit pitch in internal units of 5 nm
    variable unit_width 900
    variable unit_height 3536

    # device centres in a unit
    variable centre_a 225
    variable centre_b 675
    variable centre_y 1768

    # cascode fingers, in units of current each
    variable finger_units 4

    variable output build/layout/kautrim_array.gds

    # lower left corner of each placed cell
    variable corners {}
}

# placement

# the array is cut into 4 by 4 tiles, and every tile holds one unit of each
# of the 15 cells and one of the binary group. A tile and its mirror about
# the array centre carry point-reflected patterns, so every cell has its
# centroid exactly at the centre, and the shift between tiles spreads each
# cell over every position of a tile.
proc kautrim::layout::group_at {column row} {
    variable columns
    variable rows
    variable tile

    set across [expr {$columns / $tile}]
    set tiles [expr {$across * $rows / $tile}]
    set index [expr {($row / $tile) * $across + $column / $tile}]
    set position [expr {($row % $tile) * $tile + $column % $tile}]
    if {$index >= $tiles / 2} {
        set index [expr {$tiles - 1 - $index}]
        set position [expr {$tile * $tile - 1 - $position}]
    }
    set tile_column [expr {$index % $across}]
    set tile_row [expr {$index / $across}]
    return [expr {($position + 5 * $tile_column + 3 * $tile_row) % ($tile * $tile)}]
}

# one row each: column row net
proc kautrim::layout::placement {} {
    variable columns
    variable rows
    variable cells

    set binary $cells
    set slots [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            dict lappend slots [group_at $column $row] [list $column $row]
        }
    }

    # the unit of each cell nearest the centre column in row k drains into u_k
    set centre [expr {($columns - 1) / 2.0}]
    set nets [dict create]
    for {set cell 0} {$cell < $cells} {incr cell} {
        set best ""
        foreach slot [dict get $slots $cell] {
            lassign $slot column row
            dict set nets $slot s$cell
            if {$row != $cell} {
                continue
            }
            set distance [expr {abs($column - $centre)}]
            if {$best eq "" || $distance < $best_distance} {
                set best $slot
                set best_distance $distance
            }
        }
        dict set nets $best u$cell
    }

    # binary group in mirror pairs, nearest pair for bit 0 and the spare,
    # the rest in ruler order so each bit samples every distance
    set pairs {}
    foreach slot [dict get $slots $binary] {
        lassign $slot column row
        set mirror [list [expr {$columns - 1 - $column}] [expr {$rows - 1 - $row}]]
        if {[lsort [list $slot $mirror]] ne [list $slot $mirror]} {
            continue
        }
        set dx [expr {$column - $centre}]
        set dy [expr {$row - ($rows - 1) / 2.0}]
        lappend pairs [list [expr {$dx * $dx + 16 * $dy * $dy}] $slot $mirror]
    }
    set pairs [lsort -real -index 0 [lsort -index 1 $pairs]]
    set index 0
    foreach pair $pairs {
        lassign $pair -> slot mirror
        if {$index == 0} {
            dict set nets $slot sb0
            dict set nets $mirror spare
        } else {
            set zeros 0
            while {($index >> $zeros & 1) == 0} {
                incr zeros
            }
            set net sb[expr {5 - $zeros}]
            dict set nets $slot $net
            dict set nets $mirror $net
        }
        incr index
    }

    set found {}
    dict for {slot net} $nets {
        lappend found [list {*}$slot $net]
    }
    return [lsort -integer -index 0 [lsort -integer -index 1 $found]]
}

# centroid and second moment of every drain group about the array centre, in um
proc kautrim::layout::moments {placement} {
    variable columns
    variable rows
    variable unit_width
    variable unit_height

    set pitch_x [expr {$unit_width * 0.005}]
    set pitch_y [expr {$unit_height * 0.005}]
    set taken [dict create]
    set sums [dict create]
    foreach entry $placement {
        if {[llength $entry] != 3} {
            error "garbled placement entry {$entry}"
        }
        lassign $entry column row net
        if {![string is integer -strict $column] || ![string is integer -strict $row]
                || $column < 0 || $column >= $columns || $row < 0 || $row >= $rows} {
            error "slot {$column $row} is outside the array"
        }
        if {![regexp {^(s|u|sb)\d+$|^spare$} $net]} {
            error "unknown net $net at {$column $row}"
        }
        if {[dict exists $taken "$column $row"]} {
            error "slot {$column $row} is taken twice"
        }
        dict set taken "$column $row" $net

        # an msb cell counts with its 64th unit
        set group [regsub {^u} $net s]
        set x [expr {($column - ($columns - 1) / 2.0) * $pitch_x}]
        set y [expr {($row - ($rows - 1) / 2.0) * $pitch_y}]
        if {![dict exists $sums $group]} {
            dict set sums $group {0 0.0 0.0 0.0}
        }
        lassign [dict get $sums $group] count sum_x sum_y sum_square
        dict set sums $group [list [incr count] [expr {$sum_x + $x}] [expr {$sum_y + $y}] \
            [expr {$sum_square + $x * $x + $y * $y}]]
    }
    if {[dict size $taken] != $columns * $rows} {
        error "[dict size $taken] of [expr {$columns * $rows}] slots are placed"
    }

    set result [dict create]
    dict for {group values} $sums {
        lassign $values count sum_x sum_y sum_square
        dict set result $group [list $count [expr {$sum_x / $count}] [expr {$sum_y / $count}] \
            [expr {$sum_square / $count}]]
    }
    return $result
}

# drawing, in internal units of 5 nm

proc kautrim::layout::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc kautrim::layout::square {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contact with its pads on both metals
proc kautrim::layout::via {kind x y} {
    switch $kind {
        via1 {set metals {metal1 metal2}; set size 52; set pad 76}
        via2 {set metals {metal2 metal3}; set size 56; set pad 84}
        via3 {set metals {metal3 metal4}; set size 64; set pad 92}
    }
    foreach metal $metals {
        square $metal $x $y $pad
    }
    square $kind $x $y $size
}

# getcell puts the lower left of a cell's bounding box at the box, so a cell
# that is placed by its origin is moved by its own corner
proc kautrim::layout::origin {cell x y} {
    variable corners

    lassign [dict get $corners $cell] left bottom
    place $cell [expr {$x + $left}] [expr {$y + $bottom}]
}

proc kautrim::layout::corner {cell} {
    variable corners

    load $cell
    select top cell
    dict set corners $cell [lrange [box values] 0 1]
}

proc kautrim::layout::place {cell x y {orientation 0}} {
    box values $x $y $x $y
    if {$orientation == 0} {
        getcell $cell
    } else {
        getcell $cell $orientation
    }
}

proc kautrim::layout::device {name width length fingers} {
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [dict create w $width l $length nf $fingers m 1 guard 0 topc 1 botc 0 full_metal 1]]
    sky130::sky130_fd_pr__nfet_01v8_draw $parameters
    select top cell
    return [box values]
}

# tap strip along a line, 0.5 um wide, left unwired because the substrate is
# tied to vss at the ring
proc kautrim::layout::tap {x1 y1 x2 y2} {
    if {$x1 == $x2} {
        rect psubdiff [expr {$x1 - 50}] $y1 [expr {$x1 + 50}] $y2
        rect psubdiffcont [expr {$x1 - 17}] [expr {$y1 + 100}] [expr {$x1 + 17}] [expr {$y2 - 100}]
        rect locali [expr {$x1 - 30}] [expr {$y1 + 80}] [expr {$x1 + 30}] [expr {$y2 - 80}]
    } else {
        rect psubdiff $x1 [expr {$y1 - 50}] $x2 [expr {$y1 + 50}]
        rect psubdiffcont [expr {$x1 + 100}] [expr {$y1 - 17}] [expr {$x2 - 100}] [expr {$y1 + 17}]
        rect locali [expr {$x1 + 80}] [expr {$y1 - 30}] [expr {$x2 - 80}] [expr {$y1 + 30}]
    }
}

# a unit: device a on the left with its gate contact on the left, device b
# on the right with its gate contact on the right, middle strapped at the
# bottom, drain (a) and source (b) at the top
proc kautrim::layout::unit_cell {name dummy} {
    variable centre_a
    variable centre_b
    variable centre_y

    load $name
    place kautrim_device [expr {$centre_a - 127}] [expr {$centre_y - 1738}] 270
    place kautrim_device [expr {$centre_b - 127}] [expr {$centre_y - 1738}] 90

    set a $centre_a
    set b $centre_b
    set y $centre_y

    # substrate tap between the devices, within reach of every diffusion
    tap [expr {($a + $b) / 2}] [expr {$y - 1600}] [expr {($a + $b) / 2}] [expr {$y + 1600}]
    rect metal1 [expr {$a - 39}] [expr {$y - 1732}] [expr {$b + 39}] [expr {$y - 1686}]

    # source to the plane
    rect metal1 [expr {$b - 101}] [expr {$y + 1400}] [expr {$b + 39}] [expr {$y + 1732}]
    rect metal2 [expr {$b - 101}] [expr {$y + 1420}] [expr {$b + 39}] [expr {$y + 1660}]
    via via1 [expr {$b - 31}] [expr {$y + 1480}]
    via via2 [expr {$b - 31}] [expr {$y + 1600}]
    rect metal3 [expr {$b - 101}] [expr {$y + 1540}] [expr {$b + 39}] [expr {$y + 1660}]

    if {$dummy} {
        # gate, drain, middle and source all on the plane
        rect metal1 [expr {$a - 117}] [expr {$y - 1732}] [expr {$b + 117}] [expr {$y - 1640}]
        rect metal1 [expr {$a - 117}] [expr {$y + 1640}] [expr {$b + 117}] [expr {$y + 1732}]
    } else {
        # drain stub down over device a, to every track of the row
        rect metal1 [expr {$a + 41}] [expr {$y - 1466}] [expr {$a + 101}] [expr {$y + 1732}]
        via via1 [expr {$a - 94}] [expr {$y - 1540}]
        via via1 [expr {$b + 94}] [expr {$y - 1540}]
    }
}

# cascode strips: even ones source, odd ones drain
proc kautrim::layout::cascode {x y fingers width net spine} {
    set half [expr {round($width * 100)}]
    set pitch 858
    set first [expr {$x - $fingers * $pitch / 2}]

    rect metal1 [expr {$first + 33}] [expr {$y + $half + 32}] $spine [expr {$y + $half + 78}]
    via via1 $spine [expr {$y + $half + 55}]

    set bar [expr {$y - $half - 250}]
    tap [expr {$x - $fingers * $pitch / 2 - 200}] [expr {$bar - 200}] \
        [expr {$x + $fingers * $pitch / 2 + 200}] [expr {$bar - 200}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set strip_x [expr {$first + $strip * $pitch}]
        if {$strip % 2 == 0} {
            rect metal1 [expr {$strip_x - 23}] [expr {$bar - 38}] [expr {$strip_x + 23}] [expr {$y - $half + 20}]
            via via1 $strip_x $bar
        } else {
            via via1 $strip_x $y
        }
    }
    set last [expr {$first + $fingers * $pitch}]
    rect metal2 [expr {$first - 1000}] [expr {$bar - 50}] [expr {$first + 50}] [expr {$bar + 50}]
    if {$fingers > 1} {
        rect metal2 $first [expr {$bar - 50}] [expr {$last - ($fingers % 2) * $pitch + 50}] [expr {$bar + 50}]
    }
    rect metal2 [expr {$first + $pitch - 50}] [expr {$y - 50}] [expr {$last - (1 - $fingers % 2) * $pitch + 50}] [expr {$y + 50}]
    box values [expr {$first + $pitch}] [expr {$y - 50}] [expr {$first + $pitch}] [expr {$y + 50}]
    label $net c metal2

    # source feed from metal4 down to the bar
    via via2 [expr {$first - 900}] $bar
    rect metal3 [expr {$first - 1300}] [expr {$bar - 46}] [expr {$first - 860}] [expr {$bar + 46}]
    via via3 [expr {$first - 1250}] $bar
    return $bar
}

proc kautrim::layout::draw {} {
    variable columns
    variable rows
    variable cells
    variable bits
    variable unit_width
    variable unit_height
    variable finger_units
    variable centre_a
    variable centre_b
    variable centre_y
    variable output

    snap internal
    device kautrim_device 0.7 16.8 1
    unit_cell kautrim_unit 0
    unit_cell kautrim_dummy 1
    corner kautrim_unit
    corner kautrim_dummy

    load kautrim_array
    set width [expr {($columns + 2) * $unit_width}]
    set height [expr {($rows + 2) * $unit_height}]

    # real units and the spare, then the dummy ring
    set nets_of_row [dict create]
    foreach entry [placement] {
        lassign $entry column row net
        set x [expr {($column + 1) * $unit_width}]
        set y [expr {($row + 1) * $unit_height}]
        if {$net eq "spare"} {
            origin kautrim_dummy $x $y
            continue
        }
        origin kautrim_unit $x $y
        dict lappend nets_of_row $row $net $x
    }
    for {set column -1} {$column <= $columns} {incr column} {
        foreach row [list -1 $rows] {
            origin kautrim_dummy [expr {($column + 1) * $unit_width}] [expr {($row + 1) * $unit_height}]
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        foreach column [list -1 $columns] {
            origin kautrim_dummy [expr {($column + 1) * $unit_width}] [expr {($row + 1) * $unit_height}]
        }
    }

    # substrate tap ring under the plane
    set ring_in 300
    set ring_out 420
    set x1 [expr {-$ring_out}]
    set y1 [expr {-$ring_out}]
    set x2 [expr {$width + $ring_out}]
    set y2 [expr {$height + $ring_out}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {-$ring_in}] \
                           $x1 [expr {$height + $ring_in}] $x2 $y2 \
                           $x1 $y1 [expr {-$ring_in}] $y2 \
                           [expr {$width + $ring_in}] $y1 $x2 $y2] {
        rect psubdiff $a $b $c $d
        set mid_x [expr {($a + $c) / 2}]
        set mid_y [expr {($b + $d) / 2}]
        if {$c - $a > $d - $b} {
            rect psubdiffcont [expr {$a + 60}] [expr {$mid_y - 17}] [expr {$c - 60}] [expr {$mid_y + 17}]
            rect locali [expr {$a + 40}] [expr {$mid_y - 40}] [expr {$c - 40}] [expr {$mid_y + 40}]
            rect viali [expr {$a + 60}] [expr {$mid_y - 17}] [expr {$c - 60}] [expr {$mid_y + 17}]
            rect metal1 [expr {$a + 40}] [expr {$mid_y - 47}] [expr {$c - 40}] [expr {$mid_y + 47}]
        } else {
            rect psubdiffcont [expr {$mid_x - 17}] [expr {$b + 60}] [expr {$mid_x + 17}] [expr {$d - 60}]
            rect locali [expr {$mid_x - 40}] [expr {$b + 40}] [expr {$mid_x + 40}] [expr {$d - 40}]
            rect viali [expr {$mid_x - 17}] [expr {$b + 60}] [expr {$mid_x + 17}] [expr {$d - 60}]
            rect metal1 [expr {$mid_x - 47}] [expr {$b + 40}] [expr {$mid_x + 47}] [expr {$d - 40}]
        }
    }

    # source plane, tied to the ring along top and bottom
    set plane [expr {$ring_out + 100}]
    rect metal3 [expr {-$plane}] [expr {-$plane}] [expr {$width + $plane}] [expr {$height + $plane}]
    set ring_mid [expr {($ring_in + $ring_out) / 2}]
    for {set x 0} {$x <= $width} {incr x [expr {4 * $unit_width}]} {
        foreach y [list [expr {-$ring_mid}] [expr {$height + $ring_mid}]] {
            via via1 [expr {$x - 200}] $y
            via via2 [expr {$x + 200}] $y
            rect metal2 [expr {$x - 238}] [expr {$y - 38}] [expr {$x + 238}] [expr {$y + 38}]
        }
    }
    box values [expr {$width / 2}] [expr {$height / 2}] [expr {$width / 2}] [expr {$height / 2}]
    label vss c metal3

    # drain columns and gate spine
    set drain_nets {}
    foreach prefix {s u} {
        for {set cell 0} {$cell < $cells} {incr cell} {
            lappend drain_nets $prefix$cell
        }
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend drain_nets sb$bit
    }
    set column_x [dict create]
    set first_column [expr {$width + $plane + 400}]
    set column_bottom [expr {$unit_height / 2}]
    set column_top [expr {$height - $unit_height / 2}]
    foreach net $drain_nets {
        set x [expr {$first_column + 60 + 240 * [dict size $column_x]}]
        dict set column_x $net $x
        rect metal3 [expr {$x - 60}] $column_bottom [expr {$x + 60}] $column_top
        if {![string match sb* $net]} {
            box values $x $column_top $x $column_top
            label $net c metal3
        }
    }
    set spine [expr {-$plane - 500}]
    rect metal3 [expr {$spine - 60}] $column_bottom [expr {$spine + 60}] $column_top
    box values $spine $column_top $spine $column_top
    label vg c metal3

    # gate and drain tracks of every row
    set track_base -1568
    set track_pitch 112
    dict for {row list} $nets_of_row {
        set row_y [expr {($row + 1) * $unit_height + $centre_y}]
        set gate_y [expr {$row_y + $track_base + 28}]
        set row_end [expr {($columns + 1) * $unit_width}]
        rect metal2 [expr {$spine - 42}] [expr {$gate_y - 28}] $row_end [expr {$gate_y + 28}]
        via via2 $spine $gate_y

        set xs [dict create]
        foreach {net x} $list {
            dict lappend xs $net $x
        }
        set track 1
        foreach net $drain_nets {
            if {![dict exists $xs $net]} {
                continue
            }
            set y [expr {$row_y + $track_base + $track * $track_pitch + 28}]
            set stub_x {}
            foreach x [dict get $xs $net] {
                via via1 [expr {$x + $centre_a + 71}] $y
                lappend stub_x [expr {$x + $centre_a + 71}]
            }
            set start [expr {min([tcl::mathfunc::min {*}$stub_x] - 38, [dict get $column_x $net])}]
            rect metal2 $start [expr {$y - 28}] [expr {[dict get $column_x $net] + 42}] [expr {$y + 28}]
            via via2 [dict get $column_x $net] $y
            incr track
        }
        if {$track > 24} {
            error "row $row needs $track tracks"
        }
    }

    # cascodes beside the columns, msb cells first
    set cascode_x [expr {$first_column + 240 * [llength $drain_nets] + 1800}]
    set widest [expr {64 / $finger_units}]
    set vcas [expr {$cascode_x + $widest * 858 + 800}]
    set cascodes {}
    for {set cell 0} {$cell < $cells} {incr cell} {
        lappend cascodes c$cell s$cell 64
    }
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend cascodes b$bit sb$bit [expr {1 << $bit}]
    }
    set y [expr {$unit_height}]
    set made [dict create]
    foreach {drain source units} $cascodes {
        if {$units >= $finger_units} {
            set fingers [expr {$units / $finger_units}]
            set finger_width [expr {$finger_units * 1.68}]
        } else {
            set fingers $units
            set finger_width 1.68
        }
        set cell kautrim_cascode_${fingers}x[regsub {\.} $finger_width p]
        if {![dict exists $made $cell]} {
            dict set made $cell [device $cell $finger_width 4 $fingers]
            load kautrim_array
        }
        set half [expr {round($finger_width * 100)}]
        set y [expr {$y + $half + 400}]
        set x [expr {$cascode_x + $fingers * 429}]
        lassign [dict get $made $cell] left bottom
        place $cell [expr {$x + $left}] [expr {$y + $bottom}]
        set bar [cascode $x $y $fingers $finger_width $drain $vcas]
        set feed [expr {[dict get $column_x $source]}]
        rect metal4 [expr {$feed - 46}] [expr {$bar - 46}] [expr {$cascode_x - 1250}] [expr {$bar + 46}]
        via via3 $feed $bar
        set y [expr {$y + $half + 500}]
    }
    rect metal2 [expr {$vcas - 60}] $unit_height [expr {$vcas + 60}] $y
    box values $vcas $y $vcas $y
    label vcas c metal2

    select top cell
    file mkdir [file dirname $output]
    gds write $output
}

if {[namespace exists ::magic]} {
    kautrim::layout::draw
    quit -noprompt
}
