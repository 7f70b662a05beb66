# Magic script for vi_ref: run from the project root, writes build/gds/vi_ref.gds
drc off
snap internal
set root [pwd]
set internal_per_um 200

# FLOOR PLAN (um), bottom to top
# A bundle of metal3 tracks, one a net, along the bottom edge; the ports drop from it on metal2 to the bottom
# edge at its left end. Tier 1, on a VSSA strap with its substrate tap: the matched resistor row, RREF, RSB,
# RX, RZ and the small NMOS, each rising on metal2 straight down to its tracks. Above it three PMOS rows in
# one n-well, each with a channel of metal2 lines under it: row A (L = 2 um, gate GATE), row B (L = 0.5 um,
# gate VCR) and the power-down devices. The lines run left (ND right) to metal4 straps down to the bundle.
# The gate line's seven MIMs sit over row B and the power-down row, which carry no metal3.
# SENSE, IBN and ND stay still while VDDA ripples, so each lies between tracks that stay still as well
set nets {VDDA GATE PDB PD VLOW SENSE VSSA IBN ND IBC IBS VDR SR SN SC SS SB PR PN PC PS RXS VCR CGB}
set track_y0 1.0   ;# track K: y = track_y0 + K * track_pitch, 0.6 high
set track_pitch 1.2
set track_h 0.6
set strap_y 31.0   ;# VSSA strap of tier 1, metal1, 1.5 high, with its substrate tap
set dev_y 35.0     ;# bottom of every tier-1 device
set x_right 292.0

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
# via2 with a metal2 pad, centred on (x, y)
proc via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.24}] [expr {$x + 0.15}] [expr {$y + 0.24}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
# via3 with its pads, centred on (x, y)
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# metal2 from (x, top) straight down to the track of net, via2 there
proc riser {net x top} {
    set yt [track_y $net]
    use_track $net $x
    rect metal2 [expr {$x - 0.13}] [expr {$yt - 0.24}] [expr {$x + 0.13}] $top
    via2 $x $yt
}
# metal4 from (x, top) straight down to the track of net, via3 there
proc strap {net x top} {
    set yt [track_y $net]
    use_track $net $x
    rect metal4 [expr {$x - 0.25}] [expr {$yt - 0.25}] [expr {$x + 0.25}] $top
    via3 $x $yt
}
# from a metal2 wire ending at (x, y): via2, via3 and a metal4 strap down to the track of net
proc drop {net x y} {
    via2 $x $y
    via3 $x $y
    strap $net $x $y
}
# strap columns left of the rows, one a line, 1 um apart
set next_column -3.0
proc column {} {
    set x $::next_column
    set ::next_column [expr {$::next_column - 1.0}]
    return $x
}

# DEVICES
# The kit's generator draws at the origin of the cell being edited, so each size is drawn once in a
# cell of its own and placed; the whole is flattened before it is written.
proc generate {name model args} {
    load $name
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__${model}_defaults]
    foreach {key value} $args {dict set p $key $value}
    sky130::sky130_fd_pr__${model}_draw $p
    select top cell
    set ::bbox($name) [box values]
}
proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
}
proc half_height {name} { return [expr {([lindex $::bbox($name) 3] - [lindex $::bbox($name) 1]) / 400.0}] }
proc half_width {name} { return [expr {([lindex $::bbox($name) 2] - [lindex $::bbox($name) 0]) / 400.0}] }

