drc off
units internal
snap internal
load albite_cdac_array -silent
box values 0 0 0 0

proc um {v} { return [expr {round($v * 200)}] }
proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
    paint $layer
}
proc name {net layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    port make
}

# device generator cell
proc device {type args} {
    box values 0 0 0 0
    set parameters [sky130::${type}_defaults]
    foreach {name value} $args { dict set parameters $name $value }
    magic::gencell sky130::$type generated_unit {*}$parameters
    select cell generated_unit
    set celldef [instance list celldef]
    delete
    return $celldef
}

# The plate keeps only the 0.14 um of metal 3 that capm.3 asks for, and the bottom contact moves
# in as far as metal 4 spacing allows. Its metal 3 takes each unit's via2.
set unit [device sky130_fd_pr__cap_mim_m3_1 w 2.09 l 2.09 bot_surround 0.14 end_spacing 0.3]

# One octet a column of 8 rows, so that each octet cancels a vertical gradient by itself, every
# bottom plate leaves by one edge for one row of drivers, and no top strap crosses a bottom wire.
set columns 64
set rows 8

# Different bottom plates keep 1.2 um of metal 3 apart (capm.2b), which sets both pitches.
set pitch_x 4.13
set pitch_y 3.57
set centre [expr {($columns + 1) / 2.0 * $pitch_x}]

# unit geometry with the bottom contact on the right
set capm_x -0.28
set contact_x 1.205
set via_y -0.8
set strap_width 0.5
set exit_width 0.3
set gap_width 0.3
set rung_width 0.3
set track_width 0.26

# Columns face each other contact to contact and top plate to top plate, so that a top strap
# runs beside its own bottom contact only and every octet sees the same neighbours.
proc side {column} { return [expr {$column % 2 ? 1 : -1}] }
proc cell_x {column} { global pitch_x; return [expr {$column * $pitch_x}] }
proc cell_y {row} { global pitch_y; return [expr {$row * $pitch_y}] }
proc local {column dx} { return [expr {[cell_x $column] + [side $column] * $dx}] }
proc gap {column} { global pitch_x; return [local $column [expr {-$pitch_x / 2.0}]] }
proc place {column row} {
    global unit
    set orientation [expr {[side $column] < 0 ? "h" : "0"}]
    getcell $unit $orientation child 0 0 parent [um [cell_x $column]] [um [cell_y $row]]
}

# level of each octet column
# Position p from the left edge takes weight 8 minus the trailing zeros of p, so the largest
# weights interleave across the whole width. The right half mirrors the left.
set count [dict create]
for {set a 0} {$a < $columns / 2 - 1} {incr a} {
    set p [expr {$a + 1}]
    set zeros 0
    while {$p % 2 == 0} { set p [expr {$p / 2}]; incr zeros }
    set weight [expr {8 - $zeros}]
    dict incr count $weight
    set level($a) [expr {2 * $weight - ([dict get $count $weight] + 1) % 2}]
    set mirror [expr {$columns - 1 - $a}]
    set level($mirror) [expr {$weight == 4 ? 7 : $level($a)}]
}

# centre column groups from the top row down, as level, units and metal 1 track
# A unit at the end of a column sees the ring beside it and carries a little less wiring than
# one inside, so each group of four takes one end, as an octet takes two ends in eight units.
set groups(31) {{4 2 -1.2} {2 1 -0.8} {0 1 -0.4} {6 4 0}}
set groups(32) {{3 2 -1.2} {1 1 -0.8} {moved 1 -0.4} {5 4 0}}

# The slot beside the LSB unit holds the top unit of weight 4's upper half on its own bottom
# track, so that the sub-array switches one unit more. Its place at the top of the octet's
# column is a spare with both plates on vss.
set moved_level 8
set moved_net bottom8_1
set octet_track -0.4

# unit cells and dummy ring
for {set column 0} {$column <= $columns + 1} {incr column} {
    for {set row 0} {$row <= $rows + 1} {incr row} { place $column $row }
}

# metal 2 sheets
# Every cell of the array, and each dummy below it, carries the same sheet of its own bottom
# plate on metal 2, from under its plate across the gap above it and to the middle of the gap
# beside its top plate. The top wiring over a gap then couples to one unit's sheet rather than
# to the substrate, and every unit owns the same share of it. Metal 3 can't reach into a gap,
# because Magic's capm.11 keeps another plate's metal 3 1.34 um from a MIM. A sheet ends under
# the next plate, which hides the break from the top wiring, and the bottom tracks run under
# the sheets.
set slot 0.07
set sheet_start -1.0
set sheet_end 0.42
for {set column 1} {$column <= $columns} {incr column} {
    for {set row 0} {$row <= $rows} {incr row} {
        set y [cell_y $row]
        rect m2 [local $column [expr {-$pitch_x / 2 + $slot}]] [expr {$y + $sheet_start}] [local $column $sheet_end] [expr {$y + $pitch_y + $sheet_start - 2 * $slot}]
        rect m2 [local $column $sheet_end] [expr {$y + $via_y - 0.15}] [local $column [expr {$contact_x + 0.23}]] [expr {$y + $via_y + 0.15}]
        set x [local $column $contact_x]
        rect via2 [expr {$x - 0.14}] [expr {$y + $via_y - 0.14}] [expr {$x + 0.14}] [expr {$y + $via_y + 0.14}]
    }
}

