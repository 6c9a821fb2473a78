# ldo_ea layout
#
# Folded error amplifier of bohea-rail, drawn flat from the kit's device
# generators and wired by hand. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ldo_ea.tcl
# Writes build/layout/ldo_ea.mag and build/layout/ldo_ea.gds.
#
# Floor plan (um, origin at the lower left, 200 x 135):
#   y   0 to  62.5  input pair in its substrate ring (x 0 to 117.5); the
#                   other nfets, R10 and R7 in a second ring (x 117 to 200),
#                   whose right end (x 174.5 to 200) holds the pull-down:
#                   Mdef, Mpull, Rs and Rf
#   y  63 to  68.5  pfet drain channel
#   y  68.7 to 83   pfet row, each device in its own n-well and n-tap ring
#   y  83.4 to 90.4 pfet gate channel, vin rail, resistor links
#   y  91 to 135.3  poly resistors above their pfets, Crel among them
#   Ch (35 x 35) stands at the left above the pair, Cf (20 x 20) at the
#   right above the pull-down.
# Layers: m1 for stubs off the devices, m2 for horizontal tracks, m3 for
# vertical risers, m4 for the capacitors' top plates.

puts "ldo_ea: start"
drc off
units internal
snap internal
load ldo_ea -silent

# The generators always draw at the origin, so the cell is drawn at an
# offset that keeps the origin clear, and moved back at the end.
set offset 400.0

# ---------------------------------------------------------------- helpers