# the matched row: W = 5.73 um segments, each group's length as on the sheet (RSR A, RSN B, RSC C,
# RSS D, dummies X), one cell a length
set segment_length {A 54.1 B 54.1 C 54.1 D 54.1 X 54.1}
foreach {kind length} $segment_length {
    set cell vi_ref_segment_[string map {. p} $length]
    dict set segment_cell $kind $cell
    if {![info exists bbox($cell)]} {generate $cell res_high_po_5p73 l $length nx 1 snake 0 guard 0}
}
# RREF, RSB: serpentines, one device each. Magic counts a serpentine's bends short, so each segment's l was
# set by extracting until the match gave the sheet's L (checked within 1 %).
generate vi_ref_rref res_high_po_5p73 l 59.326 nx 8 snake 1 guard 0
generate vi_ref_rsb res_high_po_1p41 l 54.4 nx 4 snake 1 guard 0
generate vi_ref_rx res_high_po_0p69 l 56 nx 1 guard 0
generate vi_ref_rz res_high_po_1p41 l 20 nx 1 guard 0
# PMOS units exactly as on the sheet: W 80 um as four fingers of 20 um
generate vi_ref_unit_long pfet_01v8_lvt w 20 l 2 nf 4 guard 0 botc 0
generate vi_ref_unit_short pfet_01v8_lvt w 20 l 0.5 nf 4 guard 0 botc 0 viasrc 0 viadrn 0
generate vi_ref_head pfet_01v8 w 10 l 0.5 nf 90 guard 0 botc 0
generate vi_ref_pd_gate pfet_01v8 w 2 l 0.5 nf 1 guard 0 botc 0
# the gate line's MIM units, the sheet's CG W = L
set mim_side 30.0
generate vi_ref_mim cap_mim_m3_1 w $mim_side l $mim_side

load vi_ref_drawn

# TIER 1: VSSA STRAP WITH ITS SUBSTRATE TAP
rect metal1 -2.0 $strap_y $x_right [expr {$strap_y + 1.5}]
rect psd -1.0 [expr {$strap_y + 0.2}] [expr {$x_right - 1.0}] [expr {$strap_y + 1.3}]
rect locali -0.8 [expr {$strap_y + 0.35}] [expr {$x_right - 1.2}] [expr {$strap_y + 1.15}]
rect psc -0.8 [expr {$strap_y + 0.4}] [expr {$x_right - 1.2}] [expr {$strap_y + 1.1}]
rect viali -0.8 [expr {$strap_y + 0.45}] [expr {$x_right - 1.2}] [expr {$strap_y + 1.05}]
foreach x [list -1.5 [expr {$x_right - 0.5}]] {
    via1 $x [expr {$strap_y + 0.75}]
    riser VSSA $x [expr {$strap_y + 1.0}]
}

