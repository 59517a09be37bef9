drc off
units internal
snap internal
load albite_driver -silent
box values 0 0 0 0

proc um {v} { return [expr {round($v * 200)}] }
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
proc v1 {x y {along v}} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    if {$along eq "h"} {
        rect m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    } else {
        rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    }
    rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}
proc tap {diffusion contact x0 y0 x1 y1} {
    rect $diffusion $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    set yc [expr {($y0+$y1)/2.0}]
    for {set x [expr {$x0+0.2}]} {$x < $x1-0.3} {set x [expr {$x+0.5}]} {
        rect $contact $x [expr {$yc-0.085}] [expr {$x+0.17}] [expr {$yc+0.085}]
        rect mcon $x [expr {$yc-0.085}] [expr {$x+0.17}] [expr {$yc+0.085}]
    }
}

# device generator cells
proc device {key type args} {
    global cell
    box values 0 0 0 0
    set parameters [sky130::${type}_defaults]
    dict set parameters guard 0
    foreach {name value} $args { dict set parameters $name $value }
    magic::gencell sky130::$type generated_$key {*}$parameters
    select cell generated_$key
    set cell($key) [instance list celldef]
    delete
}
proc place {key x y} {
    global cell
    getcell $cell($key) child 0 0 parent [um $x] [um $y]
}

# M3 is drawn as two single fingers, each with its gate contact below only, so that the output
# leaves their joined drains upward and downward without passing a gate contact.
device output_p sky130_fd_pr__pfet_01v8 w 2.1 l 0.15 nf 1 topc 0
device output_n sky130_fd_pr__nfet_01v8 w 1.26 l 0.15 nf 1 topc 0 botc 0
device input_p sky130_fd_pr__pfet_01v8 w 1.26 l 0.35 nf 1 topc 0 botc 0
device input_n sky130_fd_pr__nfet_01v8 w 0.42 l 0.18 nf 1 topc 0
box values 0 0 0 0

# The cell is one column of the array wide, so that a row of drivers lines the array's edge
# with each output under its own bottom-plate track. The output stage takes the left half and
# the input inverter the right, with the pMOS in an n-well across the top.
set width 4.13
set height 5.3
set left 0.75
set right 1.85
set output_x 0.96
set input_x 3.2
place output_p $left 3.65
place output_p $right 3.65
place output_n $output_x 1.3
place input_p $input_x 3.75
place input_n $input_x 1.5

# wells and taps
# The taps stop short of the sides by half their spacing, which keeps their implant inside the
# pitch, and the vss rail on metal 1 carries on to the sides.
rect nwell 0 2.28 $width $height
tap psd psc 0.14 0.125 [expr {$width-0.14}] 0.4
rect m1 0 0 $width 0.4
tap nsd nsc 2.6 4.7 3.95 5.05

# out: the two M3 drains joined, up to the top edge and down to the M4 drain
rect m1 0.855 2.78 1.745 4.88
rect m1 1.15 4.88 1.45 $height
rect m1 1.05 0.67 1.45 2.78

# inb: the M1 and M2 drains, along local interconnect to the M3 gates, and M4's gate poly
# carried up into the left M3 gate contact
rect m1 2.765 1.445 3.08 3.2
rect li 2.795 2.375 2.965 3.1
rect li 0.585 2.375 2.965 2.545
rect poly 0.885 2.0 1.035 2.5
foreach x [list $left $right] { rect m1 [expr {$x-0.145}] 2.2 [expr {$x+0.145}] 2.575 }

# in: the M1 gate joined to the M2 gate, whose contact takes the port down to the bottom edge
rect poly 3.11 1.9 3.29 3.1
v1 3.2 1.17 h
rect m2 3.07 0 3.33 1.3

# vss: M2 source down to the tap
rect m1 3.32 1.445 3.78 1.865
rect m1 3.52 0 3.78 1.865

# vdd: M1 source up to the n-well tap
rect m1 3.405 4.38 3.635 4.7

# rails across the cell, so that neighbouring drivers join by abutment
rect m2 0 1.5 $width 1.85
rect m2 0 3.2 $width 3.6
rect m2 0 3.9 $width 4.3
v1 0.74 1.675
v1 0.53 3.4
v1 2.07 3.4
v1 3.52 4.1

# net names and ports
proc name {net layer x y {port 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    if {$port} { port make }
}
name in m2 3.2 0.15 1
name out m1 1.3 5.2 1
name vrefp m2 2.4 3.4 1
name vrefn m2 2.4 1.675 1
name vdd m2 2.4 4.1 1
name vss m1 2.0 0.15 1
name inb li 2.3 2.46

select top cell
gds write albite_driver.gds
quit -noprompt
