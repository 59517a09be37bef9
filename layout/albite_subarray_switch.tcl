drc off
units internal
snap internal
load albite_subarray_switch -silent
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
proc u2 {x y0 y1} { rect m2 [expr {$x-0.13}] [expr {min($y0,$y1)-0.13}] [expr {$x+0.13}] [expr {max($y0,$y1)+0.13}] }
proc h3 {y x0 x1} { rect m3 [expr {min($x0,$x1)-0.165}] [expr {$y-0.15}] [expr {max($x0,$x1)+0.165}] [expr {$y+0.15}] }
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

# device generator cells without guard rings, the taps drawn along the rows
proc device {key type w l args} {
    global cell size
    box values 0 0 0 0
    set parameters [sky130::${type}_defaults]
    dict set parameters guard 0
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf 1
    foreach {name value} $args { dict set parameters $name $value }
    magic::gencell sky130::$type generated_$key {*}$parameters
    select cell generated_$key
    set cell($key) [instance list celldef]
    set size($key) [list $w $l]
    delete
}
proc place {key x y} {
    global cell
    getcell $cell($key) child 0 0 parent [um $x] [um $y]
}

# The generator's nMOS have their gate contacts above the channel and its pMOS below, so both
# face the gap between the rows. The switch's devices have theirs outside. The generator places
# a device's diffusion 0.155 um (nMOS) or 0.18 um (pMOS) off its origin, away from the contact.
set nmos sky130_fd_pr__nfet_01v8
set pmos sky130_fd_pr__pfet_01v8
device n $nmos 0.42 0.15 botc 0
device n_wide $nmos 0.84 0.15 botc 0
device n_delay $nmos 0.42 1 botc 0
device p $pmos 1.68 0.15 topc 0
device p_long $pmos 1.68 0.25 topc 0
device p_idle $pmos 0.84 0.25 topc 0
device p_delay $pmos 0.84 1 topc 0
device switch_n ${nmos}_lvt 2 0.15 topc 0
device switch_p ${pmos}_lvt 4 0.35 botc 0
box values 0 0 0 0

# generator rows from the bottom, the vss tap, the nMOS up to n_top, the gap, the pMOS from
# p_bottom and the vdd tap
set n_top 1.5
set p_bottom 3.2
set middle 2.35
set vss_y 0.0
set vdd_y 5.5

proc w {key} { global size; return [lindex $size($key) 0] }
proc l {key} { global size; return [lindex $size($key) 1] }
proc strip {key} { return [expr {[l $key] / 2.0 + 0.145}] }
proc half_diffusion {key} { return [expr {[l $key] / 2.0 + 0.29}] }
proc half_pad {key} { return [expr {max(0.145, [l $key] / 2.0 - 0.02)}] }

# Each column is an nMOS under a pMOS with their gates joined across the gap. The drains meet on
# a link right of the gate pads, far enough that the gate's and the drain's vias take metal 2
# side by side. A column's kind says what its drains do.
#   inverter  both drains on the link
#   first     the first input of a NOR: the nMOS drain alone on the link, the pMOS drain
#             joined to the second column's pMOS source
#   second    the second input of a NOR, its pMOS source taken from the first column
set columns {
    sample_inverter  n       p_idle   inverter sample      sample_b
    short_first      n       p        first    sample_b    short
    short_second     n       p        second   join_late   short
    short_delay1     n_delay p_delay  inverter short       short_delay1
    short_delay2     n_delay p_delay  inverter short_delay1 short_delay2
    short_delay3     n_delay p_delay  inverter short_delay2 short_delay3
    short_delay4     n_delay p_delay  inverter short_delay3 short_late
    join_first       n       p_long   first    sample      join
    join_second      n       p        second   short_late  join
    join_delay1      n_delay p_delay  inverter join        join_delay1
    join_delay2      n_delay p_delay  inverter join_delay1 join_delay2
    join_delay3      n_delay p_delay  inverter join_delay2 join_delay3
    join_delay4      n_delay p_delay  inverter join_delay3 join_late
    short_inverter   n       p_idle   inverter short       short_b
    join_inverter    n_wide  p        inverter join        join_b
}

# Each column sits as close to the last as metal 1, diffusion and the vias allow, with its drain
# link at least 0.6 um right of its gate so that two vias' metal 2 fit side by side.
set x 1.0
foreach {column n p kind gate drain} $columns {
    set link_low [expr {max(0.485, [half_pad $n] + 0.14, [half_pad $p] + 0.14)}]
    set diffusion [expr {max([half_diffusion $n], [half_diffusion $p])}]
    if {[info exists last_link]} {
        set left [expr {max([strip $n], [strip $p]) + 0.115}]
        set pitch [expr {max($last_link + 0.23 + 0.14 + $left, $last_diffusion + $diffusion + 0.27, $last_link + 0.115 + 0.5)}]
        set x [expr {$x + ceil($pitch * 20) / 20.0}]
    }
    set column_x($column) $x
    set link($column) [expr {$x + $link_low + 0.115}]
    set last_link $link_low
    set last_diffusion $diffusion
}
set generator_right [expr {$x + 1.2}]

