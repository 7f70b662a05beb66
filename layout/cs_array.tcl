# Magic script for cs_array: run from the project root, writes build/gds/cs_array.gds
drc off
snap internal
set root [pwd]
set internal_per_um 200

# PLACEMENT, TOP ROW FIRST
# Entries are the cell index N of C[N]; D is the schematic's own dummy. The 16 x 16 units sit inside
# a ring of dummy tiles. The thermometer cells are mirrored into all four quadrants, so each has one
# tile in every 4 x 4 block; bit 3 has two tiles a quadrant, bit 2 one, bit 1 is a diagonal pair and
# bit 0 a centre tile.
set placement {
    {12 11 14 13  7 10  9  8  8  9 10  7 13 14 11 12}
    { 8  7 10  9  3  6  5  4  4  5  6  3  9 10  7  8}
    { 4  3  6  5 15 18 17 16 16 17 18 15  5  6  3  4}
    {16 15 18 17 11 14 13 12 12 13 14 11 17 18 15 16}
    { 5  4  2  6 18 17 16 15 15 16 17 18  6  2  4  5}
    {17 16 15 18 14 13 12 11 11 12 13 14 18 15 16 17}
    {13 12 11 14 10  9  8  7  7  8  9 10 14 11 12 13}
    { 9  8  7 10  6  5  4  D  1  4  5  6 10  7  8  9}
    { 9  8  7 10  6  5  4  1  0  4  5  6 10  7  8  9}
    {13 12 11 14 10  9  8  7  7  8  9 10 14 11 12 13}
    {17 16 15 18 14 13 12 11 11 12 13 14 18 15 16 17}
    { 5  4  2  6 18 17 16 15 15 16 17 18  6  2  4  5}
    {16 15 18 17 11 14 13 12 12 13 14 11 17 18 15 16}
    { 4  3  6  5 15 18 17 16 16 17 18 15  5  6  3  4}
    { 8  7 10  9  3  6  5  4  4  5  6  3  9 10  7  8}
    {12 11 14 13  7 10  9  8  8  9 10  7 13 14 11 12}
}

# grid row and column of every unit, ring included (row 0 at the bottom)
set tiles {}
for {set line 0} {$line < 16} {incr line} {
    for {set col 0} {$col < 16} {incr col} {
        lappend tiles [expr {16 - $line}] [expr {$col + 1}] [lindex $placement $line $col]
    }
}

# CENTROID CHECK
# Every cell's centroid must be the array centre (row and column 8.5). Bit 0 is one tile, so it
# sits half a tile off in each direction, exactly. Cells of 4 units or more also need their share
# in each quadrant, and every cell but bit 0 must be point-symmetric about the centre.
foreach {row col entry} $tiles {set at($row,$col) $entry}
set units_of {18 16 17 16 16 16 15 16 14 16 13 16 12 16 11 16 10 16 9 16 8 16 7 16 6 16 5 16 4 16 \
              3 8 2 4 1 2 0 1 D 1}
foreach {cell count} $units_of {
    set sum_row 0.0; set sum_col 0.0; set n 0
    foreach {row col entry} $tiles {
        if {$entry eq $cell} {set sum_row [expr {$sum_row + $row}]; set sum_col [expr {$sum_col + $col}]; incr n}
    }
    if {$n != $count} {puts stderr "placement: C\[$cell\] has $n tiles, not $count"; exit 1}
    set off_row [expr {$sum_row / $n - 8.5}]
    set off_col [expr {$sum_col / $n - 8.5}]
    set expected [expr {$cell eq "0" || $cell eq "D" ? 0.5 : 0.0}]
    if {abs(abs($off_row) - $expected) > 1e-9 || abs(abs($off_col) - $expected) > 1e-9} {
        puts stderr "placement: centroid of $cell off the centre by ($off_row, $off_col) tiles"; exit 1
    }
    if {$count >= 4} {
        foreach quadrant {0 1 2 3} {set in($quadrant) 0}
        foreach {row col entry} $tiles {
            if {$entry eq $cell} {incr in([expr {($row > 8) * 2 + ($col > 8)}])}
        }
        foreach quadrant {0 1 2 3} {
            if {$in($quadrant) != $count / 4} {puts stderr "placement: $cell has $in($quadrant) tiles in quadrant $quadrant"; exit 1}
        }
    }
}
foreach {row col entry} $tiles {
    if {$entry ne "0" && $entry ne "D" && $at([expr {17 - $row}],[expr {17 - $col}]) ne $entry} {
        puts stderr "placement: $entry at row $row, column $col has no point-symmetric twin"; exit 1
    }
}
puts "placement: every cell's centroid is the array centre (bit 0 and the dummy half a tile off), with its share in each quadrant"

