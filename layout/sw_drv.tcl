# Magic script for sw_drv: run from the project root, writes build/gds/sw_drv.gds
drc off
snap internal
set root [pwd]
set internal_per_um 200

# FLOOR PLAN (um)
# Two rows of columns, each column a PMOS over or under its NMOS. The top row holds the clock inverter and
# the master latch, the bottom row the slave latch, the isolation inverters and the output stage, so that
# the slave nodes, which the master's long-channel buffers drive through the pass gates, stay short. Each
# row has a channel of metal3 tracks between its NMOS and PMOS; every terminal that is not a rail drops on
# metal2 to its net's track, and four nets cross between the rows on metal2 beside the top row. The PMOS
# of both rows share one n-well around the VDDA rail. VSSA (metal1), VSWL (metal3) and CLK (metal3) cross
# the cell at fixed heights, so copies abut on a 21 um pitch; GP and GN leave at the bottom edge where the
# core's gate pins are, D at the top edge.
set pitch 21.0
set vssa_low {0.0 1.0}        ;# bottom VSSA rail, metal1, p-tap under it
set vswl_rail {0.3 0.9}       ;# VSWL, metal3, under the bottom VSSA rail, 0.3 um up: clear of metal3 at the core's top edge
set n1_edge 2.6               ;# top edge of the bottom row's NMOS diffusion (gates face up)
set p1_edge 9.6               ;# bottom edge of the bottom row's PMOS diffusion (gates face down)
set vdda_rail {13.7 14.7}     ;# VDDA, metal1, n-tap under it
set p2_edge 16.7              ;# top edge of the top row's PMOS diffusion (gates face up)
set n2_edge 22.1              ;# bottom edge of the top row's NMOS diffusion (gates face down)
set vssa_high {23.4 24.4}     ;# top VSSA rail, metal1, p-tap under it
set height 24.4
set nwell_span {8.7 17.6}
set track_w 0.44
# channel tracks, metal3 centres, 0.74 um apart; the slave nodes sit between quiet neighbours
array set track1 {drv_p 3.6 slave 4.34 master_q 5.08 CLK 5.82 CLK_B 6.56 master_qb 7.3 slave_b 8.04
    drv_n 8.78}
array set track2 {CLK 17.6 CLK_B 18.34 master 19.08 master_b 19.82 master_q 20.56 master_qb 21.3}
# metal2 between the rows' tracks, right of the top row
array set feedthrough {CLK 17.0 CLK_B 17.6 master_q 18.2 master_qb 18.8}
set vssa_strap 0.25           ;# metal2 joining the two VSSA rails

# GP and GN pins, at the core's gate pins of cells 4 to 18 (cells 0 to 3 have theirs 0.48 um inwards: a
# jog at the top level)
set gp_x 4.105
set gn_x 10.495

proc um {value} { return [expr {int(round($value * $::internal_per_um))}] }
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name n $layer
}

# DEVICES
# The kit's generator draws one device at the origin of its own cell, gate contact on one side only; the
# cells are placed and the whole is flattened before it is written. Diffusion and gate contact offsets
# below are the generator's: the diffusion centre sits 0.18 um (PMOS) or 0.155 um (NMOS) away from the
# origin, away from the gate contact, and the contact's metal1 starts 0.205 um (PMOS) or 0.16 um (NMOS)
# beyond the diffusion edge.
proc device_cell {model w l side} {
    set name sw_drv_[string map {. p} "${model}_${w}_${l}_$side"]
    if {[lsearch $::drawn $name] < 0} {
        load $name
        box values 0 0 0 0
        set p [sky130::sky130_fd_pr__${model}_defaults]
        dict set p w $w; dict set p l $l; dict set p nf 1; dict set p guard 0
        dict set p [expr {$side eq "top" ? "botc" : "topc"}] 0
        sky130::sky130_fd_pr__${model}_draw $p
        lappend ::drawn $name
        load sw_drv_drawn
    }
    return $name
}
set drawn {}

