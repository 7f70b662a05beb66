# Magic script for bias_casc: run from the project root, writes build/gds/bias_casc.gds
drc off
snap internal
set root [pwd]
set internal_per_um 200

# FLOOR PLAN (um), bottom to top
# A bundle of sixteen metal3 tracks, one a net, along the bottom edge; the pins drop from it on metal2 to
# the bottom edge, which faces the core's top edge: VBN at x = -2.1 and VBC at x = 400.6, where the core
# has them, so that straight metal2 tracks join the two when the block sits above the core on the same x.
# Tier 1, on a VSSA strap with its substrate tap: the unit block (the array's own tile, in a dummy ring),
# the poly resistors and the small NMOS; each rises on metal2 straight down to its tracks.
# Tier 2: the three PMOS mirror devices interleaved in one row in an n-well.
# Tier 3: the eleven MIM capacitors. Tiers 2 and 3 come down to the bundle on metal4 straps.
set x_left -14.0
set x_right 413.0
set track_y0 1.0   ;# track K: y = track_y0 + K * track_pitch, 0.6 high
set track_pitch 1.2
set track_h 0.6
# Track order: IBN, the replica's gate ahead of the VBN filter, lies between PD and IBC, which stay still under
# supply ripple; beside VSWL (which rides VDDA) it took 17 fF, about 0.03 LSB of ripple_1mhz at tt.
set nets {VBN VBC PD IBN IBC replica_drain IBS VSWL VDDA swl_gate pdiode hold vov_top vov_foot vbc_src VSSA}
set strap_y 20.5   ;# VSSA strap of tier 1, metal1, 1.5 high, with its substrate tap
set dev_y 23.0     ;# bottom of every tier-1 diffusion

proc um {value} { return [expr {int(round($value * $::internal_per_um))}] }
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name n $layer
}
proc track_y {net} {
    set k [lsearch -exact $::nets $net]
    if {$k < 0} {puts stderr "no track for net $net"; exit 1}
    return [expr {$::track_y0 + $k * $::track_pitch + $::track_h / 2}]
}
# a track runs only between its outermost connections (drawn at the end)
proc use_track {net x} {
    if {![info exists ::track_x0($net)]} {set ::track_x0($net) $x; set ::track_x1($net) $x}
    set ::track_x0($net) [expr {min($::track_x0($net), $x)}]
    set ::track_x1($net) [expr {max($::track_x1($net), $x)}]
}
# metal1 pad and via1 centred on (x, y)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# metal2 from (x, top) straight down to the track of net, via2 there
proc riser {net x top} {
    set yt [track_y $net]
    use_track $net $x
    rect metal2 [expr {$x - 0.13}] [expr {$yt - 0.24}] [expr {$x + 0.13}] $top
    rect metal2 [expr {$x - 0.15}] [expr {$yt - 0.24}] [expr {$x + 0.15}] [expr {$yt + 0.24}]
    rect via2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
}
# via2 with a metal2 pad, centred on (x, y)
proc via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.24}] [expr {$x + 0.15}] [expr {$y + 0.24}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
# metal4 from top straight down to the track of net, via3 there
proc strap {net x0 x1 top} {
    set yt [track_y $net]
    set xc [expr {($x0 + $x1) / 2}]
    use_track $net $xc
    rect metal4 $x0 [expr {$yt - 0.25}] $x1 $top
    rect metal3 [expr {$xc - 0.25}] [expr {$yt - 0.25}] [expr {$xc + 0.25}] [expr {$yt + 0.25}]
    rect via3 [expr {$xc - 0.16}] [expr {$yt - 0.16}] [expr {$xc + 0.16}] [expr {$yt + 0.16}]
}
# via3 with its pads, centred on (x, y)
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# DEVICES
# The kit's generator draws at the origin of the cell being edited, so each size is drawn once in a
# cell of its own and placed; the whole is flattened before it is written. Gate contacts on top only.
proc device {name model width length} {
    load $name
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $width; dict set p l $length; dict set p nf 1; dict set p guard 0; dict set p botc 0
    sky130::sky130_fd_pr__${model}_draw $p
}
proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
}
# the array's unit, drawn exactly as layout/cs_array.tcl draws it
device bias_casc_unit nfet_01v8 2.5 10
load bias_casc_pmirror
box values 0 0 0 0
set p [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults]
dict set p w 20; dict set p l 8; dict set p nf 26; dict set p guard 0; dict set p botc 0
sky130::sky130_fd_pr__pfet_01v8_lvt_draw $p
load bias_casc_mim
box values 0 0 0 0
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 30; dict set p l 30
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p

