# Magic script for ota_bias: run from the project root, writes build/gds/ota_bias.gds
drc off
snap internal
set root [pwd]
set internal_per_um 200

# FLOOR PLAN (um), bottom to top
# Rows of single-finger devices drawn by the kit's generator, a tap strip under and
# over each row, under each row its own bundle of metal3 tracks (one a net of that row), every terminal
# rising on metal2 straight down to its track, and metal4 spines at the left joining each net's tracks;
# the ports are labelled on their spines at the bottom edge. Rows from the bottom: the four poly
# resistors (serpentines from the kit's generator), the start-up timer's chain MW (four rows of eight in a
# snake, each device's drain on the next one's source by metal1 in a row and by metal2 between rows), the
# NMOS mirror on VGN, the diodes and PD switches with the MIM CSX, the PMOS mirror on VGP, and the PMOS
# diodes, injector and PD switches (n-wells on VDDA). Each row ends in a dummy at both sides, every
# terminal on the row's rail.
set x_core 2.0
set track_pitch 1.2
set track_h 0.6
set spine_pitch 1.0
proc um {value} { return [expr {int(round($value * $::internal_per_um))}] }
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name n $layer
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
# spines: one a net, in order of first use, leftwards from the rows
proc spine_x {net} {
    if {![info exists ::spine($net)]} {
        set ::spine($net) [expr {$::x_core - 2.5 - [array size ::spine] * $::spine_pitch}]
    }
    return $::spine($net)
}
# metal2 from (x, top) straight down to the row's track of net, via2 there
proc riser {net x top} {
    set yt $::track($net)
    set ::track_x1($net) [expr {max($::track_x1($net), $x)}]
    rect metal2 [expr {$x - 0.13}] [expr {$yt - 0.24}] [expr {$x + 0.13}] $top
    via2 $x $yt
}
# a horizontal tap strip centred on y from x0 to x1: n-tap (well) or p-tap (substrate)
proc tap {kind x0 x1 y} {
    set d [dict get {n nsd p psd} $kind]
    set c [dict get {n nsc p psc} $kind]
    rect $d $x0 [expr {$y - 0.35}] $x1 [expr {$y + 0.35}]
    rect locali [expr {$x0 + 0.15}] [expr {$y - 0.2}] [expr {$x1 - 0.15}] [expr {$y + 0.2}]
    rect $c [expr {$x0 + 0.15}] [expr {$y - 0.15}] [expr {$x1 - 0.15}] [expr {$y + 0.15}]
    rect viali [expr {$x0 + 0.15}] [expr {$y - 0.15}] [expr {$x1 - 0.15}] [expr {$y + 0.15}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$y - 0.23}] [expr {$x1 - 0.1}] [expr {$y + 0.23}]
}

# DEVICES
# The kit's generator draws at the origin of the cell being edited, so each size is drawn once in a cell
# of its own and placed; the whole is flattened before it is written. Gate contacts on top only.
proc device_cell {model width length} {
    set cell ota_bias_[string map {. p} "${model}_${width}_$length"]
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {return $cell}
    load $cell
    box values 0 0 0 0
    if {$model eq "snake"} {
        set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
        dict set p l $length; dict set p nx $width; dict set p snake 1; dict set p guard 0
        sky130::sky130_fd_pr__res_high_po_1p41_draw $p
    } elseif {$model eq "mim"} {
        set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        dict set p w $width; dict set p l $length
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    } else {
        set p [sky130::sky130_fd_pr__${model}_defaults]
        dict set p w $width; dict set p l $length; dict set p nf 1; dict set p guard 0; dict set p botc 0
        sky130::sky130_fd_pr__${model}_draw $p
    }
    load ota_bias_drawn
    return $cell
}
proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
}