# bottom plates
# A group's units join on its own metal 1 track, which leaves by the bottom edge.
proc group {column top_row size net track} {
    global track_width
    set x [local $column $track]
    for {set row [expr {$top_row - $size + 1}]} {$row <= $top_row} {incr row} {
        set y [expr {[cell_y $row] + 0.8}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    rect m1 [expr {$x - $track_width / 2}] -1.9 [expr {$x + $track_width / 2}] [expr {[cell_y $top_row] + 1.02}]
    name $net m1 $x -1.75
}

for {set a 0} {$a < $columns} {incr a} {
    set column [expr {$a + 1}]
    if {[info exists groups($a)]} {
        set row $rows
        foreach entry $groups($a) {
            lassign $entry group_level size track
            set net [expr {$group_level eq "moved" ? $moved_net : "bottom${group_level}_0"}]
            group $column $row $size $net $track
            set row [expr {$row - $size}]
        }
        set plate($column) sub
    } else {
        dict incr driver $level($a)
        set size [expr {$level($a) == $moved_level ? $rows - 1 : $rows}]
        if {$level($a) == $moved_level} { set spare $column }
        group $column $size $size bottom$level($a)_[expr {[dict get $driver $level($a)] - 1}] $octet_track
        set plate($column) top
    }
}

# top plates
# Each column's strap runs over its own column, and a rung in every gap between rows joins it
# to a wire in the gap beside the column's top plates, which the column facing it on the same
# plate shares. The rung lies against the plate above it and the gap wire between the two
# columns, so that neither lets a unit see its neighbour's top plate. The edge columns have
# their gap wire beside the ring too, so they see what an inner column sees. The rung above
# the top row stays 0.3 um clear of the ring, which costs less coupling to vss than it moves.
set top_clearance 0.3
set strap_low [expr {[cell_y 1] - 1.185 - $rung_width}]
set strap_high [expr {[cell_y [expr {$rows + 1}]] - 1.185 - $top_clearance}]
for {set column 1} {$column <= $columns} {incr column} {
    set x [local $column $capm_x]
    set through [gap $column]
    # the spare's strap stops at the rung below it, 0.335 um from its plate
    set last_row [expr {$column == $spare ? $rows : $rows + 1}]
    set strap_end [expr {$column == $spare ? [cell_y $rows] - 1.185 : $strap_high}]
    rect m4 [expr {$x - $strap_width / 2}] $strap_low [expr {$x + $strap_width / 2}] $strap_end
    rect m4 [expr {$through - $gap_width / 2}] $strap_low [expr {$through + $gap_width / 2}] $strap_high
    for {set row 1} {$row <= $last_row} {incr row} {
        set y [expr {min([cell_y $row] - 1.185, $strap_high)}]
        rect m4 $x [expr {$y - $rung_width}] $through $y
    }
}

# The bus sits 3 um above the ring, where its coupling to the ring and to the substrate add up
# least.
set bus_y [expr {[cell_y [expr {$rows + 1}]] + 3.0}]
for {set column 1} {$column <= $columns} {incr column 2} {
    if {$plate($column) eq "top"} {
        set through [gap $column]
        rect m4 [expr {$through - $exit_width / 2}] $strap_high [expr {$through + $exit_width / 2}] [expr {$bus_y + $exit_width}]
    }
}
set through [gap $columns]
rect m4 [expr {$through - $exit_width / 2}] $strap_high [expr {$through + $exit_width / 2}] [expr {$bus_y + $exit_width}]
rect m4 [gap 1] $bus_y [gap $columns] [expr {$bus_y + $exit_width}]
name top m4 $centre [expr {$bus_y + $exit_width / 2}]

# sub-array exit on the centre line
rect m4 [expr {$centre - $exit_width / 2}] -1.9 [expr {$centre + $exit_width / 2}] $strap_low
name sub m4 $centre -1.75

# dummy plates tied on metal 4
proc tie {column row} {
    rect m4 [local $column 0.57] [expr {[cell_y $row] - 0.85}] [local $column 0.965] [expr {[cell_y $row] + 0.85}]
}
# dummy ring joined on metal 3
for {set column 0} {$column <= $columns + 1} {incr column} {
    foreach row [list 0 [expr {$rows + 1}]] {
        tie $column $row
        if {$column <= $columns && $row == 0} {
            set x [expr {[cell_x $column] + 1.465}]
            rect m3 $x [expr {[cell_y $row] - 0.3}] [expr {[cell_x [expr {$column + 1}]] - 1.465}] [expr {[cell_y $row] + 0.3}]
        }
    }
}
foreach column [list 0 [expr {$columns + 1}]] {
    for {set row 1} {$row <= $rows} {incr row} { tie $column $row }
    for {set row 0} {$row <= $rows} {incr row} {
        set x [cell_x $column]
        rect m3 [expr {$x - 0.3}] [expr {[cell_y $row] + 1.185}] [expr {$x + 0.3}] [expr {[cell_y [expr {$row + 1}]] - 1.185}]
    }
}
# The top row of the ring joins on metal 2, so that the top exits cross no metal 3 of vss.
set y [expr {[cell_y [expr {$rows + 1}]] + $via_y}]
rect m2 [expr {[local 0 $contact_x] - 0.23}] [expr {$y - 0.15}] [expr {[local [expr {$columns + 1}] $contact_x] + 0.23}] [expr {$y + 0.15}]
for {set column 0} {$column <= $columns + 1} {incr column} {
    set x [local $column $contact_x]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# spare plates tied, its sheet bridged to the ring's metal 2 above
tie $spare $rows
set y [cell_y $rows]
rect m2 [local $spare -0.5] [expr {$y + 2.3}] [local $spare 0.2] [expr {$y + $pitch_y + $via_y}]

name vss m3 [expr {[cell_x 0] + $pitch_x / 2}] 0

select top cell
gds write albite_cdac_array.gds
quit -noprompt