load bias_casc_drawn

# TRACK BUNDLE AND PINS
foreach {name x} {VSSA -12.5 VDDA -11.5 IBN -10.5 IBC -9.5 IBS -8.5 PD -7.5 VSWL -6.5 VBN -2.1 VBC 400.6} {
    set yt [track_y $name]
    use_track $name $x
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$yt + 0.24}]
    rect via2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
    pin $name metal2 $x 0.2
}
# VSSA track to the strap at both ends
foreach x {-12.5 411.0} {
    set yt [track_y VSSA]
    use_track VSSA $x
    rect metal2 [expr {$x - 0.15}] [expr {$yt - 0.24}] [expr {$x + 0.15}] [expr {$strap_y + 1.0}]
    rect via2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
    via1 $x [expr {$strap_y + 0.75}]
}

# TIER 1: VSSA STRAP WITH ITS SUBSTRATE TAP
rect metal1 $x_left $strap_y $x_right [expr {$strap_y + 1.5}]
rect psd -1.0 [expr {$strap_y + 0.2}] [expr {$x_right - 1.0}] [expr {$strap_y + 1.3}]
rect locali -0.8 [expr {$strap_y + 0.35}] [expr {$x_right - 1.2}] [expr {$strap_y + 1.15}]
rect psc -0.8 [expr {$strap_y + 0.4}] [expr {$x_right - 1.2}] [expr {$strap_y + 1.1}]
rect viali -0.8 [expr {$strap_y + 0.45}] [expr {$x_right - 1.2}] [expr {$strap_y + 1.05}]

# TIER 1: UNIT BLOCK
# The array's tile (21.0 x 5.5 um, the unit at the same place and orientation, a VSSA strap with its tap
# at each row's foot, a channel of metal2 tracks right of the unit) in 7 x 9 tiles; the outer ring is
# dummies, tied off as the array's are. Inside, rows from the bottom: F F R V R F F, where R is the
# ten-unit VBN replica (REPLICA), V the V_ov diode (VOV_DIODE, four units and a dummy D at the centre) and
# F the follower (FOLLOWER, twenty units). The replica's two rows lie about the centre row, so its centroid
# is the block's centre, as the array's cells' are the array's; the diodes' too.
set ux 2.0
set uy $strap_y
set tile_x 21.0
set tile_y 5.5
set rows {{F F F F F} {F F F F F} {R R R R R} {V V D V V} {R R R R R} {F F F F F} {F F F F F}}
set gate_net {F vov_top R IBN V vov_foot}
# channel slots: replica drains, diode drains, follower drains, follower sources
set slot {replica_drain 0 vov_foot 1 VDDA 2 vbc_src 3}
proc slot_x {col net} {
    return [expr {$::ux + $col * $::tile_x + 11.0 + [dict get $::slot $net] * 0.8}]
}
set spine_x {IBN -2.1 vov_top -3.3 vov_foot -4.5} ;# gate spines, metal2 0.6 wide, left of the ring

