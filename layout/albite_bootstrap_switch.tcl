drc off
units internal
snap internal
load albite_bootstrap_switch -silent
box values 0 0 0 0

proc um {v} { return [expr {round($v * 200)}] }
proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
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
proc v2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2 [expr {$x-0.19}] [expr {$y-0.14}] [expr {$x+0.19}] [expr {$y+0.14}]
    rect m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
}
proc v3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc v12 {x y {along v}} { v1 $x $y $along; v2 $x $y }
proc h2 {y x0 x1 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect m2 [expr {min($x0,$x1)-0.13}] [expr {$y-$half}] [expr {max($x0,$x1)+0.13}] [expr {$y+$half}]
}
proc u2 {x y0 y1} { rect m2 [expr {$x-0.13}] [expr {min($y0,$y1)-0.13}] [expr {$x+0.13}] [expr {max($y0,$y1)+0.13}] }
proc u3 {x y0 y1} { rect m3 [expr {$x-0.165}] [expr {min($y0,$y1)-0.165}] [expr {$x+0.165}] [expr {max($y0,$y1)+0.165}] }
proc s1 {x y0 y1} { rect m1 [expr {$x-0.115}] [expr {min($y0,$y1)}] [expr {$x+0.115}] [expr {max($y0,$y1)}] }

