# Magic script for ota_fc: run from the project root, writes build/gds/ota_fc.gds
drc off
snap internal
set root [pwd]
set internal_per_um 200

# FLOOR PLAN (um), bottom to top
# Rows of single-finger devices, each drawn by the kit's generator, with a substrate or well tap strip
# under and over the row. Under each row lies its own bundle of metal3 tracks for its sources and drains,
# over it a second bundle for its gates, one track a net; every terminal runs on metal2 straight down or
# up to its track. Left of the rows stand metal4 spines, one a net, which join each row's tracks of that
# net by a via3; the ports are labelled on their spines at the bottom edge. Rows from the bottom: the slew
# assist and clamp NMOS, the folding sinks' resistors, the folding cascodes, the folding sinks, the input
# quad (two rows in one n-well on TAIL, next to the folding devices so that FA and FB stay short), the
# comparator pair (its own n-well on QT), the tail and small PMOS, the load cascodes, the load mirror
# (n-wells on VDDA). Each row ends in a dummy at both sides, every terminal on the row's rail.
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
# metal2 from (x, y) straight down or up to the row's track of net in bundle b (below) or t (above),
# via2 there
proc riser {net bundle x y} {
    set yt $::track($net,$bundle)
    set ::track_x1($net,$bundle) [expr {max($::track_x1($net,$bundle), $x)}]
    rect metal2 [expr {$x - 0.13}] [expr {min($yt - 0.24, $y)}] [expr {$x + 0.13}] [expr {max($yt + 0.24, $y)}]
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
    set cell ota_fc_[string map {. p} "${model}_${width}_$length"]
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {return $cell}
    load $cell
    box values 0 0 0 0
    if {$model eq "res"} {
        set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
        dict set p l $length; dict set p nx 1; dict set p snake 0; dict set p guard 0
        sky130::sky130_fd_pr__res_high_po_1p41_draw $p
    } else {
        set p [sky130::sky130_fd_pr__${model}_defaults]
        dict set p w $width; dict set p l $length; dict set p nf 1; dict set p guard 0; dict set p botc 0
        sky130::sky130_fd_pr__${model}_draw $p
    }
    load ota_fc_drawn
    return $cell
}
proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
}