for {set row 0} {$row < 9} {incr row} {
    for {set col 0} {$col < 7} {incr col} {
        set x [expr {$ux + $col * $tile_x}]
        set y [expr {$uy + $row * $tile_y}]
        set kind D
        if {$row >= 1 && $row <= 7 && $col >= 1 && $col <= 5} {
            set kind [lindex $rows [expr {$row - 1}] [expr {$col - 1}]]
        }
        set at($row,$col) $kind
        place bias_casc_unit [expr {$x + 5.29}] [expr {$y + 3.405}]
        if {$kind ne "F"} {
            rect metal1 [expr {$x + 0.03}] [expr {$y + 1.4}] [expr {$x + 0.26}] [expr {$y + 2.1}]
        }
        if {$kind eq "D"} {
            rect metal1 [expr {$x + 10.32}] [expr {$y + 1.4}] [expr {$x + 10.55}] [expr {$y + 2.1}]
            rect metal1 [expr {$x + 0.03}] [expr {$y + 4.3}] [expr {$x + 0.45}] [expr {$y + 4.89}]
            continue
        }
        # gate: pad, via1, metal2, via2 to the row's metal3 gate line
        rect metal1 [expr {$x + 4.0}] [expr {$y + 4.66}] [expr {$x + 6.6}] [expr {$y + 5.05}]
        rect metal2 [expr {$x + 4.0}] [expr {$y + 4.66}] [expr {$x + 6.6}] [expr {$y + 5.05}]
        rect via1 [expr {$x + 4.2}] [expr {$y + 4.72}] [expr {$x + 4.46}] [expr {$y + 4.98}]
        rect via2 [expr {$x + 6.1}] [expr {$y + 4.72}] [expr {$x + 6.38}] [expr {$y + 5.0}]
        # drain: metal1 stub across the channel, via1 on its net's slot
        set drain [dict get {F VDDA R replica_drain V vov_foot} $kind]
        rect metal1 [expr {$x + 10.32}] [expr {$y + 2.9}] [expr {$x + 20.45}] [expr {$y + 3.5}]
        via1 [slot_x $col $drain] [expr {$y + 3.2}]
        set top($col,$drain) [expr {$y + 3.45}]
        # follower source: metal1 stub left into the previous channel, on vbc_src's slot
        if {$kind eq "F"} {
            set xs [slot_x [expr {$col - 1}] vbc_src]
            rect metal1 [expr {$xs - 0.13}] [expr {$y + 2.05}] [expr {$x + 0.26}] [expr {$y + 2.55}]
            via1 $xs [expr {$y + 2.3}]
            set top([expr {$col - 1}],vbc_src) [expr {$y + 2.55}]
        }
    }
}
# straps, taps and spines
for {set row 1} {$row < 9} {incr row} {
    set y [expr {$uy + $row * $tile_y}]
    rect metal1 [expr {$ux - 9.0}] $y [expr {$ux + 150.5}] [expr {$y + 1.5}]
    rect psd [expr {$ux - 3.0}] [expr {$y + 0.2}] [expr {$ux + 148.0}] [expr {$y + 1.3}]
    rect locali [expr {$ux - 2.8}] [expr {$y + 0.35}] [expr {$ux + 147.8}] [expr {$y + 1.15}]
    rect psc [expr {$ux - 2.8}] [expr {$y + 0.4}] [expr {$ux + 147.8}] [expr {$y + 1.1}]
    rect viali [expr {$ux - 2.8}] [expr {$y + 0.45}] [expr {$ux + 147.8}] [expr {$y + 1.05}]
}
set unit_top [expr {$uy + 9 * $tile_y}]
rect metal1 [expr {$ux - 9.0}] $uy [expr {$ux - 7.0}] $unit_top
rect metal1 [expr {$ux + 147.5}] $uy [expr {$ux + 150.5}] $unit_top
# channel tracks down to the bundle
foreach key [array names top] {
    lassign [split $key ,] col net
    riser $net [slot_x $col $net] $top($key)
}
# gate lines, one a row, to their spine
for {set row 1} {$row <= 7} {incr row} {
    set y [expr {$uy + $row * $tile_y}]
    set net [dict get $gate_net [lindex $rows [expr {$row - 1}] 0]]
    set xs [expr {$ux + [dict get $spine_x $net]}]
    rect metal3 [expr {$xs - 0.3}] [expr {$y + 4.6}] [expr {$ux + 5 * $tile_x + 6.6}] [expr {$y + 5.2}]
    rect via2 [expr {$xs - 0.14}] [expr {$y + 4.76}] [expr {$xs + 0.14}] [expr {$y + 5.04}]
    set spine_top($net) [expr {$y + 5.2}]
}
foreach net {IBN vov_top vov_foot} {
    set xs [expr {$ux + [dict get $spine_x $net]}]
    set yt [track_y $net]
    use_track $net $xs
    rect metal2 [expr {$xs - 0.3}] [expr {$yt - 0.24}] [expr {$xs + 0.3}] $spine_top($net)
    rect via2 [expr {$xs - 0.14}] [expr {$yt - 0.14}] [expr {$xs + 0.14}] [expr {$yt + 0.14}]
}