# One device with its gate contact facing the channel. edge: y of the diffusion edge on the channel side;
# facing: 1 if the channel is above. Returns the strip offset, the via1 y on the strips and the gate
# contact's metal1 span toward the channel.
proc device {model w l xc edge facing} {
    set pmos [string match pfet* $model]
    set shift [expr {$pmos ? 0.18 : 0.155}]
    set gap [expr {$pmos ? 0.205 : 0.16}]
    set centre [expr {$edge - $facing * $w / 2.0}]
    set cell [device_cell $model $w $l [expr {$facing > 0 ? "top" : "bottom"}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $xc] [um [expr {$centre + $facing * $shift}]]
    set strip [expr {$l / 2.0 + 0.145}]
    set via_y [expr {$edge - $facing * 0.2}]
    set pad_near [expr {$edge + $facing * $gap}]
    set pad_far [expr {$pad_near + $facing * 0.23}]
    return [list $strip $via_y $pad_near $pad_far]
}

# STACKS AND TRACKS
# A via1, a metal2 pad and a via2 at (x, y) on a metal1 wire; a via2 alone on a metal2 wire. Each via2 on
# a track widens that track's span.
proc on_track {row net x} {
    upvar #0 track$row tracks
    if {![info exists tracks($net)]} {return}
    set y $tracks($net)
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.24}] [expr {$x + 0.15}] [expr {$y + 0.24}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    lappend ::ends($row,$net) $x
}
proc gate_stack {row net x} {
    upvar #0 track$row tracks
    set y $tracks($net)
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    on_track $row $net $x
}
proc strip_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc vertical {x y0 y1} {
    rect metal2 [expr {$x - 0.13}] [expr {min($y0, $y1) - 0.16}] [expr {$x + 0.13}] [expr {max($y0, $y1) + 0.16}]
}
proc jog {x0 x1 y} {
    rect metal2 [expr {min($x0, $x1) - 0.13}] [expr {$y - 0.13}] [expr {max($x0, $x1) + 0.13}] [expr {$y + 0.13}]
}

# COLUMNS
# Per row: the PMOS diffusion edge facing the channel and the channel's direction from it, the same for
# the NMOS, then the y where the PMOS sources meet VDDA and the NMOS sources VSSA.
proc row_geometry {row} {
    if {$row == 1} {
        return [list $::p1_edge -1 $::n1_edge 1 [lindex $::vdda_rail 0] [lindex $::vssa_low 1]]
    }
    return [list $::p2_edge 1 $::n2_edge -1 [lindex $::vdda_rail 1] [lindex $::vssa_high 0]]
}

# An inverter: sources to the rails (the output stage's NMOS to VSWL), one metal1 gate bar between the two
# contacts with its stack on the input's track, the drains jogged on metal2 to one vertical right of the
# devices. Returns the vertical's x.
proc inverter {row xc in out pw pl nmodel nw nl {source VSSA}} {
    lassign [row_geometry $row] p_edge p_facing n_edge n_facing vdda_y vssa_y
    lassign [device pfet_01v8_hvt $pw $pl $xc $p_edge $p_facing] p_strip p_via p_near p_far
    lassign [device $nmodel $nw $nl $xc $n_edge $n_facing] n_strip n_via n_near n_far
    set x [expr {$xc - $p_strip}]
    set far [expr {$p_edge - $p_facing * $pw}]
    rect metal1 [expr {$x - 0.115}] [expr {min($far, $vdda_y)}] [expr {$x + 0.115}] [expr {max($far, $vdda_y)}]
    set x [expr {$xc - $n_strip}]
    set far [expr {$n_edge - $n_facing * $nw}]
    if {$source eq "VSSA"} {
        rect metal1 [expr {$x - 0.115}] [expr {min($far, $vssa_y)}] [expr {$x + 0.115}] [expr {max($far, $vssa_y)}]
    } else {
        set y [expr {$far + $n_facing * 0.2}]
        set rail [expr {([lindex $::vswl_rail 0] + [lindex $::vswl_rail 1]) / 2}]
        strip_via $x $y
        vertical $x $y $rail
        rect metal2 [expr {$x - 0.15}] [expr {$rail - 0.24}] [expr {$x + 0.15}] [expr {$rail + 0.24}]
        rect via2 [expr {$x - 0.14}] [expr {$rail - 0.14}] [expr {$x + 0.14}] [expr {$rail + 0.14}]
    }
    rect metal1 [expr {$xc - 0.145}] [expr {min($p_near, $n_near)}] [expr {$xc + 0.145}] [expr {max($p_near, $n_near)}]
    gate_stack $row $in $xc
    set xd [expr {$xc + max($p_strip, $n_strip) + 0.5}]
    strip_via [expr {$xc + $p_strip}] $p_via
    strip_via [expr {$xc + $n_strip}] $n_via
    jog [expr {$xc + $p_strip}] $xd $p_via
    jog [expr {$xc + $n_strip}] $xd $n_via
    vertical $xd $p_via $n_via
    on_track $row $out $xd
    return $xd
}

