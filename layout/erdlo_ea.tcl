# PAINT HELPERS
# Coordinates are in um. Vias are painted last, because painting a wire over a via could
# replace the cut.
set vias {}

proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc pad {layer x y w h} {
    set dx [expr {$w / 2.0}]
    set dy [expr {$h / 2.0}]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# horizontal bar of width w on y
proc hbar {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc via {kind x y} {
    lappend ::vias [list $kind $x $y]
}

proc paint_vias {} {
    foreach v $::vias {
        lassign $v kind x y
        switch $kind {
            mcon { pad m1 $x $y 0.23 0.29; pad mcon $x $y 0.17 0.17 }
            via1 { pad m1 $x $y 0.32 0.32; pad m2 $x $y 0.32 0.32; pad via1 $x $y 0.26 0.26 }
            via2 { pad m2 $x $y 0.5 0.5; pad m3 $x $y 0.6 0.6; pad via2 $x $y 0.28 0.28 }
            via3 { pad m3 $x $y 0.6 0.6; pad m4 $x $y 0.6 0.6; pad via3 $x $y 0.32 0.32 }
        }
    }
}

# DEVICE CELLS
# Each device is drawn once at the origin in its own cell. The cells stay in memory: a saved
# .mag in build/layout would be read back by the next run's load. Gates are contacted on one
# side only, so that the source and drain strips leave the device on the other side.
proc mos {cell kind w l nf gate} {
    set type [expr {$kind eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
    set up [expr {$gate eq "up"}]
    load $cell -silent
    set p [dict merge [sky130::${type}_defaults] \
        [list w $w l $l nf $nf topc $up botc [expr {!$up}] guard 1]]
    sky130::${type}_draw $p
    set bbox [property FIXED_BBOX]
    # the diffusion sits off centre by s, away from the gate contact; c is the gate bar above it
    set s [expr {$kind eq "n" ? 0.155 : 0.18}]
    set c [expr {$kind eq "n" ? 0.275 : 0.32}]
    set ::cells($cell) [dict create kind $kind w $w l $l nf $nf up $up s $s c $c \
        hw [expr {[lindex $bbox 2] * 0.005}] hh [expr {[lindex $bbox 3] * 0.005}]]
}

proc mim {cell side} {
    load $cell -silent
    set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $side l $side]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
}

proc resistor {cell l} {
    load $cell -silent
    set p [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $l hv_guard 1]]
    sky130::sky130_fd_pr__res_high_po_0p35_draw $p
}

# PLACEMENT
# PMOS neighbours of equal height share one guard-ring strip. Rings of unequal height are kept
# 0.41 um apart, because each cell cuts its own contacts into a shared strip (licon.2), and so
# are all NMOS rings, because two NMOS sharing a strip leave 0.68 um between their HVNTM.
proc place {name cell x y {orient ""}} {
    load erdlo_ea
    box 0um 0um 0um 0um
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
    }
    set ::inst($name) [list $cell [grid $x] [grid $y]]
}

# a row from its left ring line; top-aligned rows give the ring's top line, the others its bottom
proc row {x0 yline align names cellnames} {
    set x $x0
    set last ""
    foreach name $names cell $cellnames {
        set hw [dict get $::cells($cell) hw]
        set hh [dict get $::cells($cell) hh]
        if {$last ne ""} {
            if {[dict get $::cells($cell) kind] eq "n" || $hh != [dict get $::cells($last) hh]} {
                set x [expr {$x + 0.7}]
            }
        }
        set x [expr {$x + $hw}]
        set y [expr {$align eq "top" ? $yline - $hh : $yline + $hh}]
        place $name $cell $x $y
        set x [expr {$x + $hw}]
        set last $cell
    }
    return $x
}

proc geo {name key} {
    return [dict get $::cells([lindex $::inst($name) 0]) $key]
}

# TRACKS AND STRAPS
# Each net crosses a row's channel on a metal2 track; devices reach it with metal1 straps.
# A track is drawn at the end from its leftmost to its rightmost contact.
proc tracks {y0 pitch names} {
    set y $y0
    foreach name $names {
        set ::track($name) $y
        set ::reach($name) {}
        set y [expr {$y - $pitch}]
    }
}

proc touch {track x} {
    lappend ::reach($track) $x
    via via1 $x $::track($track)
}

proc strap {x y1 track} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $::track($track)
    touch $track $x
}