# CENTROID CHECK
# The replica's and the diodes' units must have their centroid at the block's centre (row 4, column 3).
foreach kind {R V} {
    set sum_row 0.0; set sum_col 0.0; set n 0
    foreach key [array names at] {
        if {$at($key) ne $kind} continue
        lassign [split $key ,] row col
        set sum_row [expr {$sum_row + $row}]; set sum_col [expr {$sum_col + $col}]; incr n
    }
    if {abs($sum_row / $n - 4) > 1e-9 || abs($sum_col / $n - 3) > 1e-9} {
        puts stderr "placement: centroid of $kind off the block's centre"; exit 1
    }
    set units($kind) $n
}
if {$units(R) != 10 || $units(V) != 4} {puts stderr "placement: $units(R) replica and $units(V) diode units"; exit 1}
puts "placement: the replica's 10 units and the diodes' 4 have their centroid at the unit block's centre"

# TIER 1: POLY RESISTORS
# Each resistor is one res_high_po W = 1.41 device drawn by the kit's generator as a serpentine of
# vertical segments (an even count, so both contact heads sit at the bottom), as one device: separate
# segments would add a contact head each (about 1.2 um of body at W = 1.41, 3.5 % on RVOV). Magic counts
# the bends of a serpentine short, so each segment's l was set by extracting the drawn device until it gave
# the schematic's L: RFILT L 29.75 as 2 x 14.74, RVOV L 240 as 8 x 30.565, RSHIFT L 150 as 6 x 25.56 (the
# match checks L within 1 %).
set xr 158.0
set rfilt_segment 22.18
foreach {name length count end_a end_b} [list RFILT $rfilt_segment 2 IBN VBN RVOV 30.565 8 vov_top vov_foot RSHIFT 25.56 6 VDDA swl_gate] {
    set cell bias_casc_[string tolower $name]
    load $cell
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set p l $length; dict set p nx $count; dict set p snake 1; dict set p guard 0
    sky130::sky130_fd_pr__res_high_po_1p41_draw $p
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    load bias_casc_drawn
    puts [format "%s: %d segments of L = %.3f um" $name $count $length]
    set half_w [expr {($bx1 - $bx0) / 400.0}]
    set half_h [expr {($by1 - $by0) / 400.0}]
    set xc [expr {$xr + $half_w}]
    place $cell $xc [expr {$dev_y + $half_h}]
    # contact heads (1.41 x 2.16 um at the bottom corners): mcon and metal1 over each, via1, riser
    foreach end [list $end_a $end_b] x0 [list $xr [expr {$xr + 2 * $half_w - 1.41}]] {
        rect viali [expr {$x0 + 0.08}] [expr {$dev_y + 0.085}] [expr {$x0 + 1.33}] [expr {$dev_y + 2.07}]
        rect metal1 [expr {$x0 + 0.05}] [expr {$dev_y + 0.0}] [expr {$x0 + 1.36}] [expr {$dev_y + 2.16}]
        set xv [expr {$x0 + 0.705}]
        via1 $xv [expr {$dev_y + 0.5}]
        riser $end $xv [expr {$dev_y + 0.75}]
    }
    set xr [expr {$xr + 2 * $half_w + 3.0}]
}