# um to internal units (0.005 um)
proc internal {v} {
    return [expr {int(round($v * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    global offset
    box values [internal [expr {min($x1, $x2) + $offset}]] \
        [internal [expr {min($y1, $y2) + $offset}]] \
        [internal [expr {max($x1, $x2) + $offset}]] \
        [internal [expr {max($y1, $y2) + $offset}]]
    paint $layer
}

# Straight wire of width w between two points
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } elseif {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        error "wire $layer: ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# Horizontal m2 track
proc track {y x1 x2} {
    wire m2 0.3 $x1 $y $x2 $y
}

# One via cut with its landing pads, centred at x y
proc via {kind x y} {
    switch $kind {
        mcon { set cut 0.17; set lower li; set upper m1; set lower_pad 0.0;   set upper_pad 0.06 }
        via1 { set cut 0.26; set lower m1; set upper m2; set lower_pad 0.085; set upper_pad 0.085 }
        via2 { set cut 0.28; set lower m2; set upper m3; set lower_pad 0.085; set upper_pad 0.065 }
        via3 { set cut 0.32; set lower m3; set upper m4; set lower_pad 0.09;  set upper_pad 0.065 }
    }
    set h [expr {$cut / 2.0}]
    set a [expr {$h + $lower_pad}]
    rect $lower [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
    set a [expr {$h + $upper_pad}]
    rect $upper [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
    rect $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# m3 from a track at y1 to one at y2, with via2 at both ends
proc riser {x y1 y2} {
    wire m3 0.4 $x $y1 $x $y2
    via via2 $x $y1
    via via2 $x $y2
}

# Kit generator, drawn at the origin and moved to x y
proc place {generator x y parameters} {
    global offset
    set p [sky130::${generator}_defaults]
    foreach {key value} $parameters {
        dict set p $key $value
    }
    box values 0 0 0 0
    sky130::${generator}_draw $p
    box values [internal -45] [internal -45] [internal 45] [internal 45]
    select area
    move e [internal [expr {$x + $offset}]]i
    move n [internal [expr {$y + $offset}]]i
    select clear
}

# MOSFET, with the geometry that the wiring needs. kind: n (nfet_01v8),
# p (pfet_01v8_lvt) or p18 (pfet_01v8); side: where the gate contacts are.
# Kept: the x of each diffusion column, the diffusion's low and high y, the
# gate contacts' y, and for a pfet the centre lines of its n-tap ring.
proc mos {name kind x y w l nf side} {
    global device
    set pitch [expr {$l + 0.29}]
    set half [expr {$w / 2.0}]
    set p [list w $w l $l nf $nf]
    if {$kind eq "n"} {
        set generator sky130_fd_pr__nfet_01v8
        lappend p guard 0
        set shift 0.155
        set gap 0.275
    } else {
        set generator [expr {$kind eq "p" ? "sky130_fd_pr__pfet_01v8_lvt" : "sky130_fd_pr__pfet_01v8"}]
        lappend p guard 1 viagl 100
        set shift 0.18
        set gap 0.32
    }
    # A device with gate contacts on one side only sits off its centre.
    if {$side eq "top"} {
        lappend p topc 1 botc 0
        set low [expr {$y - $half - $shift}]
        set high [expr {$y + $half - $shift}]
        set gate [expr {$high + $gap}]
    } else {
        lappend p topc 0 botc 1
        set low [expr {$y - $half + $shift}]
        set high [expr {$y + $half + $shift}]
        set gate [expr {$low - $gap}]
    }
    place $generator $x $y $p
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    dict set device $name [dict create x $x columns $columns low $low high $high gate $gate]
    if {$kind ne "n"} {
        set ring_x [expr {$nf * $pitch / 2.0 + 0.57}]
        set ring_y [expr {$half + 0.655}]
        dict set device $name ring [list [expr {$x - $ring_x}] [expr {$y - $ring_y}] \
            [expr {$x + $ring_x}] [expr {$y + $ring_y}]]
    }
}

proc get {name key} {
    global device
    return [dict get $device $name $key]
}

proc column {name k} {
    return [lindex [get $name columns] $k]
}

# Gate contacts of all fingers joined by one m1 bar
proc gate_bar {name} {
    set y [get $name gate]
    rect m1 [expr {[column $name 0] + 0.165}] [expr {$y - 0.115}] \
        [expr {[column $name end] - 0.165}] [expr {$y + 0.115}]
}

# m1 from a diffusion column out to a track at y, via1 there
proc stub {name k y} {
    set x [column $name $k]
    if {$y < [get $name low]} {
        wire m1 0.23 $x [expr {[get $name low] + 0.3}] $x $y
    } else {
        wire m1 0.23 $x [expr {[get $name high] - 0.3}] $x $y
    }
    via via1 $x $y
}

# Same, on to m3
proc lift {name k y} {
    stub $name $k $y
    via via2 [column $name $k] $y
}

# m1 from the gate contacts to a track at y
proc gate_stub {name y} {
    set x [get $name x]
    wire m1 0.23 $x [get $name gate] $x $y
    via via1 $x $y
}

# pfet body: li from a diffusion column down to the ring
proc body_tie {name k} {
    set x [column $name $k]
    rect li [expr {$x - 0.085}] [lindex [get $name ring] 1] \
        [expr {$x + 0.085}] [expr {[get $name low] + 0.1}]
}

# pfet source: up from the ring's left side (m1) to a track at y
proc source_up {name y} {
    set ring [get $name ring]
    set x [lindex $ring 0]
    wire m1 0.23 $x [expr {[lindex $ring 3] - 0.3}] $x $y
    via via1 $x $y
}

# Substrate tap (p+ tap, contacts, li), with m1 on it unless stubs cross it
proc substrate_tap {x1 y1 x2 y2 {metal 1}} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2.0}]
        set cut [list [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        set cut [list [expr {$c - 0.085}] [expr {$y1 + 0.2}] [expr {$c + 0.085}] [expr {$y2 - 0.2}]]
    }
    rect psc {*}$cut
    if {$metal} {
        rect m1 $x1 $y1 $x2 $y2
        rect mcon {*}$cut
    }
}

proc substrate_ring {x1 y1 x2 y2} {
    substrate_tap $x1 $y1 $x2 [expr {$y1 + 0.5}]
    substrate_tap $x1 [expr {$y2 - 0.5}] $x2 $y2
    substrate_tap $x1 $y1 [expr {$x1 + 0.5}] $y2
    substrate_tap [expr {$x2 - 0.5}] $y1 $x2 $y2
}

# res_high_po in series segments of one width with both ends at the
# bottom: tops join 1-2, 3-4, ..., bottoms join 2-3, 4-5, ... All bottom
# contacts sit at y 92.05. Gives the x of both ends and their y.
proc series {type first l n} {
    if {$type eq "0p69"} {
        set pitch 1.17
        set half 0.295
    } else {
        set pitch 0.83
        set half 0.125
    }
    set bottom 92.05
    set top [expr {$bottom + $l + 2.0}]
    place sky130_fd_pr__res_high_po_$type [expr {$first + ($n - 1) * $pitch / 2.0}] \
        [expr {$bottom + $l / 2.0 + 1.0}] [list l $l nx $n guard 0]
    for {set k 0} {$k < $n - 1} {incr k} {
        set y [expr {$k % 2 == 0 ? $top : $bottom}]
        rect m1 [expr {$first + $k * $pitch - $half}] [expr {$y - 1.0}] \
            [expr {$first + ($k + 1) * $pitch + $half}] [expr {$y + 1.0}]
    }
    return [list $first [expr {$first + ($n - 1) * $pitch}] $bottom]
}

# Resistor end down on m3 to a track at y2
proc drop {x y1 y2} {
    via via1 $x $y1
    riser $x $y1 $y2
}

proc label_at {name layer x y} {
    global offset
    set xi [internal [expr {$x + $offset}]]
    set yi [internal [expr {$y + $offset}]]
    box values $xi $yi $xi $yi
    label $name FreeSans 0.2um 0 0 0 c $layer
}

# ---------------------------------------------------------------- input pair
puts "ldo_ea: input pair"
# Two rows of ten 25/10 fingers at an 11 um pitch, ABBA over BAAB, with a
# dummy at each row end. A is M1 (drain fold, gate ref), B is M2 (drain
# mirror, gate fb). Every finger has its drain on the left and its source
# on the right. Drains and the one tail strap share the middle channel.
# Gates reach ref and fb tracks above the top row and below the bottom
# row, ref near and fb far at the top and the reverse at the bottom, and
# one m3 riser of the same length joins each pair of tracks: ref and fb
# are routed alike.
set pair_top {D A B B A A B B A D}
set pair_bottom {D B A A B B A A B D}
set y_top 46.3
set y_bottom 17.0
set y_mirror 30.6
set y_tail 31.6
set y_fold 32.6
set y_ref_top 60.0
set y_fb_top 61.0
set y_fb_bottom 3.0
set y_ref_bottom 2.0
set x_ref 2.0
set x_fb 115.5
set pair_right 117.5
set pair_height 62.5

for {set k 0} {$k < 10} {incr k} {
    set x [expr {9.0 + 11.0 * $k}]
    mos top$k n $x $y_top 25 10 1 top
    mos bottom$k n $x $y_bottom 25 10 1 bottom
    switch [lindex $pair_top $k] {
        A {
            stub top$k 0 $y_fold
            stub top$k 1 $y_tail
            gate_stub top$k $y_ref_top
        }
        B {
            stub top$k 0 $y_mirror
            stub top$k 1 $y_tail
            gate_stub top$k $y_fb_top
        }
    }
    switch [lindex $pair_bottom $k] {
        A {
            # steps right to pass the B drain stub above it
            set drain [column bottom$k 0]
            set step [expr {$drain + 1.0}]
            wire m1 0.23 $drain [get bottom$k high] $drain 29.95
            wire m1 0.23 $drain 29.95 $step 29.95
            wire m1 0.23 $step 29.95 $step $y_fold
            via via1 $step $y_fold
            stub bottom$k 1 $y_tail
            gate_stub bottom$k $y_ref_bottom
        }
        B {
            stub bottom$k 0 $y_mirror
            stub bottom$k 1 $y_tail
            gate_stub bottom$k $y_fb_bottom
        }
    }
}

# Dummies: drain, source and gate to the ring (vss)
foreach {k edge} [list 0 0.25 9 [expr {$pair_right - 0.25}]] {
    foreach row {top bottom} y [list $y_top $y_bottom] {
        wire m1 0.5 $edge $y [column $row$k [expr {$k == 0 ? 1 : 0}]] $y
        wire m1 0.23 $edge [get $row$k gate] [get $row$k x] [get $row$k gate]
    }
}

# Tracks; ref's bottom track goes on to the replica pair
track $y_mirror 14.855 91.855
track $y_fold 14.855 91.855
track $y_ref_top $x_ref 97.0
track $y_fb_top 31.0 $x_fb
track $y_fb_bottom 20.0 $x_fb
track $y_ref_bottom $x_ref 145.0

# ref and fb risers
riser $x_ref $y_ref_bottom $y_ref_top
riser $x_fb $y_fb_bottom $y_fb_top

# Substrate ring, and li taps across the pair in the middle channel and
# above the top row, so that no drain lies more than 15 um from a tap (LU.2)
substrate_ring 0 0 $pair_right $pair_height
substrate_tap 0.5 30.0 [expr {$pair_right - 0.5}] 30.4 0
substrate_tap 0.5 59.3 [expr {$pair_right - 0.5}] 59.7 0

# ---------------------------------------------------------------- other nfets
puts "ldo_ea: nfets beside the pair"
# The lower row has its gates below and its drains up, the upper row its
# gates above and its drains down, so both share one channel (y 27 to 36).
# Nets that the pfets share rise on m3.
set right_left 117.0
set right_end 200.0
set tap_column 174.0
set y_lower_top 27.0
set y_upper_bottom 36.0
set y_vbn_lower 3.0
set y_sink_bias_lower 4.0
set y_vss_lower 28.0
set y_rtail 29.0
set y_drop 30.2
set y_gate 31.6
set y_sense 33.0
set y_vss_upper 34.2
set y_lift 35.2
set y_vbn_upper 47.5
set y_cascode 48.5
set y_pulldown 48.5
set y_deficit 51.0
set x_vbn 118.0
set x_gate 153.5

foreach {name x w l nf} {
    Mt 122.0 20 1 5
    Mrt 127.0 8 1 1
    Mr 134.0 16 10 1
    Mrr 145.0 16 10 1
    M7 155.5 8 4 2
    Mnb 163.0 8 4 1
} {
    mos $name n $x [expr {$y_lower_top - $w / 2.0 - 0.155}] $w $l $nf bottom
}
foreach {name x w l nf} {
    Mna 120.0 10 1 1
    Mnc 122.5 10 1 1
    Mref 126.0 1 3 1
    Mcg 130.5 1 0.5 1
    Mrs 142.5 2.8 1 1
    Mps 147.0 2 4 1
} {
    mos $name n $x [expr {$y_upper_bottom + $w / 2.0 + 0.155}] $w $l $nf top
}

# Sources and drains into the channel
foreach k {0 2 4} { stub Mt $k $y_tail }
foreach k {1 3 5} { stub Mt $k $y_vss_lower }
stub Mrt 0 $y_rtail
stub Mrt 1 $y_vss_lower
stub Mr 1 $y_rtail
stub Mrr 0 $y_rtail
stub M7 0 $y_gate
stub M7 2 $y_gate
foreach name {Mna Mnc Mref Mrs Mps} {
    stub $name 1 $y_vss_upper
}
stub Mref 0 $y_sense
stub Mcg 1 $y_sense

# Channel tracks; the tail strap runs on from the pair
wire m2 0.5 [column top1 1] $y_tail [column Mt 4] $y_tail
track $y_vss_lower [expr {$right_left + 0.25}] [column Mrt 1]
track $y_rtail [column Mrt 0] [column Mrr 0]
track $y_sense [column Mref 0] [column Mcg 1]
track $y_vss_upper [expr {$right_left + 0.25}] [column Mps 1]
via via1 [expr {$right_left + 0.25}] $y_vss_lower
via via1 [expr {$right_left + 0.25}] $y_vss_upper

# Gates
gate_bar Mt
gate_bar M7
gate_stub Mt $y_vbn_lower
gate_stub Mrt $y_vbn_lower
gate_stub Mr $y_ref_bottom
gate_stub Mrr $y_ref_bottom
gate_stub M7 $y_sink_bias_lower
gate_stub Mnb $y_sink_bias_lower
foreach name {Mna Mnc Mref Mrs Mps} {
    gate_stub $name $y_vbn_upper
}
gate_stub Mcg $y_cascode
track $y_vbn_lower $x_vbn 127.0
track $y_sink_bias_lower 155.5 163.0
track $y_vbn_upper $x_vbn 147.0
# Mcg's gate meets the cascode riser from Mnc
track $y_cascode [column Mnc 0] [get Mcg x]
via via2 [column Mnc 0] $y_cascode
riser $x_vbn $y_vbn_lower $y_vbn_upper

# Substrate ring, and li taps across it below and above the channel
substrate_ring $right_left 0 $right_end $pair_height
substrate_tap [expr {$right_left + 0.5}] 27.35 166.5 27.65 0
substrate_tap [expr {$right_left + 0.5}] 49.2 166.5 49.6 0
# The ring's old right side stays as a tap column with m1, for the vss of
# the pull-down beside it.
substrate_tap $tap_column 0.5 [expr {$tap_column + 0.5}] [expr {$pair_height - 0.5}]

# R10 (sink reference) and R7 (sink): 40 um segments with both ends at the
# top; the vss ends go up to the ring, the others to the sources of Mnb
# and M7 over tracks at y 50 and 51
puts "ldo_ea: R10, R7"
place sky130_fd_pr__res_high_po_0p35 169.245 26.0 {l 40 nx 4 guard 0}
place sky130_fd_pr__res_high_po_0p35 172.075 26.0 {l 40 nx 2 guard 0}
set r10 {168.0 168.83 169.66 170.49}
set r7 {171.66 172.49}
foreach {x1 x2 y} [list 168.0 168.83 5.0 168.83 169.66 47.0 169.66 170.49 5.0 171.66 172.49 5.0] {
    rect m1 [expr {$x1 - 0.125}] [expr {$y - 1.0}] [expr {$x2 + 0.125}] [expr {$y + 1.0}]
}
foreach x {170.49 172.49} {
    wire m1 0.25 $x 47.0 $x [expr {$pair_height - 0.25}]
}
foreach {name resistor y} {Mnb 168.0 50.0 M7 171.66 51.0} {
    set x [column $name 1]
    wire m1 0.23 $x [expr {$y_lower_top - 0.3}] $x $y
    via via1 $x $y
    track $y $x $resistor
    wire m1 0.25 $resistor 47.0 $resistor $y
    via via1 $resistor $y
}

# ---------------------------------------------------------------- pull-down
puts "ldo_ea: pull-down"
# Mdef (the deficit's diode) and Mpull in the upper row, Rs below Mpull,
# Rf as twelve 40 um segments with both ends at the top. gate comes along
# its channel track; deficit rises on m3 to the pfet channel, where Mdo
# feeds it, and pulldown rises on m3 to Cf above the pfet row.
set x_deficit [expr {176.0 - 0.645}]
set x_pulldown 176.3
mos Mdef n 176.0 [expr {$y_upper_bottom + 0.5 + 0.155}] 1 1 1 top
mos Mpull n 181.0 [expr {$y_upper_bottom + 5.0 + 0.155}] 10 1 3 top
gate_bar Mpull
stub Mdef 1 $y_vss_upper
track $y_vss_upper [expr {$tap_column + 0.25}] [column Mdef 1]
via via1 [expr {$tap_column + 0.25}] $y_vss_upper
foreach k {0 2} { stub Mpull $k $y_gate }
foreach k {1 3} { stub Mpull $k $y_sense }
track $y_gate [column M7 0] [column Mpull 2]
# Mdef as a diode on the deficit riser
lift Mdef 0 $y_lift
gate_stub Mdef $y_vbn_upper
track $y_vbn_upper $x_deficit [get Mdef x]
via via2 $x_deficit $y_vbn_upper
# Rs, 5 um: top to pulldown_source, bottom to the ring
place sky130_fd_pr__res_high_po_0p35 184.5 20.0 {l 5 nx 1 guard 0}
wire m1 0.25 184.5 23.5 184.5 $y_sense
via via1 184.5 $y_sense
track $y_sense [column Mpull 1] 184.5
wire m1 0.25 184.5 16.5 184.5 0.25
# Rf, 12 x 40 um: links at the bottom (y 5) and the top (y 47) in turn
place sky130_fd_pr__res_high_po_0p35 [expr {187.0 + 11 * 0.83 / 2.0}] 26.0 {l 40 nx 12 guard 0}
for {set k 0} {$k < 11} {incr k} {
    set y [expr {$k % 2 == 0 ? 5.0 : 47.0}]
    set x1 [expr {187.0 + $k * 0.83}]
    rect m1 [expr {$x1 - 0.125}] [expr {$y - 1.0}] [expr {$x1 + 0.83 + 0.125}] [expr {$y + 1.0}]
}
set rf_deficit 187.0
set rf_pulldown [expr {187.0 + 11 * 0.83}]
wire m1 0.25 $rf_deficit 47.0 $rf_deficit $y_deficit
via via1 $rf_deficit $y_deficit
track $y_deficit $x_deficit $rf_deficit
via via2 $x_deficit $y_deficit
wire m1 0.25 $rf_pulldown 47.0 $rf_pulldown $y_pulldown
via via1 $rf_pulldown $y_pulldown
gate_stub Mpull $y_pulldown
track $y_pulldown $x_pulldown $rf_pulldown
substrate_tap [expr {$tap_column + 0.5}] 27.35 183.5 27.65 0
substrate_tap [expr {$tap_column + 0.5}] 49.2 183.5 49.6 0

# ---------------------------------------------------------------- pfets
puts "ldo_ea: pfet row"
# Every pfet stands in its own n-well in its own n-tap ring, since most
# have their body at their own source. Gates are on top; drains, and the
# sources of the cascodes, go down to the drain channel. The even columns
# are the source: li ties each to the ring below, and where the source is
# a resistor or vin, the ring's left side carries it up on m1.
# The mirror is M3 M4 M4 M3 between two dummies, each finger 12.5/0.6 in a
# well of its own, all alike.
set y_pfet 69.4
# drain channel, gate channel, vin rail, resistor links
array set lane {0 63.3 1 64.0 2 64.7 3 65.4 4 66.1 5 66.8 6 67.5 7 68.2}
array set gate_lane {0 83.6 1 84.3 2 85.0 3 85.7 4 86.4 5 87.1}
set y_vin 88.3
array set link {0 89.5 1 90.2}

# name kind w l nf, left to right
set pfets {
    Mh p 0.42 20 1
    Mc3 p 4 0.5 5
    D1 p 12.5 0.6 1
    M3a p 12.5 0.6 1
    M4a p 12.5 0.6 1
    M4b p 12.5 0.6 1
    M3b p 12.5 0.6 1
    D2 p 12.5 0.6 1
    M5 p 8 4 2
    M6 p 4 0.5 2
    Msense p 1 1 1
    Mc p18 2 0.5 1
    Mc2 p18 2 0.5 1
    Mpu p 2 4 1
    Mpd p 1 4 1
    Mpa p 8 4 1
    Mpac p 4 0.5 1
    Mpb p 8 4 1
    Mpbc p 4 0.5 1
    Mcb p 4 0.5 1
    Mdp p18 1 1 1
    Mdo p18 8 1 1
    Mrd p 2 0.6 1
    Mrm p 2 0.6 1
}
# Wells 1.45 um apart from x = 40
set x 40.0
foreach {name kind w l nf} $pfets {
    set half [expr {$nf * ($l + 0.29) / 2.0 + 0.835}]
    set x [expr {$x + $half}]
    mos $name $kind $x [expr {$y_pfet + $w / 2.0 + 0.18}] $w $l $nf top
    if {$nf > 1} {
        gate_bar $name
    }
    for {set k 0} {$k <= $nf} {incr k 2} {
        body_tie $name $k
    }
    set x [expr {$x + $half + 1.45}]
}
body_tie D1 1
body_tie D2 1

# Sources from the rings
foreach name {Mh D1 D2 Mc Mc2 Mpu Mpd} {
    source_up $name $y_vin
}
foreach {name k} {M3a 0 M3b 0 M4a 1 M4b 1 M5 0 Mpa 0 Mpb 1 Mcb 1 Mrd 0 Mrm 1} {
    source_up $name $link($k)
}

foreach name {Mdp Mdo} {
    source_up $name $y_vin
}

# Drains and cascode sources
foreach {name k lane_index} {
    Mh 1 1   M3a 1 0   M3b 1 0   M4a 1 1   M4b 1 1   M5 1 1
    M6 0 1   M6 2 1   M6 1 5   Msense 0 1   Msense 1 2   Mc 1 5   Mc2 1 5
    Mpu 1 6   Mpd 1 6   Mpa 1 7   Mpac 0 7   Mpac 1 4   Mpb 1 4
    Mpbc 0 4   Mpbc 1 5   Mcb 1 3   Mdp 1 2   Mdo 1 7   Mrd 1 1   Mrm 1 0
} {
    stub $name $k $lane($lane_index)
}
foreach k {0 2 4} { stub Mc3 $k $lane(0) }
foreach k {1 3 5} { stub Mc3 $k $lane(2) }

# Gates
foreach {name lane_index} {
    Mc3 0 M6 0 Msense 0 Mpac 0 Mpbc 0 Mcb 0
    M3a 1 M4a 1 M4b 1 M3b 1 M5 1 Mpa 1 Mpb 1
    Mh 2 Mpu 2 Mpd 2 Mc2 3 Mdp 3 Mdo 3 Mc 4 Mrd 5 Mrm 5
} {
    gate_stub $name $gate_lane($lane_index)
}
gate_stub D1 $y_vin
gate_stub D2 $y_vin

# ---------------------------------------------------------------- risers
puts "ldo_ea: risers"
set x_mirror 70.0
set x_fold 90.0
set x_hold 62.5
riser $x_mirror $y_mirror $lane(2)
riser $x_mirror $lane(2) $gate_lane(1)
riser $x_fold $y_fold $lane(1)
riser $x_fb $y_fb_top $lane(6)
riser $x_hold $lane(1) $gate_lane(3)
riser $x_gate $y_gate $lane(5)
riser $x_deficit $y_lift $lane(7)

# From the nfets beside the pair: net, column, start, lanes on the way
foreach {name k start lanes} [list \
        Mna 0 $y_lift [list $lane(4) $gate_lane(1)] \
        Mnc 0 $y_lift [list $lane(3) $gate_lane(0)] \
        Mref 0 $y_lift [list $lane(2)] \
        Mr 0 $y_drop [list $lane(1) $gate_lane(5)] \
        Mcg 0 $y_lift [list $lane(2) $gate_lane(3)] \
        Mrs 0 $y_lift [list $lane(0) $gate_lane(4)] \
        Mps 0 $y_lift [list $lane(6) $gate_lane(2)] \
        Mrr 1 $y_drop [list $y_vin]] {
    lift $name $k $start
    set y $start
    foreach next $lanes {
        riser [column $name $k] $y $next
        set y $next
    }
}
# sink_bias: from its gate track below the lower row, by Mnb's drain
lift Mnb 0 32.4
riser [column Mnb 0] $y_sink_bias_lower $lane(5)

# ---------------------------------------------------------------- tracks
puts "ldo_ea: channel tracks"
foreach {lane_index x1 x2} [list \
        0 [column Mc3 0] [column M3b 1] \
        0 [column Mrs 0] [column Mrm 1] \
        1 [column Mh 1] $x_hold \
        1 [column M4a 1] [column Msense 0] \
        1 [column Mr 0] [column Mrd 1] \
        2 [column Mc3 1] $x_mirror \
        2 [column Msense 1] [column Mref 0] \
        2 [column Mcg 0] [column Mdp 1] \
        3 [column Mnc 0] [column Mcb 1] \
        4 [column Mna 0] [column Mpac 1] \
        4 [column Mpb 1] [column Mpbc 0] \
        5 [column M6 1] $x_gate \
        5 [column Mpbc 1] [column Mnb 0] \
        6 $x_fb [column Mpu 1] \
        6 [column Mpd 1] [column Mps 0] \
        7 [column Mpa 1] [column Mpac 0] \
        7 [column Mdo 1] $x_deficit] {
    track $lane($lane_index) $x1 $x2
}
foreach {lane_index x1 x2} [list \
        0 [get Mc3 x] [get Mcb x] \
        1 $x_mirror [get M3b x] \
        1 [get M5 x] [get Mpb x] \
        2 [get Mh x] [column Mps 0] \
        3 $x_hold [get Mc2 x] \
        3 [column Mcg 0] [get Mdo x] \
        4 [get Mc x] [column Mrs 0] \
        5 [column Mr 0] [get Mrm x]] {
    track $gate_lane($lane_index) $x1 $x2
}
wire m2 1.0 40.0 $y_vin [expr {$right_end - 0.5}] $y_vin

# ---------------------------------------------------------------- resistors
puts "ldo_ea: resistors"
# Each end drops on m3 to vin or to its link, which the source of the pfet
# below reaches from its ring
proc left {name} {
    return [lindex [get $name ring] 0]
}
# R3 and R4 side by side above the mirror, 2 x 31 um each
lassign [series 0p69 80.03 31 2] a b y
drop $a $y $link(0)
drop $b $y $y_vin
track $link(0) [left M3a] [left M3b]
lassign [series 0p69 82.37 31 2] a b y
drop $a $y $y_vin
drop $b $y $link(1)
track $link(1) [left M4a] $b
# R5, 2 x 40 um
lassign [series 0p35 96.0 40 2] a b y
drop $a $y $y_vin
drop $b $y $link(0)
track $link(0) [left M5] $b
# R8, 4 x 40 um
lassign [series 0p35 144.2 40 4] a b y
drop $a $y $y_vin
drop $b $y $link(0)
track $link(0) [left Mpa] $b
# R9, 4 x 40 um
lassign [series 0p35 147.7 40 4] a b y
drop $a $y $link(1)
drop $b $y $y_vin
track $link(1) $a [left Mpb]
# Rc, 8 x 40 um
lassign [series 0p35 151.2 40 8] a b y
drop $a $y $y_vin
drop $b $y $link(1)
track $link(1) $b [left Mcb]
# Rrd, 10 x 38 um
lassign [series 0p35 158.0 38 10] a b y
drop $a $y $y_vin
drop $b $y $link(0)
track $link(0) $b [left Mrd]
# Rrm, 10 x 38 um
lassign [series 0p35 166.5 38 10] a b y
drop $a $y $y_vin
drop $b $y $link(1)
track $link(1) [left Mrm] $b

# ---------------------------------------------------------------- capacitors
puts "ldo_ea: capacitors"
# Ch, 35 x 35. Its top plate (hold) leaves over the top edge, since the
# bottom plate's m4 tab runs down the whole right side.
place sky130_fd_pr__cap_mim_m3_1 19.5 82.5 {w 35 l 35}
wire m3 1.0 19.0 62.25 19.0 65.0
via via1 19.0 62.25
via via2 19.0 62.25
wire m4 1.0 20.0 95.0 20.0 102.0
wire m4 1.0 20.0 102.0 $x_hold 102.0
wire m3 0.4 $x_hold $gate_lane(3) $x_hold 102.0
via via3 $x_hold 102.0
# Crel, 15 x 15; bottom plate down to the ring on m3, top plate (rel)
# over its top edge to the rel track
place sky130_fd_pr__cap_mim_m3_1 108.5 99.5 {w 15 l 15}
wire m3 1.0 105.0 62.25 105.0 92.0
via via1 105.0 62.25
via via2 105.0 62.25
wire m4 1.0 108.0 106.0 108.0 109.0
wire m4 1.0 108.0 109.0 118.5 109.0
via via3 118.5 109.0
wire m3 0.4 118.5 109.0 118.5 $gate_lane(4)
via via2 118.5 $gate_lane(4)

# Cf, 20 x 20, above the pull-down; bottom plate down to the ring on m3,
# top plate (pulldown) over its top edge to the pulldown riser
place sky130_fd_pr__cap_mim_m3_1 189.0 100.0 {w 20 l 20}
wire m3 1.0 182.0 62.25 182.0 92.0
via via1 182.0 62.25
via via2 182.0 62.25
wire m4 1.0 186.0 106.0 186.0 113.0
wire m4 1.0 $x_pulldown 113.0 186.0 113.0
via via3 $x_pulldown 113.0
riser $x_pulldown $y_pulldown 113.0

# ---------------------------------------------------------------- labels
puts "ldo_ea: labels"
# Ports in the schematic's order
set index 0
foreach {name layer x y} [list \
        vin m2 100.0 $y_vin \
        vss m1 50.0 0.08 \
        vbn m2 140.0 $y_vbn_upper \
        ref m3 $x_ref 30.0 \
        fb m3 $x_fb 30.0 \
        gate m2 130.0 $lane(5) \
        fold m2 95.0 $lane(1) \
        mirror m2 50.0 $y_mirror] {
    label_at $name $layer $x $y
    port make [incr index]
}
# Nets that the benches probe, and more for a look at the pull-down
foreach {name layer x y} [list \
        tail m2 60.0 $y_tail \
        diode_source m2 76.0 $link(0) \
        output_source m2 80.0 $link(1) \
        standing_bias m2 135.0 $lane(4) \
        standing_source m2 95.5 $link(0) \
        sink_bias m2 160.0 $y_sink_bias_lower \
        sink_source m2 160.0 51.0 \
        cascode m2 130.0 $gate_lane(0) \
        fold_level m2 160.0 $link(1) \
        pulldown_source m2 183.5 $y_sense \
        sense m2 118.0 $lane(2) \
        deficit m2 180.0 $y_deficit \
        pulldown m2 190.0 $y_pulldown] {
    label_at $name $layer $x $y
}

# ---------------------------------------------------------------- write
puts "ldo_ea: move to the origin"
box values [internal 0] [internal 0] [internal 1000] [internal 1000]
select area
move w [internal $offset]i
move s [internal $offset]i
select clear
box values 0 0 0 0
# The kit's guard-ring code leaves a FIXED_BBOX property on the cell,
# which would become its boundary.
property FIXED_BBOX {}
file mkdir build/layout
cellname filepath ldo_ea build/layout
save
puts "ldo_ea: wrote build/layout/ldo_ea.mag"
gds write build/layout/ldo_ea.gds
puts "ldo_ea: wrote build/layout/ldo_ea.gds"
quit -noprompt