# GEOMETRY (um)
# A tile is the unit (diffusion 10.58 x 2.5 at x 0, y 2.0) and, to its right, a channel of 19 drain
# tracks on metal2, track N for cell N. Each row has a VSSA strap with a substrate tap at its foot.
set tile_x 21.0
set tile_y 5.5
set device_x 5.29 ;# device centre in its tile
set device_y 3.405
set track_x0 11.0 ;# track N: x = track_x0 + N * track_pitch, 0.3 wide
set track_pitch 0.5
set stub_y0 2.9   ;# drain stub, metal1 across the channel
set stub_y1 3.5
set strap_w 1.5   ;# VSSA strap, metal1
set array_w [expr {18 * $tile_x}]
set bus_y0 100.0  ;# drain bus N, metal3 above the array
set bus_pitch 0.9
set bus_w 0.5
set casc_y 119.0  ;# bottom of the cascodes' diffusion
set strap_top_y [expr {$casc_y + 5.4}] ;# top VSSA strap with the cascodes' and switches' substrate tap
set cell_bar_y 127.2 ;# cell node C[N], metal2 under the switch pair, 0.4 high
set switch_y 130.0   ;# switch centres
set switch_pitch 3.4 ;# IOUTN switch right of the IOUTP one
set ioutp_y 132.6    ;# output buses, metal3, 1 um high
set ioutn_y 135.6    ;# 2 um gap: less coupling costs IOUTN longer risers
set bus_out_w 1.0
set top_y 137.4
set spine_w 10.0  ;# VSSA spines, metal1, left and right
set left_x0 [expr {-4.0 - $spine_w}]
set right_x0 [expr {19 * $tile_x + 4.0}]
set right_x1 [expr {$right_x0 + $spine_w}]
set vbn_x0 -2.6   ;# VBN spine, metal2
set vbc_x0 [expr {19 * $tile_x + 1.2}]

proc um {value} { return [expr {int(round($value * $::internal_per_um))}] }
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name n $layer
}
proc bus_y {cell} { return [expr {$::bus_y0 + $cell * $::bus_pitch}] }
proc track_x {col cell} { return [expr {$col * $::tile_x + $::track_x0 + $cell * $::track_pitch}] }

# DEVICES
# The kit's generator draws at the origin of the cell being edited, so each size is drawn once in a
# cell of its own and placed; the whole is flattened before it is written.
proc device {name width length fingers gate_side {model nfet_01v8}} {
    load $name
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $width; dict set p l $length; dict set p nf $fingers; dict set p guard 0
    if {$gate_side ne "both"} {dict set p [expr {$gate_side eq "top" ? "botc" : "topc"}] 0}
    sky130::sky130_fd_pr__${model}_draw $p
}
proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
}
device cs_array_unit 2.5 10 1 top
foreach {width fingers} {4 8 4 4 4 2 4 1 2 1} {device cs_array_casc_${width}_$fingers $width 0.5 $fingers bottom}
# At L = 0.15 the generator puts the gate contacts of even fingers below the diffusion and of odd ones above.
foreach {width fingers} {2.5 4 3 2 1.75 2 1 2} {
    device cs_array_switch_[string map {. p} [format %g $width]]_$fingers $width 0.15 $fingers both nfet_01v8_lvt
}

# TILES
load cs_array_drawn
for {set row 0} {$row < 18} {incr row} {
    for {set col 0} {$col < 18} {incr col} {
        place cs_array_unit [expr {$col * $tile_x + $device_x}] [expr {$row * $tile_y + $device_y}]
    }
}