# TIER 1: SMALL NMOS
# One finger a device (the schematic's fingers drawn side by side, same W per finger and L), on the
# strap: source strip left, drain strip right, gate bar on top carried right to a lane of its own.
# A VSSA source joins the strap on metal1; every other terminal rises on metal2 to its track.
set devices {
    MPD_VBN nfet_01v8 2 0.5 1 VSSA PD VBN
    MPD_VBC nfet_01v8 1 0.5 1 VSSA PD VBC
    HOLD_SENSE nfet_01v8 1 1 1 VSSA VBC hold
    HOLD_SWITCH nfet_01v8 4 1 1 VSSA hold IBN
    KEEPER nfet_01v8_lvt 10 1 2 replica_drain IBN IBN
    REPLICA_CASC nfet_01v8 4 0.5 3 replica_drain VBC IBN
    NIC_IN nfet_01v8 4 2 1 VSSA IBC IBC
    NIC_OUT nfet_01v8 4 2 1 VSSA IBC pdiode
    NIC_SINK nfet_01v8 4.8 2 1 VSSA IBC vbc_src
    VBC_REPLICA nfet_01v8 4 0.5 2 vbc_src VBC VBC
    NIS_IN nfet_01v8 4 2 1 VSSA IBS IBS
    NIS_SHIFT nfet_01v8 4 2 1 VSSA IBS swl_gate
    NIS_SINK nfet_01v8 6 2 1 VSSA IBS VSWL
    SWL_REPLICA nfet_01v8_lvt 2.5 0.15 2 VSWL swl_gate VDDA
}
set cursor [expr {$xr + 1.0}]
foreach {name model width length fingers source gate drain} $devices {
    set cell bias_casc_[string map {. p} "${model}_${width}_$length"]
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        device $cell $model $width $length
        load bias_casc_drawn
    }
    set width [expr {double($width)}]
    set length [expr {double($length)}]
    for {set f 0} {$f < $fingers} {incr f} {
        set xo [expr {$cursor + 0.6 + $length / 2 + 0.29}]
        set yo [expr {$dev_y + $width / 2 + 0.155}]
        place $cell $xo $yo
        set xs [expr {$xo - $length / 2 - 0.145}]
        set xd [expr {$xo + $length / 2 + 0.145}]
        set xg [expr {$xd + 0.9}]
        set y_via [expr {$dev_y + 0.25}]
        set y_bar [expr {$dev_y + $width + 0.275}]
        if {$source eq "VSSA"} {
            rect metal1 [expr {$xs - 0.115}] [expr {$strap_y + 1.0}] [expr {$xs + 0.115}] [expr {$dev_y + 0.2}]
        } else {
            via1 $xs $y_via
            riser $source $xs [expr {$y_via + 0.25}]
        }
        via1 $xd $y_via
        riser $drain $xd [expr {$y_via + 0.25}]
        rect metal1 $xo [expr {$y_bar - 0.115}] [expr {$xg + 0.13}] [expr {$y_bar + 0.115}]
        via1 $xg [expr {$y_bar + 0.135}]
        riser $gate $xg [expr {$y_bar + 0.3}]
        set cursor [expr {$xg + 0.75}]
    }
}