# TIER 1: MATCHED RESISTOR ROW
# RSR (A), RSN (B), RSC (C) and RSS (D) as 2, 2, 4 and 4 segments between a dummy (X) at each end, in an
# order symmetric about the row's centre, so that every group's centroid is the centre. Each group runs in
# series from VDR (bottom head of its first segment) to its source node (bottom head of its last), joined
# alternately at the top (metal2 lanes) and at the bottom (metal3 lanes).
set row_order {X A B C D C D D C D C B A X}
set chains {A {VDR SR} B {VDR SN} C {VDR SC} D {VDR SS}}
# the kit's own pitch for segments in a row (its generator's nx), every cell with its bottom on dev_y
set rpitch 6.21
set rrow_half_width [expr {6.5 * $rpitch + 2.865}]
set rrow_xc [expr {1.0 + $rrow_half_width}]
proc segment_x {i} { return [expr {$::rrow_xc + ($i - 6.5) * $::rpitch}] }
set head_bottom [expr {$dev_y + 1.08}]
set head_top 0.0
for {set i 0} {$i < [llength $row_order]} {incr i} {
    set cell [dict get $segment_cell [lindex $row_order $i]]
    place $cell [segment_x $i] [expr {$dev_y + [half_height $cell]}]
    set segment_top($i) [expr {$dev_y + 2 * [half_height $cell] - 1.08}]
    set head_top [expr {max($head_top, $segment_top($i))}]
}
set tier1_top $head_top
foreach {group ends} $chains {
    set members [lsearch -all -exact $row_order $group]
    lassign $ends first last
    # bottom ends to their tracks
    foreach i [list [lindex $members 0] [lindex $members end]] net [list $first $last] {
        set x [segment_x $i]
        via1 $x $head_bottom
        riser $net $x [expr {$head_bottom + 0.25}]
    }
    # joints: pairs (0,1) at the top, (1,2) at the bottom, (2,3) at the top
    for {set k 0} {$k < [llength $members] - 1} {incr k} {
        set ia [lindex $members $k]
        set ib [lindex $members [expr {$k + 1}]]
        set xa [segment_x $ia]
        set xb [segment_x $ib]
        if {$k % 2 == 0} {
            lappend top_joints [list $group $xa $xb $segment_top($ia) $segment_top($ib)]
        } else {
            lappend bottom_joints [list $group $xa $xb]
        }
    }
}
# lanes: a joint takes the lowest lane that its span leaves free
proc assign_lanes {joints} {
    set lanes {}
    set result {}
    foreach joint [lsort -real -index 1 $joints] {
        lassign $joint group xa xb
        set lane 0
        while {$lane < [llength $lanes] && [lindex $lanes $lane] >= $xa - 1.0} {incr lane}
        if {$lane < [llength $lanes]} {lset lanes $lane $xb} else {lappend lanes $xb}
        lappend result [concat $lane [lrange $joint 1 end]]
    }
    return $result
}
foreach joint [assign_lanes $top_joints] {
    lassign $joint lane xa xb top_a top_b
    set yl [expr {$head_top + 1.6 + $lane * 1.0}]
    foreach x [list $xa $xb] top [list $top_a $top_b] {
        rect metal1 [expr {$x - 0.13}] $top [expr {$x + 0.13}] [expr {$yl + 0.25}]
        via1 $x $yl
    }
    rect metal2 [expr {$xa - 0.15}] [expr {$yl - 0.25}] [expr {$xb + 0.15}] [expr {$yl + 0.25}]
    set tier1_top [expr {max($tier1_top, $yl + 0.25)}]
}
foreach joint [assign_lanes $bottom_joints] {
    lassign $joint lane xa xb
    set yl [expr {$dev_y - 0.9 - $lane * 1.1}]
    foreach x [list $xa $xb] {
        via1 $x $head_bottom
        rect metal2 [expr {$x - 0.13}] [expr {$yl - 0.24}] [expr {$x + 0.13}] [expr {$head_bottom + 0.25}]
        via2 $x $yl
    }
    rect metal3 [expr {$xa - 0.25}] [expr {$yl - 0.25}] [expr {$xb + 0.25}] [expr {$yl + 0.25}]
}
# dummies: both heads on VSSA, the top head joined to the bottom one over the body
foreach i [lsearch -all -exact $row_order X] {
    set x [segment_x $i]
    rect metal1 [expr {$x - 0.3}] [expr {$strap_y + 1.0}] [expr {$x + 0.3}] [expr {$segment_top($i) + 1.0}]
}

# TIER 1: RREF, RSB, RX, RZ
# Heads at the bottom (serpentines of an even count, and the bottom head of a straight device) take a
# via1 and a riser; a straight device's top head comes down on a riser beside its body.
set xr [expr {$rrow_xc + $rrow_half_width + 3.0}]
foreach {cell width end_a end_b straight} {vi_ref_rref 5.73 SENSE VSSA 0 vi_ref_rsb 1.41 VDR SB 0
                                           vi_ref_rx 0.69 VDR RXS 1 vi_ref_rz 1.41 GATE CGB 1} {
    set hw [half_width $cell]
    set hh [half_height $cell]
    set xc [expr {$xr + $hw}]
    place $cell $xc [expr {$dev_y + $hh}]
    if {$straight} {
        set x $xc
        via1 $x $head_bottom
        riser $end_a $x [expr {$head_bottom + 0.25}]
        set yt [expr {$dev_y + 2 * $hh - 1.08}]
        set xs [expr {$xc + $width / 2 + 1.0}]
        rect metal1 [expr {$x - 0.13}] [expr {$yt - 0.25}] [expr {$xs + 0.13}] [expr {$yt + 0.25}]
        via1 $xs $yt
        riser $end_b $xs [expr {$yt + 0.25}]
        set xr [expr {$xs + 2.0}]
    } else {
        foreach end [list $end_a $end_b] x0 [list [expr {$xc - $hw}] [expr {$xc + $hw - $width}]] {
            rect viali [expr {$x0 + 0.08}] [expr {$dev_y + 0.085}] [expr {$x0 + $width - 0.08}] [expr {$dev_y + 2.07}]
            rect metal1 [expr {$x0 + 0.05}] [expr {$dev_y + 0.0}] [expr {$x0 + $width - 0.05}] [expr {$dev_y + 2.16}]
            set x [expr {$x0 + $width / 2}]
            via1 $x $head_bottom
            riser $end $x [expr {$head_bottom + 0.25}]
        }
        set xr [expr {$xc + $hw + 3.0}]
    }
}

