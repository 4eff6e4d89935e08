# SIZES (um)
set bridge_length 3.37     ;# bridge L with W = 3: Cb + Cxy = (16 Cu + Cpy) / 15, then 0.2 fF more
set unit 3.0                 ;# unit MIM W = L, 19.85 fF
set pitch_x 6.16             ;# 4.86 um of metal3 plate and contact, 1.3 um gap
set pitch_y 4.7              ;# 3.4 um of plate, 1.3 um gap for the top-plate bars
set msb_left 3.0
set lsb_left 70.2
set bridge_x 64.0
set array_bottom 32.5        ;# keeps the channel's metal3 1.34 um clear of every MIM (capm.11)

# Common-centroid patterns, top row first. Digits are plate bits, x the extra unit,
# d the termination unit on vss. Each pattern is point-symmetric about its centre.
set msb_pattern {
    {8 8 8 7 7 8 8 8}
    {8 7 6 5 x 6 7 8}
    {8 7 6 4 5 6 7 8}
    {8 8 8 7 7 8 8 8}
}
set lsb_pattern {
    {2 3 3 2}
    {3 1 d 3}
    {3 0 1 3}
    {2 3 3 2}
}

# Switch widths as in the schematic: slice, sampler, vref switch, ground switch
set msb_slices {{8 4 4 1} {7 2 2 0.5} {6 1 1 0.42} {5 0.5 0.5 0.42} {4 0.42 0.42 0.42} {x 0.42 0.42 0.42}}
set lsb_slices {{3 - 2 0.5} {2 - 1 0.42} {1 - 0.5 0.42} {0 - 0.42 0.42}}
set msb_slice_x 7.0
set lsb_slice_x 75.0
set slice_pitch 3.0
set y_switch_x 104.58         ;# under the y strap, right of the LSB ring

# Switch rows: device centres and the strips between them
set nr_y 1.9
set pr_y 5.6
set ps_y 14.2
set ns_y 20.2
set vss_strip 0.45
set vref_strip 8.65
set vdd_strip 11.15
set vin_strip 17.2
set boot_bus 23.1
set sampler_tap 23.95
set channel_bottom 24.8
set channel_pitch 0.7

# HELPERS
proc snap5 {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
}

# Contact of the given kind centred at x y, with its two metals around it
proc via {kind x y} {
    switch $kind {
        via1 { set half 0.13; set below m1; set above m2; set grow 0.05 }
        via2 { set half 0.14; set below m2; set above m3; set grow 0.06 }
        via3 { set half 0.16; set below m3; set above m4; set grow 0.1 }
        mcon { set half 0.085; set below li; set above m1; set grow 0.07 }
    }
    set outer [expr {$half + $grow}]
    rect $below [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    rect $above [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    label $name c $layer
    port make
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [snap5 $x]um [snap5 $y]um
    identify $name
}

# Horizontal tap strip: diffusion, li and metal1, with its contacts
proc tap_strip {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

proc net_of {code} {
    if {$code eq "d"} { return vss }
    return p$code
}

drc off
load cdac
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit l $unit]
set bridge [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit l $bridge_length]

# UNITS
# Every section is its core pattern in a full ring of dummies, both plates of a dummy on vss.
# Each unit's plate reaches a metal1 track of its net through via2 beside the MIM, a metal2
# stub and via1. Tracks sit under the column, so no wire of one section runs under the other.
# A column's third and fourth nets run under its top-plate strap and pick up coupling to it,
# so the track order was chosen from the 48 orders of two patterns by the extracted carry
# errors of bits 7 and 8 (0.118 and -0.114 LSB against 0.122 and -0.160 LSB before).
set track_offsets {-2.1 -1.5 -0.3 -0.9}
set rows [llength $msb_pattern]
set top_row [expr {$rows + 1}]
set bar_y [expr {$array_bottom + 0.5 * $pitch_y}]
array set track_top {}
array set track_x {}

foreach section {msb lsb} {
    set pattern [set ${section}_pattern]
    set left [set ${section}_left]
    set columns [expr {[llength [lindex $pattern 0]] + 2}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$left + $c * $pitch_x}]
        set nets {}
        for {set r 0} {$r <= $top_row} {incr r} {
            set y [expr {$array_bottom + $r * $pitch_y}]
            place $mim "C${section}_${c}_${r}" $x $y
            if {$c == 0 || $c == $columns - 1 || $r == 0 || $r == $top_row} {
                # dummy: top plate strapped to its own bottom-plate contact
                set net vss
                rect m4 [expr {$x + 0.4}] [expr {$y - 0.5}] [expr {$x + 2.1}] [expr {$y + 0.5}]
            } else {
                set net [net_of [lindex $pattern [expr {$rows - $r}] [expr {$c - 1}]]]
            }
            set index [lsearch $nets $net]
            if {$index < 0} {
                lappend nets $net
                set index [expr {[llength $nets] - 1}]
            }
            set xt [expr {$x + [lindex $track_offsets $index]}]
            set track_x($section,$c,$net) $xt
            set track_top($section,$c,$net) $y
            via via2 [expr {$x + 1.09}] $y
            rect m2 [expr {$xt - 0.2}] [expr {$y - 0.2}] [expr {$x + 1.3}] [expr {$y + 0.2}]
            via via1 $xt $y
        }
    }
}