# TIER 1: HOLD_PULLUP
# pfet W 0.42 L 20 in its own n-well, with an n-tap below it on the source's riser (VDDA); gate to VSSA.
set length 20.0
device bias_casc_hold_pullup pfet_01v8 0.42 $length
load bias_casc_drawn
set xo [expr {$cursor + 2.0 + $length / 2 + 0.29}]
set yo [expr {$dev_y + 1.8 + 0.21 + 0.18}]
place bias_casc_hold_pullup $xo $yo
set xs [expr {$xo - $length / 2 - 0.145}]
set xd [expr {$xo + $length / 2 + 0.145}]
set xg [expr {$xd + 0.9}]
set y_strip [expr {$yo - 0.18}]
set y_bar [expr {$yo + 0.03 + 0.32}]
rect nwell [expr {$xs - 1.5}] [expr {$dev_y - 0.2}] [expr {$xd + 0.8}] [expr {$y_bar + 0.8}]
rect nsd [expr {$xs - 0.5}] [expr {$dev_y + 0.3}] [expr {$xd + 0.3}] [expr {$dev_y + 1.0}]
rect locali [expr {$xs - 0.35}] [expr {$dev_y + 0.45}] [expr {$xd + 0.15}] [expr {$dev_y + 0.85}]
rect nsc [expr {$xs - 0.35}] [expr {$dev_y + 0.5}] [expr {$xd + 0.15}] [expr {$dev_y + 0.8}]
rect viali [expr {$xs - 0.35}] [expr {$dev_y + 0.5}] [expr {$xd + 0.15}] [expr {$dev_y + 0.8}]
rect metal1 [expr {$xs - 0.35}] [expr {$dev_y + 0.42}] [expr {$xd + 0.15}] [expr {$dev_y + 0.88}]
via1 $xs $y_strip
rect metal2 [expr {$xs - 0.13}] [expr {$dev_y + 0.4}] [expr {$xs + 0.13}] [expr {$y_strip + 0.2}]
rect via1 [expr {$xs - 0.13}] [expr {$dev_y + 0.52}] [expr {$xs + 0.13}] [expr {$dev_y + 0.78}]
riser VDDA $xs [expr {$y_strip + 0.25}]
via1 $xd $y_strip
riser hold $xd [expr {$y_strip + 0.25}]
rect metal1 $xo [expr {$y_bar - 0.115}] [expr {$xg + 0.13}] [expr {$y_bar + 0.115}]
via1 $xg [expr {$y_bar + 0.135}]
riser VSSA $xg [expr {$y_bar + 0.3}]
set tier1_right [expr {$xg + 1.0}]
if {$tier1_right > 399.0} {puts stderr "tier 1 runs to x = $tier1_right, over the VBC pin"; exit 1}