proc strip_x {name k} {
    lassign $::inst($name) cell x y
    set nf [geo $name nf]
    return [expr {$x + ($k - $nf / 2.0) * ([geo $name l] + 0.29)}]
}

proc finger_x {name j} {
    return [expr {([strip_x $name $j] + [strip_x $name [expr {$j + 1}]]) / 2.0}]
}

# source or drain strip k to a track
proc sd {name k track} {
    lassign $::inst($name) cell x y
    set edge [expr {[geo $name w] / 2.0 + [geo $name s]}]
    set inside [expr {min(0.3, [geo $name w] / 2.0)}]
    if {[geo $name up]} {
        set y1 [expr {$y - $edge + $inside}]
    } else {
        set y1 [expr {$y + $edge - $inside}]
    }
    strap [strip_x $name $k] $y1 $track
}

proc sd_even {name track} {
    for {set k 0} {$k <= [geo $name nf]} {incr k 2} { sd $name $k $track }
}

proc sd_odd {name track} {
    for {set k 1} {$k <= [geo $name nf]} {incr k 2} { sd $name $k $track }
}

# gate bar of every finger joined, strapped from the middle finger
proc gate_y {name} {
    lassign $::inst($name) cell x y
    set offset [expr {[geo $name w] / 2.0 - [geo $name s] + [geo $name c]}]
    return [expr {[geo $name up] ? $y + $offset : $y - $offset}]
}

proc gate {name track} {
    set nf [geo $name nf]
    set yg [gate_y $name]
    set half [expr {[geo $name l] / 2.0 - 0.02}]
    if {$nf > 1} {
        rect m1 [expr {[finger_x $name 0] - $half}] [expr {$yg - 0.115}] \
            [expr {[finger_x $name [expr {$nf - 1}]] + $half}] [expr {$yg + 0.115}]
    }
    strap [finger_x $name [expr {$nf / 2}]] $yg $track
}

# guard ring tied below the middle finger, on the source and drain side
proc ring_y {name} {
    lassign $::inst($name) cell x y
    set hh [geo $name hh]
    return [expr {[geo $name up] ? $y - $hh : $y + $hh}]
}

proc tie {name track} {
    set x [finger_x $name [expr {[geo $name nf] / 2}]]
    via mcon $x [ring_y $name]
    strap $x [ring_y $name] $track
}