# TIER 1: SMALL NMOS
# One finger a device (the sheet's devices side by side), on the strap: source strip left, drain strip
# right, gate bar on top carried right to a riser of its own. A VSSA source joins the strap on metal1.
set devices {
    MDN nfet_01v8 4 4 1 VSSA ND ND
    MB3 nfet_01v8 4 4 4 VSSA ND VCR
    MSH nfet_01v8 1 1 1 VSSA VLOW IBN
}
set cursor [expr {$xr + 1.0}]
foreach {name model width length fingers source gate drain} $devices {
    set cell vi_ref_[string map {. p} "${model}_${width}_$length"]
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        generate $cell $model w $width l $length nf 1 guard 0 botc 0
        load vi_ref_drawn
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
        rect metal1 [expr {$xs - 0.115}] [expr {$strap_y + 1.0}] [expr {$xs + 0.115}] [expr {$dev_y + 0.2}]
        via1 $xd $y_via
        riser $drain $xd [expr {$y_via + 0.25}]
        rect metal1 $xo [expr {$y_bar - 0.115}] [expr {$xg + 0.13}] [expr {$y_bar + 0.115}]
        via1 $xg [expr {$y_bar + 0.135}]
        riser $gate $xg [expr {$y_bar + 0.3}]
        set cursor [expr {$xg + 0.75}]
    }
}
if {$cursor > $x_right - 2.0} {puts stderr "tier 1 runs to x = $cursor"; exit 1}

