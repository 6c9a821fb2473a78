# ldo_bias layout
#
# Beta-multiplier bias, drawn flat from the kit's device generators and wired
# by hand. Run from the project root, as the Makefile does:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ldo_bias.tcl
# Writes build/layout/ldo_bias.mag and build/layout/ldo_bias.gds.
#
# Floor plan, bottom to top (um, origin at the centre of the lower left unit
# of the nfet array; the cell is moved to put its lower left corner at the
# origin at the end):
#   substrate ring  R1 on the left, the 3 x 3 nfet array (M1 in the middle,
#                   the eight units of M2 around it), M7 and M8 under it
#   n-well ring     the M4 M3 M3 M4 mirror row, M5 and M6 above it
# Layers: metal 1 for device strips, gate bars and rings, metal 2 for
# horizontal straps, metal 3 for the vertical trunks vres, vbn, vbp and start.

puts "ldo_bias: start"
file delete -force build/layout/ldo_bias.mag build/layout/ldo_bias.gds
drc off
snap internal
load ldo_bias -silent

# Drawing helpers
# The generators always draw at the cell's origin, so the plan is drawn
# 200 um up, and each device is drawn at the origin and moved into place.
set lift 200.0

proc draw {layer x1 y1 x2 y2} {
    set y1 [expr {$y1 + $::lift}]
    set y2 [expr {$y2 + $::lift}]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {device x y args} {
    set parameters [sky130::sky130_fd_pr__${device}_defaults]
    foreach {key value} $args {dict set parameters $key $value}
    box values 0 0 0 0
    sky130::sky130_fd_pr__${device}_draw $parameters
    box values -50um -50um 50um 50um
    select area
    move e ${x}um
    move n [expr {$y + $::lift}]um
    select clear
}

# Metal 1 to metal 2, centred at x y
proc via1 {x y} {
    draw m1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    draw m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Metal 2 to metal 3, centred at x y
proc via2 {x y} {
    draw m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    draw m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    draw via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Tap ring on the centre lines x1 y1 x2 y2
# Diffusion 0.41 wide, contacts stopped 0.3 um short of the corners.
proc ring {diffusion contact x1 y1 x2 y2} {
    foreach {from_x to_x y} [list $x1 $x2 $y1  $x1 $x2 $y2] {
        draw $diffusion [expr {$from_x - 0.205}] [expr {$y - 0.205}] [expr {$to_x + 0.205}] [expr {$y + 0.205}]
        draw li [expr {$from_x - 0.085}] [expr {$y - 0.085}] [expr {$to_x + 0.085}] [expr {$y + 0.085}]
        draw m1 [expr {$from_x - 0.145}] [expr {$y - 0.145}] [expr {$to_x + 0.145}] [expr {$y + 0.145}]
        draw $contact [expr {$from_x + 0.3}] [expr {$y - 0.085}] [expr {$to_x - 0.3}] [expr {$y + 0.085}]
        draw mcon [expr {$from_x + 0.3}] [expr {$y - 0.085}] [expr {$to_x - 0.3}] [expr {$y + 0.085}]
    }
    foreach {x from_y to_y} [list $x1 $y1 $y2  $x2 $y1 $y2] {
        draw $diffusion [expr {$x - 0.205}] [expr {$from_y - 0.205}] [expr {$x + 0.205}] [expr {$to_y + 0.205}]
        draw li [expr {$x - 0.085}] [expr {$from_y - 0.085}] [expr {$x + 0.085}] [expr {$to_y + 0.085}]
        draw m1 [expr {$x - 0.145}] [expr {$from_y - 0.145}] [expr {$x + 0.145}] [expr {$to_y + 0.145}]
        draw $contact [expr {$x - 0.085}] [expr {$from_y + 0.3}] [expr {$x + 0.085}] [expr {$to_y - 0.3}]
        draw mcon [expr {$x - 0.085}] [expr {$from_y + 0.3}] [expr {$x + 0.085}] [expr {$to_y - 0.3}]
    }
}

# Port label on metal
proc pin {name index layer x y} {
    set y [expr {$y + $::lift}]
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make $index
    port class inout
}

# Device geometry, from a device's centre
# nfet 20/1: diffusion +-10, source and drain strips at -+0.645, each 0.23
#   wide; gate contacts 0.96 wide, 0.16 to 0.39 past the diffusion.
# pfet 8/4: diffusion +-4, strips at -+2.145; gate contacts 3.96 wide,
#   0.205 to 0.435 past the diffusion.
# pfet 0.42/15: strips at -+7.645, 0.42 high; gate contacts 14.96 wide,
#   0.415 to 0.645 from the centre.
# res_high_po_0p69 l 63: contacts 0.59 wide, 31.44 to 33.55 from the centre.
set strip 0.645
set pfet_strip 2.145

# Plan
# Rings on their centre lines
set ring_left -10.0
set ring_right 13.2
set substrate_bottom -16.5
set substrate_top 55.8
set well_bottom 57.2
set well_top 72.8
# nfet array: unit centres at x 0, 2.6, 5.2 and y 0, 21.18, 42.36. Rows are
# 0.3 um apart at the poly, so one metal 1 bar joins the gate contacts on both
# sides of a channel.
set pitch_x 2.6
set pitch_y 21.18
# Vertical trunks on metal 3, by centre
set vres_x -3.3
set vbn_x -1.9
set vbp_x 7.3
set start_x 8.5
set trunk_half_width 0.3
# M7 and M8 under the array
set small_y -13.18
# Mirror row: 8/4 units at pitch 4.9, in the order M4 M3 M3 M4
set mirror_y 63.1
set mirror_x {-5.75 -0.85 4.05 8.95}
# M5 and M6 stacked above the mirror row
set pullup_x -0.5
set m5_y 69.4
set m6_y 71.1
# R1 along the array on the left
set r1_x -7.0
set r1_y 21.18

# nfet array
# M1 sits in the middle and M2's eight units around it. Every unit has its
# source strip on the left and its drain strip on the right.
puts "ldo_bias: nfet array"
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        place nfet_01v8 [expr {$column * $pitch_x}] [expr {$row * $pitch_y}] \
            w 20 l 1 nf 1 guard 0
    }
}

# Gate bars in the channels, joined on the left
set array_right [expr {2 * $pitch_x + 0.48}]
foreach bar_bottom [list 10.16 [expr {$pitch_y + 10.16}]] {
    draw m1 [expr {$vbn_x - 0.2}] $bar_bottom $array_right [expr {$bar_bottom + 0.86}]
}
draw m1 [expr {$vbn_x - 0.2}] 10.16 [expr {$vbn_x + 0.2}] [expr {$pitch_y + 11.02}]

# M1 diode: drain strip up to the gate bar
set m1_drain [expr {$pitch_x + $strip}]
draw m1 [expr {$m1_drain - 0.115}] [expr {2 * $pitch_y - 11.28}] \
    [expr {$m1_drain + 0.115}] [expr {2 * $pitch_y - 10.86}]

# Row straps on metal 2
# vres 3 um below each row's centre, vbp 3 um above it.
for {set row 0} {$row < 3} {incr row} {
    set vres_y [expr {$row * $pitch_y - 3.0}]
    set vbp_y [expr {$row * $pitch_y + 3.0}]
    draw m2 [expr {$vres_x - $trunk_half_width}] [expr {$vres_y - 0.25}] \
        [expr {2 * $pitch_x - $strip + 0.25}] [expr {$vres_y + 0.25}]
    draw m2 [expr {$strip - 0.25}] [expr {$vbp_y - 0.25}] \
        [expr {$vbp_x + $trunk_half_width}] [expr {$vbp_y + 0.25}]
    for {set column 0} {$column < 3} {incr column} {
        if {$row == 1 && $column == 1} continue
        set x [expr {$column * $pitch_x}]
        via1 [expr {$x - $strip}] $vres_y
        via1 [expr {$x + $strip}] $vbp_y
    }
    via2 $vres_x $vres_y
    via2 $vbp_x $vbp_y
}

# M1 source to the substrate ring
set vss_y [expr {$pitch_y - 6.0}]
set m1_source [expr {$pitch_x - $strip}]
draw m2 [expr {$ring_left - 0.2}] [expr {$vss_y - 0.25}] [expr {$m1_source + 0.25}] [expr {$vss_y + 0.25}]
via1 $m1_source $vss_y
via1 $ring_left $vss_y

# R1
puts "ldo_bias: resistor"
place res_high_po_0p69 $r1_x $r1_y l 63 guard 0
# Lower end to the substrate ring
draw m1 [expr {$r1_x - 0.295}] $substrate_bottom [expr {$r1_x + 0.295}] [expr {$r1_y - 32.18}]
# Upper end to the vres trunk
set r1_top [expr {$r1_y + 32.52}]
via1 $r1_x $r1_top
draw m2 [expr {$r1_x - 0.19}] [expr {$r1_top - 0.25}] [expr {$vres_x + $trunk_half_width}] [expr {$r1_top + 0.25}]
via2 $vres_x $r1_top

# M7 and M8
puts "ldo_bias: start-up nfets"
# Without its lower gate contact a device is centred on its outline, which
# puts the channel 0.155 um below the point given.
place nfet_01v8 0 [expr {$small_y + 0.155}] w 4 l 1 nf 1 guard 0 botc 0
place nfet_01v8 $pitch_x [expr {$small_y + 0.155}] w 1 l 1 nf 1 guard 0 botc 0
# M7 gate to the gate contact of the unit above
draw m1 -0.48 [expr {$small_y + 2.16}] 0.48 -10.16
# Sources down to the ring
draw m1 [expr {-$strip - 0.115}] $substrate_bottom [expr {-$strip + 0.115}] [expr {$small_y - 2.0}]
draw m1 [expr {$pitch_x - $strip - 0.115}] $substrate_bottom [expr {$pitch_x - $strip + 0.115}] [expr {$small_y - 0.5}]
# M7 drain to M8 gate
draw m1 [expr {$strip - 0.115}] [expr {$small_y + 0.66}] [expr {$pitch_x - 0.4}] [expr {$small_y + 0.89}]
# start to its trunk
set start_y [expr {$small_y - 1.02}]
via1 $strip $start_y
draw m2 [expr {$strip - 0.19}] [expr {$start_y - 0.25}] [expr {$start_x + $trunk_half_width}] [expr {$start_y + 0.25}]
via2 $start_x $start_y
# M8 drain to the vbp trunk
via1 [expr {$pitch_x + $strip}] $small_y
draw m2 [expr {$pitch_x + $strip - 0.19}] [expr {$small_y - 0.25}] [expr {$vbp_x + $trunk_half_width}] [expr {$small_y + 0.25}]
via2 $vbp_x $small_y

# Substrate ring at vss
puts "ldo_bias: substrate ring"
ring psd psc $ring_left $substrate_bottom $ring_right $substrate_top

# Mirror row
puts "ldo_bias: pfet mirror"
foreach x $mirror_x {
    place pfet_01v8_lvt $x $mirror_y w 8 l 4 nf 1 guard 0
}
# Gate bar along the upper gate contacts
set mirror_bar [expr {$mirror_y + 4.205}]
draw m1 [expr {[lindex $mirror_x 0] - 1.98}] $mirror_bar \
    [expr {[lindex $mirror_x 3] + $pfet_strip + 0.115}] [expr {$mirror_bar + 0.23}]
# M4 diodes: drain strips up to the gate bar
foreach x [list [lindex $mirror_x 0] [lindex $mirror_x 3]] {
    draw m1 [expr {$x + $pfet_strip - 0.115}] [expr {$mirror_y + 3.9}] \
        [expr {$x + $pfet_strip + 0.115}] [expr {$mirror_bar + 0.23}]
}
# Gate bar to the vbp trunk
draw m1 [expr {$vbp_x - 0.19}] $mirror_bar [expr {$vbp_x + 0.19}] [expr {$mirror_bar + 0.4}]
via1 $vbp_x [expr {$mirror_bar + 0.2}]
via2 $vbp_x [expr {$mirror_bar + 0.2}]
# vin strap over the sources, to the well ring
set vin_y [expr {$mirror_y - 2.0}]
draw m2 [expr {$ring_left - 0.2}] [expr {$vin_y - 0.25}] \
    [expr {[lindex $mirror_x 3] - $pfet_strip + 0.25}] [expr {$vin_y + 0.25}]
foreach x $mirror_x {
    via1 [expr {$x - $pfet_strip}] $vin_y
}
via1 $ring_left $vin_y
# vbn strap over the M3 drains
set vbn_y [expr {$mirror_y + 1.5}]
draw m2 [expr {$vbn_x - $trunk_half_width}] [expr {$vbn_y - 0.25}] \
    [expr {[lindex $mirror_x 2] + $pfet_strip + 0.25}] [expr {$vbn_y + 0.25}]
foreach x [lrange $mirror_x 1 2] {
    via1 [expr {$x + $pfet_strip}] $vbn_y
}
via2 $vbn_x $vbn_y

# Pull-up
# M5 has pullup on the left and vin on the right; M6 has pullup on the left
# and start on the right.
puts "ldo_bias: pfet pull-up"
place pfet_01v8 $pullup_x $m5_y w 0.42 l 15 nf 1 guard 0
place pfet_01v8 $pullup_x $m6_y w 0.42 l 15 nf 1 guard 0
# Gate bar between M5 and M6, to the vbn trunk
set pullup_gate_y [expr {($m5_y + $m6_y) / 2.0}]
draw m1 [expr {$pullup_x - 7.48}] [expr {$m5_y + 0.415}] [expr {$pullup_x + 7.48}] [expr {$m6_y - 0.415}]
via1 $vbn_x $pullup_gate_y
via2 $vbn_x $pullup_gate_y
# pullup loop on the left
set loop_x [expr {$pullup_x - 8.4}]
set left_strip [expr {$pullup_x - 7.53}]
draw m1 $loop_x [expr {$m5_y - 0.21}] $left_strip [expr {$m5_y + 0.21}]
draw m1 $loop_x [expr {$m6_y - 0.21}] $left_strip [expr {$m6_y + 0.21}]
draw m1 $loop_x [expr {$m5_y - 0.21}] [expr {$loop_x + 0.3}] [expr {$m6_y + 0.21}]
# M5 source to the well ring
set right_strip [expr {$pullup_x + 7.53}]
draw m1 $right_strip [expr {$m5_y - 0.21}] $ring_right [expr {$m5_y + 0.21}]
# M6 drain to the start trunk
draw m1 $right_strip [expr {$m6_y - 0.21}] [expr {$start_x + 0.19}] [expr {$m6_y + 0.21}]
via1 $start_x $m6_y
via2 $start_x $m6_y

# Vertical trunks on metal 3
puts "ldo_bias: trunks"
draw m3 [expr {$vres_x - $trunk_half_width}] -3.25 [expr {$vres_x + $trunk_half_width}] [expr {$r1_top + 0.25}]
draw m3 [expr {$vbn_x - $trunk_half_width}] [expr {$pitch_y + 10.32}] \
    [expr {$vbn_x + $trunk_half_width}] [expr {$pullup_gate_y + 0.2}]
draw m3 [expr {$vbp_x - $trunk_half_width}] [expr {$small_y - 0.25}] \
    [expr {$vbp_x + $trunk_half_width}] [expr {$mirror_bar + 0.4}]
draw m3 [expr {$start_x - $trunk_half_width}] [expr {$start_y - 0.25}] \
    [expr {$start_x + $trunk_half_width}] [expr {$m6_y + 0.2}]
# vbn trunk down to the upper gate bar of the array
set vbn_stack_y [expr {$pitch_y + 10.59}]
via1 $vbn_x $vbn_stack_y
via2 $vbn_x $vbn_stack_y

# n-well and its ring at vin
puts "ldo_bias: n-well ring"
draw nwell [expr {$ring_left - 0.385}] [expr {$well_bottom - 0.385}] \
    [expr {$ring_right + 0.385}] [expr {$well_top + 0.385}]
ring nsd nsc $ring_left $well_bottom $ring_right $well_top

# Ports, in the schematic's order
puts "ldo_bias: ports"
pin vin 1 metal1 1.6 $well_top
pin vss 2 metal1 1.6 $substrate_bottom
pin vbn 3 metal3 $vbn_x 60.0

# Lower left corner to the origin
select top cell
set bounds [box values]
box values {*}$bounds
select area
move w [lindex $bounds 0]i
move s [lindex $bounds 1]i
select clear

# Write
# Written before the DRC check, whose full style changes the GDS output style.
select top cell
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]
puts "ldo_bias: size $width um x $height um, [format %.1f [expr {$width * $height}]] um2"
# The GDS goes first: saving under a path renames the cell to that path.
gds write build/layout/ldo_bias.gds
save build/layout/ldo_bias.mag
puts "ldo_bias: wrote build/layout/ldo_bias.mag and build/layout/ldo_bias.gds"

# Magic DRC, full rules
drc style drc(full)
drc on
drc check
drc catchup
puts "ldo_bias: Magic DRC errors: [drc list count total]"
quit -noprompt