# TOP PLATES
# vx and y run on metal4 over their own sections only: a strap up each core column from a
# bar in the gap over the bottom dummy row. vx leaves on the left, away from y.
foreach section {msb lsb} {
    set pattern [set ${section}_pattern]
    set left [set ${section}_left]
    set columns [llength [lindex $pattern 0]]
    for {set c 1} {$c <= $columns} {incr c} {
        set x [expr {$left + $c * $pitch_x - 0.73}]
        rect m4 [expr {$x - 0.5}] [expr {$bar_y - 0.3}] [expr {$x + 0.5}] [expr {$array_bottom + $rows * $pitch_y + 0.5}]
    }
}
rect m4 0 [expr {$bar_y - 0.3}] [expr {$bridge_x - 1.95}] [expr {$bar_y + 0.3}]
port_label vx m4 0 [expr {$bar_y - 0.3}] 0.6 [expr {$bar_y + 0.3}]

# p8 under the bar
# The tracks under the straps couple p7 to vx by 1.410 fF a unit and p8 by only 1.391 fF,
# which left the major carry 0.16 to 0.22 LSB light. p8 therefore reaches under the bar on
# metal2 from its track in each outer column, across the gap between the rows. The pair adds
# 0.267 fF in the extraction and centres the carry within 0.08 LSB at tt, slow and fast.
foreach c {1 8} {
    set xt $track_x(msb,$c,p8)
    via via1 $xt $bar_y
    rect m2 [expr {$xt - 0.2}] [expr {$bar_y - 0.65}] [expr {$xt + 5.0}] [expr {$bar_y + 0.65}]
}

# BRIDGE
# Mirrored so that its bottom-plate contact faces vx and its top plate faces y.
place $bridge XCb $bridge_x $bar_y h
set y_right [expr {$y_switch_x + 0.22}]
rect m4 [expr {$bridge_x + 1.0}] [expr {$bar_y - 0.3}] [expr {$y_right + 0.3}] [expr {$bar_y + 0.3}]
rect m4 [expr {$y_right - 0.3}] [expr {$ns_y - 0.3}] [expr {$y_right + 0.3}] [expr {$bar_y + 0.3}]
port_label y m4 [expr {$y_right - 0.3}] [expr {$bar_y - 0.3}] [expr {$y_right + 0.3}] [expr {$bar_y + 0.3}]