# A pass gate: side A (left strips) and side B (right strips) each jogged to a vertical beside the pair,
# a metal1 stub from each gate contact to its track (the PMOS's left of centre, the NMOS's right).
# Returns the x of both verticals.
proc pass_gate {row xc a b p_gate n_gate pw pl nw nl} {
    lassign [row_geometry $row] p_edge p_facing n_edge n_facing vdda_y vssa_y
    lassign [device pfet_01v8_hvt $pw $pl $xc $p_edge $p_facing] p_strip p_via p_near p_far
    lassign [device nfet_01v8 $nw $nl $xc $n_edge $n_facing] n_strip n_via n_near n_far
    set strip [expr {max($p_strip, $n_strip)}]
    set xa [expr {$xc - $strip - 0.5}]
    set xb [expr {$xc + $strip + 0.5}]
    foreach sign {-1 1} x [list $xa $xb] net [list $a $b] {
        strip_via [expr {$xc + $sign * $p_strip}] $p_via
        strip_via [expr {$xc + $sign * $n_strip}] $n_via
        jog [expr {$xc + $sign * $p_strip}] $x $p_via
        jog [expr {$xc + $sign * $n_strip}] $x $n_via
        vertical $x $p_via $n_via
        on_track $row $net $x
    }
    upvar #0 track$row tracks
    foreach x [list [expr {$xc - 0.25}] [expr {$xc + 0.25}]] near [list $p_near $n_near] net [list $p_gate $n_gate] {
        set y $tracks($net)
        rect metal1 [expr {$x - 0.115}] [expr {min($near, $y)}] [expr {$x + 0.115}] [expr {max($near, $y)}]
        gate_stack $row $net $x
    }
    return [list $xa $xb]
}

load sw_drv_drawn

# BOTTOM ROW: SLAVE LATCH, ISOLATION INVERTERS, OUTPUT STAGE
# Each output column's drain vertical sits on the core's gate pin and runs on to the bottom edge. GP's
# neighbour is a keeper, whose metal2 stays clear of it: a pass gate's master_q vertical 0.7 um away put
# 0.6 fF on GP and tripled the static clock feedthrough.
inverter 1 1.2 slave drv_p 0.42 0.15 nfet_01v8 0.84 0.15
set x [inverter 1 [expr {$gp_x - 0.82}] drv_p GP 3.5 0.15 nfet_01v8_lvt 1.0 0.35 VSWL]
vertical $x 0.16 $n1_edge
pin GP metal2 $x 0.1
inverter 1 5.6 slave slave_b 0.55 0.5 nfet_01v8 0.42 0.5
pass_gate 1 7.75 master_q slave CLK CLK_B 0.84 0.15 0.84 0.15
set x [inverter 1 [expr {$gn_x - 0.82}] drv_n GN 3.5 0.15 nfet_01v8_lvt 1.0 0.35 VSWL]
vertical $x 0.16 $n1_edge
pin GN metal2 $x 0.1
inverter 1 11.4 slave_b drv_n 0.42 0.15 nfet_01v8 0.84 0.15
inverter 1 13.1 slave_b slave 0.55 0.5 nfet_01v8 0.42 0.5
pass_gate 1 15.4 master_qb slave_b CLK CLK_B 0.84 0.15 0.84 0.15

# TOP ROW: CLOCK INVERTER, MASTER LATCH
# D enters at the top edge on the input pass gate's A vertical.
inverter 2 1.0 CLK CLK_B 1.68 0.15 nfet_01v8 0.84 0.15
lassign [pass_gate 2 3.2 D master CLK_B CLK 0.42 0.15 0.42 0.15] x
vertical $x $n2_edge [expr {$height - 0.16}]
pin D metal2 $x [expr {$height - 0.1}]
inverter 2 5.2 master master_b 0.84 0.15 nfet_01v8 0.42 0.15
inverter 2 7.2 master_b master_q 0.84 0.25 nfet_01v8 0.42 0.5
pass_gate 2 9.5 master_q master CLK CLK_B 0.42 0.15 0.42 0.15
inverter 2 11.6 master_q master_qb 0.84 0.25 nfet_01v8 0.42 0.5

# NETS BETWEEN THE ROWS
foreach net [array names feedthrough] {
    vertical $feedthrough($net) $track1($net) $track2($net)
    on_track 1 $net $feedthrough($net)
    on_track 2 $net $feedthrough($net)
}

# TRACKS
# CLK runs the whole width; every other track from its first via to its last.
foreach key [array names ends] {
    lassign [split $key ,] row net
    upvar #0 track$row tracks
    set y $tracks($net)
    if {$net eq "CLK" && $row == 2} {
        set x0 0; set x1 $pitch
    } else {
        set x0 [expr {[tcl::mathfunc::min {*}$ends($key)] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$ends($key)] + 0.3}]
    }
    rect metal3 $x0 [expr {$y - $track_w / 2}] $x1 [expr {$y + $track_w / 2}]
}