# ROW
# kind n (p-substrate, taps on VSSA) or p (n-well on net well). Each item is {tag model W L S G D}; a
# resistor is {tag res 1.41 L A - B}, end A at the bottom. Dummies (tag D) are added at both ends, a copy
# of the end item with every terminal on the row's rail. Sources, drains and a resistor's bottom end drop
# to a bundle of tracks under the row; gates and a resistor's top end rise to a second bundle over it, so
# that no gate riser runs beside a drain strip. Records each item's centre by tag.
proc row {kind well items} {
    set first [lindex $items 0]
    set last [lindex $items end]
    set rail [expr {$kind eq "n" ? "VSSA" : $well}]
    foreach end [list $first $last] {
        lassign $end tag model width length
        if {$model eq "res"} {set model nfet_01v8; set width 1; set length 1}
        lappend dummies [list D $model $width $length $rail $rail $rail]
    }
    set items [concat [lrange $dummies 0 0] $items [lrange $dummies 1 1]]
    # the row's nets: rail, sources and drains below; gates and resistor tops above
    set below [list $rail]
    set above {}
    set height 0.0
    foreach item $items {
        lassign $item tag model width length s g d
        set up [expr {$model eq "res" ? $d : $g}]
        foreach net [list $s [expr {$model eq "res" ? "-" : $d}]] {
            if {$net ne "-" && [lsearch -exact $below $net] < 0} {lappend below $net}
        }
        if {[lsearch -exact $above $up] < 0} {lappend above $up}
        set h [expr {$model eq "res" ? $length + 4.2 : $width + 0.3}]
        set height [expr {max($height, $h)}]
    }
    array unset ::track
    array unset ::track_x1
    set y $::row_y
    foreach net $below {
        set ::track($net,b) [expr {$y + $::track_h / 2}]
        set ::track_x1($net,b) $::x_core
        set y [expr {$y + $::track_pitch}]
    }
    set y_tap0 [expr {$y + 0.9}]
    set ybot [expr {$y_tap0 + 1.0}]
    set y_tap1 [expr {$ybot + $height + 1.0}]
    set y [expr {$y_tap1 + 1.2}]
    foreach net $above {
        set ::track($net,t) [expr {$y + $::track_h / 2}]
        set ::track_x1($net,t) $::x_core
        set y [expr {$y + $::track_pitch}]
    }
    set cursor $::x_core
    foreach item $items {
        lassign $item tag model width length s g d
        set cell [device_cell $model $width $length]
        if {$model eq "res"} {
            set xc [expr {$cursor + 1.5}]
            place $cell $xc [expr {$ybot + $length / 2 + 2.08}]
            via1 $xc [expr {$ybot + 1.0}]
            riser $s b $xc [expr {$ybot + 1.25}]
            set yh [expr {$ybot + $length + 3.0}]
            via1 $xc $yh
            riser $d t $xc [expr {$yh - 0.25}]
            lappend ::centre($tag) [list $xc [expr {$ybot + $length / 2 + 2.08}]]
            set cursor [expr {$xc + 3.0}]
            continue
        }
        set width [expr {double($width)}]
        set length [expr {double($length)}]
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
        via1 $xs $y_via
        riser $s b $xs [expr {$y_via + 0.25}]
        via1 $xd $y_via
        riser $d b $xd [expr {$y_via + 0.25}]
        rect metal1 $xo [expr {$y_bar - 0.115}] [expr {$xg + 0.13}] [expr {$y_bar + 0.115}]
        via1 $xg [expr {$y_bar + 0.135}]
        riser $g t $xg [expr {$y_bar - 0.08}]
        lappend ::centre($tag) [list $xo $yo]
        set cursor [expr {$xg + 0.75}]
    }
    # taps under and over the row, joined at the left end to the rail's track below
    set tk [expr {$kind eq "n" ? "p" : "n"}]
    set xt [expr {$::x_core - 0.4}]
    tap $tk [expr {$xt - 0.5}] $cursor $y_tap0
    tap $tk [expr {$xt - 0.5}] $cursor $y_tap1
    rect via1 [expr {$xt - 0.13}] [expr {$y_tap0 - 0.13}] [expr {$xt + 0.13}] [expr {$y_tap0 + 0.13}]
    rect via1 [expr {$xt - 0.13}] [expr {$y_tap1 - 0.13}] [expr {$xt + 0.13}] [expr {$y_tap1 + 0.13}]
    riser $rail b $xt [expr {$y_tap1 + 0.2}]
    if {$kind eq "p"} {
        rect nwell [expr {$xt - 1.0}] [expr {$y_tap0 - 0.7}] [expr {$cursor + 0.5}] [expr {$y_tap1 + 0.7}]
    }
    # tracks, from their spine to their last riser, with a via3 on the spine
    foreach key [array names ::track] {
        lassign [split $key ,] net bundle
        set xs [spine_x $net]
        set yt $::track($key)
        rect metal3 [expr {$xs - 0.25}] [expr {$yt - $::track_h / 2}] [expr {$::track_x1($key) + 0.3}] [expr {$yt + $::track_h / 2}]
        via3 $xs $yt
        if {![info exists ::spine_y0($net)] || $yt < $::spine_y0($net)} {set ::spine_y0($net) $yt}
        if {![info exists ::spine_y1($net)] || $yt > $::spine_y1($net)} {set ::spine_y1($net) $yt}
    }
    set ::row_right [expr {max($::row_right, $cursor)}]
    set ::row_y [expr {$y + 1.5}]
}

# CENTROIDS
# Prints each matched group's centroid offset (the distance between its two devices' centroids) and
# fails unless it is 0.
proc centroid {a b} {
    foreach tag [list $a $b] {
        set sx 0.0; set sy 0.0
        foreach c $::centre($tag) {set sx [expr {$sx + [lindex $c 0]}]; set sy [expr {$sy + [lindex $c 1]}]}
        set n [llength $::centre($tag)]
        set cx($tag) [expr {$sx / $n}]; set cy($tag) [expr {$sy / $n}]
    }
    set offset [expr {hypot($cx($a) - $cx($b), $cy($a) - $cy($b))}]
    puts [format "placement: %s/%s centroid offset %.4f um (%d and %d fingers)" $a $b $offset \
        [llength $::centre($a)] [llength $::centre($b)]]
    if {$offset > 1e-6} {puts stderr "placement: $a and $b do not share a centroid"; exit 1}
}
# ABBA... strings to items
proc pattern {letters a b} {
    set out {}
    foreach c [split $letters ""] {lappend out [dict get [list A $a B $b] $c]}
    return $out
}

load ota_fc_drawn
set row_y 2.0
set row_right 0.0

