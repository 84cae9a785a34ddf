drc off
load erdlo_div

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# m2 to m4 at (x, y), via2 set 0.55 um to the left of via3
proc stack {x y} {
    rect m3 [expr {$x - 0.8}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m2 [expr {$x - 0.8}] [expr {$y - 0.25}] [expr {$x - 0.3}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via2 [expr {$x - 0.55}] $y
    via via3 $x $y
}

proc track {y x1 x2} {
    rect m2 [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {$x2 + 0.25}] [expr {$y + 0.25}]
}

# MIM COLUMNS
# seven equal 22.2 um units, Cb four in column A and two in column B over Cff, top plates on FB
# The via stacks at stack_x keep their metal3 1.34 um from the MIMs (capm spacing to other metal3).
set stack_x 39.5
set a_x 53.03
set b_x 78.29
set slot 23.8
set low -35.4
set mim [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set mim w 22.2
dict set mim l 22.2

# The generators draw at the origin whatever the box, so each MIM column is drawn there and moved
# out before the next one, and the resistor array comes last.
proc place_mim {mim ny x y} {
    box 0um 0um 0um 0um
    dict set mim ny $ny
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $mim
    set half [expr {$ny * 12.0 + 1.0}]
    box -13um -${half}um 13um ${half}um
    select area
    move to [expr {$x - 13}]um [expr {$y - $half}]um
    select clear
}
place_mim $mim 4 $a_x [expr {$low + 1.5 * $slot}]
place_mim $mim 2 $b_x [expr {$low + 1.5 * $slot}]
place_mim $mim 1 $b_x $low

# RESISTOR ARRAY
# 40 segments of 80 um in one row, D B1 T B2 D repeated eight times, one guard ring on VSS
set columns 40
set pitch 1.89
set head 40.0  ;# inner end of the heads' metal1
proc column_x {i} {
    global columns pitch
    expr {($i - ($columns - 1) / 2.0) * $pitch}
}

box 0um 0um 0um 0um
set res [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set res l 80
dict set res nx $columns
dict set res viagl 100
dict set res viagr 100
sky130::sky130_fd_pr__res_high_po_1p41_draw $res

set ring_x [expr {[column_x [expr {$columns - 1}]] + 0.705 + 0.48 + 0.085}]

# tracks above and below the ring, by net
set top {vss 44 b1 45 t 46 b2 47}
set bottom {vss -44 b1 -45 t -46 b2 -47 fb -48 rmid -48 vout -49}

# column i to track (side, name), with a via at the track
proc tie {i side name} {
    global top bottom head
    set x [column_x $i]
    if {$side eq "top"} {
        set y [dict get $top $name]
        rect m1 [expr {$x - 0.25}] $head [expr {$x + 0.25}] [expr {$y + 0.25}]
    } else {
        set y [dict get $bottom $name]
        rect m1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] -$head
    }
    via via1 $x $y
}

# SERIES CONNECTIONS
# unit p sits in column 5 g + p; its segment g + 1 joins segment g at the top for even g, at the bottom for odd g
set units {b1 1 t 2 b2 3}
# Each junction is labelled with the schematic's net name, so that the extracted netlist keeps it.
set junction {t {t[expr {$g + 1}]} b1 {b1_[expr {7 - $g}]} b2 {b2_[expr {$g + 1}]}}
dict for {name p} $units {
    for {set g 0} {$g < 7} {incr g} {
        set side [expr {$g % 2 ? "bottom" : "top"}]
        set a [expr {5 * $g + $p}]
        set b [expr {$a + 5}]
        set y [dict get [set $side] $name]
        tie $a $side $name
        tie $b $side $name
        track $y [column_x $a] [column_x $b]
        set x [expr {([column_x $a] + [column_x $b]) / 2.0}]
        box ${x}um ${y}um ${x}um ${y}um
        label [subst [dict get $junction $name]] c metal2
    }
}

# DUMMIES
for {set g 0} {$g < 8} {incr g} {
    foreach p {0 4} {
        tie [expr {5 * $g + $p}] top vss
        tie [expr {5 * $g + $p}] bottom vss
    }
}

# UNIT ENDS
# T runs VOUT to FB, B1 FB to rmid, B2 rmid to VSS, so FB lies in the last group and rmid in the first
tie 2 bottom vout
tie 37 bottom fb
tie 36 bottom fb
tie 1 bottom rmid
tie 3 bottom rmid
tie 38 bottom vss
track -48 [column_x 1] [column_x 3]
box [column_x 2]um -48um [column_x 2]um -48um
label rmid c metal2

# guard ring to the VSS tracks
foreach x [list -$ring_x $ring_x] {
    rect m1 [expr {$x - 0.25}] 42.0 [expr {$x + 0.25}] 44.25
    rect m1 [expr {$x - 0.25}] -44.25 [expr {$x + 0.25}] -42.0
    via via1 $x 44
    via via1 $x -44
}
track 44 -$ring_x $ring_x
track -44 -$ring_x $ring_x

# FB: bar under the caps, A's top-plate link and a finger into Cff's top plate
set link_a [expr {$a_x - 0.73}]
set link_b [expr {$b_x - 0.73}]
stack $stack_x -48
rect m4 $stack_x -48.25 [expr {$link_b + 0.26}] -47.75
rect m4 [expr {$link_a - 0.26}] -48.25 [expr {$link_a + 0.26}] [expr {$low - 11.3}]
rect m4 [expr {$link_b - 0.26}] -48.25 [expr {$link_b + 0.26}] [expr {$low - 10.5}]
rect m4 [expr {$link_b - 0.26}] [expr {$low + 10.5}] [expr {$link_b + 0.26}] [expr {$low + 0.5 * $slot}]
track -48 [column_x 36] [expr {$stack_x - 0.55}]

# VOUT: Cff's bottom-plate strip down to the VOUT track
set strip_b [expr {$b_x + 11.77}]
rect m4 [expr {$strip_b - 0.26}] -49.25 [expr {$strip_b + 0.26}] [expr {$low - 10.0}]
stack $strip_b -49
track -49 [column_x 2] [expr {$strip_b - 0.55}]

# VSS: bar over the caps, from both Cb strips to the top VSS track
set strip_a [expr {$a_x + 11.77}]
set vss_y 48.6
stack $stack_x $vss_y
rect m4 $stack_x [expr {$vss_y - 0.25}] [expr {$strip_b + 0.26}] [expr {$vss_y + 0.25}]
rect m4 [expr {$strip_a - 0.26}] [expr {$low + 3.5 * $slot}] [expr {$strip_a + 0.26}] $vss_y
rect m4 [expr {$strip_b - 0.26}] [expr {$low + 2.5 * $slot}] [expr {$strip_b + 0.26}] $vss_y
rect m2 [expr {$stack_x - 0.8}] 43.75 [expr {$stack_x - 0.3}] $vss_y
track 44 $ring_x [expr {$stack_x - 0.55}]

# PORTS
set n 0
foreach {name x y} [list VOUT [column_x 10] -49 FB [expr {$stack_x - 2.0}] -48 VSS 0 -44] {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c metal2
    port make [incr n]
}

gds write erdlo_div
quit -noprompt
