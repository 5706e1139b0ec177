# Run in batch from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/unit_array.tcl
# Writes build/layout/unit_array.gds.

snap internal
set out build/layout
file mkdir $out

# All coordinates below are in um, converted to Magic's internal 5 nm grid.
proc u {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

# DEVICES
# Each distinct device is generated once in a scratch cell and then placed by the
# centre of its channel. The generator shifts the channel off the cell's origin
# when a gate contact is drawn on one side only, so the offset is read back.
array set device_defs {}
array set device_offsets {}
proc device {model w l topc botc} {
    global device_defs device_offsets
    set key "$model $w $l $topc $botc"
    if {![info exists device_defs($key)]} {
        set here [cellname list self]
        load device_scratch -silent
        box 0 0 0 0
        set name dev[array size device_defs]
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 topc $topc botc $botc
        select cell $name
        set def [instance list celldef]
        select clear
        load $def -silent
        select top cell
        select clear
        select area [expr {[string match *lvt $model] ? "pmoslvt" : "pmos"}]
        lassign [select bbox] x0 y0 x1 y1
        select clear
        set device_defs($key) $def
        set device_offsets($def) [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
        load $here -silent
    }
    return $device_defs($key)
}

proc place {def x y} {
    global device_offsets
    lassign $device_offsets($def) dx dy
    box 0 0 0 0
    getcell $def child 0 0 parent [expr {[u $x] - $dx}] [expr {[u $y] - $dy}]
    select clear
}

# Via stack from metal$bottom up to metal$top over one rectangle. The metals are
# drawn 0.1 um beyond the cuts, which covers every enclosure rule up to via3.
proc stack {x0 y0 x1 y1 top {bottom 1}} {
    for {set level $bottom} {$level <= $top} {incr level} {
        rect metal$level [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level $x0 $y0 $x1 $y1
    }
}

# Single via1 cut with its metal1 and metal2 pads, centred on (x, y)
proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Contact patch from a tap diffusion up to metal1
proc tap_patch {kind x0 y0 x1 y1} {
    rect ${kind}cont $x0 $y0 $x1 $y1
    rect locali [expr {$x0 - 0.08}] [expr {$y0 - 0.08}] [expr {$x1 + 0.08}] [expr {$y1 + 0.08}]
    rect mcon $x0 $y0 $x1 $y1
}

# SIZES
# Device sizes come from the leaf schematics, so that the drawn array and the
# LVS schematic cannot drift apart.
proc schematic_sizes {leaf} {
    set handle [open xschem/$leaf.sch]
    set text [read $handle]
    close $handle
    set sizes [dict create segments [llength [regexp -all -inline {name=MS[0-9]+ } $text]]]
    foreach device {MS1 MC MP MN} {
        if {![regexp "name=$device L=(\[0-9.\]+) W=(\[0-9.\]+)" $text -> l w]} {
            error "xschem/$leaf.sch: no sizes for $device"
        }
        dict set sizes $device [list $l $w]
    }
    return $sizes
}
foreach leaf {unit_cell half_cell quarter_cell} { set sizes($leaf) [schematic_sizes $leaf] }
lassign [dict get $sizes(unit_cell) MS1] source_length source_width
foreach leaf {half_cell quarter_cell} {
    if {[dict get $sizes($leaf) MS1] ne [dict get $sizes(unit_cell) MS1]} {
        error "$leaf has source segments of another size than unit_cell"
    }
}
if {[dict get $sizes(unit_cell) segments] != 4 || [dict get $sizes(half_cell) segments] != 2
    || [dict get $sizes(quarter_cell) segments] != 1} {
    error "expected 4, 2 and 1 source segments in the unit, half and quarter cell"
}
foreach leaf {unit_cell half_cell quarter_cell} {
    if {[dict get $sizes($leaf) MP] ne [dict get $sizes($leaf) MN]} {
        error "$leaf: the switches of a pair differ in size"
    }
}

# FLOORPLAN
# The switch row has one cell of pitch P for each element, and every matrix slot
# is two cells wide, so each unit column sits over its own eight cells and the
# centre slot column over the half and quarter cells. The matrix is 35 slots
# wide: the ring columns 0 and 34, four units of four slots on either side of
# centre column 17, which holds dummies except in the LSB row.
source layout/row_order.tcl
set slot_pitch [expr {2 * $pitch}]
set slots 35
set centre_slot 17
set rows 11                         ;# ring, unit rows 0 to 3, LSB row, unit rows 4 to 7, ring
set lsb_row 5
set row_height 30.0                 ;# switch row, below the matrix
set matrix_bottom $row_height

set half_length [expr {$source_length / 2.0}]
set line_width 0.2                  ;# source lines, metal2
if {$source_length + 2.6 > $slot_pitch} { error "source segments of L = $source_length do not fit a slot of $slot_pitch um" }

# Rails of every matrix tile, as offsets from the tile's bottom edge
array set tile_rail {
    drain  {0.5 1.0}
    VBP    {1.8 3.0}
    vbp_cut {2.15 2.85}
    gate   {2.7 3.5}
    source {3.4 38.4}
    supply_cut {36.25 38.25}
    via4   {35.3 38.1}
    tap    {39.2 40.0}
    VDDA4  {33.0 40.1}
    VDDA5  {30.0 40.4}
}
set tile_height 40.4
set source_bottom [lindex $tile_rail(source) 0]
if {abs([lindex $tile_rail(source) 1] - $source_bottom - $source_width) > 1e-6} {
    error "tile rail 'source' does not match W = $source_width"
}

# Rails of the switch row, as offsets from its bottom edge, where the GP and GN pins sit
array set row_rail {
    pin     {0.0 0.5}
    ptap    {0.8 1.4}
    gate_via {2.2 2.75}
    switch  {3.5 7.5}
    common  {7.9 8.4}
    IOUTN   {9.2 12.2}
    IOUTP   {12.8 15.8}
    cascode {16.4 24.4}
    line_via {23.1 23.9}
    VBC     {25.0 26.4}
    ntap    {27.0 27.6}
    nwell   {2.2 28.6}
}

# Cell-local x of the switch row parts. The pair is mirror-symmetric about the
# cell's centre, where its common node rises to the cascode drain.
array set cell_x {
    GP      2.5
    GN      7.5
    line    5.0
    cascode 5.9
}
if {abs($cell_x(GP) + $cell_x(GN) - $pitch) > 1e-6} { error "switch pair is not symmetric about the cell centre" }

proc slot_x {j} {
    global slot_pitch
    return [expr {$slot_pitch * ($j + 0.5)}]
}
proc tile_y {i} {
    global matrix_bottom tile_height
    return [expr {$matrix_bottom + $tile_height * $i}]
}
set matrix_width [expr {$slot_pitch * $slots}]
set matrix_top [tile_y $rows]
set centre_x [expr {$matrix_width / 2.0}]
set centre_y [expr {[tile_y $lsb_row] + $source_bottom + $source_width / 2.0}]

# Contents of matrix slot (i, j): role and element
proc slot_at {i j} {
    global rows slots centre_slot lsb_row
    if {$i == 0 || $i == $rows - 1 || $j == 0 || $j == $slots - 1} { return {dummy -1} }
    if {$i == $lsb_row} {
        if {$j == $centre_slot} { return {source 64} }
        if {abs($j - $centre_slot) == 1} { return {source 65} }
        return {dummy -1}
    }
    if {$j == $centre_slot} { return {dummy -1} }
    set c [expr {$j < $centre_slot ? ($j - 1) / 4 : ($j - 2) / 4}]
    set r [expr {$i < $lsb_row ? $i - 1 : $i - 2}]
    return [list source [expr {8 * [subarray_of $r $c] + [unit_of $c]}]]
}

proc line_x {element} {
    global element_cell cell_x
    return [expr {[cell_left $element_cell($element)] + $cell_x(line)}]
}

load unit_array -silent
set pins {}

# SOURCE TILE
# Slot k of a unit holds its drain on the right when k is even and on the left
# when it is odd, so the drains of slots 0 and 1 (and of 2 and 3) face each other.

# Metal1 x range of the contact strip on one side of a source segment
proc strip {x side} {
    global half_length
    set inner [expr {$half_length + 0.03}]
    set outer [expr {$half_length + 1.0}]
    if {$side eq "left"} {
        return [list [expr {$x - $outer}] [expr {$x - $inner}]]
    }
    return [list [expr {$x + $inner}] [expr {$x + $outer}]]
}

# Source-side strip to VDDA: one via patch to metal4 at the top of the strip and
# a metal1 run up to the tap bar. The cuts stay off the device's own contact
# column, since Magic refuses contacts of a parent that partly overlap those of
# a subcell.
proc supply_strip {x y side} {
    global tile_rail half_length
    lassign [strip $x $side] x0 x1
    lassign $tile_rail(source) bottom top
    lassign $tile_rail(supply_cut) cut0 cut1
    set y0 [expr {$y + $cut0}]
    set y1 [expr {$y + $cut1}]
    if {$side eq "left"} {
        stack [expr {$x0 + 0.1}] $y0 [expr {$x - $half_length - 0.3}] $y1 4
    } else {
        stack [expr {$x + $half_length + 0.3}] $y0 [expr {$x1 - 0.1}] $y1 4
    }
    rect metal1 $x0 [expr {$y + $bottom}] $x1 [expr {$y + [lindex $tile_rail(tap) 0]}]
}

# One source or dummy segment in slot (i, j). Returns the drain column's x range
# for a source segment.
proc source_tile {i j role k} {
    global tile_rail half_length source_length source_width
    set x [slot_x $j]
    set y [tile_y $i]
    lassign $tile_rail(source) bottom top
    place [device pfet_01v8 $source_width $source_length 0 1] $x [expr {$y + ($bottom + $top) / 2.0}]
    lassign $tile_rail(gate) gate0 gate1
    if {$role eq "dummy"} {
        supply_strip $x $y left
        supply_strip $x $y right
        # gate tied to both strips below the diffusion
        rect metal1 [expr {$x - $half_length - 1.0}] [expr {$y + $gate0}] [expr {$x + $half_length + 1.0}] [expr {$y + $gate1}]
        return {}
    }
    set drain [expr {$k % 2 == 0 ? "right" : "left"}]
    if {$k < 0} { set drain right }
    supply_strip $x $y [expr {$drain eq "right" ? "left" : "right"}]
    # drain strip widened at its foot only, to keep the source line light
    lassign [strip $x $drain] x0 x1
    rect metal1 $x0 [expr {$y + $bottom}] $x1 [expr {$y + $bottom + 1.0}]

    # gate to the VBP rail
    lassign $tile_rail(VBP) rail0 rail1
    lassign $tile_rail(vbp_cut) cut0 cut1
    rect metal1 [expr {$x - 1.2}] [expr {$y + $rail0 + 0.2}] [expr {$x + 1.2}] [expr {$y + $bottom - 0.205}]
    stack [expr {$x - 1.0}] [expr {$y + $cut0}] [expr {$x + 1.0}] [expr {$y + $cut1}] 3

    # drain column down to the drain bar, clear of the gate contact; k < 0
    # leaves it out
    if {$drain eq "right"} {
        set column [list [expr {$x + $half_length + 0.3}] [expr {$x + $half_length + 1.0}]]
    } else {
        set column [list [expr {$x - $half_length - 1.0}] [expr {$x - $half_length - 0.3}]]
    }
    lassign $column c0 c1
    if {$k >= 0} {
        rect metal1 $c0 [expr {$y + [lindex $tile_rail(drain) 0]}] $c1 [expr {$y + $bottom + 0.2}]
    }
    return $column
}

# N-tap column on a slot boundary, contacted in short patches, up to the tap bar
proc tap_column {x y} {
    global tile_rail
    lassign $tile_rail(source) bottom top
    rect nsubdiff [expr {$x - 0.3}] [expr {$y + $bottom}] [expr {$x + 0.3}] [expr {$y + $top}]
    rect metal1 [expr {$x - 0.35}] [expr {$y + $bottom}] [expr {$x + 0.35}] [expr {$y + [lindex $tile_rail(tap) 1]}]
    for {set level [expr {$bottom + 2.0}]} {$level < $top - 3.0} {set level [expr {$level + 10.0}]} {
        tap_patch nsubdiff [expr {$x - 0.085}] [expr {$y + $level}] [expr {$x + 0.085}] [expr {$y + $level + 0.6}]
    }
}

# SOURCE MATRIX
array set segments {}
array set drain_columns {}
for {set i 0} {$i < $rows} {incr i} {
    for {set j 0} {$j < $slots} {incr j} {
        lassign [slot_at $i $j] role element
        set k [expr {$j < $centre_slot ? ($j - 1) % 4 : ($j - 2) % 4}]
        if {$element == 65} { set k [expr {$j < $centre_slot ? 0 : 1}] }
        if {$element == 64} { set k -1 }
        set column [source_tile $i $j $role $k]
        if {$element >= 0} {
            lappend segments($element) [list [slot_x $j] [expr {[tile_y $i] + $source_bottom + $source_width / 2.0}]]
            lappend drain_columns($element) [list $i $column]
        }
    }
}

# CENTROIDS
# A unit fills one tile, so the centroids are checked where the code mapping
# needs them: every subarray, every ULSB pair (units 2m and 2m + 1 of one
# subarray, point-symmetric about the centre), the half cell and the quarter
# cell.
proc centroid_error {name elements} {
    global segments centre_x centre_y
    set sum_x 0.0
    set sum_y 0.0
    set n 0
    foreach element $elements {
        foreach point $segments($element) {
            lassign $point x y
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
            incr n
        }
    }
    set x [expr {$sum_x / $n}]
    set y [expr {$sum_y / $n}]
    if {abs($x - $centre_x) > 0.01 || abs($y - $centre_y) > 0.01} {
        error [format "%s has its centroid at (%.3f, %.3f), the matrix centre is (%.3f, %.3f)" \
            $name $x $y $centre_x $centre_y]
    }
}
if {[array size segments] != 66} { error "placed [array size segments] elements, expected 66" }
foreach element [array names segments] {
    set expected [expr {$element == 64 ? 1 : ($element == 65 ? 2 : 4)}]
    if {[llength $segments($element)] != $expected} {
        error "element $element has [llength $segments($element)] segments, expected $expected"
    }
}
for {set s 0} {$s < 8} {incr s} {
    set members {}
    for {set unit 0} {$unit < 8} {incr unit} { lappend members [expr {8 * $s + $unit}] }
    centroid_error "subarray $s" $members
    for {set m 0} {$m < 4} {incr m} {
        centroid_error "units [expr {2 * $m}] and [expr {2 * $m + 1}] of subarray $s" [lrange $members [expr {2 * $m}] [expr {2 * $m + 1}]]
    }
}
centroid_error "the half cell" 65
centroid_error "the quarter cell" 64

# TAPS AND WELL
for {set i 0} {$i < $rows} {incr i} {
    set y [tile_y $i]
    for {set j 0} {$j <= $slots} {incr j} {
        tap_column [expr {$slot_pitch * $j}] $y
    }
    lassign $tile_rail(tap) bar0 bar1
    rect nsubdiff -0.3 [expr {$y + $bar0 + 0.05}] [expr {$matrix_width + 0.3}] [expr {$y + $bar1 + 0.05}]
    rect metal1 -0.35 [expr {$y + $bar0}] [expr {$matrix_width + 0.35}] [expr {$y + $bar1}]
    for {set j 0} {$j < $slots} {incr j} {
        set x [slot_x $j]
        tap_patch nsubdiff [expr {$x - 0.6}] [expr {$y + $bar0 + 0.28}] [expr {$x + 0.6}] [expr {$y + $bar0 + 0.62}]
    }
}
rect nwell -1.5 [expr {$matrix_bottom + 2.0}] [expr {$matrix_width + 1.5}] [expr {$matrix_top + 0.6}]

# SOURCE LINES
# Each element's drains join on a metal1 bar under its tile, and one metal2 line
# runs from there straight down to its cascode, directly above its switch cell.
# The quarter cell's line crosses the half cell's bar, so the quarter
# segment's drain meets its line over the channel instead.
lassign $tile_rail(drain) bar0 bar1
array set row_elements {}
foreach element [array names drain_columns] { lappend row_elements([lindex $drain_columns($element) 0 0]) $element }
for {set i 1} {$i < $rows - 1} {incr i} {
    set y [tile_y $i]
    foreach element [lsort -integer $row_elements($i)] {
        set x [line_x $element]
        if {$element == 64} {
            lassign [lindex $drain_columns($element) 0 1] c0 c1
            set via_y [expr {$y + $source_bottom + $source_width / 2.0}]
            rect metal1 [expr {$x - 0.25}] [expr {$via_y - 0.4}] $c1 [expr {$via_y + 0.4}]
        } else {
            set xs [list [expr {$x - 0.3}] [expr {$x + 0.3}]]
            foreach entry $drain_columns($element) { lappend xs {*}[lindex $entry 1] }
            rect metal1 [tcl::mathfunc::min {*}$xs] [expr {$y + $bar0}] [tcl::mathfunc::max {*}$xs] [expr {$y + $bar1}]
            set via_y [expr {$y + ($bar0 + $bar1) / 2.0}]
        }
        via1_at $x $via_y
        rect metal2 [expr {$x - $line_width / 2.0}] [lindex $row_rail(line_via) 0] [expr {$x + $line_width / 2.0}] [expr {$via_y + 0.25}]
    }
}

# VBP
# One metal3 rail a tile row, joined by spines outside both ring columns
lassign $tile_rail(VBP) rail0 rail1
set spine_left {-4.0 -2.0}
set spine_right [list [expr {$matrix_width + 2.0}] [expr {$matrix_width + 4.0}]]
for {set i 0} {$i < $rows} {incr i} {
    set y [tile_y $i]
    rect metal3 [lindex $spine_left 0] [expr {$y + $rail0}] [lindex $spine_right 1] [expr {$y + $rail1}]
}
foreach spine [list $spine_left $spine_right] {
    rect metal3 [lindex $spine 0] [expr {[tile_y 0] + $rail0}] [lindex $spine 1] [expr {[tile_y [expr {$rows - 1}]] + $rail1}]
}
lappend pins [list VBP metal3 [lindex $spine_left 0] [expr {[tile_y 0] + $rail0}] \
    [lindex $spine_left 1] [expr {[tile_y 0] + $rail1}]]

# VDDA MESH
# Metal4 runs along every tile row over the strips' via patches, metal5 covers
# the matrix as row and slot stripes with one via4 patch a slot and row. The
# only VDDA pin is on metal5 at the matrix centre.
lassign $tile_rail(VDDA4) m4_0 m4_1
lassign $tile_rail(VDDA5) m5_0 m5_1
lassign $tile_rail(via4) via0 via1
for {set i 0} {$i < $rows} {incr i} {
    set y [tile_y $i]
    rect metal4 0.3 [expr {$y + $m4_0}] [expr {$matrix_width - 0.3}] [expr {$y + $m4_1}]
    rect metal5 0.5 [expr {$y + $m5_0}] [expr {$matrix_width - 0.5}] [expr {$y + $m5_1}]
    for {set j 0} {$j < $slots} {incr j} {
        set x [slot_x $j]
        rect via4 [expr {$x - 1.4}] [expr {$y + $via0}] [expr {$x + 1.4}] [expr {$y + $via1}]
    }
}
for {set j 0} {$j < $slots} {incr j} {
    set x [slot_x $j]
    rect metal5 [expr {$x - 7.0}] [expr {$matrix_bottom + 0.5}] [expr {$x + 7.0}] [expr {$matrix_top - 0.5}]
}
lappend pins [list VDDA metal5 [expr {$centre_x - 2.0}] [expr {$centre_y - 2.0}] [expr {$centre_x + 2.0}] [expr {$centre_y + 2.0}]]

# SWITCH CELL
# Cascode on top, fed by its source line from above, switch pair below with the
# gates contacted at the bottom, so each gate stub drops straight to its pin.
proc switch_cell {q leaf} {
    global sizes row_rail cell_x
    set left [cell_left $q]
    lassign [dict get $sizes($leaf) MC] cascode_l cascode_w
    lassign [dict get $sizes($leaf) MP] switch_l switch_w
    set line [expr {$left + $cell_x(line)}]
    set c [expr {$left + $cell_x(cascode)}]
    set p [expr {$left + $cell_x(GP)}]
    set n [expr {$left + $cell_x(GN)}]
    lassign $row_rail(switch) switch0 switch1
    lassign $row_rail(cascode) cascode0 cascode1

    # devices, switches aligned at their gates and the cascode at its gate
    set switch [device pfet_01v8_lvt $switch_w $switch_l 0 1]
    place $switch $p [expr {$switch0 + $switch_w / 2.0}]
    place $switch $n [expr {$switch0 + $switch_w / 2.0}]
    place [device pfet_01v8_lvt $cascode_w $cascode_l 1 0] $c [expr {$cascode1 - $cascode_w / 2.0}]
    set cascode_bottom [expr {$cascode1 - $cascode_w}]

    # Contact strips sit from L/2 + 0.03 to L/2 + 0.26 either side of a gate.
    set si [expr {$switch_l / 2.0 + 0.03}]
    set so [expr {$switch_l / 2.0 + 0.26}]
    set ci [expr {$cascode_l / 2.0 + 0.03}]
    set co [expr {$cascode_l / 2.0 + 0.26}]

    # gate stubs to the pins
    lassign $row_rail(gate_via) via0 via1
    set gates {}
    foreach x [list $p $n] {
        rect metal1 [expr {$x - 0.25}] $via0 [expr {$x + 0.25}] [expr {$switch0 - 0.2}]
        rect via1 [expr {$x - 0.13}] [expr {$via0 + 0.08}] [expr {$x + 0.13}] [expr {$via0 + 0.34}]
        rect metal2 [expr {$x - 0.25}] [lindex $row_rail(pin) 0] [expr {$x + 0.25}] [expr {$via0 + 0.42}]
        lappend gates $x
    }

    # common node: both inner strips and the cascode drain
    lassign $row_rail(common) common0 common1
    rect metal1 [expr {$p + $si}] [expr {$switch0 + 0.1}] [expr {$p + $so}] $common1
    rect metal1 [expr {$n - $so}] [expr {$switch0 + 0.1}] [expr {$n - $si}] $common1
    rect metal1 [expr {$p + $si}] $common0 [expr {$n - $si}] $common1
    rect metal1 [expr {$c + $ci}] $common0 [expr {$c + $co + 0.3}] [expr {$cascode_bottom + 0.3}]

    # drains to their buses
    set drains {}
    foreach x [list $p $n] net {IOUTP IOUTN} sign {-1 1} {
        lassign $row_rail($net) bus0 bus1
        set inner [expr {$x + $sign * $si}]
        set outer [expr {$x + $sign * ($so + 0.5)}]
        set x0 [tcl::mathfunc::min $inner $outer]
        set x1 [tcl::mathfunc::max $inner $outer]
        rect metal1 $x0 [expr {$switch0 + 0.1}] $x1 [expr {$bus1 - 0.2}]
        set mid [expr {($x0 + $x1) / 2.0 + $sign * 0.1}]
        stack [expr {$mid - 0.25}] [expr {$bus0 + 0.3}] [expr {$mid + 0.25}] [expr {$bus1 - 0.3}] 3
        lappend drains $mid
    }

    # source line onto the cascode's source strip
    lassign $row_rail(line_via) line0 line1
    rect metal1 [expr {$line - 0.25}] $line0 [expr {$c - $ci}] $line1
    via1_at $line [expr {($line0 + $line1) / 2.0}]

    # cascode gate up to the VBC rail
    lassign $row_rail(VBC) vbc0 vbc1
    rect metal1 [expr {$c - 0.2}] [expr {$cascode1 + 0.2}] [expr {$c + 0.2}] $vbc1
    stack [expr {$c - 0.25}] [expr {$vbc0 + 0.3}] [expr {$c + 0.25}] [expr {$vbc1 - 0.3}] 3

    row_tap_column $left
    return [list gates $gates drains $drains]
}

# N-tap column on a cell edge, joined to the row's tap bar by diffusion and
# contacted once beside the switches
proc row_tap_column {x} {
    global row_rail
    lassign $row_rail(switch) switch0 switch1
    lassign $row_rail(ntap) tap0 tap1
    rect nsubdiff [expr {$x - 0.25}] [expr {$switch0 - 0.3}] [expr {$x + 0.25}] $tap1
    rect nsubdiffcont [expr {$x - 0.085}] [expr {$switch0 + 1.0}] [expr {$x + 0.085}] [expr {$switch0 + 1.6}]
    rect locali [expr {$x - 0.17}] [expr {$switch0 + 0.92}] [expr {$x + 0.17}] [expr {$switch0 + 1.68}]
}

# SWITCH ROW
set row_left [cell_left 0]
set row_right [cell_left 66]
array set cell_parts {}
for {set q 0} {$q < 66} {incr q} {
    set element $cell_element($q)
    set leaf [expr {$element == 64 ? "quarter_cell" : ($element == 65 ? "half_cell" : "unit_cell")}]
    set cell_parts($element) [switch_cell $q $leaf]
    lassign [dict get $cell_parts($element) gates] gp gn
    lassign $row_rail(pin) pin0 pin1
    lappend pins [list GP$element metal2 [expr {$gp - 0.25}] $pin0 [expr {$gp + 0.25}] $pin1]
    lappend pins [list GN$element metal2 [expr {$gn - 0.25}] $pin0 [expr {$gn + 0.25}] $pin1]
}

# last n-tap column and the row's tap bar
row_tap_column $row_right
lassign $row_rail(ntap) tap0 tap1
rect nsubdiff -0.3 $tap0 [expr {$matrix_width + 0.3}] $tap1
rect metal1 -0.35 [expr {$tap0 - 0.1}] [expr {$matrix_width + 0.35}] [expr {$tap1 + 0.1}]
for {set q 0} {$q < 66} {incr q} {
    set x [expr {[cell_left $q] + $pitch / 2.0}]
    tap_patch nsubdiff [expr {$x - 0.6}] [expr {$tap0 + 0.13}] [expr {$x + 0.6}] [expr {$tap0 + 0.47}]
}
lassign $row_rail(nwell) well0 well1
rect nwell -1.0 $well0 [expr {$matrix_width + 1.0}] $well1

# The row's n-tap bar reaches VDDA through both ring tap columns.
foreach x [list 0.0 $matrix_width] {
    rect metal1 [expr {$x - 0.35}] $tap1 [expr {$x + 0.35}] [expr {[tile_y 0] + $source_bottom + 0.1}]
}

# p-tap row between the switches and the drivers below
lassign $row_rail(ptap) ptap0 ptap1
rect psubdiff [expr {$row_left - 0.5}] $ptap0 [expr {$row_right + 0.5}] $ptap1
rect metal1 [expr {$row_left - 0.5}] [expr {$ptap0 - 0.05}] [expr {$row_right + 0.5}] [expr {$ptap1 + 0.05}]
for {set q 0} {$q < 66} {incr q} {
    set x [expr {[cell_left $q] + $pitch / 2.0}]
    tap_patch psubdiff [expr {$x - 0.6}] [expr {$ptap0 + 0.13}] [expr {$x + 0.6}] [expr {$ptap1 - 0.13}]
}

# BUSES AND VBC
foreach net {IOUTP IOUTN VBC} {
    lassign $row_rail($net) y0 y1
    rect metal3 [expr {$row_left - 1.0}] $y0 [expr {$row_right + 1.0}] $y1
}
foreach net {IOUTP IOUTN} {
    lassign $row_rail($net) y0 y1
    lappend pins [list $net metal3 [expr {$centre_x - 1.0}] $y0 [expr {$centre_x + 1.0}] $y1]
}
lassign $row_rail(VBC) y0 y1
lappend pins [list VBC metal3 [expr {$row_left - 1.0}] $y0 [expr {$row_left + 1.0}] $y1]

# BUS BALANCE
# Every subarray must have the same length of each bus between its drains and the
# centre tap, and the same sum of signed offsets from it.
foreach net {IOUTP IOUTN} index {0 1} {
    set lengths {}
    set moments {}
    for {set s 0} {$s < 8} {incr s} {
        set length 0.0
        set moment 0.0
        for {set unit 0} {$unit < 8} {incr unit} {
            set x [lindex [dict get $cell_parts([expr {8 * $s + $unit}]) drains] $index]
            set length [expr {$length + abs($x - $centre_x)}]
            set moment [expr {$moment + $x - $centre_x}]
        }
        lappend lengths $length
        lappend moments $moment
    }
    foreach what {lengths moments} name {"bus lengths" "sums of offsets from the centre"} {
        set values [set $what]
        set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        if {$spread > 1e-6} {
            error [format "%s: the subarrays' %s differ by %.3f um" $net $name $spread]
        }
    }
}

# PORTS
# Labels are made ports in the schematic's order.
set order {VDDA VBP VBC}
for {set e 0} {$e < 66} {incr e} { lappend order GP$e }
for {set e 0} {$e < 66} {incr e} { lappend order GN$e }
lappend order IOUTP IOUTN
set index 1
foreach name $order {
    set pin [lsearch -inline -index 0 $pins $name]
    if {$pin eq ""} { error "no pin for $name" }
    lassign $pin name layer x0 y0 x1 y1
    box [u $x0] [u $y0] [u $x1] [u $y1]
    label $name c $layer
    port make $index
    incr index
}
puts [format "matrix %.1f x %.1f um, switch row %.1f x %.1f um, pitch %.1f um" \
    $matrix_width [expr {$matrix_top - $matrix_bottom}] [expr {$row_right - $row_left}] $row_height $pitch]

# OUTPUT
select top cell
gds write $out/unit_array.gds
quit -noprompt