# PMOS ROWS
# A row: units of one cell at one pitch, every unit the same cell in the same orientation. Each unit's
# five strips alternate source (0, 2, 4) and drain (1, 3), as the sheet's ad and as count them; they
# run down on metal1 through an n-tap (local interconnect only) to a channel of metal2 lines, one a net,
# given bottom to top; each line runs from a strap at the left to its last strip, or for a net of
# right_nets from its first strip to a strap beyond the row's right end. The gate bar joins the
# active units' gates on metal1 and goes left on metal2; a dummy's strips and gates are tied to VDDA. A
# metal1 n-tap above the gate bar; a VDDA riser of metal1 at the row's left end joins both taps to the
# VDDA line. With foot contacts the cell has no metal on its strips (the kit's viasrc and viadrn at 0):
# each strip is contacted at its foot only, so that a drain strip and its neighbouring source strips
# face each other on local interconnect, not on 20 um of metal1.
proc pmos_row {cell width length nf pitch x0 base order kinds lines right_nets gate_net foot} {
    set n_lines [llength $lines]
    set finger [expr {$length + 0.29}]
    set units [llength $order]
    set x_end [expr {$x0 + $units * $pitch}]
    set tap_y [expr {$base + $n_lines * 1.0 + 0.8}]
    set dev [expr {$tap_y + 1.05}]
    # strips: unit, x and net
    set strips {}
    for {set u 0} {$u < $units} {incr u} {
        set kind [lindex $order $u]
        set xc [expr {$x0 + ($u + 0.5) * $pitch}]
        if {$kind eq "X"} {
            set source VDDA; set drain VDDA
        } else {
            lassign [dict get $kinds $kind] source drain
        }
        for {set j 0} {$j <= $nf} {incr j} {
            set xk [expr {$xc + ($j - $nf / 2.0) * $finger}]
            set net [expr {$j % 2 ? $drain : $source}]
            lappend strips [list $xk $net]
            if {![info exists line_end($net)] || $xk > $line_end($net)} {set line_end($net) $xk}
            if {![info exists line_start($net)] || $xk < $line_start($net)} {set line_start($net) $xk}
        }
    }
    # channel lines
    foreach net $lines {
        if {![info exists line_end($net)]} {puts stderr "line $net has no strip"; exit 1}
        set k [lsearch -exact $lines $net]
        set yl [expr {$base + 0.25 + $k * 1.0}]
        set line_y($net) $yl
        if {[lsearch -exact $right_nets $net] >= 0} {
            set xs [expr {$x_end + 1.0}]
            rect metal2 [expr {$line_start($net) - 0.3}] [expr {$yl - 0.25}] [expr {$xs + 0.15}] [expr {$yl + 0.25}]
        } else {
            set xs [column]
            rect metal2 [expr {$xs - 0.15}] [expr {$yl - 0.25}] [expr {$line_end($net) + 0.3}] [expr {$yl + 0.25}]
        }
        drop $net $xs $yl
    }
    foreach strip $strips {
        lassign $strip xk net
        if {![info exists line_y($net)]} {puts stderr "no line for $net"; exit 1}
        set yl $line_y($net)
        if {$foot} {
            rect metal1 [expr {$xk - 0.13}] [expr {$yl - 0.25}] [expr {$xk + 0.13}] [expr {$dev + 0.9}]
            rect viali [expr {$xk - 0.085}] [expr {$dev + 0.2}] [expr {$xk + 0.085}] [expr {$dev + 0.37}]
            rect viali [expr {$xk - 0.085}] [expr {$dev + 0.56}] [expr {$xk + 0.085}] [expr {$dev + 0.73}]
        } else {
            rect metal1 [expr {$xk - 0.13}] [expr {$yl - 0.25}] [expr {$xk + 0.13}] [expr {$dev + 0.2}]
        }
        rect via1 [expr {$xk - 0.13}] [expr {$yl - 0.13}] [expr {$xk + 0.13}] [expr {$yl + 0.13}]
    }
    # bottom tap, then the devices
    rect nsd [expr {$x0 - 1.0}] [expr {$tap_y - 0.3}] [expr {$x_end}] [expr {$tap_y + 0.3}]
    rect locali [expr {$x0 - 0.85}] [expr {$tap_y - 0.15}] [expr {$x_end - 0.15}] [expr {$tap_y + 0.15}]
    rect nsc [expr {$x0 - 0.75}] [expr {$tap_y - 0.1}] [expr {$x_end - 0.25}] [expr {$tap_y + 0.1}]
    set y_bar [expr {$dev + $width + 0.32}]
    set top_tap [expr {$dev + $width + 1.1}]
    set bar_x0 ""
    for {set u 0} {$u < $units} {incr u} {
        set kind [lindex $order $u]
        set xc [expr {$x0 + ($u + 0.5) * $pitch}]
        place $cell $xc [expr {$dev + $width / 2 + 0.18}]
        set ::unit_x($kind,$u) $xc
        set xl [expr {$xc - $nf / 2.0 * $finger}]
        set xr [expr {$xc + $nf / 2.0 * $finger}]
        if {$kind eq "X"} {
            if {$foot} {
                # no metal on the strips: the gates go to the strips' foot metal on local interconnect
                rect locali [expr {$xl - 0.085}] [expr {$dev + $width - 0.3}] [expr {$xr + 0.085}] [expr {$y_bar + 0.095}]
            } else {
                rect metal1 [expr {$xl - 0.115}] [expr {$dev + $width - 0.3}] [expr {$xr + 0.115}] [expr {$y_bar + 0.115}]
            }
        } else {
            if {$bar_x0 eq ""} {set bar_x0 [expr {$xl + 0.165}]}
            set bar_x1 [expr {$xr - 0.165}]
        }
    }
    # gate bar, left on metal2 to its strap
    rect metal1 $bar_x0 [expr {$y_bar - 0.115}] $bar_x1 [expr {$y_bar + 0.115}]
    set xv [expr {$bar_x0 + 0.9}]
    rect metal1 [expr {$xv - 0.13}] [expr {$y_bar - 0.115}] [expr {$xv + 0.13}] [expr {$y_bar + 0.25}]
    rect via1 [expr {$xv - 0.13}] [expr {$y_bar - 0.06}] [expr {$xv + 0.13}] [expr {$y_bar + 0.2}]
    set xs [column]
    rect metal2 [expr {$xs - 0.15}] [expr {$y_bar - 0.12}] [expr {$xv + 0.13}] [expr {$y_bar + 0.26}]
    drop $gate_net $xs [expr {$y_bar + 0.07}]
    # top tap
    rect nsd [expr {$x0 - 1.0}] [expr {$top_tap - 0.35}] $x_end [expr {$top_tap + 0.35}]
    rect locali [expr {$x0 - 0.85}] [expr {$top_tap - 0.2}] [expr {$x_end - 0.15}] [expr {$top_tap + 0.2}]
    rect nsc [expr {$x0 - 0.75}] [expr {$top_tap - 0.15}] [expr {$x_end - 0.25}] [expr {$top_tap + 0.15}]
    rect viali [expr {$x0 - 0.85}] [expr {$top_tap - 0.15}] [expr {$x_end - 0.15}] [expr {$top_tap + 0.15}]
    rect metal1 [expr {$x0 - 0.95}] [expr {$top_tap - 0.23}] [expr {$x_end - 0.05}] [expr {$top_tap + 0.23}]
    # VDDA riser at the left end: top tap, bottom tap, VDDA line
    set xt [expr {$x0 - 0.6}]
    rect metal1 [expr {$xt - 0.2}] [expr {$line_y(VDDA) - 0.25}] [expr {$xt + 0.2}] [expr {$top_tap + 0.2}]
    rect viali [expr {$xt - 0.1}] [expr {$tap_y - 0.1}] [expr {$xt + 0.1}] [expr {$tap_y + 0.1}]
    rect via1 [expr {$xt - 0.13}] [expr {$line_y(VDDA) - 0.13}] [expr {$xt + 0.13}] [expr {$line_y(VDDA) + 0.13}]
    set ::row_bottom $dev
    set ::row_top [expr {$top_tap + 0.35}]
    set ::row_x_end $x_end
}