# RAILS, TAPS AND WELL
# Taps stop 0.2 um short of the cell's sides, within the n-well and clear of the next copy's.
foreach rail [list $vssa_low $vssa_high] {
    lassign $rail y0 y1
    rect metal1 0 $y0 $pitch $y1
    rect psd 0.2 [expr {$y0 + 0.1}] [expr {$pitch - 0.2}] [expr {$y1 - 0.1}]
    rect locali 0.25 [expr {$y0 + 0.2}] [expr {$pitch - 0.25}] [expr {$y1 - 0.2}]
    rect psc 0.35 [expr {$y0 + 0.25}] [expr {$pitch - 0.35}] [expr {$y1 - 0.25}]
    rect viali 0.35 [expr {$y0 + 0.3}] [expr {$pitch - 0.35}] [expr {$y1 - 0.3}]
    strip_via $vssa_strap [expr {($y0 + $y1) / 2}]
}
vertical $vssa_strap [expr {([lindex $vssa_low 0] + [lindex $vssa_low 1]) / 2}] \
    [expr {([lindex $vssa_high 0] + [lindex $vssa_high 1]) / 2}]
lassign $vdda_rail y0 y1
rect metal1 0 $y0 $pitch $y1
rect nsd 0.2 [expr {$y0 + 0.1}] [expr {$pitch - 0.2}] [expr {$y1 - 0.1}]
rect locali 0.25 [expr {$y0 + 0.2}] [expr {$pitch - 0.25}] [expr {$y1 - 0.2}]
rect nsc 0.35 [expr {$y0 + 0.25}] [expr {$pitch - 0.35}] [expr {$y1 - 0.25}]
rect viali 0.35 [expr {$y0 + 0.3}] [expr {$pitch - 0.35}] [expr {$y1 - 0.3}]
rect nwell 0 [lindex $nwell_span 0] $pitch [lindex $nwell_span 1]
rect metal3 0 [lindex $vswl_rail 0] $pitch [lindex $vswl_rail 1]

# PORTS
pin VDDA metal1 0.1 [expr {($y0 + $y1) / 2}]
pin VSSA metal1 0.1 [expr {([lindex $vssa_low 0] + [lindex $vssa_low 1]) / 2}]
pin VSWL metal3 0.5 [expr {([lindex $vswl_rail 0] + [lindex $vswl_rail 1]) / 2}]
pin CLK metal3 0.5 $track2(CLK)

# CLOCK SPINE OF THE DRIVER ROW
# Nineteen abutted copies make the row's CLK spine of their own tracks; the clock buffer is assumed at the
# row's left end, with a lead of clock_lead_um on metal3 to the first driver. Capacitance per um of a
# track over the substrate: area and two fringes from the kit's Magic tech file (extract section, aF/um^2
# and aF/um), its first set, which is the typical one.
set drivers 19
set clock_lead_um 20.0
set tech [open $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
set area_af ""; set fringe_af ""
foreach line [split [read $tech] \n] {
    if {$area_af eq "" && [regexp {^\s*defaultareacap\s+allm3\s+metal3\s+([0-9.]+)} $line -> value]} {
        set area_af $value
    }
    if {$fringe_af eq "" && [regexp {^\s*defaultsideoverlap\s+allm3\s+metal3\s+nwell,pwell\s+well\s+([0-9.]+)} \
            $line -> value]} {
        set fringe_af $value
    }
}
close $tech
if {$area_af eq "" || $fringe_af eq ""} {puts stderr "no metal3 capacitance in the tech file"; exit 1}
set cap_per_um [expr {($area_af * $track_w + 2 * $fringe_af) * 1e-3}] ;# fF/um
set spine_um [expr {$drivers * $pitch + $clock_lead_um}]
puts [format "clock_spine_um = %.1f" $spine_um]
puts [format "clock_spine_ff = %.2f" [expr {$spine_um * $cap_per_um}]]
puts [format "clock_lead_ff = %.2f" [expr {$clock_lead_um * $cap_per_um}]]

# OUTPUT
flatten sw_drv
load sw_drv
select top cell
set bbox [box values]
set width_um [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
set height_um [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
puts [format "sw_drv: %.2f x %.2f um" $width_um $height_um]
drc check
drc catchup
set errors [drc list count total]
puts "magic_drc_errors = $errors"
if {$errors > 0} {puts stderr "sw_drv: Magic DRC errors"; exit 1}
file mkdir $root/build/gds
gds write $root/build/gds/sw_drv.gds
if {[feedback count] > 0} {puts stderr "GDS output: [feedback count] problems"; exit 1}
quit -noprompt