# CHANNEL
# One metal2 line a net under each section. Tracks come down on metal1, and each slice's
# plate net goes down on metal3 to its switches.
set msb_nets {vss p8 p7 p6 p5 p4 px}
set lsb_nets {vss p3 p2 p1 p0}
array set drop_x {}
foreach slice $msb_slices {
    set k [lsearch $msb_slices $slice]
    set drop_x(msb,p[lindex $slice 0]) [expr {$msb_slice_x + $k * $slice_pitch + 0.22}]
}
foreach slice $lsb_slices {
    set k [lsearch $lsb_slices $slice]
    set drop_x(lsb,p[lindex $slice 0]) [expr {$lsb_slice_x + $k * $slice_pitch + 0.22}]
}
set drop_x(msb,vss) 4.0
set drop_x(lsb,vss) 72.0
array set line_y {}
foreach section {msb lsb} {
    set nets [set ${section}_nets]
    set columns [expr {[llength [lindex [set ${section}_pattern] 0]] + 2}]
    foreach net $nets {
        set i [lsearch $nets $net]
        set y [expr {$channel_bottom + $i * $channel_pitch}]
        set line_y($section,$net) $y
        set low $drop_x($section,$net)
        set high $low
        for {set c 0} {$c < $columns} {incr c} {
            if {![info exists track_x($section,$c,$net)]} continue
            set xt $track_x($section,$c,$net)
            rect m1 [expr {$xt - 0.16}] [expr {$y - 0.16}] [expr {$xt + 0.16}] [expr {$track_top($section,$c,$net) + 0.16}]
            via via1 $xt $y
            if {$xt < $low} { set low $xt }
            if {$xt > $high} { set high $xt }
        }
        rect m2 [expr {$low - 0.25}] [expr {$y - 0.2}] [expr {$high + 0.25}] [expr {$y + 0.2}]
        via via2 $drop_x($section,$net) $y
    }
}

# SWITCHES
# One column a slice: sampler NMOS and PMOS, vref PMOS, ground NMOS, drains joined by the
# plate's metal3 drop. Sources reach their strip by a metal1 jog left of the gate contacts.
# The gate contacts get metal1 beyond the generator's pad to meet the minimum area.
proc device {kind name w x y strip} {
    global devices
    set key "$kind $w"
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sky130::sky130_fd_pr__$kind \
            w $w l 0.15 nf 1 guard 0 topc 1 botc 1]
    }
    place $devices($key) $name $x $y
    if {[string match pfet* $kind]} { set near 0.205 } else { set near 0.16 }
    set near [expr {$w / 2.0 + $near}]
    set far [expr {$near + 0.31}]
    rect m1 [expr {$x - 0.145}] [expr {$y + $near}] [expr {$x + 0.145}] [expr {$y + $far}]
    rect m1 [expr {$x - 0.145}] [expr {$y - $far}] [expr {$x + 0.145}] [expr {$y - $near}]
    drain_stack $x $y
    source_jog $x $y $strip
}

proc drain_stack {x y} {
    rect m1 [expr {$x + 0.07}] [expr {$y - 0.18}] [expr {$x + 0.37}] [expr {$y + 0.18}]
    via via1 [expr {$x + 0.22}] $y
    via via2 [expr {$x + 0.22}] $y
}

proc source_jog {x y strip} {
    rect m1 [expr {$x - 0.8}] [expr {$y - 0.1}] [expr {$x - 0.105}] [expr {$y + 0.1}]
    if {$strip < $y} {
        rect m1 [expr {$x - 0.8}] [expr {$strip - 0.2}] [expr {$x - 0.5}] [expr {$y + 0.1}]
    } else {
        rect m1 [expr {$x - 0.8}] [expr {$y - 0.1}] [expr {$x - 0.5}] [expr {$strip + 0.2}]
    }
}

# Label box on the upper gate contact
proc gate_label {name kind w x y} {
    if {[string match pfet* $kind]} { set offset 0.32 } else { set offset 0.275 }
    set yg [expr {$y + $w / 2.0 + $offset}]
    port_label $name m1 [expr {$x - 0.05}] [expr {$yg - 0.05}] [expr {$x + 0.05}] [expr {$yg + 0.05}]
}