# device generator cells, each in its own guard ring with a metal 1 bar on one side
proc device {key type args} {
    global cell
    box values 0 0 0 0
    set parameters [sky130::${type}_defaults]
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

set nmos sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130_fd_pr__pfet_g5v0d10v5
device switch $nmos w 7 l 0.5 nf 4 botc 0 viagb 100
device n4_up $nmos w 4 l 0.5 nf 1 botc 0 viagb 100
device n4_down $nmos w 4 l 0.5 nf 1 topc 0 viagb 100
device n8 $nmos w 4 l 0.5 nf 2 botc 0 viagb 100
device n05 $nmos w 0.5 l 0.5 nf 1 topc 0 viagt 100
device p4 $pmos w 4 l 0.5 nf 1 topc 0 viagt 100
device p2 $pmos w 2 l 0.5 nf 1 topc 0 viagt 100
device p05 $pmos w 0.5 l 0.5 nf 1 topc 0 viagt 100
device p6 $pmos w 3 l 0.5 nf 2 botc 0 viagb 100
set plate 26
device capacitor sky130_fd_pr__cap_mim_m3_1 w $plate l $plate
box values 0 0 0 0

# The bootstrap capacitor sits left of the devices with its top plate on metal 4. The switch M7
# sits in the middle row right of it, with its drains (vout) leaving by the right edge, where the
# top plate of the DAC arrives. Every other device on the boosted gate sits next to M7. The
# capacitor is placed by its top right corner, where both plates are wired, so any plate size
# keeps its connections.
place capacitor [expr {11.0 - $plate / 2.0}] [expr {11.0 - $plate / 2.0}]

# columns and rows
set a 15.0
set b 18.6
set c 23.2
set d 27.4
set upper 7.6
set lower -8.2

place p4 $a $upper
place p2 $b $upper
place n05 $c $upper
place p05 $d $upper
place n4_down $a 0
place n4_up $b 0
place switch $c 0
place n8 $a $lower
place n4_up $b $lower
place n4_up $c $lower
place p6 $d $lower

# M4 and M5 share one well on top
rect nwell 13.46 4.29 20.14 10.91

# gate: the M7 gate pads, M11 and M10 above, M6 and M4 at column b, M8 and M5 drains at column a
rect m1 21.785 3.505 24.615 3.735
rect m1 23.07 3.505 23.33 7.345
h2 3.62 14.605 27.55
v1 22.2 3.62 h
v1 18.6 2.12
v1 18.6 6.46
u2 18.6 2.12 6.46
v1 14.605 1.2
v1 14.605 6.5
u2 14.605 1.2 6.5
v1 27.55 7.21
u2 27.55 3.62 7.21

# top: M5 source and M4 drain to their well rings, and up to the capacitor's top plate on metal 4
s1 15.395 9.78 10.55
s1 18.205 8.78 9.55
rect m1 13.96 10.32 19.64 10.55
rect m1 17.56 9.32 19.64 10.55
v12 15.0 10.435
v3 15.0 10.435
rect m3 14.75 10.185 15.25 10.685
rect m4 14.7 10.2 15.3 12.3
rect m4 8.0 11.7 15.3 12.3
rect m4 8.0 10.0 9.0 12.3

# vdd: M4 and M10 sources, M10's well ring, M8's gate, M1's sources and well ring
s1 27.795 8.03 8.8
v1 18.995 8.2
v1 27.795 8.2
h2 8.2 13.4 28.19
v2 13.4 8.2
u3 13.4 -2.12 8.2
v2 13.4 -2.12
h2 -2.12 13.4 15.0
v1 15.0 -2.12
s1 26.61 -10.65 -9.88
s1 28.19 -10.65 -9.88
v12 28.19 -8.2
u3 28.19 -8.2 8.2
v2 28.19 8.2

# grounding: M11 and M10 drains to M3's gate
v1 23.595 7.78
v1 27.005 7.78
h2 7.78 20.9 27.005
v2 20.9 7.78
u3 20.9 -6.08 7.78
v2 20.9 -6.08
h2 -6.08 18.6 20.9
v1 18.6 -6.08 h

# sampleb: M2 and M1 drains to the gates of M9 and M5
v1 23.595 -7.2
v1 27.4 -7.2
h2 -7.2 15.0 27.4
rect m1 14.375 -6.195 15.625 -5.965
v1 15.0 -6.08 h
u2 15.0 -7.2 -6.08
v2 16.8 -7.2
u3 16.8 -7.2 5.46
v2 16.8 5.46
h2 5.46 15.1 16.8
v1 15.1 5.46

# sample: the gates of M2 and M1
v1 23.2 -6.08 h
rect m1 26.775 -6.675 28.025 -6.445
v1 27.4 -6.56 h
h2 -6.08 23.2 27.4
u2 27.4 -6.56 -6.08

# vin and vout on the switch, vout leaving by the right edge
foreach x {18.995 21.62 23.2 24.78} { v1 $x 1.2 }
h2 1.2 18.995 24.78 0.4
foreach x {22.41 23.99} { v1 $x -1.2 }
h2 -1.2 22.41 29.6 0.4

# bottom: M6 source and M3 drain to the capacitor's bottom plate on metal 3
v1 18.205 -1.0
v1 18.205 -9.0
h2 -1.0 12.6 18.205
h2 -9.0 12.6 18.205
rect m3 11.9 -9.2 12.8 2.0
v2 12.6 -1.0
v2 12.6 -9.0

# cascode: M8 source to M9 drain
v12 15.395 0.6
u3 15.395 -8.2 0.6
rect m3 14.835 -8.365 15.56 -8.035
v12 15.0 -8.2

# vss: the lower row's rings and sources on one rail, the middle row's rings and M11 joined to it
s1 14.21 -10.895 -10.355
s1 15.79 -10.895 -10.355
s1 18.995 -10.895 -10.355
s1 22.805 -10.895 -10.355
rect m1 13.565 -11.125 24.24 -10.895
v1 15.0 -2.81 h
v1 18.6 -2.81 h
h2 -2.81 15.0 18.6
u2 18.6 -4.31 -2.81
h2 -4.31 18.6 24.0
v2 17.6 -2.81
u3 17.6 -11.01 -2.81
v12 17.6 -11.01
s1 22.805 8.005 8.545
v12 24.0 8.66
u3 24.0 -4.31 8.66
v12 24.0 -4.31 h

# net names and ports
proc name {net layer x y {port 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    if {$port} { port make }
}
name vin m2 20.5 1.2 1
name vout m2 29.3 -1.2 1
name sample m2 25.5 -6.08 1
name vdd m2 22.0 8.2 1
name vss m1 20.0 -11.01 1
name gate m2 20.0 3.62
name top m1 17.0 10.435
name bottom m3 12.35 -5.0
name sampleb m2 20.0 -7.2
name grounding m2 22.0 7.78
name cascode m3 15.395 -4.0

select top cell
gds write albite_bootstrap_switch.gds
quit -noprompt