set long_kinds {A {SR PR} B {SN PN} C {SC PC} D {SS PS} E {SB ND}}
set short_kinds {A {PR SENSE} B {PN IBN} C {PC IBC} D {PS IBS} F {RXS VCR}}
set order_a {X A B B A A B B A A B B A A B B A C D D C C D D C E X}
set order_b {X A B B A A B B A A B B A A B B A C D D C C D D C F F F F X}
set row_x0 2.0
set well_bottom [expr {$tier1_top + 2.0}]

pmos_row vi_ref_unit_long 20.0 2.0 4 10.5 $row_x0 [expr {$well_bottom - 1.0}] $order_a $long_kinds \
    {VDDA SB SS SC SN SR ND PS PC PN PR} {ND} GATE 0
set row_a_bottom $row_bottom
set row_a_top $row_top
array set unit_a [array get unit_x]
array unset unit_x
pmos_row vi_ref_unit_short 20.0 0.5 4 4.5 $row_x0 [expr {$row_a_top + 0.5}] $order_b $short_kinds \
    {VDDA RXS PS PC PN PR VCR IBS IBC IBN SENSE} {} VCR 1
set row_b_bottom $row_bottom
set row_b_top $row_top
array set unit_b [array get unit_x]
array unset unit_x

# POWER-DOWN ROW
# The header (MPD_HEAD, 90 fingers of 10 um: sources VDDA, drains VDR) and the gate line's pull-up
# (MPD_GATE: source VDDA, drain GATE), each with its own gate bar.
set base [expr {$row_b_top + 0.5}]
set lines {VDDA VDR GATE}
foreach net $lines {
    set yl [expr {$base + 0.25 + [lsearch -exact $lines $net] * 1.0}]
    set pd_line($net) $yl
    set xs [column]
    rect metal2 [expr {$xs - 0.15}] [expr {$yl - 0.25}] 120.0 [expr {$yl + 0.25}]
    drop $net $xs $yl
}
set tap_y [expr {$base + 3.8}]
set dev [expr {$tap_y + 1.05}]
rect nsd [expr {$row_x0 - 1.0}] [expr {$tap_y - 0.3}] 120.0 [expr {$tap_y + 0.3}]
rect locali [expr {$row_x0 - 0.85}] [expr {$tap_y - 0.15}] 119.85 [expr {$tap_y + 0.15}]
rect nsc [expr {$row_x0 - 0.75}] [expr {$tap_y - 0.1}] 119.75 [expr {$tap_y + 0.1}]
set top_tap_y {}
foreach {cell width nf xc gate_net drain} [list vi_ref_pd_gate 2.0 1 4.0 PDB GATE vi_ref_head 10.0 90 44.0 PD VDR] {
    place $cell $xc [expr {$dev + $width / 2 + 0.18}]
    set finger 0.79
    for {set j 0} {$j <= $nf} {incr j} {
        set xk [expr {$xc + ($j - $nf / 2.0) * $finger}]
        set net [expr {$j % 2 ? $drain : "VDDA"}]
        set yl $pd_line($net)
        rect metal1 [expr {$xk - 0.13}] [expr {$yl - 0.25}] [expr {$xk + 0.13}] [expr {$dev + 0.2}]
        rect via1 [expr {$xk - 0.13}] [expr {$yl - 0.13}] [expr {$xk + 0.13}] [expr {$yl + 0.13}]
    }
    set xl [expr {$xc - $nf / 2.0 * $finger + 0.165}]
    set xr [expr {$xc + $nf / 2.0 * $finger - 0.165}]
    set y_bar [expr {$dev + $width + 0.32}]
    rect metal1 $xl [expr {$y_bar - 0.115}] $xr [expr {$y_bar + 0.115}]
    set xv [expr {$xl + 0.13}]
    rect metal1 [expr {$xv - 0.13}] [expr {$y_bar - 0.115}] [expr {$xv + 0.13}] [expr {$y_bar + 0.25}]
    rect via1 [expr {$xv - 0.13}] [expr {$y_bar - 0.06}] [expr {$xv + 0.13}] [expr {$y_bar + 0.2}]
    set xs [column]
    rect metal2 [expr {$xs - 0.15}] [expr {$y_bar - 0.12}] [expr {$xv + 0.13}] [expr {$y_bar + 0.26}]
    drop $gate_net $xs [expr {$y_bar + 0.07}]
    set yt [expr {$dev + $width + 1.1}]
    set xe [expr {$xc + $nf / 2.0 * $finger + 0.6}]
    rect nsd [expr {$row_x0 - 1.0}] [expr {$yt - 0.35}] $xe [expr {$yt + 0.35}]
    rect locali [expr {$row_x0 - 0.85}] [expr {$yt - 0.2}] [expr {$xe - 0.15}] [expr {$yt + 0.2}]
    rect nsc [expr {$xc - $nf / 2.0 * $finger}] [expr {$yt - 0.15}] [expr {$xe - 0.25}] [expr {$yt + 0.15}]
    rect viali [expr {$xc - $nf / 2.0 * $finger}] [expr {$yt - 0.15}] [expr {$xe - 0.15}] [expr {$yt + 0.15}]
    rect metal1 [expr {$row_x0 - 0.95}] [expr {$yt - 0.23}] [expr {$xe - 0.05}] [expr {$yt + 0.23}]
    lappend top_tap_y $yt
}
set xt [expr {$row_x0 - 0.6}]
rect metal1 [expr {$xt - 0.2}] [expr {$pd_line(VDDA) - 0.25}] [expr {$xt + 0.2}] [expr {[lindex $top_tap_y end] + 0.2}]
rect viali [expr {$xt - 0.1}] [expr {$tap_y - 0.1}] [expr {$xt + 0.1}] [expr {$tap_y + 0.1}]
rect via1 [expr {$xt - 0.13}] [expr {$pd_line(VDDA) - 0.13}] [expr {$xt + 0.13}] [expr {$pd_line(VDDA) + 0.13}]
set well_top [expr {[lindex $top_tap_y end] + 0.8}]
rect nwell [expr {$row_x0 - 1.8}] $well_bottom [expr {max($row_x0 + [llength $order_a] * 10.5, $row_x0 + [llength $order_b] * 4.5) + 1.0}] $well_top