# vertical metal1 spine at x joining the tracks of one net
proc spine {x names} {
    set ys {}
    foreach name $names {
        touch $name $x
        lappend ys $::track($name)
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# metal2 track up to metal4 for a MIM's top plate
proc stack {x track} {
    lappend ::reach($track) $x
    via via2 $x $::track($track)
    via via3 $x $::track($track)
}

proc draw_tracks {} {
    foreach name [array names ::track] {
        if {[llength $::reach($name)] == 0} continue
        set x1 [expr {[tcl::mathfunc::min {*}$::reach($name)] - 0.16}]
        set x2 [expr {[tcl::mathfunc::max {*}$::reach($name)] + 0.16}]
        rect m2 $x1 [expr {$::track($name) - 0.16}] $x2 [expr {$::track($name) + 0.16}]
    }
}

proc pin {name layer x y} {
    load erdlo_ea
    set g [expr {$layer eq "m1" ? 0.15 : 0.16}]
    rect $layer [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $g}] [expr {$y + $g}]
    label $name c $layer
    port make
}

# CELLS
mos erdlo_ea_in      n 20 6 1 down    ;# input pair and its dummies
mos erdlo_ea_unit    n 16 4 1 down    ;# vbn unit
mos erdlo_ea_mirror  n 5 8 1 down     ;# XMn1a, XMn1b, XMn2a, XMn2b
mos erdlo_ea_ncas    n 16 2 1 down
mos erdlo_ea_diode   n 2 1 1 down
mos erdlo_ea_mo      n 2 1 6 down
mos erdlo_ea_source  p 4 8 1 up       ;# vbp unit of the folded sources
mos erdlo_ea_sl      p 4 1 1 up
mos erdlo_ea_so      p 4 0.5 1 up
mos erdlo_ea_switch  p 1 0.5 1 up
mos erdlo_ea_pcas    p 20 2 1 down
mos erdlo_ea_qr      p 20 1 15 down
mos erdlo_ea_sense   p 20 1 6 down
# Rq, its length also placing its two head straps
set rq_l 7.2
resistor erdlo_ea_rq $rq_l
mim erdlo_ea_ccp 19.85
mim erdlo_ea_ccn 35.91
mim erdlo_ea_cline 26.3
mim erdlo_ea_cq 38.6

load erdlo_ea

# CHANNELS
# Rows, top to bottom: A the PMOS sources and switches (gates up), BD the sensor, replica and
# cascodes beside the NMOS mirror, C the input pair and the vbn units (both gates down).
tracks 0 0.8 {vbp ena}
set rowA_bottom [expr {$track(ena) - 0.8 - 2 * [dict get $cells(erdlo_ea_source) hh]}]
tracks [expr {$rowA_bottom - 1.0}] 0.8 {VBAT_a f1_a f2_a sl_a OUT_a gq_a}
tracks [expr {$track(gq_a) - 1.2}] 0.8 {f1_b f2_b OUT_b dq_b c1_b sl_b qr_b VBAT_b}
# the n4, n3 and VSS segments share the tracks of sl_b, qr_b and VBAT_b right of the resistor
set track(n4_b) $track(sl_b);   set reach(n4_b) {}
set track(n3_b) $track(qr_b);   set reach(n3_b) {}
set track(VSS_b) $track(VBAT_b); set reach(VSS_b) {}
set rowBD_top [expr {$track(VBAT_b) - 1.0}]
set rowBD_bottom [expr {$rowBD_top - 2 * [dict get $cells(erdlo_ea_pcas) hh]}]
tracks [expr {$rowBD_bottom - 1.0}] 0.8 {qr_g gq_g vcp}
set track(c1_g) $track(qr_g);  set reach(c1_g) {}
set track(vcn) $track(gq_g);   set reach(vcn) {}
set track(dq_g) $track(vcp);   set reach(dq_g) {}
tracks [expr {$track(vcp) - 1.2}] 0.8 {qr_c f1_c f2_c tail VSS_c}
set track(dq_c) $track(f1_c);  set reach(dq_c) {}
set rowC_top [expr {$track(VSS_c) - 1.0}]
set rowC_bottom [expr {$rowC_top - 2 * [dict get $cells(erdlo_ea_in) hh]}]
tracks [expr {$rowC_bottom - 1.0}] 0.8 {FB VREF}
set track(vbn) $track(VREF);   set reach(vbn) {}

# ROW A
# Five vbp units a side, A B B A A B B A A B, so that the two centroids are 0.2 units apart.
set sources {XMp1a XMp2a XMp2b XMp1b XMp1c XMp2c XMp2d XMp1d XMp1e XMp2e}
set names [concat {XMSq XMSo XMS1 XMS2 XMSL} $sources]
set cellnames [concat {erdlo_ea_switch erdlo_ea_so erdlo_ea_switch erdlo_ea_switch erdlo_ea_sl} \
    [lrepeat 10 erdlo_ea_source]]
row 0 $rowA_bottom bottom $names $cellnames

foreach {name drain} {XMSq gq_a XMSo OUT_a XMS1 f1_a XMS2 f2_a} {
    sd $name 0 $drain
    sd $name 1 VBAT_a
    gate $name ena
}
sd XMSL 0 sl_a
sd XMSL 1 VBAT_a
gate XMSL vbp
tie XMSL VBAT_a
foreach name $sources {
    sd $name 0 [expr {[string match XMp1* $name] ? "f1_a" : "f2_a"}]
    sd $name 1 VBAT_a
    gate $name vbp
    tie $name VBAT_a
}

# ROW BD
# XMc1 and XMc2 each have their own n-well on their source. The resistor stands between the
# PMOS and the NMOS, 2 um above the row's centre so that its lower head stays clear of the
# straps of row C.
set x [row 0 $rowBD_top top {XMQr XMS} {erdlo_ea_qr erdlo_ea_sense}]
set x [row [expr {$x + 3.2}] $rowBD_top top {XMc1} {erdlo_ea_pcas}]
set x [row [expr {$x + 3.2}] $rowBD_top top {XMc2} {erdlo_ea_pcas}]
set res_x [expr {$x + 3.0 + 0.8}]
set res_y [expr {$rowBD_top - [dict get $cells(erdlo_ea_pcas) hh] + 2.0}]
place XRq erdlo_ea_rq $res_x $res_y
row [expr {$res_x + 0.8 + 2.0}] $rowBD_top top \
    {XMn1a XMn2a XMn2b XMn1b XMn3 XMn4 XMD XMO} \
    {erdlo_ea_mirror erdlo_ea_mirror erdlo_ea_mirror erdlo_ea_mirror erdlo_ea_ncas erdlo_ea_ncas \
     erdlo_ea_diode erdlo_ea_mo}

sd_even XMQr qr_b
sd_odd XMQr VBAT_b
gate XMQr qr_g
tie XMQr VBAT_b
sd_even XMS dq_b
sd_odd XMS sl_b
gate XMS gq_g
tie XMS VBAT_b
sd XMc1 0 c1_b
sd XMc1 1 f1_b
tie XMc1 f1_b
gate XMc1 vcp
sd XMc2 0 OUT_b
sd XMc2 1 f2_b
tie XMc2 f2_b
gate XMc2 vcp

# resistor heads and a ring tie on its left strip
strap $res_x [expr {$res_y + $rq_l / 2.0 + 0.43}] qr_b
strap $res_x [expr {$res_y - $rq_l / 2.0 - 0.43}] gq_g
via mcon [expr {$res_x - 0.8}] $res_y
strap [expr {$res_x - 0.8}] $res_y VSS_b

foreach {name drain} {XMn1a n3_b XMn2a n4_b XMn2b n4_b XMn1b n3_b} {
    sd $name 0 $drain
    sd $name 1 VSS_b
    tie $name VSS_b
    gate $name c1_g
}
sd XMn3 0 c1_b
sd XMn3 1 n3_b
tie XMn3 VSS_b
gate XMn3 vcn
sd XMn4 0 OUT_b
sd XMn4 1 n4_b
tie XMn4 VSS_b
gate XMn4 vcn
sd XMD 0 dq_b
sd XMD 1 VSS_b
tie XMD VSS_b
gate XMD dq_g
sd_even XMO OUT_b
sd_odd XMO VSS_b
tie XMO VSS_b
gate XMO dq_g

# ROW C
# ABBA with a dummy at each end; the dummies' gates go to their own ring.
row 0.5 $rowC_top top \
    {XMdl XM1a XM2a XM2b XM1b XMdr XMt1 XMt2 XMt3 XMt4 XMt5 XMt6 XMQb XMQo1 XMQo2} \
    [concat [lrepeat 6 erdlo_ea_in] [lrepeat 9 erdlo_ea_unit]]

foreach name {XMdl XMdr} {
    sd $name 0 VSS_c
    sd $name 1 VSS_c
    tie $name VSS_c
    set xg [finger_x $name 0]
    set yr [expr {[lindex $inst($name) 2] - [geo $name hh]}]
    rect m1 [expr {$xg - 0.115}] $yr [expr {$xg + 0.115}] [gate_y $name]
    via mcon $xg $yr
}
foreach {name drain input} {XM1a f1_c FB XM2a f2_c VREF XM2b f2_c VREF XM1b f1_c FB} {
    sd $name 0 $drain
    sd $name 1 tail
    tie $name VSS_c
    gate $name $input
}
foreach {name drain} {XMt1 tail XMt2 tail XMt3 tail XMt4 tail XMt5 tail XMt6 tail \
                      XMQb qr_c XMQo1 dq_c XMQo2 dq_c} {
    sd $name 0 $drain
    sd $name 1 VSS_c
    tie $name VSS_c
    gate $name vbn
}

# SPINES
# Nets that cross a row run on metal1 spines beside the rows.
set left 0
foreach {net names} {
    f1   {f1_a f1_b f1_c}
    f2   {f2_a f2_b f2_c}
    VBAT {VBAT_a VBAT_b}
    qr   {qr_b qr_g qr_c}
    gq   {gq_a gq_g}
    sl   {sl_a sl_b}
    OUT  {OUT_a OUT_b}
} {
    set left [expr {$left - 0.8}]
    set spine_x($net) $left
    spine $left $names
}
set right 0
foreach name {XMp2e XMO XMQo2} {
    set right [expr {max($right, [lindex $inst($name) 1] + [geo $name hw] + 0.3)}]
}
foreach {net names} {
    VSS {VSS_b VSS_c}
    c1  {c1_b c1_g}
    dq  {dq_b dq_g dq_c}
} {
    set right [expr {$right + 0.8}]
    set spine_x($net) $right
    spine $right $names
}
set left [expr {$left - 1.0}]
set right [expr {$right + 1.0}]

# MIMS
# A MIM covers a matched group whole or not at all: Ccn lies over the four input units, and no
# MIM reaches row A or the mirror. Cline is turned so that its bottom-plate contact faces left.
proc mim_place {name cell side x_left y_top {orient ""}} {
    set width [expr {$side + 1.86}]    ;# bottom plate with its contact strip
    set height [expr {$side + 0.4}]
    place $name $cell [expr {$x_left + $width / 2.0}] [expr {$y_top - $height / 2.0}] $orient
    return [list $x_left [expr {$y_top - $height}] [expr {$x_left + $width}] $y_top]
}
set gap 2.0
set input_x [expr {([lindex $inst(XM1a) 1] + [lindex $inst(XM1b) 1]) / 2.0}]
lassign [mim_place XCline erdlo_ea_cline 26.3 0.0 [expr {$rowA_bottom - 1.7}] h] \
    cl_x1 cl_y1 cl_x2 cl_y2
set x [expr {$input_x - 35.91 / 2.0 - 0.2}]
lassign [mim_place XCcn erdlo_ea_ccn 35.91 $x [expr {$cl_y1 - $gap}]] cn_x1 cn_y1 cn_x2 cn_y2
set x [expr {[lindex $inst(XMn1a) 1] - [geo XMn1a hw]}]
set y [expr {[lindex $inst(XMn1a) 2] - [geo XMn1a hh] - 1.3}]
lassign [mim_place XCq erdlo_ea_cq 38.6 $x $y] cq_x1 cq_y1 cq_x2 cq_y2
lassign [mim_place XCcp erdlo_ea_ccp 19.85 [expr {$cq_x2 + $gap}] [expr {$track(f2_a) - 2.0}]] \
    cp_x1 cp_y1 cp_x2 cp_y2

# top plates
set x [expr {$cq_x1 - 1.7}]
stack $x gq_g
hbar m4 [expr {$x - 0.3}] [expr {$cq_x1 + 1.0}] $track(gq_g) 1.0
stack $x n4_b
hbar m4 [expr {$cl_x2 - 1.0}] [expr {$x + 0.3}] $track(n4_b) 1.0
rect m4 [expr {$cl_x1 + 14.0}] [expr {$cl_y1 + 1.0}] [expr {$cl_x1 + 16.0}] [expr {$cn_y2 - 1.0}]
set x [expr {$cp_x1 - 1.7}]
stack $x f2_a
hbar m4 [expr {$x - 0.3}] [expr {$cp_x1 + 3.0}] $track(f2_a) 1.0
set x [expr {$cp_x1 + 2.0}]
rect m4 [expr {$x - 1.0}] [expr {$track(f2_a) + 0.5}] [expr {$x + 1.0}] [expr {$cp_y2 - 1.5}]

# bottom plates
set x [expr {$cl_x1 + 1.0}]
lappend reach(VBAT_b) $x
via via2 $x $track(VBAT_b)
set vout_y [expr {$cq_y1 + 6.0}]
hbar m3 [expr {$cn_x2 - 0.5}] [expr {$cq_x1 + 0.5}] $vout_y 2.0
rect m3 [expr {$cq_x2 - 0.5}] [expr {$cp_y1 + 0.5}] [expr {$cp_x1 + 0.5}] [expr {$cq_y2 - 0.5}]

# PORTS
foreach name {ena vcp FB VREF} { lappend reach($name) $left }
foreach name {vbp vcn vbn} { lappend reach($name) $right }

draw_tracks
paint_vias

pin ena m2 $left $track(ena)
pin vcp m2 $left $track(vcp)
pin FB m2 $left $track(FB)
pin VREF m2 $left $track(VREF)
pin vbp m2 $right $track(vbp)
pin vcn m2 $right $track(vcn)
pin vbn m2 $right $track(vbn)
pin VBAT m1 $spine_x(VBAT) [expr {($track(VBAT_a) + $track(VBAT_b)) / 2.0}]
pin OUT m1 $spine_x(OUT) [expr {($track(OUT_a) + $track(OUT_b)) / 2.0}]
pin VSS m1 $spine_x(VSS) [expr {($track(VSS_b) + $track(VSS_c)) / 2.0}]
pin VOUT m3 [expr {($cn_x2 + $cq_x1) / 2.0}] $vout_y

# OUTPUT
gds write erdlo_ea.gds
quit -noprompt