# VSSA STRAPS AND SUBSTRATE TAPS
for {set row 0} {$row < 18} {incr row} {
    set y [expr {$row * $tile_y}]
    rect metal1 $left_x0 $y $right_x1 [expr {$y + $strap_w}]
    rect psd -3.0 [expr {$y + 0.2}] [expr {$array_w + 20.0}] [expr {$y + 1.3}]
    rect locali -2.8 [expr {$y + 0.35}] [expr {$array_w + 19.8}] [expr {$y + 1.15}]
    rect psc -2.8 [expr {$y + 0.4}] [expr {$array_w + 19.8}] [expr {$y + 1.1}]
    rect viali -2.8 [expr {$y + 0.45}] [expr {$array_w + 19.8}] [expr {$y + 1.05}]
}
rect metal1 $left_x0 0 [expr {$left_x0 + $spine_w}] $top_y
rect metal1 $right_x0 0 $right_x1 $top_y

# SOURCES TO VSSA, DUMMIES SHORTED
# Ring tiles and the schematic's dummy get gate and drain tied to their source.
set dummy_tiles {}
for {set i 0} {$i < 18} {incr i} {
    lappend dummy_tiles 0 $i 17 $i
    if {$i > 0 && $i < 17} {lappend dummy_tiles $i 0 $i 17}
}
foreach {row col entry} $tiles {
    if {$entry eq "D"} {lappend dummy_tiles $row $col}
}
for {set row 0} {$row < 18} {incr row} {
    for {set col 0} {$col < 18} {incr col} {
        set x [expr {$col * $tile_x}]
        set y [expr {$row * $tile_y}]
        rect metal1 [expr {$x + 0.03}] [expr {$y + 1.4}] [expr {$x + 0.26}] [expr {$y + 2.1}]
    }
}
foreach {row col} $dummy_tiles {
    set x [expr {$col * $tile_x}]
    set y [expr {$row * $tile_y}]
    rect metal1 [expr {$x + 10.32}] [expr {$y + 1.4}] [expr {$x + 10.55}] [expr {$y + 2.1}]
    rect metal1 [expr {$x + 0.03}] [expr {$y + 4.3}] [expr {$x + 0.45}] [expr {$y + 4.89}]
}

# VBN ALONG THE ROWS
# metal1 gate pad, via1, metal2, via2 to a metal3 line per row, joined by a metal2 spine at the left
for {set row 1} {$row < 17} {incr row} {
    set y [expr {$row * $tile_y}]
    rect metal3 $vbn_x0 [expr {$y + 4.6}] [expr {16 * $tile_x + 6.6}] [expr {$y + 5.2}]
    rect via2 [expr {$vbn_x0 + 0.36}] [expr {$y + 4.76}] [expr {$vbn_x0 + 0.64}] [expr {$y + 5.04}]
}
foreach {row col entry} $tiles {
    if {$entry eq "D"} continue
    set x [expr {$col * $tile_x}]
    set y [expr {$row * $tile_y}]
    rect metal1 [expr {$x + 4.0}] [expr {$y + 4.66}] [expr {$x + 6.6}] [expr {$y + 5.05}]
    rect metal2 [expr {$x + 4.0}] [expr {$y + 4.66}] [expr {$x + 6.6}] [expr {$y + 5.05}]
    rect via1 [expr {$x + 4.2}] [expr {$y + 4.72}] [expr {$x + 4.46}] [expr {$y + 4.98}]
    rect via2 [expr {$x + 6.1}] [expr {$y + 4.72}] [expr {$x + 6.38}] [expr {$y + 5.0}]
}
rect metal2 $vbn_x0 $tile_y [expr {$vbn_x0 + 1.0}] $top_y

# DRAIN STUBS AND VIAS
# Each unit's drain crosses the channel on metal1 and drops a via1 on its own cell's track.
foreach {row col entry} $tiles {
    if {$entry eq "D"} continue
    set x [expr {$col * $tile_x}]
    set y [expr {$row * $tile_y}]
    rect metal1 [expr {$x + 10.32}] [expr {$y + $stub_y0}] [expr {$x + 20.45}] [expr {$y + $stub_y1}]
    set xt [track_x $col $entry]
    rect via1 [expr {$xt + 0.02}] [expr {$y + 3.07}] [expr {$xt + 0.28}] [expr {$y + 3.33}]
    if {![info exists lowest($col,$entry)] || $row < $lowest($col,$entry)} {set lowest($col,$entry) $row}
}