foreach section {msb lsb} {
    set slices [set ${section}_slices]
    set first [set ${section}_slice_x]
    foreach slice $slices {
        lassign $slice bit sampler up down
        set x [expr {$first + [lsearch $slices $slice] * $slice_pitch}]
        rect m3 [expr {$x + 0.02}] [expr {$nr_y - 0.2}] [expr {$x + 0.42}] [expr {$line_y($section,p$bit) + 0.2}]

        device nfet_01v8 XMNR$bit $down $x $nr_y $vss_strip
        gate_label low$bit nfet $down $x $nr_y

        device pfet_01v8 XMPR$bit $up $x $pr_y $vref_strip
        gate_label ref$bit pfet $up $x $pr_y

        if {$sampler eq "-"} continue
        device pfet_01v8 XMPS$bit $sampler $x $ps_y $vin_strip
        gate_label startb$bit pfet $sampler $x $ps_y

        device nfet_01v8_lvt XMNS$bit $sampler $x $ns_y $vin_strip
        set yg [expr {$ns_y + $sampler / 2.0 + 0.2}]
        rect m1 [expr {$x - 0.145}] $yg [expr {$x + 0.145}] [expr {$boot_bus + 0.25}]
        via via1 $x $boot_bus
    }
}

# y switch in the sampler row, just under the array, its drain stacked up to the y strap
device nfet_01v8 XMY 0.42 $y_switch_x $ns_y $sampler_tap
rect m3 [expr {$y_right - 0.25}] [expr {$ns_y - 0.25}] [expr {$y_right + 0.25}] [expr {$ns_y + 0.25}]
via via3 $y_right $ns_y
gate_label track nfet 0.42 $y_switch_x $ns_y

# WELLS, TAPS AND STRIPS
# Two n-wells: the vref switches' well on vref, the samplers' on vdd.
set msb_last [expr {$msb_slice_x + ([llength $msb_slices] - 1) * $slice_pitch}]
set lsb_last [expr {$lsb_slice_x + ([llength $lsb_slices] - 1) * $slice_pitch}]
rect nwell [expr {$msb_slice_x - 1.5}] 3.0 [expr {$lsb_last + 1.5}] 9.3
rect nwell [expr {$msb_slice_x - 1.5}] 10.6 [expr {$msb_last + 1.5}] 16.8
tap_strip nsd nsc [expr {$msb_slice_x - 1.2}] [expr {$lsb_last + 1.2}] $vref_strip
tap_strip nsd nsc [expr {$msb_slice_x - 1.2}] [expr {$msb_last + 1.2}] $vdd_strip
tap_strip psd psc 0.5 [expr {$lsb_last + 1.0}] $vss_strip
tap_strip psd psc 3.5 [expr {$y_right + 0.8}] $sampler_tap
rect m1 [expr {$msb_slice_x - 1.0}] [expr {$vin_strip - 0.25}] [expr {$msb_last + 0.5}] [expr {$vin_strip + 0.25}]
rect m2 [expr {$msb_slice_x - 0.6}] [expr {$boot_bus - 0.2}] [expr {$msb_last + 0.6}] [expr {$boot_bus + 0.2}]

# vss drops from the dummy lines to both substrate strips
foreach section {msb lsb} {
    set x $drop_x($section,vss)
    rect m3 [expr {$x - 0.2}] [expr {$vss_strip - 0.2}] [expr {$x + 0.2}] [expr {$line_y($section,vss) + 0.2}]
    foreach y [list $vss_strip $sampler_tap] {
        via via1 $x $y
        via via2 $x $y
    }
}

port_label vss m1 0.6 [expr {$vss_strip - 0.2}] 1.6 [expr {$vss_strip + 0.2}]
port_label vref m1 [expr {$msb_slice_x - 1.1}] [expr {$vref_strip - 0.2}] [expr {$msb_slice_x - 0.9}] [expr {$vref_strip + 0.2}]
port_label vdd m1 [expr {$msb_slice_x - 1.1}] [expr {$vdd_strip - 0.2}] [expr {$msb_slice_x - 0.9}] [expr {$vdd_strip + 0.2}]
port_label vin m1 [expr {$msb_slice_x - 0.9}] [expr {$vin_strip - 0.2}] [expr {$msb_slice_x - 0.7}] [expr {$vin_strip + 0.2}]
port_label boot m2 [expr {$msb_slice_x - 0.5}] [expr {$boot_bus - 0.15}] [expr {$msb_slice_x - 0.3}] [expr {$boot_bus + 0.15}]

# OUTPUT
file mkdir build/gds
gds write build/gds/cdac.gds
quit -noprompt