# MIM CAPACITORS
# CG[6:0] over row B and the power-down row, clear of channel B, whose SENSE and IBN lines would couple to
# the plates: bottom plate (metal3) on VDDA, brought up to metal4 by the generator in a strip
# at its right edge, top plate on CGB; each plate drops on its own metal4 strap to its track. The top plate
# is centred 0.73 um left of the unit's centre and the strip 0.43 um right of the plate's side, whatever
# the side.
set yc [expr {$row_b_top - 2.0}]
for {set i 0} {$i < 7} {incr i} {
    set xc [expr {$row_x0 + 17.0 + $i * 33.0}]
    place vi_ref_mim $xc $yc
    strap CGB [expr {$xc - 0.73}] [expr {$yc - $mim_side / 2 + 1.0}]
    strap VDDA [expr {$xc + $mim_side / 2 + 0.67}] [expr {$yc - $mim_side / 2 + 1.0}]
}

# CENTROID CHECK
# Each matched pair's centroids, along the row, must coincide.
proc centroid {positions} {
    set sum 0.0
    foreach x $positions {set sum [expr {$sum + $x}]}
    return [expr {$sum / [llength $positions]}]
}
proc check_pair {figure a b xa xb} {
    set offset [expr {abs([centroid $xa] - [centroid $xb])}]
    puts [format "%s = %.3f" $figure $offset]
    if {$offset > 1e-6} {puts stderr "placement: centroids of $a and $b $offset um apart"; exit 1}
}
foreach group {A B C D} {
    set positions($group) {}
    foreach i [lsearch -all -exact $row_order $group] {lappend positions($group) [segment_x $i]}
}
check_pair rsr_rsn_centroid_offset_um RSR RSN $positions(A) $positions(B)
check_pair rsc_rss_centroid_offset_um RSC RSS $positions(C) $positions(D)
foreach {row name_a name_b kind_a kind_b} {a MR MN A B a MC MS C D b MRC MNC A B b MCC MSC C D} {
    foreach kind [list $kind_a $kind_b] {
        set positions($kind) {}
        foreach key [array names unit_$row "$kind,*"] {lappend positions($kind) [set unit_${row}($key)]}
    }
    check_pair [string tolower "${name_a}_${name_b}_centroid_offset_um"] $name_a $name_b $positions($kind_a) $positions($kind_b)
}
foreach {row kind count} {a A 8 a B 8 a C 4 a D 4 a E 1 b A 8 b B 8 b C 4 b D 4 b F 4} {
    set n [llength [array names unit_$row "$kind,*"]]
    if {$n != $count} {puts stderr "placement: row $row has $n units of $kind, not $count"; exit 1}
}
puts "placement: RSR and RSN, RSC and RSS, MR and MN, MC and MS, MRC and MNC, MCC and MSC share their centroids"