# TIER 2: PMOS MIRROR, INTERLEAVED
# PIC_IN (A, W 200), PIC_VOV (B, W 160) and PIC_VBC (C, W 160), L 8, sharing gate (pdiode) and source
# (VDDA), in one row of 26 fingers of W 20 um (the sheet's W, L and fingers; a first cut had 5 um fingers:
# each finger's gate head over the n-well couples pdiode to VDDA by about 2.5 fF whatever its width, and
# with 104 fingers in four rows that and the rows' lines slowed the mirror's start enough to raise the
# supply ramp's peak full scale at tt). Each of the 13 drain strips serves two fingers, in the order
# A B C A B C A C B A C B A, mirror-symmetric about the row's centre, so each device's centroid is the
# row's centre: 5 A, 4 B and 4 C strips. Under the row, four metal3 lines (VDDA, pdiode, vov_top, VBC)
# take the strips' metal2 stubs; they join metal4 straps at the left, down to the bundle.
set t2 [expr {$unit_top + 2.5}]
set finger_w 20.0
set mirror_rows 1
set row_pitch [expr {$finger_w + 8.5}]
set finger_pitch 8.29
set x0 4.0
set pattern {A B C A B C A C B A C B A}
set owner {A pdiode B vov_top C VBC}
set line_nets {VDDA pdiode vov_top VBC}
set strap_x {VDDA -13.5 pdiode -12.5 vov_top -11.5 VBC -10.5} ;# metal4 straps, 0.5 wide, clear of the spine
set x26 [expr {$x0 + 26 * $finger_pitch}]
foreach {kind want} {A 200 B 160 C 160} {
    set got [expr {$mirror_rows * 2 * [llength [lsearch -all $pattern $kind]] * $finger_w}]
    if {abs($got - $want) > 1e-9} {puts stderr "pattern: $kind has W $got, not $want"; exit 1}
}
set last [expr {$mirror_rows - 1}]
for {set row 0} {$row < $mirror_rows} {incr row} {
    set y0 [expr {$t2 + $row * $row_pitch}]
    place bias_casc_pmirror [expr {$x0 + 13 * $finger_pitch}] [expr {$y0 + 6.0 + $finger_w / 2 + 0.18}]
    foreach net $line_nets {
        set yl [expr {$y0 + [lsearch -exact $line_nets $net] * 1.0}]
        set xs [dict get $strap_x $net]
        rect metal3 [expr {$xs - 0.25}] $yl [expr {$x26 + 1.5}] [expr {$yl + 0.5}]
        via3 [expr {$xs + 0.25}] [expr {$yl + 0.25}]
        set line_y($row,$net) [expr {$yl + 0.25}]
    }
    for {set strip 0} {$strip <= 26} {incr strip} {
        set xk [expr {$x0 + $strip * $finger_pitch}]
        set net [expr {$strip % 2 ? [dict get $owner [lindex $pattern [expr {$strip / 2}]]] : "VDDA"}]
        rect metal1 [expr {$xk - 0.13}] [expr {$y0 + 4.3}] [expr {$xk + 0.13}] [expr {$y0 + 6.2}]
        rect via1 [expr {$xk - 0.13}] [expr {$y0 + 4.42}] [expr {$xk + 0.13}] [expr {$y0 + 4.68}]
        set yl $line_y($row,$net)
        rect metal2 [expr {$xk - 0.13}] [expr {$yl - 0.24}] [expr {$xk + 0.13}] [expr {$y0 + 4.75}]
        via2 $xk $yl
    }
    # gate bar across the row, down to pdiode at the right
    set y_bar [expr {$y0 + 6.0 + $finger_w + 0.32}]
    rect metal1 [expr {$x0 + 0.165}] [expr {$y_bar - 0.115}] [expr {$x26 + 1.03}] [expr {$y_bar + 0.115}]
    set xg [expr {$x26 + 0.9}]
    via1 $xg [expr {$y_bar + 0.135}]
    set yl $line_y($row,pdiode)
    rect metal2 [expr {$xg - 0.13}] [expr {$yl - 0.24}] [expr {$xg + 0.13}] [expr {$y_bar + 0.3}]
    via2 $xg $yl
    # n-tap above the gate bar, down to VDDA at the left
    set yn [expr {$y0 + 6.0 + $finger_w + 1.1}]
    rect nsd [expr {$x0 - 1.2}] [expr {$yn - 0.35}] [expr {$x26 + 0.5}] [expr {$yn + 0.35}]
    rect locali [expr {$x0 - 1.05}] [expr {$yn - 0.2}] [expr {$x26 + 0.35}] [expr {$yn + 0.2}]
    rect nsc [expr {$x0 - 1.05}] [expr {$yn - 0.15}] [expr {$x26 + 0.35}] [expr {$yn + 0.15}]
    rect viali [expr {$x0 - 1.05}] [expr {$yn - 0.15}] [expr {$x26 + 0.35}] [expr {$yn + 0.15}]
    rect metal1 [expr {$x0 - 1.15}] [expr {$yn - 0.23}] [expr {$x26 + 0.45}] [expr {$yn + 0.23}]
    set xt [expr {$x0 - 0.9}]
    rect via1 [expr {$xt - 0.13}] [expr {$yn - 0.13}] [expr {$xt + 0.13}] [expr {$yn + 0.13}]
    set yl $line_y($row,VDDA)
    rect metal2 [expr {$xt - 0.13}] [expr {$yl - 0.24}] [expr {$xt + 0.13}] [expr {$yn + 0.2}]
    via2 $xt $yl
    # n-tap under the row too, on local interconnect only (the strips cross it on metal1), so that no
    # diffusion of the 20 um fingers is more than 15 um from a tap; joined to VDDA at the left
    set ys [expr {$y0 + 5.25}]
    rect nsd [expr {$x0 - 1.2}] [expr {$ys - 0.3}] [expr {$x26 + 0.5}] [expr {$ys + 0.3}]
    rect locali [expr {$x0 - 1.05}] [expr {$ys - 0.15}] [expr {$x26 + 0.35}] [expr {$ys + 0.15}]
    rect nsc [expr {$x0 - 1.05}] [expr {$ys - 0.1}] [expr {$x26 + 0.35}] [expr {$ys + 0.1}]
    rect viali [expr {$xt - 0.1}] [expr {$ys - 0.1}] [expr {$xt + 0.1}] [expr {$ys + 0.1}]
    via1 $xt $ys
}
set t2_top [expr {$t2 + $last * $row_pitch + 6.0 + $finger_w + 2.0}]
rect nwell [expr {$x0 - 2.0}] [expr {$t2 + 4.2}] [expr {$x26 + 2.0}] $t2_top
foreach net $line_nets {
    set xs [dict get $strap_x $net]
    strap $net $xs [expr {$xs + 0.5}] [expr {$line_y($last,$net) + 0.25}]
}