# devices, sources, gate and drain links
foreach {column n p kind gate drain} $columns {
    set x $column_x($column)
    set link_x $link($column)
    set n_bottom [expr {$n_top - [w $n]}]
    set p_top [expr {$p_bottom + [w $p]}]
    place $n $x [expr {$n_top + 0.155 - [w $n] / 2.0}]
    place $p $x [expr {$p_bottom - 0.18 + [w $p] / 2.0}]
    rect m1 [expr {$x - [strip $n] - 0.115}] $vss_y [expr {$x - [strip $n] + 0.115}] $n_bottom
    if {$kind ne "second"} {
        rect m1 [expr {$x - [strip $p] - 0.115}] $p_top [expr {$x - [strip $p] + 0.115}] $vdd_y
    }
    rect m1 [expr {$x - 0.145}] [expr {$n_top + 0.16}] [expr {$x + 0.145}] [expr {$p_bottom - 0.205}]
    rect m1 [expr {$x + [strip $n] - 0.115}] $n_bottom [expr {$link_x + 0.115}] $n_top
    if {$kind eq "first"} {
        rect m1 [expr {$link_x - 0.115}] $n_top [expr {$link_x + 0.115}] [expr {$middle + 0.16}]
    } else {
        rect m1 [expr {$x + [strip $p] - 0.115}] $p_bottom [expr {$link_x + 0.115}] $p_top
        rect m1 [expr {$link_x - 0.115}] $n_top [expr {$link_x + 0.115}] $p_bottom
    }
    set column_p($column) $p
}

# the NOR stacks: each first column's pMOS drain to the second column's pMOS source
foreach {first second} {short_first short_second join_first join_second} {
    set p $column_p($first)
    rect m1 [expr {$column_x($first) + [strip $p] - 0.115}] [expr {$p_bottom + [w $p] - 0.6}] \
        [expr {$column_x($second) - [strip $column_p($second)] + 0.115}] [expr {$p_bottom + [w $p]}]
}

# gap links from a drain to the next column's gate
set links {sample_inverter short_first short_second short_delay1 short_delay1 short_delay2
           short_delay2 short_delay3 short_delay3 short_delay4 join_second join_delay1
           join_delay1 join_delay2 join_delay2 join_delay3 join_delay3 join_delay4}
foreach {from to} $links {
    rect m1 $link($from) [expr {$middle - 0.13}] $column_x($to) [expr {$middle + 0.13}]
    set linked($to) 1
}

# rails, taps and the generator's well
set generator_left [expr {$column_x(sample_inverter) - 1.0}]
tap psd psc $generator_left [expr {$vss_y - 0.2}] $generator_right [expr {$vss_y + 0.2}]
tap nsd nsc $generator_left [expr {$vdd_y - 0.2}] $generator_right [expr {$vdd_y + 0.2}]
rect nwell [expr {$generator_left - 0.2}] [expr {$p_bottom - 0.5}] [expr {$generator_right + 0.2}] [expr {$vdd_y + 0.4}]

# Sub-array switch beside the generator: the P side's transmission gate, the short, and the N
# side's gate mirrored, nMOS under pMOS as in the generator. The nMOS gates face down and the
# pMOS gates up, so the gap between them holds only the plates' links. Neighbouring devices
# share the sub-array plate between them.
set supply_x [expr {$generator_right + 0.2}]
set shield_p [expr {$supply_x + 0.6}]
set side_p [expr {$shield_p + 1.0}]
set centre [expr {$side_p + 1.25}]
set side_n [expr {$centre + 1.25}]
set shield_n [expr {$side_n + 1.0}]
set switch_bottom [expr {$n_top - 2}]
set switch_top [expr {$p_bottom + 4}]
foreach x [list $side_p $centre $side_n] {
    place switch_n $x [expr {$n_top - 0.155 - 1.0}]
    place switch_p $x [expr {$p_bottom + 0.18 + 2.0}]
}