# ROW 1, NMOS: slew-assist comparator's mirror and sink, the assist switch and its limiter, the VREF
# detector (MVD, W 80 as four fingers of 20) and the clamp's inverters
set mal {MAL nfet_01v8 4 4 VSSA VGN AL}
set mvd {MVD nfet_01v8_lvt 20 1 VSSA INN VLOW}
set mqn2 {MQN2 nfet_01v8 1 2 VSSA QB EN}
row n VSSA [list {MQN1 nfet_01v8 1 2 VSSA QB QB} $mqn2 $mqn2 $mqn2 $mqn2 {MAS nfet_01v8_lvt 2 0.5 AL EN OUT} \
    $mal $mal $mal $mal $mal $mal $mal $mal $mvd $mvd $mvd $mvd \
    {MON nfet_01v8 1 1 VSSA VLOW VON} {MEN nfet_01v8 1 1 VSSA VLOW EN}]

# ROW 2: the folding sinks' resistors RSA and RSB, each two straight halves in series (L 57.965 each), A B B A
row n VSSA [list {RSA res 1.41 57.965 SA - RAM} {RSB res 1.41 57.965 SB - RBM} \
    {RSB res 1.41 57.965 VSSA - RBM} {RSA res 1.41 57.965 VSSA - RAM}]
centroid RSA RSB

# ROW 3: folding cascodes MCA/MCB (W 8 as two fingers of 4), A B B A
row n VSSA [pattern ABBA {MCA nfet_01v8 4 1 FA VCN XA} {MCB nfet_01v8 4 1 FB VCN OUT}]
centroid MCA MCB

# ROW 4: folding sinks MSA/MSB (3 x W 8 as six fingers of 4 each), ABBA ABBA ABBA
row n VSSA [pattern ABBAABBAABBA {MSA nfet_01v8 4 4 SA VGS FA} {MSB nfet_01v8 4 4 SB VGS FB}]
centroid MSA MSB

# ROWS 5 AND 6, n-well on TAIL: the input pair (8 x W 40 a side, drawn as sixteen fingers of 20 a side),
# ABBA over BAAB
set m1 {M1 pfet_01v8_lvt 20 2 TAIL INP FA}
set m2 {M2 pfet_01v8_lvt 20 2 TAIL INN FB}
row p TAIL [pattern ABBAABBAABBAABBA $m1 $m2]
row p TAIL [pattern BAABBAABBAABBAAB $m1 $m2]
centroid M1 M2

# ROW 7, n-well on QT: the comparator pair, one unit (MQA) amid four (MQB)
set mqb {MQB pfet_01v8_lvt 2 1 QT INN QB}
row p QT [list $mqb $mqb {MQA pfet_01v8_lvt 2 1 QT INP EN} $mqb $mqb]

# ROW 8, n-well on VDDA: tail and its cascode, the comparator's tail, the clamp's pull-ups and MPU
set mt {MT pfet_01v8_lvt 5 4 VDDA VGP TL}
set mtc {MTC pfet_01v8_lvt 20 4 TL VCT TAIL}
row p VDDA [list $mt $mt $mt $mt $mtc $mtc $mtc $mtc {MQT pfet_01v8_lvt 5 4 VDDA VGP QT} \
    {MXP pfet_01v8_lvt 1 16 VDDA VGP VLOW} {MOP pfet_01v8_lvt 1 8 VDDA VGP VON} {MPU pfet_01v8_lvt 2 1 VDDA VON OUT}]

# ROW 9: load cascodes MLCA/MLCB (W 80 as four fingers of 20), ABBA ABBA
row p VDDA [pattern ABBAABBA {MLCA pfet_01v8_lvt 20 1 LA VCP XA} {MLCB pfet_01v8_lvt 20 1 LB VCP OUT}]
centroid MLCA MLCB

# ROW 10: load mirror MLA/MLB (W 80 as four fingers of 20), ABBA ABBA
row p VDDA [pattern ABBAABBA {MLA pfet_01v8_lvt 20 2 VDDA XA LA} {MLB pfet_01v8_lvt 20 2 VDDA XA LB}]
centroid MLA MLB

# SPINES AND PINS
set ports {VDDA VSSA INP INN OUT VGP VCP VCT VGN VGS VCN VLOW}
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
flatten ota_fc
load ota_fc
select top cell
set bbox [box values]
set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
puts [format "ota_fc: %.2f x %.2f um, pins on metal4 spines at the bottom edge" $width $height]
puts [format "ota_fc_area_um2 = %.0f" [expr {$width * $height}]]
file mkdir $root/build/gds
gds write $root/build/gds/ota_fc.gds
if {[feedback count] > 0} {puts stderr "GDS output: [feedback count] problems"; exit 1}
quit -noprompt