# DRAIN TRACKS AND BUSES
# A track runs from its lowest unit up to its cell's bus; the bus runs to the cascode's source.
foreach key [array names lowest] {
    lassign [split $key ,] col cell
    set xt [track_x $col $cell]
    set yb [bus_y $cell]
    rect metal2 $xt [expr {$lowest($key) * $tile_y + $stub_y0}] [expr {$xt + 0.3}] [expr {$yb + $bus_w}]
    rect via2 [expr {$xt + 0.01}] [expr {$yb + 0.11}] [expr {$xt + 0.29}] [expr {$yb + 0.39}]
}
for {set cell 0} {$cell <= 18} {incr cell} {
    set yb [bus_y $cell]
    set source_x [expr {$cell * $tile_x + 2.0}]
    set bus_x0 [expr {$source_x - 0.3}]
    set bus_x1 [expr {$source_x + 0.3}]
    foreach key [array names lowest *,$cell] {
        set xt [track_x [lindex [split $key ,] 0] $cell]
        set bus_x0 [expr {min($bus_x0, $xt - 0.1)}]
        set bus_x1 [expr {max($bus_x1, $xt + 0.4)}]
    }
    rect metal3 $bus_x0 $yb $bus_x1 [expr {$yb + $bus_w}]
    rect via2 [expr {$source_x - 0.14}] [expr {$yb + 0.11}] [expr {$source_x + 0.14}] [expr {$yb + 0.39}]
    set label_x [expr {$source_x + 0.6 < $bus_x1 - 0.3 ? $source_x + 0.6 : $source_x - 0.6}]
    pin unit_drain$cell metal3 $label_x [expr {$yb + 0.25}]
}

# CASCODES
# One per cell, at column N of the top row, fingers of 4 um (C[0]: 2 um). Sources (the outer strips)
# join on a metal2 bar that drops to the cell's bus. Drains join on a metal2 bar just above the
# diffusion, clear of the source strips to keep C[ ] small, and rise to the pin. The gate contacts sit
# at the bottom, on one metal1 bar that is VBC.
set cascodes {18 32 8 17 32 8 16 32 8 15 32 8 14 32 8 13 32 8 12 32 8 11 32 8 10 32 8 9 32 8 \
              8 32 8 7 32 8 6 32 8 5 32 8 4 32 8 3 16 4 2 8 2 1 4 1 0 2 1}
foreach {cell width fingers} $cascodes {
    set finger_w [expr {double($width) / $fingers}]
    set x0 [expr {$cell * $tile_x + 2.0}]
    set xc [expr {$x0 + $fingers * 0.395}]
    place cs_array_casc_[format %g $finger_w]_$fingers $xc [expr {$casc_y + $finger_w / 2.0 - 0.155}]
    set y_source [expr {$casc_y + 0.4}]
    set y_drain [expr {$casc_y + $finger_w + 0.45}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set xs [expr {$x0 + $strip * 0.79}]
        set yv [expr {$strip % 2 ? $y_drain : $y_source}]
        if {$strip % 2} {rect metal1 [expr {$xs - 0.115}] [expr {$casc_y + $finger_w - 0.1}] [expr {$xs + 0.115}] $yv}
        rect metal1 [expr {$xs - 0.13}] [expr {$yv - 0.25}] [expr {$xs + 0.13}] [expr {$yv + 0.25}]
        rect via1 [expr {$xs - 0.13}] [expr {$yv - 0.13}] [expr {$xs + 0.13}] [expr {$yv + 0.13}]
    }
    set last_source [expr {$x0 + 2 * ($fingers / 2) * 0.79}]
    set last_drain [expr {$x0 + (2 * (($fingers - 1) / 2) + 1) * 0.79}]
    rect metal2 [expr {$x0 - 0.2}] [expr {$y_source - 0.3}] [expr {$last_source + 0.2}] [expr {$y_source + 0.3}]
    rect metal2 [expr {$x0 + 0.59}] [expr {$y_drain - 0.3}] [expr {$last_drain + 0.2}] [expr {$y_drain + 0.3}]
    rect metal2 [expr {$x0 - 0.2}] [bus_y $cell] [expr {$x0 + 0.2}] [expr {$y_source + 0.3}]
    rect metal2 [expr {$x0 + 0.59}] [expr {$y_drain - 0.3}] [expr {$x0 + 0.99}] [expr {$cell_bar_y + 0.4}]
}
rect metal1 1.0 [expr {$casc_y - 0.8}] [expr {$vbc_x0 + 0.8}] [expr {$casc_y - 0.16}]
rect via1 [expr {$vbc_x0 + 0.27}] [expr {$casc_y - 0.6}] [expr {$vbc_x0 + 0.53}] [expr {$casc_y - 0.34}]
rect metal2 $vbc_x0 [expr {$casc_y - 0.8}] [expr {$vbc_x0 + 0.8}] $top_y