# Each plate runs between the strip edges of its devices, clear of their gates. The pMOS strips
# lie further out, so a plate narrows beside the pMOS.
proc plate {x0 x1 n0 n1 p0 p1} {
    global switch_bottom switch_top n_top p_bottom
    rect m1 [expr {$x0 + $n0}] $switch_bottom [expr {$x1 - $n1}] $p_bottom
    rect m1 [expr {$x0 + $p0}] $n_top [expr {$x1 - $p1}] $switch_top
}
plate $side_p $side_p -0.435 0.105 -0.435 0.205
plate $side_p $centre 0.105 0.105 0.205 0.205
plate $centre $side_n 0.105 0.105 0.205 0.205
plate $side_n $side_n 0.105 -0.435 0.205 -0.435

# The switch's taps lie below and above it. A vss strip on each side, the left one joining the
# generator's rail, screens the plates from the generator's wiring alike on both sides.
set pad_n [expr {$switch_bottom - 0.275}]
set pad_p [expr {$switch_top + 0.32}]
set shield_top [expr {$pad_p + 0.13}]
tap psd psc [expr {$shield_p - 0.2}] [expr {$pad_n - 0.75}] [expr {$shield_n + 0.2}] [expr {$pad_n - 0.35}]
tap nsd nsc [expr {$supply_x - 0.2}] [expr {$pad_p + 0.43}] [expr {$shield_n + 0.2}] [expr {$pad_p + 0.83}]
rect nwell [expr {$supply_x - 0.4}] [expr {$p_bottom - 0.5}] [expr {$shield_n + 0.4}] [expr {$pad_p + 1.03}]
rect nwell $generator_right [expr {$p_bottom - 0.5}] $supply_x [expr {$vdd_y + 0.4}]
foreach x [list $shield_p $shield_n] {
    rect m1 [expr {$x - 0.2}] [expr {$pad_n - 0.75}] [expr {$x + 0.2}] $shield_top
}
rect m1 $generator_right [expr {$vss_y - 0.2}] $shield_p [expr {$vss_y + 0.2}]
rect m1 $generator_right [expr {$vdd_y - 0.2}] $supply_x [expr {$vdd_y + 0.2}]
rect m1 [expr {$supply_x - 0.2}] [expr {$vdd_y - 0.2}] [expr {$supply_x + 0.2}] [expr {$pad_p + 0.83}]

# tracks on metal 3, each gate and drain reaching its own by metal 2 from the gap
array set track [list short $pad_n join [expr {$pad_n - 0.7}] short_b $pad_p join_b [expr {$pad_p + 0.7}] \
    join_late 0.75 sample 3.95 short_late 4.7]
foreach net [array names track] { set reach($net) {} }
proc reach {x y net} {
    global track reach
    u2 $x $y $track($net)
    v2 $x $track($net)
    lappend reach($net) $x
}
foreach {column n p kind gate drain} $columns {
    if {![info exists linked($column)]} {
        v1 $column_x($column) $middle
        reach $column_x($column) $middle $gate
    }
    if {[info exists track($drain)]} {
        v1 $link($column) $middle
        reach $link($column) $middle $drain
    }
}

# switch gates, the short's by a stack at the centre and the joins' from their tracks outside
foreach {pad short join} [list $pad_n short join $pad_p short_b join_b] {
    foreach x [list $side_p $centre $side_n] {
        v1 $x $pad h
        reach $x $pad [expr {$x == $centre ? $short : $join}]
    }
}
lappend reach(sample) [expr {$generator_left + 0.3}]

# The gates' tracks run on to the right shield, so that both sides of the switch lie under the same
# metal.
foreach net {short join short_b join_b} { lappend reach($net) $shield_n }
foreach net [array names track] {
    h3 $track($net) [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)]
}

# net names and ports
proc name {net layer x y {port 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    if {$port} { port make }
}
set plate_y [expr {($n_top + $p_bottom) / 2.0}]
name top_p m1 [expr {$side_p - 0.27}] $plate_y 1
name top_n m1 [expr {$side_n + 0.27}] $plate_y 1
name sub_p m1 [expr {($side_p + $centre) / 2.0}] $plate_y 1
name sub_n m1 [expr {($centre + $side_n) / 2.0}] $plate_y 1
name sample m3 [expr {$generator_left + 0.3}] $track(sample) 1
name vdd m1 [expr {$generator_left + 0.5}] $vdd_y 1
name vss m1 [expr {$generator_left + 0.5}] $vss_y 1
foreach net {short join short_b join_b join_late short_late} {
    name $net m3 [expr {([tcl::mathfunc::min {*}$reach($net)] + [tcl::mathfunc::max {*}$reach($net)]) / 2.0}] $track($net)
}
foreach {column n p kind gate drain} $columns {
    if {![info exists track($drain)]} {
        name $drain m1 [expr {$link($column) + 0.3}] $middle
    }
}

select top cell
gds write albite_subarray_switch.gds
quit -noprompt