# ROW
# kind n (p-substrate, taps on VSSA) or p (n-well on VDDA). Each item is {tag model W L S G D}; a
# serpentine resistor is {tag snake NX L A - B} (NX segments of l = L, both ends at the bottom) and a MIM
# {tag mim W L TOP - BOTTOM}. A terminal on a net named =NAME gets no riser: the two strips on it are
# joined directly (metal1 along a row, metal2 between rows over the same x). Dummies (tag D) are added at
# both ends, a copy of the end item with every terminal on the row's rail. Transistors of unequal W are
# centred on one line, so that the centroid of a group of mixed fingers lies where their gates' does.
# Records each item's centre.
proc row {kind items} {
    set rail [expr {$kind eq "n" ? "VSSA" : "VDDA"}]
    foreach end [list [lindex $items 0] [lindex $items end]] {
        lassign $end tag model width length
        if {$model in {snake mim}} {set model nfet_01v8; set width 1; set length 1}
        lappend dummies [list D $model $width $length $rail $rail $rail]
    }
    set items [concat [lrange $dummies 0 0] $items [lrange $dummies 1 1]]
    set nets [list $rail]
    set height 0.0
    set wmax 0.0
    foreach item $items {
        lassign $item tag model width length s g d
        foreach net [list $s $g $d] {
            if {$net ne "-" && [string index $net 0] ne "=" && [lsearch -exact $nets $net] < 0} {lappend nets $net}
        }
        if {$model in {snake mim}} {
            set h [lindex [cell_size [device_cell $model $width $length]] 1]
        } else {
            set h [expr {$width + 0.3}]
            set wmax [expr {max($wmax, $width)}]
        }
        set height [expr {max($height, $h)}]
    }
    array unset ::track
    array unset ::track_x1
    set y $::row_y
    foreach net $nets {
        set ::track($net) [expr {$y + $::track_h / 2}]
        set ::track_x1($net) $::x_core
        set y [expr {$y + $::track_pitch}]
    }
    set y_tap0 [expr {$y + 0.9}]
    set ybot [expr {$y_tap0 + 1.0}]
    set y_tap1 [expr {$ybot + $height + 1.0}]
    set ybase $ybot
    set cursor $::x_core
    foreach item $items {
        lassign $item tag model width length s g d
        set cell [device_cell $model $width $length]
        set ybot $ybase
        if {$model eq "snake"} {
            # contact heads (1.41 x 2.16 um at the bottom corners): mcon and metal1 over each, via1, riser
            lassign [cell_size $cell] cw ch
            set xr [expr {$cursor + 0.6}]
            place $cell [expr {$xr + $cw / 2}] [expr {$ybot + $ch / 2}]
            foreach net [list $s $d] x0 [list $xr [expr {$xr + $cw - 1.41}]] {
                rect viali [expr {$x0 + 0.08}] [expr {$ybot + 0.085}] [expr {$x0 + 1.33}] [expr {$ybot + 2.07}]
                rect metal1 [expr {$x0 + 0.05}] $ybot [expr {$x0 + 1.36}] [expr {$ybot + 2.16}]
                set xv [expr {$x0 + 0.705}]
                via1 $xv [expr {$ybot + 0.5}]
                riser $net $xv [expr {$ybot + 0.75}]
            }
            puts [format "%s: %d segments of l = %.3f um" $tag $width $length]
            set cursor [expr {$xr + $cw + 1.0}]
            continue
        }
        if {$model eq "mim"} {
            # top plate (metal4) and the bottom plate's metal4 contact at the right edge drop on metal4
            # straps to their tracks
            set xc [expr {$cursor + 6.5}]
            set yc [expr {$ybot + $length / 2 + 0.2}]
            place $cell $xc $yc
            foreach net [list $s $d] x0 [list [expr {$xc - 0.5}] [expr {$xc + $width / 2 + 0.45}]] \
                    x1 [list [expr {$xc + 0.5}] [expr {$xc + $width / 2 + 0.89}]] {
                set yt $::track($net)
                set xm [expr {($x0 + $x1) / 2}]
                set ::track_x1($net) [expr {max($::track_x1($net), $xm)}]
                rect metal4 $x0 [expr {$yt - 0.25}] $x1 $yc
                via3 $xm $yt
            }
            set cursor [expr {$xc + $width / 2 + 2.5}]
            continue
        }
        set width [expr {double($width)}]
        set length [expr {double($length)}]
        set ybot [expr {$ybase + ($wmax - $width) / 2}]
        set off [expr {$kind eq "n" ? 0.155 : 0.18}]
        set bar [expr {$kind eq "n" ? 0.12 : 0.14}]
        set xo [expr {$cursor + 0.6 + $length / 2 + 0.29}]
        set yo [expr {$ybot + $width / 2 + $off}]
        place $cell $xo $yo
        set xs [expr {$xo - $length / 2 - 0.145}]
        set xd [expr {$xo + $length / 2 + 0.145}]
        set xg [expr {$xd + 0.9}]
        set y_via [expr {$ybot + 0.25}]
        set y_bar [expr {$yo + $width / 2 + $bar}]
        foreach net [list $s $d] x [list $xs $xd] {
            if {[string index $net 0] eq "="} {
                lappend ::link($net) [list $x $y_via]
            } else {
                via1 $x $y_via
                riser $net $x [expr {$y_via + 0.25}]
            }
        }
        rect metal1 $xo [expr {$y_bar - 0.115}] [expr {$xg + 0.13}] [expr {$y_bar + 0.115}]
        via1 $xg [expr {$y_bar + 0.135}]
        riser $g $xg [expr {$y_bar + 0.3}]
        lappend ::centre($tag) [list $xo $yo]
        set cursor [expr {$xg + 0.75}]
    }
    set tk [expr {$kind eq "n" ? "p" : "n"}]
    set xt [expr {$::x_core - 0.4}]
    tap $tk [expr {$xt - 0.5}] $cursor $y_tap0
    tap $tk [expr {$xt - 0.5}] $cursor $y_tap1
    rect via1 [expr {$xt - 0.13}] [expr {$y_tap0 - 0.13}] [expr {$xt + 0.13}] [expr {$y_tap0 + 0.13}]
    rect via1 [expr {$xt - 0.13}] [expr {$y_tap1 - 0.13}] [expr {$xt + 0.13}] [expr {$y_tap1 + 0.13}]
    riser $rail $xt [expr {$y_tap1 + 0.2}]
    if {$kind eq "p"} {
        rect nwell [expr {$xt - 1.0}] [expr {$y_tap0 - 0.7}] [expr {$cursor + 0.5}] [expr {$y_tap1 + 0.7}]
    }
    foreach net $nets {
        set xs [spine_x $net]
        set yt $::track($net)
        rect metal3 [expr {$xs - 0.25}] [expr {$yt - $::track_h / 2}] [expr {$::track_x1($net) + 0.3}] [expr {$yt + $::track_h / 2}]
        via3 $xs $yt
        if {![info exists ::spine_y0($net)]} {set ::spine_y0($net) $yt}
        set ::spine_y1($net) $yt
    }
    set ::row_right [expr {max($::row_right, $cursor)}]
    set ::row_y [expr {$y_tap1 + 2.5}]
}
# width and height of a generated cell, um
proc cell_size {cell} {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    load ota_bias_drawn
    return [list [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
}
# the direct joins of the =NAME nets: two strips each, on one row (metal1) or over one x (metal2)
proc links {} {
    foreach net [array names ::link] {
        if {[llength $::link($net)] != 2} {puts stderr "link $net has [llength $::link($net)] ends"; exit 1}
        lassign $::link($net) a b
        lassign $a xa ya
        lassign $b xb yb
        if {abs($ya - $yb) < 1e-6} {
            rect metal1 [expr {min($xa, $xb) - 0.115}] [expr {$ya - 0.25}] [expr {max($xa, $xb) + 0.115}] [expr {$ya + 0.25}]
        } elseif {abs($xa - $xb) < 1e-6} {
            via1 $xa $ya
            via1 $xb $yb
            rect metal2 [expr {$xa - 0.13}] [expr {min($ya, $yb) - 0.2}] [expr {$xa + 0.13}] [expr {max($ya, $yb) + 0.2}]
        } else {
            puts stderr "link $net: ends neither on one row nor over one x"; exit 1
        }
    }
}
# Prints the centroid offset of each device of a group from the group's first device, fails unless 0.
proc centroid {args} {
    foreach tag $args {
        set sx 0.0; set sy 0.0
        foreach c $::centre($tag) {set sx [expr {$sx + [lindex $c 0]}]; set sy [expr {$sy + [lindex $c 1]}]}
        set n [llength $::centre($tag)]
        set cx($tag) [expr {$sx / $n}]; set cy($tag) [expr {$sy / $n}]
    }
    set a [lindex $args 0]
    foreach b [lrange $args 1 end] {
        set offset [expr {hypot($cx($a) - $cx($b), $cy($a) - $cy($b))}]
        puts [format "placement: %s/%s centroid offset %.4f um (%d and %d fingers)" $a $b $offset \
            [llength $::centre($a)] [llength $::centre($b)]]
        if {$offset > 1e-6} {puts stderr "placement: $a and $b do not share a centroid"; exit 1}
    }
}

load ota_bias_drawn
set row_y 2.0
set row_right 0.0

# ROW 1: the resistors, each one serpentine of even segments (both ends at the bottom). Magic counts a
# serpentine's bends short, so each segment's l was set by extracting the drawn device until it gave the
# sheet's L (the match checks L within 1 %): RB L 170 as 6 x 28.92 (extracted 170.07), RCN and RDS L 350
# as 10 x 35.69 (349.73), RCP L 260 as 8 x 33.14 (259.81).
row n {{RB snake 6 28.92 RS - VSSA} {RCN snake 10 35.69 CNS - VSSA} {RCP snake 8 33.14 CPS - VDDA}
       {RDS snake 10 35.69 DS - VSSA}}

# ROWS 2 TO 5: the timer chain MW[31:0] (W 0.5, L 20), a snake of four rows of eight; MW[0] on VSSA,
# MW[31] on SX. Left to right in rows 2 and 4, right to left in rows 3 and 5.
for {set r 0} {$r < 4} {incr r} {
    set items {}
    for {set i 0} {$i < 8} {incr i} {
        set k [expr {$r % 2 ? 8 * $r + 7 - $i : 8 * $r + $i}]
        set lo [expr {$k == 0 ? "VSSA" : "=W$k"}]
        set hi [expr {$k == 31 ? "SX" : "=W[expr {$k + 1}]"}]
        if {$r % 2} {lappend items [list MW nfet_01v8 0.5 20 $hi VDDA $lo]} else {lappend items [list MW nfet_01v8 0.5 20 $lo VDDA $hi]}
    }
    row n $items
}
links

# ROW 6: the NMOS mirror on VGN, MN2 (eight fingers W 4) with MN1, MN3 and MN5 (W 4 each as two fingers
# of 2), mirror-symmetric about the row's centre: 2 2 3 2 5 2 1 1 2 5 2 3 2 2
set mn2 {MN2 nfet_01v8 4 4 RS VGN VGP}
set mn1 {MN1 nfet_01v8 2 4 VSSA VGN VGN}
set mn3 {MN3 nfet_01v8 2 4 VSSA VGN VCT}
set mn5 {MN5 nfet_01v8 2 4 VSSA VGN VCP}
row n [list $mn2 $mn2 $mn3 $mn2 $mn5 $mn2 $mn1 $mn1 $mn2 $mn5 $mn2 $mn3 $mn2 $mn2]
centroid MN2 MN1 MN3 MN5

# ROW 7: the NMOS diodes, the PD switches of VGN and SX, and the timer's MIM CSX (10 x 10 um, SX on top)
row n {{MDC nfet_01v8 1 4 CNS VCN VCN} {MNS nfet_01v8 8 4 DS VGS VGS} {MPD_VGN nfet_01v8 1 0.5 VSSA PD VGN}
       {MPD_SX nfet_01v8 1 0.5 VSSA PD SX} {CSX mim 10 10 SX - VSSA}}

# ROW 8, n-well on VDDA: the PMOS mirror on VGP, MP1 to MP5 (W 5 each as two fingers of 2.5),
# mirror-symmetric: 1 2 3 4 5 5 4 3 2 1
foreach {i net} {1 VGP 2 VGN 3 SX 4 VCN 5 VGS} {set mp$i [list MP$i pfet_01v8_lvt 2.5 4 VDDA VGP $net]}
row p [list $mp1 $mp2 $mp3 $mp4 $mp5 $mp5 $mp4 $mp3 $mp2 $mp1]
centroid MP1 MP2 MP3 MP4 MP5

# ROW 9: the PMOS diodes MDP and MDQ (W 80 as four fingers of 20), the injector MSI through its PD switch
# MSE, and VGP's PD switch
set mdq {MDQ pfet_01v8_lvt 20 1 CPS VCP VCP}
row p [list {MDP pfet_01v8_lvt 1 2 VDDA VCT VCT} $mdq $mdq $mdq $mdq {MSI pfet_01v8_lvt 2 1 INJ SX VGN} \
    {MSE pfet_01v8 4 0.5 VDDA PD INJ} {MPD_VGP pfet_01v8 1 0.5 VDDA PDB VGP}]

# SPINES AND PINS
set ports {VDDA VSSA VGP VCT VGN VCN VCP VGS PD PDB}
foreach net [array names spine] {
    set xs $spine($net)
    set y0 $spine_y0($net)
    if {[lsearch -exact $ports $net] >= 0} {set y0 0.0}
    rect metal4 [expr {$xs - 0.25}] [expr {$y0 - 0.25}] [expr {$xs + 0.25}] [expr {$spine_y1($net) + 0.25}]
    if {[lsearch -exact $ports $net] >= 0} {pin $net metal4 $xs 0.1}
}
foreach net $ports {
    if {![info exists spine($net)]} {puts stderr "port $net has no spine"; exit 1}
}

# OUTPUT
flatten ota_bias
load ota_bias
select top cell
set bbox [box values]
set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
puts [format "ota_bias: %.2f x %.2f um, pins on metal4 spines at the bottom edge" $width $height]
puts [format "ota_bias_area_um2 = %.0f" [expr {$width * $height}]]
file mkdir $root/build/gds
gds write $root/build/gds/ota_bias.gds
if {[feedback count] > 0} {puts stderr "GDS output: [feedback count] problems"; exit 1}
quit -noprompt