# TIER 3: MIM CAPACITORS
# 30 x 30 um each, bottom plate (metal3) brought up to metal4 at the generator's right edge. CVBC and
# CVOV sit over the PMOS row: their top plates drop on short metal4 straps to its VBC and vov_top lines
# rather than on long ones to the bundle (less wiring on VBC, whose rise sets the start-up order). The
# other plates come down to their tracks on metal4 straps.
set t3 [expr {$t2_top + 1.5}]
set caps {CVBC VBC VSSA CVBC VBC VSSA CVBC VBC VSSA CVBC VBC VSSA CVOV vov_top VSSA CVOV vov_top VSSA
          CSRC vbc_src VSSA CSRC vbc_src VSSA CSWL VSWL VDDA CSWL VSWL VDDA CSWL VSWL VDDA}
set i 0
foreach {name top_net bottom_net} $caps {
    set xc [expr {2.0 + 16.0 + $i * 33.0}]
    set yc [expr {$t3 + 15.3}]
    place bias_casc_mim $xc $yc
    if {[info exists line_y($last,$top_net)]} {
        if {$xc > $x26} {puts stderr "$name is beyond the PMOS rows' lines"; exit 1}
        rect metal4 [expr {$xc - 0.5}] [expr {$line_y($last,$top_net) - 0.25}] [expr {$xc + 0.5}] $yc
        via3 $xc $line_y($last,$top_net)
    } else {
        strap $top_net [expr {$xc - 0.5}] [expr {$xc + 0.5}] $yc
    }
    strap $bottom_net [expr {$xc + 15.45}] [expr {$xc + 15.89}] [expr {$yc - 14.0}]
    set cap_x($i) $xc
    incr i
}
# A second row of MIMs, each stacked on one of the first row and joined to it on metal4: top plates by a strap
# down the centre, bottom plates by the generator's right-edge bar, so that no new strap crosses the first row.
set t4 [expr {$t3 + 33.0}]
foreach {name below} {CVOV 4 CVOV 5 CSRC 6 CSRC 7} {
    set xc $cap_x($below)
    set yc [expr {$t4 + 15.3}]
    place bias_casc_mim $xc $yc
    rect metal4 [expr {$xc - 0.5}] [expr {$yc - 33.0}] [expr {$xc + 0.5}] $yc
    rect metal4 [expr {$xc + 15.45}] [expr {$yc - 33.0}] [expr {$xc + 15.89}] $yc
}
set top_y [expr {$t4 + 30.6}]

# TRACKS
foreach net $nets {
    if {![info exists track_x0($net)]} {puts stderr "track $net has no connection"; exit 1}
    set yt [track_y $net]
    rect metal3 [expr {$track_x0($net) - 0.5}] [expr {$yt - $track_h / 2}] [expr {$track_x1($net) + 0.5}] [expr {$yt + $track_h / 2}]
}

# OUTPUT
flatten bias_casc
load bias_casc
select top cell
set bbox [box values]
set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
puts [format "bias_casc: %.2f x %.2f um, pins on the bottom edge (VBN at x = -2.1, VBC at x = 400.6)" $width $height]
puts [format "bias_casc_area_um2 = %.0f" [expr {$width * $height}]]
file mkdir $root/build/gds
gds write $root/build/gds/bias_casc.gds
if {[feedback count] > 0} {puts stderr "GDS output: [feedback count] problems"; exit 1}
quit -noprompt