# SWITCH ROW
# Each cell's pair sits above its cascode: the IOUTP switch, then the IOUTN switch mirrored, as the
# schematic sizes them. Both inner (drain) strips drop on metal2 to the cell bar, which the cascode's drain
# riser joins; the outer (source) strips join on a metal2 bar above the device, which rises to its bus
# from the device's centre. The gate contacts, below and above the diffusion, join on metal1 bars and a
# link on the pair's outer side, which rises on metal2 to the pin.
# Buses on metal3, 1 um wide: 0.51 mA/um at full scale, 13 times under the kit's 6.8 mA/um average limit
# (tech LEF, which gives it at Tj = 90 C only); about 18 ohm end to end.
set switches {18 2.5 4 17 2.5 4 16 2.5 4 15 2.5 4 14 2.5 4 13 2.5 4 12 2.5 4 11 2.5 4 10 2.5 4 9 2.5 4 \
              8 2.5 4 7 2.5 4 6 2.5 4 5 2.5 4 4 2.5 4 3 3 2 2 1.75 2 1 1 2 0 1 2}
proc strip_x {xc fingers strip} { return [expr {$xc + ($strip - $fingers / 2.0) * 0.48}] }
proc contact_x {xc fingers finger} { return [expr {$xc + ($finger - ($fingers - 1) / 2.0) * 0.48}] }
set bus_ends {}
foreach {cell width fingers} $switches {
    set x0 [expr {$cell * $tile_x}]
    set drain_right 0
    foreach side {p n} xc [list [expr {$x0 + 5.6}] [expr {$x0 + 5.6 + $switch_pitch}]] bus_y [list $ioutp_y $ioutn_y] {
        place cs_array_switch_[string map {. p} [format %g $width]]_$fingers $xc $switch_y
        set half [expr {$width / 2.0}]
        # strips: via1 near the bottom of each drain, near the top of each source
        for {set strip 0} {$strip <= $fingers} {incr strip} {
            set xs [strip_x $xc $fingers $strip]
            if {$strip % 2} {
                set yv [expr {$switch_y - $half + 0.25}]
                rect metal2 [expr {$xs - 0.13}] $cell_bar_y [expr {$xs + 0.13}] [expr {$yv + 0.2}]
                set drain_right [expr {max($drain_right, $xs + 0.13)}]
            } else {
                set yv [expr {$switch_y + $half - 0.25}]
                rect metal2 [expr {$xs - 0.13}] [expr {$yv - 0.2}] [expr {$xs + 0.13}] [expr {$switch_y + $half + 0.89}]
            }
            rect metal1 [expr {$xs - 0.13}] [expr {$yv - 0.25}] [expr {$xs + 0.13}] [expr {$yv + 0.25}]
            rect via1 [expr {$xs - 0.13}] [expr {$yv - 0.13}] [expr {$xs + 0.13}] [expr {$yv + 0.13}]
        }
        # sources: one metal2 bar above the top gate bar, one riser from the device's centre to the bus
        set yb [expr {$bus_y + $bus_out_w / 2}]
        rect metal2 [expr {[strip_x $xc $fingers 0] - 0.13}] [expr {$switch_y + $half + 0.59}] \
            [expr {[strip_x $xc $fingers $fingers] + 0.13}] [expr {$switch_y + $half + 0.89}]
        rect metal2 [expr {$xc - 0.13}] [expr {$switch_y + $half + 0.59}] [expr {$xc + 0.13}] $yb
        rect metal2 [expr {$xc - 0.15}] [expr {$yb - 0.24}] [expr {$xc + 0.15}] [expr {$yb + 0.24}]
        rect via2 [expr {$xc - 0.14}] [expr {$yb - 0.14}] [expr {$xc + 0.14}] [expr {$yb + 0.14}]
        lappend bus_ends $side [expr {$xc - 0.5}] [expr {$xc + 0.5}]
        # gate: bars below and above the diffusion, the link on the outer side, metal2 to the top edge
        set edge [expr {[strip_x $xc $fingers [expr {$side eq "p" ? 0 : $fingers}]] + ($side eq "p" ? -0.115 : 0.115)}]
        set link_x0 [expr {$side eq "p" ? $edge - 0.565 : $edge + 0.275}]
        set link_x1 [expr {$link_x0 + 0.29}]
        set bar_y0 [expr {$switch_y - $half - 0.39}]
        set bar_y1 [expr {$switch_y + $half + 0.39}]
        foreach first {0 1} y0 [list $bar_y0 [expr {$bar_y1 - 0.23}]] {
            set near [contact_x $xc $fingers [expr {$side eq "p" ? $fingers - 2 + $first : $first}]]
            if {$side eq "p"} {
                rect metal1 $link_x0 $y0 [expr {$near + 0.145}] [expr {$y0 + 0.23}]
            } else {
                rect metal1 [expr {$near - 0.145}] $y0 $link_x1 [expr {$y0 + 0.23}]
            }
        }
        rect metal1 $link_x0 $bar_y0 $link_x1 [expr {$bar_y1 + 0.45}]
        rect via1 [expr {$link_x0 + 0.015}] [expr {$bar_y1 + 0.1}] [expr {$link_x1 - 0.015}] [expr {$bar_y1 + 0.36}]
        rect metal2 [expr {$link_x0 + 0.015}] $bar_y1 [expr {$link_x1 - 0.015}] $top_y
        set gate [expr {$side eq "p" ? "GP" : "GN"}]
        pin $gate\[$cell\] metal2 [expr {($link_x0 + $link_x1) / 2}] [expr {$top_y - 0.2}]
    }
    rect metal2 [expr {$x0 + 2.59}] $cell_bar_y $drain_right [expr {$cell_bar_y + 0.4}]
    pin c$cell metal2 [expr {$x0 + 2.79}] [expr {$cell_bar_y + 0.2}]
}