# PORTS
# On metal2 from the bottom edge up to their tracks, left of the strap columns.
set x [expr {$next_column - 1.0}]
foreach name {VDDA VSSA GATE SENSE IBN IBC IBS VLOW PDB PD} {
    set yt [track_y $name]
    use_track $name $x
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$yt + 0.24}]
    via2 $x $yt
    pin $name metal2 $x 0.2
    set x [expr {$x - 1.0}]
}

# TRACKS
foreach net $nets {
    if {![info exists track_x0($net)]} {puts stderr "track $net has no connection"; exit 1}
    set yt [track_y $net]
    rect metal3 [expr {$track_x0($net) - 0.5}] [expr {$yt - $track_h / 2}] [expr {$track_x1($net) + 0.5}] [expr {$yt + $track_h / 2}]
}

# OUTPUT
flatten vi_ref
load vi_ref
select top cell
set cell_box [box values]
set width [expr {([lindex $cell_box 2] - [lindex $cell_box 0]) / 200.0}]
set height [expr {([lindex $cell_box 3] - [lindex $cell_box 1]) / 200.0}]
puts [format "vi_ref: %.2f x %.2f um, ports on the bottom edge at its left end" $width $height]
puts [format "vi_ref_area_um2 = %.0f" [expr {$width * $height}]]
file mkdir $root/build/gds
gds write $root/build/gds/vi_ref.gds
if {[feedback count] > 0} {puts stderr "GDS output: [feedback count] problems"; exit 1}
quit -noprompt
