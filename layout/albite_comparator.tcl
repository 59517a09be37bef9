drc off
units internal
snap internal
load albite_comparator -silent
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
proc v2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2 [expr {$x-0.19}] [expr {$y-0.14}] [expr {$x+0.19}] [expr {$y+0.14}]
    rect m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
}
proc v12 {x y} { v1 $x $y; v2 $x $y }
proc h2 {y x0 x1} { rect m2 [expr {min($x0,$x1)-0.13}] [expr {$y-0.13}] [expr {max($x0,$x1)+0.13}] [expr {$y+0.13}] }
proc v3 {x y0 y1} { rect m3 [expr {$x-0.165}] [expr {min($y0,$y1)-0.165}] [expr {$x+0.165}] [expr {max($y0,$y1)+0.165}] }
proc s1 {x y0 y1} { rect m1 [expr {$x-0.13}] [expr {min($y0,$y1)}] [expr {$x+0.13}] [expr {max($y0,$y1)}] }
proc bar {y x0 x1} { rect m1 $x0 [expr {$y-0.16}] $x1 [expr {$y+0.16}] }

proc tap {diffusion contact x0 y0 x1 y1} {
    rect $diffusion $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    set xc [expr {($x0+$x1)/2.0}]
    set yc [expr {($y0+$y1)/2.0}]
    if {$x1-$x0 > $y1-$y0} {
        for {set x [expr {$x0+0.2}]} {$x < $x1-0.3} {set x [expr {$x+0.5}]} {
            rect $contact $x [expr {$yc-0.085}] [expr {$x+0.17}] [expr {$yc+0.085}]
            rect mcon $x [expr {$yc-0.085}] [expr {$x+0.17}] [expr {$yc+0.085}]
        }
    } else {
        for {set y [expr {$y0+0.2}]} {$y < $y1-0.3} {set y [expr {$y+0.5}]} {
            rect $contact [expr {$xc-0.085}] $y [expr {$xc+0.085}] [expr {$y+0.17}]
            rect mcon [expr {$xc-0.085}] $y [expr {$xc+0.085}] [expr {$y+0.17}]
        }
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

device quad_one sky130_fd_pr__nfet_01v8 w 3 l 0.5 nf 1
device quad_two sky130_fd_pr__nfet_01v8 w 3 l 0.5 nf 2
device switch sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 4
device switch_dummy sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 1
device control sky130_fd_pr__pfet_01v8_lvt w 2 l 0.5 nf 4
device control_dummy sky130_fd_pr__pfet_01v8_lvt w 2 l 0.5 nf 1
device tail sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 botc 0
device precharge sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 topc 0
foreach w {1 2} { device pmos_$w sky130_fd_pr__pfet_01v8 w $w l 0.15 nf 1 botc 0 }
device latch_supply sky130_fd_pr__pfet_01v8 w 1 l 0.3 nf 1 botc 0
foreach w {0.42 1 2 4} { device nmos_$w sky130_fd_pr__nfet_01v8 w $w l 0.15 nf 1 topc 0 }
box values 0 0 0 0

# input pair cross-quad, ABBA over BAAB
foreach y {0 5.1} {
    place quad_two 0 $y
    foreach x {-1.775 1.775 -3.155 3.155} { place quad_one $x $y }
}

# tied-off quad dummies
foreach y {0 5.1} {
    rect m1 -4.2 [expr {$y-1.89}] -2.645 [expr {$y+1.89}]
    rect m1 2.645 [expr {$y-1.89}] 4.2 [expr {$y+1.89}]
}

# ptap ring of the input pair
tap psd psc -4.6 -2.7 4.6 -2.3
tap psd psc -4.6 7.7 4.6 8.1
tap psd psc -4.6 -2.3 -4.2 7.7
tap psd psc 4.2 -2.3 4.6 7.7

# quad drains and sources, each track only as long as its strips and spine need
# The upper row is the lower one turned by 180 degrees with fn and fp, sourcep and sourcen
# exchanged, so each net of a pair sees the same tracks and lengths as its partner.
h2 -0.9 -3.6 2.17
h2 -0.3 -2.9 0.79
h2 0.3 -1.38 2.9
h2 0.9 0 3.6
h2 6.0 -2.17 3.6
h2 5.4 -0.79 2.9
h2 4.8 -2.9 1.38
h2 4.2 -3.6 0
foreach {x y} {-2.17 -0.9 2.17 -0.9 -0.79 -0.3 0.79 -0.3 -1.38 0.3 1.38 0.3 0 0.9
               -2.17 6.0 2.17 6.0 -0.79 5.4 0.79 5.4 -1.38 4.8 1.38 4.8 0 4.2} {
    v1 $x $y
}

# quad gates, one near and one far track for each input in each row
foreach y {1.775 2.275 2.825 3.325} { h2 $y -5.2 5.2 }
proc finger {x row net} {
    set pad [lindex {1.775 3.325} $row]
    set track [dict get {0,inp 1.775 0,inn 2.275 1,inp 2.825 1,inn 3.325} $row,$net]
    if {$pad != $track} { s1 $x $pad $track }
    v1 $x $track
}
v2 -5.2 1.775
v2 -5.2 2.825
v3 -5.2 1.775 2.825
v2 5.2 2.275
v2 5.2 3.325
v3 5.2 2.275 3.325

# cross-quad gates, ABBA over BAAB
finger -1.775 0 inp
finger -0.395 0 inn
finger 0.395 0 inn
finger 1.775 0 inp
finger -1.775 1 inn
finger -0.395 1 inp
finger 0.395 1 inp
finger 1.775 1 inn

# vertical spines: fn and sourcen on the left, fp and sourcep mirrored
foreach y {-0.9 4.2} { v2 -3.6 $y }
foreach y {0.9 6.0} { v2 3.6 $y }
foreach y {-0.3 4.8} { v2 -2.9 $y }
foreach y {0.3 5.4} { v2 2.9 $y }

# switches under the pair, AABB with M9 left and M8 right
# Each device's two fingers share one drain strip, so sourcen and sourcep get the same area.
# The kit interleaves the gate contacts at this length, so each gate takes a track above and below.
place switch 0 -4.4
foreach x {-1.77 1.77} {
    place switch_dummy $x -4.4
    rect m1 [expr {$x-0.335}] -5.79 [expr {$x+0.335}] -2.5
}
foreach {x y} {-0.48 -4.0 0.48 -4.0 -0.96 -4.8 0 -4.8 0.96 -4.8} { v1 $x $y }
h2 -4.0 -2.9 -0.48
h2 -4.0 0.48 2.9
h2 -4.8 -1.4 1.4
v2 -2.9 -4.0
v2 2.9 -4.0
v3 -2.9 -4.0 4.8
v3 2.9 -4.0 5.4
foreach {x y} {-0.24 -3.08 -0.72 -5.72 0.72 -3.08 0.24 -5.72} { v1 $x $y }
foreach y {-3.08 -5.72} {
    h2 $y -3.6 -0.24
    h2 $y 0.24 3.6
}
foreach y {-3.08 -5.72} { v2 -3.6 $y; v2 3.6 $y }

# tail, down both sides of clkg so that its fall reaches fn and fp alike
place tail 0 -8.2
foreach x {-1.4 1.4} {
    v2 $x -4.8
    v3 $x -4.8 -7.7
    v2 $x -7.7
}
h2 -7.7 -1.4 1.4
v1 -0.295 -7.7
s1 0.295 -10.1 -8.0
tap psd psc -7.8 -10.1 4.6 -9.7
v1 0 -7.035

# clkg up both outer sides, clear of fn, fp and the quad's axis, so that its edge reaches both alike
h2 -7.035 -6.0 6.0
foreach x {-6.0 6.0} {
    v2 $x -7.035
    v3 $x -7.035 13.2
}

# control pair AABB with M12 left and M13 right, and precharge
# Each device's two fingers share one drain strip, so fn and fp get the same area and the
# drains and gates of one side are the mirror image of the other's.
place control 0 10
foreach x {-2.565 2.565} {
    place control_dummy $x 10
    rect m1 [expr {$x-0.51}] 8.565 [expr {$x+0.51}] 12.1
    foreach y {9.4 10.6} { v1 $x $y }
}
foreach {x y} {-0.79 10.0 0.79 10.0} { v1 $x $y }
h2 10.0 -4.18 -0.79
h2 10.0 0.79 4.18
foreach y {9.4 10.6} {
    foreach x {-1.58 0 1.58} { v1 $x $y }
    h2 $y -2.565 2.565
}

# cross-coupled gates, both above the pair and changing places at its axis
# Each net runs half its length on the inner track and half on the outer one, so fn and fp see
# the same neighbours. fn crosses over fp on metal 3 at the axis.
foreach x {-1.185 -0.395 0.395 1.185} { v1 $x 11.32 }
h2 11.32 -1.185 -0.3
rect m2 -0.43 11.32 -0.17 11.76
h2 11.76 -0.3 3.6
h2 11.32 0.3 1.185
v2 0.3 11.32
v3 0.3 11.32 11.76
rect m3 -0.85 11.595 0.3 11.925
v2 -0.85 11.76
h2 11.76 -3.6 -0.85
foreach y {10.0 11.76} { v2 -3.6 $y; v2 3.6 $y }
foreach x {-4.4 4.4} {
    place precharge $x 9.84
    v1 $x 9.155
    v1 [expr {$x > 0 ? 4.18 : -4.18}] 10.0
}

# clkg reaches the precharge gates from outside the spines and joins across the top on metal 4,
# since a track through the pair would lie beside one gate track only and kick fn and fp
# unequally at the clock edge
foreach x {-6.0 6.0} {
    h2 9.155 [expr {$x > 0 ? 4.4 : -4.4}] $x
    v2 $x 9.155
}
foreach x {-6.0 0 6.0} {
    rect via3 [expr {$x-0.16}] 13.04 [expr {$x+0.16}] 13.36
    rect m3 [expr {$x-0.2}] 12.95 [expr {$x+0.2}] 13.45
}
rect m4 -6.3 12.9 6.3 13.5
s1 -4.62 10.4 12.1
s1 4.62 10.4 12.1
tap nsd nsc -7.0 11.9 7.0 12.3
rect nwell -5.2 8.3 5.2 12.7
rect nwell -7.4 11.5 7.4 15.3

# second stage, clock gate and output latch in two rows above the control pair
proc pmos {x w} { place pmos_$w $x [expr {14.7 - $w/2.0 + 0.18}] }
proc nmos {x w} { place nmos_$w $x [expr {17.4 + $w/2.0 - 0.155}] }
foreach {x w} {-6.6 1 -5.6 1 -4.6 1 -1.5 1 -0.5 2 0.5 2 1.5 1 4.6 1 5.6 1 6.6 1} { pmos $x $w }
foreach x {-3.5 3.5} { place latch_supply $x [expr {14.7 - 0.5 + 0.18}] }
foreach {x w} {-6.6 0.42 -5.6 0.42 -4.6 1 -3.6 2 -1.5 2 -0.5 2 1.5 2 3.6 2 4.6 1 5.6 0.42 6.6 0.42} { nmos $x $w }

# sources to the supply taps
foreach {x w} {-5.38 1 -3.205 1 -1.28 1 -0.72 2 0.72 2 1.28 1 3.205 1 5.38 1} { s1 $x 12.1 [expr {14.7 - $w}] }
foreach {x w} {-6.82 0.42 -5.38 0.42 -4.82 1 -3.38 2 -0.72 2 1.72 2 3.38 2 4.82 1 5.38 0.42 6.82 0.42} { s1 $x [expr {17.4 + $w}] 21.9 }
tap psd psc -7.8 21.7 7.2 22.1

# shared drains in each row
bar 14.2 -6.38 -5.82
bar 13.95 -4.38 -3.82
bar 13.2 -0.28 0.28
bar 13.95 3.82 4.38
bar 14.2 5.82 6.38
bar 17.61 -6.38 -5.82
bar 17.9 -4.38 -3.82
bar 17.9 3.82 4.38
bar 17.61 5.82 6.38

# gates shared by the two rows
foreach x {-6.6 -5.6 -4.6 -1.5 -0.5 1.5 4.6 5.6 6.6} { s1 $x 15.02 17.125 }

# drains from row to row: qbar, outp, clkb, outn, q
foreach x {-6.82 -4.82 -1.72 1.72 4.82 6.82} { v12 $x 14.4 }
v3 -6.82 14.4 17.61
v3 -4.82 14.4 17.9
v3 -1.72 14.4 17.9
v3 1.72 14.4 17.9
v3 4.82 14.4 17.9
v3 6.82 14.4 17.61
foreach {x to y} {-6.82 -6.1 17.61 -4.82 -4.1 17.9 4.82 4.1 17.9 6.82 6.1 17.61} {
    v2 $x $y
    h2 $y $x $to
    v1 $to $y
}
v12 -1.72 17.9

# channel tracks: clkb, outp, q, outn, qbar
h2 15.02 -3.6 3.6
foreach x {-3.5 -0.5 0.5 3.5} { v1 $x 15.02 h }
foreach x {-1.72 1.72} { v2 $x 15.02 }
h2 15.44 -5.6 4.6
foreach x {-5.6 4.6} { v1 $x 15.44 }
v2 -4.82 15.44
h2 15.86 -6.6 6.82
v1 -6.6 15.86
v2 6.82 15.86
h2 16.28 -4.6 5.6
foreach x {-4.6 5.6} { v1 $x 16.28 }
v2 4.82 16.28
h2 16.7 -6.82 6.6
v1 6.6 16.7
v2 -6.82 16.7

# fn and fp spines, mirrored, from the switches to the latch inputs M21 and M22
v3 -3.6 -5.72 17.125
v3 3.6 -5.72 17.125
foreach x {-3.6 3.6} {
    v1 $x 17.125 h
    v2 $x 17.125
}

# clkg from the inverter M5 M6
v3 0 13.2 18.4
v12 0 13.2
v2 0 18.4
h2 18.4 -0.28 0
v1 -0.28 18.4

# NAND stack and latch tail
foreach x {-1.28 1.28} { v1 $x 18.9 }
h2 18.9 -1.28 1.28
foreach x {-4.1 4.1} { v1 $x 13.95 }
h2 13.95 -4.1 4.1

# vss strap joining the tail tap, the pair's ring and the top tap
v12 -7.6 -9.9
v1 -4.4 7.9
h2 7.9 -7.6 -4.4
v2 -7.6 7.9
v3 -7.6 -9.9 21.9
v12 -7.6 21.9

# net names and ports
proc name {net layer x y {port 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    if {$port} { port make }
}
name inp m3 -5.2 2.3 1
name inn m3 5.2 2.8 1
name vdd m1 0 12.1 1
name vss m1 0 -9.9 1
name fn m3 -3.6 7.0
name fp m3 3.6 7.0
name sourcep m3 2.9 -2.0
name sourcen m3 -2.9 -2.0
name tail m3 -1.4 -6.0
name clkg m3 6.0 -1.5
name clk m1 -1.5 16.0 1
name enable m1 1.5 16.0 1
name q m3 6.82 16.5 1
name qbar m3 -6.82 16.5
name outp m3 -4.82 16.8
name outn m3 4.82 16.8
name clkb m3 -1.72 16.5
name latch m2 0 13.95

select top cell
gds write albite_comparator.gds
quit -noprompt