# OUTPUT BUSES
# Each bus runs from its first to its last source and rises to the top edge beyond it, clear of the gate
# pins: IOUTP at the left, past cell 0, and IOUTN at the right, past cell 18.
foreach side {p n} bus_y [list $ioutp_y $ioutn_y] {
    set x0 1e9; set x1 -1e9
    foreach {which left right} $bus_ends {
        if {$which eq $side} {set x0 [expr {min($x0, $left)}]; set x1 [expr {max($x1, $right)}]}
    }
    if {$side eq "p"} {
        set x0 [expr {$x0 - 3.0}]
        rect metal3 $x0 $bus_y [expr {$x0 + $bus_out_w}] $top_y
        pin IOUTP metal3 [expr {$x0 + $bus_out_w / 2}] [expr {$top_y - 0.2}]
    } else {
        set x1 [expr {$x1 + 3.0}]
        rect metal3 [expr {$x1 - $bus_out_w}] $bus_y $x1 $top_y
        pin IOUTN metal3 [expr {$x1 - $bus_out_w / 2}] [expr {$top_y - 0.2}]
    }
    rect metal3 $x0 $bus_y $x1 [expr {$bus_y + $bus_out_w}]
}

# TOP VSSA STRAP AND CASCODE SUBSTRATE TAP
rect metal1 $left_x0 [expr {$strap_top_y}] $right_x1 [expr {$strap_top_y + 2.0}]
rect psd -3.0 [expr {$strap_top_y + 0.2}] [expr {$array_w + 20.0}] [expr {$strap_top_y + 1.8}]
rect locali -2.8 [expr {$strap_top_y + 0.35}] [expr {$array_w + 19.8}] [expr {$strap_top_y + 1.65}]
rect psc -2.8 [expr {$strap_top_y + 0.4}] [expr {$array_w + 19.8}] [expr {$strap_top_y + 1.6}]
rect viali -2.8 [expr {$strap_top_y + 0.45}] [expr {$array_w + 19.8}] [expr {$strap_top_y + 1.55}]
rect metal1 $left_x0 [expr {$strap_top_y}] [expr {$left_x0 + $spine_w}] $top_y
rect metal1 $right_x0 [expr {$strap_top_y}] $right_x1 $top_y

# PORTS, ON THE TOP EDGE
pin VSSA metal1 [expr {$left_x0 + $spine_w / 2}] [expr {$top_y - 0.2}]
pin VSSA metal1 [expr {$right_x0 + $spine_w / 2}] [expr {$top_y - 0.2}]
pin VBN metal2 [expr {$vbn_x0 + 0.5}] [expr {$top_y - 0.2}]
pin VBC metal2 [expr {$vbc_x0 + 0.4}] [expr {$top_y - 0.2}]

# VSSA IR DROP AT FULL SCALE
# Sheet resistance from the kit's Magic tech file (extract section, "resist (allm1)/metal1", in
# milliohm per square). Each row strap is a metal1 line held at both ends by the spines and loaded by
# its 16 sources; each spine carries its end's share of every row up to the VSSA pin at its top. The
# figure adds the worst point of a strap to the drop of the more loaded spine at row 1, an upper bound.
set tech [open $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
set m1_sheet ""
foreach line [split [read $tech] \n] {
    if {[regexp {^\s*resist\s+\(allm1\)/metal1\s+([0-9.]+)} $line -> milliohm]} {
        set m1_sheet [expr {$milliohm / 1000.0}]
        break
    }
}
close $tech
if {$m1_sheet eq ""} {puts stderr "no metal1 sheet resistance in the tech file"; exit 1}
set i_unit 2e-6
set strap_x0 [expr {$left_x0 + $spine_w}]
set strap_len [expr {$right_x0 - $strap_x0}]
set r_strap [expr {$m1_sheet / $strap_w}] ;# ohm per um
set loads {}
for {set col 1} {$col < 17} {incr col} {lappend loads [expr {$col * $tile_x + 0.145 - $strap_x0}]}
set drop_strap 0.0
set left_share 0.0
foreach x $loads {
    set left_share [expr {$left_share + $i_unit * ($strap_len - $x) / $strap_len}]
    set v 0.0
    foreach load $loads {
        set near [expr {min($x, $load)}]
        set far [expr {max($x, $load)}]
        set v [expr {$v + $i_unit * $r_strap * $near * ($strap_len - $far) / $strap_len}]
    }
    set drop_strap [expr {max($drop_strap, $v)}]
}
set share [expr {max($left_share, 16 * $i_unit - $left_share)}]
set drop_spine 0.0
for {set row 1} {$row < 17} {incr row} {
    set r_up [expr {$m1_sheet * ($top_y - ($row * $tile_y + $strap_w / 2)) / $spine_w}]
    set drop_spine [expr {$drop_spine + $share * $r_up}]
}
set vssa_drop_mv [expr {1000.0 * ($drop_strap + $drop_spine)}]
puts [format "vssa_drop_mv = %.3f" $vssa_drop_mv]
puts [format "vssa_drop_detail: strap %.3f mV, spine %.3f mV, %.1f %% of a row to the left spine" \
    [expr {1000 * $drop_strap}] [expr {1000 * $drop_spine}] [expr {100 * $left_share / (16 * $i_unit)}]]
if {$vssa_drop_mv > 1.0} {puts stderr "VSSA drop above 1 mV"; exit 1}

# OUTPUT
flatten cs_array
load cs_array
select top cell
set bbox [box values]
puts [format "cs_array: %.2f x %.2f um" [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
    [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
file mkdir $root/build/gds
gds write $root/build/gds/cs_array.gds
if {[feedback count] > 0} {puts stderr "GDS output: [feedback count] problems"; exit 1}
quit -noprompt
