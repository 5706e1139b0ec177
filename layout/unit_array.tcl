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

# Via stack from metal1 up to metal$top over one rectangle. The metals are
# drawn 0.1 um beyond the cuts, which covers every enclosure rule up to via3.
proc stack {x0 y0 x1 y1 top} {
    for {set level 1} {$level <= $top} {incr level} {
        rect metal$level [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
    }
    for {set level 1} {$level < $top} {incr level} {
        rect via$level $x0 $y0 $x1 $y1
    }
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

# TILE GEOMETRY
set half_length [expr {$source_length / 2.0}]
set slot_pitch [expr {$source_length + 2.6}]
set slot_first [expr {$half_length + 1.6}]
set source_bottom 14.0              ;# bottom of every source segment's diffusion
set tap_bar [list [expr {$source_bottom + $source_width + 0.8}] [expr {$source_bottom + $source_width + 1.6}]]
set tile_height [expr {$source_bottom + $source_width + 2.0}]
set last_slot [expr {$slot_first + 3 * $slot_pitch}]
set cascode_x [expr {$last_slot - 2.9}]
set switch_p_x [expr {$last_slot + 0.6}]
set switch_n_x [expr {$last_slot + 3.6}]
set track_first [expr {$last_slot + $half_length + 2.0}]   ;# first lane of a column, a shield
set track_pitch 0.6
set track_width 0.3
set tile_width [expr {$track_first + 37 * $track_pitch + 0.6}]   ;# 18 gate lanes between 19 shields

# Rails of every row, on metal3, as offsets from the tile's bottom edge. VBC has
# no rail of its own any more, only the cascode stack in this band.
array set rail {
    IOUTN {0.4 2.4}
    IOUTP {3.0 5.0}
    VBC   {10.6 12.0}
    VBP   {12.4 13.6}
}

# Slot k holds its drain on the right when k is even and on the left when k is
# odd, so that the drains of slots 0 and 1 (and of 2 and 3) share one column.
proc slot_x {k} {
    global slot_first slot_pitch
    return [expr {$slot_first + $slot_pitch * $k}]
}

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

# Source-side strip to VDDA: a short via stack to metal4 at the top of the strip
# and a metal1 run up to the tap bar. Stacks along whole strips and via4 fields
# over whole tiles added some 200 000 resistors to the "rc" extraction, so every
# strip has one patch of a few cuts.
proc supply_strip {x side top} {
    global source_bottom tap_bar half_length
    lassign [strip $x $side] x0 x1
    # cuts stay off the device's own contact column, since Magic refuses contacts
    # of a parent that partly overlap those of a subcell
    set y0 [expr {$top - 2.15}]
    set y1 [expr {$top - 0.15}]
    if {$side eq "left"} {
        stack [expr {$x0 + 0.1}] $y0 [expr {$x - $half_length - 0.3}] $y1 4
    } else {
        stack [expr {$x + $half_length + 0.3}] $y0 [expr {$x1 - 0.1}] $y1 4
    }
    rect metal1 $x0 $source_bottom $x1 [lindex $tap_bar 0]
}

proc draw_tile {name slots small} {
    global source_bottom source_length source_width half_length tile_width tile_height tap_bar rail
    global cascode_x switch_p_x switch_n_x track_first
    load $name -silent

    # Every tile has an n-well of its own, tied by its own taps and clear of the
    # track column. One well under the whole array gave the "rc" extraction ten
    # times the resistors (324 000 against 31 000) and three times the run time.
    set well_right [expr {[slot_x 3] + $half_length + 1.5}]
    rect nwell 0 1.5 $well_right $tile_height

    # SOURCE SEGMENTS
    set drain_columns {}
    for {set k 0} {$k < 4} {incr k} {
        lassign [lindex $slots $k] role width
        set x [slot_x $k]
        set top [expr {$source_bottom + $width}]
        place [device pfet_01v8 $width $source_length 0 1] $x [expr {$source_bottom + $width / 2.0}]
        if {$role eq "dummy"} {
            supply_strip $x left $top
            supply_strip $x right $top
            # gate tied to both strips below the diffusion
            rect metal1 [expr {$x - $half_length - 1.0}] 13.3 [expr {$x + $half_length + 1.0}] 14.1
            continue
        }
        if {$k % 2 == 0} {
            set drain right
            supply_strip $x left $top
        } else {
            set drain left
            supply_strip $x right $top
        }
        lassign [strip $x $drain] x0 x1
        rect metal1 $x0 $source_bottom $x1 $top
        if {$drain eq "right"} {
            lappend drain_columns [list [expr {$x + $half_length + 0.3}] [expr {$x + $half_length + 1.0}] $k]
        } else {
            lappend drain_columns [list [expr {$x - $half_length - 1.0}] [expr {$x - $half_length - 0.3}] $k]
        }

        # gate to the VBP rail
        rect metal1 [expr {$x - 1.2}] 12.6 [expr {$x + 1.2}] 13.795
        stack [expr {$x - 1.0}] 12.75 [expr {$x + 1.0}] 13.45 3
    }

    # N-TAP COLUMNS
    # Every p-diffusion must lie within 15 um of an n-tap (LU.3), which the tap row
    # alone misses on segments of 35 um, so taps also run down the three gaps that
    # lie between VDDA strips: the tile's left edge, slots 1 and 2, its right edge.
    # Each column is contacted in short patches to keep its extraction small.
    set column_top [expr {$source_bottom + $source_width}]
    foreach x [list [expr {[slot_x 0] - $half_length - 1.0}] [expr {[slot_x 1] + $half_length + 1.3}] \
                   [expr {[slot_x 3] + $half_length + 1.0}]] {
        rect nsubdiff [expr {$x - 0.3}] $source_bottom [expr {$x + 0.3}] $column_top
        rect metal1 [expr {$x - 0.35}] $source_bottom [expr {$x + 0.35}] $column_top
        for {set y [expr {$source_bottom + 1.0}]} {$y < $column_top - 3.0} {set y [expr {$y + 8.0}]} {
            rect nsubdiffcont [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.6}]
            rect locali [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.7}]
            rect mcon [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.6}]
        }
    }

    # DRAIN COLUMNS
    # Shared drains of neighbouring slots are filled between the two strips, above
    # the gate contacts only, because the gate bars end 0.05 um from the strips.
    set xs {}
    foreach column $drain_columns {
        lassign $column x0 x1 k
        rect metal1 $x0 0.6 $x1 [expr {$source_bottom + 0.2}]
        lappend xs $x0
    }
    foreach a $drain_columns {
        foreach b $drain_columns {
            if {[lindex $a 2] % 2 == 0 && [lindex $b 2] == [lindex $a 2] + 1} {
                set left [slot_x [lindex $a 2]]
                set right [slot_x [lindex $b 2]]
                set width [expr {min([lindex [lindex $slots [lindex $a 2]] 1], [lindex [lindex $slots [lindex $b 2]] 1])}]
                rect metal1 [expr {$left + $half_length + 0.3}] 0.6 [expr {$right - $half_length - 0.3}] $source_bottom
                rect metal1 [expr {$left + $half_length + 0.03}] $source_bottom [expr {$right - $half_length - 0.03}] [expr {$source_bottom + $width}]
            }
        }
    }

    # TAP ROW
    lassign $tap_bar bar0 bar1
    rect nsubdiff 0.5 [expr {$bar0 + 0.05}] [expr {$well_right - 0.5}] [expr {$bar1 + 0.05}]
    rect nsubdiffcont 0.7 [expr {$bar0 + 0.28}] [expr {$well_right - 0.7}] [expr {$bar0 + 0.62}]
    rect locali 0.6 [expr {$bar0 + 0.15}] [expr {$well_right - 0.6}] [expr {$bar1 - 0.05}]
    rect mcon 0.8 [expr {$bar0 + 0.3}] [expr {$well_right - 0.8}] [expr {$bar0 + 0.6}]
    rect metal1 0.5 $bar0 [expr {$tile_width - 0.5}] $bar1
    rect metal4 0.3 [expr {$source_bottom + 10.0}] [expr {$tile_width - 0.3}] $bar1

    if {$small eq ""} {
        return {}
    }

    # CASCODE AND SWITCH PAIR
    lassign $small cascode_l cascode_w switch_l switch_w
    set c $cascode_x
    set p $switch_p_x
    set n $switch_n_x
    place [device pfet_01v8_lvt $cascode_w $cascode_l 1 0] $c [expr {2.0 + $cascode_w / 2.0}]
    place [device pfet_01v8_lvt $switch_w $switch_l 1 0] $p [expr {6.0 + $switch_w / 2.0}]
    place [device pfet_01v8_lvt $switch_w $switch_l 1 0] $n [expr {4.0 + $switch_w / 2.0}]

    # Contact strips sit from L/2 + 0.03 to L/2 + 0.26 either side of a gate.
    set ci [expr {$cascode_l / 2.0 + 0.03}]
    set co [expr {$cascode_l / 2.0 + 0.26}]
    set si [expr {$switch_l / 2.0 + 0.03}]
    set so [expr {$switch_l / 2.0 + 0.26}]

    # cascode source to the drain columns
    rect metal1 [expr {$c - $co}] 0.6 [expr {$c - $ci}] 2.1
    rect metal1 [tcl::mathfunc::min {*}$xs] 0.6 [expr {$c - $ci}] 1.2

    # common node: cascode drain and both switch sources
    rect metal1 [expr {$c + $ci}] 2.4 [expr {$n - $si}] 2.9
    rect metal1 [expr {$p - $so}] 2.4 [expr {$p - $si}] 6.1
    rect metal1 [expr {$n - $so}] 2.4 [expr {$n - $si}] 4.1

    # switch drains to the output rails
    rect metal1 [expr {$p + $si}] 3.2 [expr {$p + $so}] 6.1
    rect metal1 [expr {$p + $si}] 3.2 [expr {$p + 0.95}] 4.8
    stack [expr {$p + 0.35}] 3.45 [expr {$p + 0.85}] 4.55 3
    rect metal1 [expr {$n + $si}] 0.6 [expr {$n + $so}] 4.1
    rect metal1 [expr {$n + $si}] 0.6 [expr {$n + 0.95}] 2.2
    stack [expr {$n + 0.35}] 0.85 [expr {$n + 0.85}] 1.95 3

    # cascode gate up to the VBC rail
    set gate_c [expr {2.0 + $cascode_w + 0.32}]
    rect metal1 [expr {$c - 0.2}] [expr {$gate_c - 0.1}] [expr {$c + 0.2}] 10.8
    rect metal1 [expr {$c - 0.6}] 10.6 [expr {$c + 0.6}] 12.0
    stack [expr {$c - 0.4}] 10.85 [expr {$c + 0.4}] 11.75 3

    # switch gates out to the track column, where the top cell drops a via
    set gate_p [expr {6.0 + $switch_w + 0.32}]
    set gate_n [expr {4.0 + $switch_w + 0.32}]
    foreach {x y} [list $p $gate_p $n $gate_n] {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$tile_width - 0.4}] [expr {$y + 0.115}]
        rect metal1 [expr {$track_first - 0.3}] [expr {$y - 0.25}] [expr {$tile_width - 0.4}] [expr {$y + 0.25}]
    }

    return [list $gate_p $gate_n]
}

# TILES
proc small_devices {leaf} {
    global sizes
    return [concat [dict get $sizes($leaf) MC] [dict get $sizes($leaf) MP]]
}
set fingers(unit) [draw_tile unit_tile [lrepeat 4 [list source $source_width]] [small_devices unit_cell]]
# The half cell's two segments and the quarter cell's segment, split in two
# fingers of half its width, sit in the middle slots, so each cell is symmetric
# about its own tile.
set dummy [list dummy $source_width]
set fingers(half) [draw_tile half_tile [list $dummy [list source $source_width] [list source $source_width] $dummy] \
    [small_devices half_cell]]
set split [list source [expr {$source_width / 2.0}]]
set fingers(quarter) [draw_tile quarter_tile [list $dummy $split $split $dummy] [small_devices quarter_cell]]
draw_tile dummy_tile [lrepeat 4 $dummy] {}

# ARRAY GRID
# Ten columns of tiles with the output spine column between columns 4 and 5,
# eleven rows with the LSB row in the middle, and the ring of dummies outside.
# The gate pins lie along the bottom edge under their lanes, the VBP and VBC
# pins on their spines left of column 0.
set left_margin 8.0
set spine_width 8.0
set channel_height 1.0      ;# strip under row 0, where the lanes end in their pins
proc column_x {c} {
    global left_margin tile_width spine_width
    return [expr {$left_margin + $tile_width * $c + ($c >= 5 ? $spine_width : 0)}]
}
proc row_y {r} {
    global channel_height tile_height
    return [expr {$channel_height + $tile_height * $r}]
}
set spine_x [column_x 5]
set spine_x [expr {$spine_x - $spine_width}]
set array_right [expr {[column_x 9] + $tile_width}]
set array_top [row_y 11]

# Subarray of quadrant position (i, j): i counts columns out from the spine, j rows
# out from the LSB row. Positions i and 3 - i are paired, so every subarray has the
# same output bus length; j is paired to spread the radial (bowl) term over the
# subarrays as evenly as this grid allows.
set quadrant_map {{0 1 2 3} {4 5 6 7} {7 6 5 4} {3 2 1 0}}

# Unit k of a subarray by quadrant (upper/lower, left/right) and by which of the
# pair it is (a: i < 2, b: i >= 2). Units 2m and 2m+1 sit point-symmetric about
# the centre, so the ULSB code switches them on in balanced pairs.
array set unit_order {
    a,upper,right 0  a,lower,left 1  b,upper,left 2  b,lower,right 3
    a,upper,left 4   a,lower,right 5 b,upper,right 6 b,lower,left 7
}

proc tile_at {r c} {
    global quadrant_map unit_order
    if {$r == 0 || $r == 10 || $c == 0 || $c == 9} { return {dummy -1} }
    if {$r == 5} {
        if {$c == 4} { return {half 65} }
        if {$c == 5} { return {quarter 64} }
        return {dummy -1}
    }
    set i [expr {$c <= 4 ? 4 - $c : $c - 5}]
    set j [expr {abs($r - 5)}]
    set s [lindex $quadrant_map $i [expr {$j - 1}]]
    set which [expr {$i < 2 ? "a" : "b"}]
    set vertical [expr {$r > 5 ? "upper" : "lower"}]
    set side [expr {$c <= 4 ? "left" : "right"}]
    return [list unit [expr {8 * $s + $unit_order($which,$vertical,$side)}]]
}

load unit_array -silent
set pins {}

# TILES
array set element_tile {}
for {set r 0} {$r <= 10} {incr r} {
    for {set c 0} {$c <= 9} {incr c} {
        lassign [tile_at $r $c] kind element
        box 0 0 0 0
        getcell ${kind}_tile child 0 0 parent [u [column_x $c]] [u [row_y $r]]
        select clear
        if {$element >= 0} { set element_tile($element) [list $r $c $kind] }
    }
}
if {[array size element_tile] != 66} { error "placed [array size element_tile] elements, expected 66" }

# OUTPUT RAILS
foreach net {IOUTN IOUTP} {
    lassign $rail($net) y0 y1
    for {set r 1} {$r <= 9} {incr r} {
        rect metal3 1.0 [expr {[row_y $r] + $y0}] [expr {$array_right - 0.3}] [expr {[row_y $r] + $y1}]
    }
}

# VBP AND VBC FEEDS
# No bias metal crosses or runs beside a gate lane, since every falling line
# moves before its partner rises and would kick VBP through it. Both nets come
# down from metal3 rails above the array top, which the lanes never reach, on
# one metal2 feed per column left of its lanes. The VBP feed runs through the
# gate stack of slot 2 and the VBC feed through the cascode stack, so both join
# every tile without cuts of their own.
array set top_rail {
    VBC {1.0 3.0}
    VBP {3.6 5.6}
}
array set feed [list \
    VBP [list [expr {[slot_x 2] - 1.1}] [expr {[slot_x 2] + 1.1}]] \
    VBC [list [expr {$cascode_x - 1.2}] [expr {$cascode_x + 0.3}]]]
array set spine {
    VBP   {1.0 3.0}
    VBC   {4.5 6.5}
    IOUTP {1.0 3.0}
    IOUTN {5.0 7.0}
}
set layout_top [expr {$array_top + [lindex $top_rail(VBP) 1] + 0.4}]
proc via2_over {x0 y0 x1 y1} {
    box [u [expr {$x0 + 0.2}]] [u [expr {$y0 + 0.2}]] [u [expr {$x1 - 0.2}]] [u [expr {$y1 - 0.2}]]
    paint via2
}
foreach net {VBC VBP} {
    lassign $top_rail($net) y0 y1
    set y0 [expr {$array_top + $y0}]
    set y1 [expr {$array_top + $y1}]
    lassign $spine($net) x0 x1
    rect metal3 $x0 $y0 [expr {[column_x 8] + [lindex $feed($net) 1]}] $y1
    set pin_y [expr {[row_y 5] + [lindex $rail($net) 0]}]
    rect metal2 $x0 $pin_y $x1 $y1
    via2_over $x0 $y0 $x1 $y1
    lappend pins [list $net metal2 $x0 $pin_y $x1 [expr {$pin_y + 1.0}]]
    for {set c 1} {$c <= 8} {incr c} {
        set x0 [expr {[column_x $c] + [lindex $feed($net) 0]}]
        set x1 [expr {[column_x $c] + [lindex $feed($net) 1]}]
        rect metal2 $x0 [expr {[row_y 1] + [lindex $rail($net) 0]}] $x1 $y1
        via2_over $x0 $y0 $x1 $y1
    }
}

# VBP rail of each tile, ending short of the lanes. The GP stub passes 2 um
# under the VBP gate strip of slot 3, which gave every GP line 0.1 fF more to
# VBP than its GN partner, so a VDDA strip tied to the tap column lies between.
lassign $rail(VBP) y0 y1
set shield_right [expr {[slot_x 3] + $half_length + 1.35}]
for {set r 1} {$r <= 9} {incr r} {
    for {set c 1} {$c <= 8} {incr c} {
        if {[lindex [tile_at $r $c] 0] eq "dummy"} { continue }
        set x [column_x $c]
        set y [row_y $r]
        rect metal3 [expr {$x + [slot_x 0] - 1.1}] [expr {$y + $y0}] [expr {$x + [slot_x 3] + 1.1}] [expr {$y + $y1}]
        rect metal1 [expr {$x + [slot_x 3] - 2.0}] [expr {$y + 11.0}] [expr {$x + $shield_right}] [expr {$y + 12.2}]
        rect metal1 [expr {$x + $shield_right - 0.7}] [expr {$y + 11.0}] [expr {$x + $shield_right}] [expr {$y + $source_bottom}]
    }
}

# OUTPUT SPINES
# Both run up past the bias rails, so their pins sit on the top edge.
foreach net {IOUTP IOUTN} {
    lassign $spine($net) x0 x1
    set x0 [expr {$spine_x + $x0}]
    set x1 [expr {$spine_x + $x1}]
    lassign $rail($net) y0 y1
    rect metal2 $x0 [expr {[row_y 1] + $y0}] $x1 $layout_top
    for {set r 1} {$r <= 9} {incr r} {
        via2_over $x0 [expr {[row_y $r] + $y0}] $x1 [expr {[row_y $r] + $y1}]
    }
    lappend pins [list $net metal2 $x0 [expr {$layout_top - 1.0}] $x1 $layout_top]
}

# GATE LANES
# Each row owns two lanes in its column (GP, then GN), and a VDDA shield runs on
# either side of every lane, so no line couples to its partner or to another
# control. Every lane runs the whole height of the array from its pin at the
# bottom edge, past its own finger, so all 132 lines carry the same load. The
# shields drop to the n-tap bar of every tile they cross.
proc via1_at {x y} {
    box [u [expr {$x + 0.02}]] [u [expr {$y + 0.02}]] [u [expr {$x + 0.28}]] [u [expr {$y + 0.28}]]
    paint via1
}
proc lane_x {c k} {
    global track_first track_pitch
    return [expr {[column_x $c] + $track_first + $track_pitch * $k}]
}
set lane_top [expr {$array_top - 0.5}]
for {set c 1} {$c <= 8} {incr c} {
    for {set m 0} {$m <= 18} {incr m} {
        set x [lane_x $c [expr {2 * $m}]]
        rect metal2 $x 0 [expr {$x + $track_width}] $lane_top
        for {set r 0} {$r <= 10} {incr r} {
            via1_at $x [expr {[row_y $r] + [lindex $tap_bar 0] + 0.25}]
        }
    }
}
for {set element 0} {$element < 66} {incr element} {
    lassign $element_tile($element) r c kind
    foreach polarity {GP GN} gate $fingers($kind) offset {0 1} {
        set x [lane_x $c [expr {2 * (2 * ($r - 1) + $offset) + 1}]]
        rect metal2 $x 0 [expr {$x + $track_width}] $lane_top
        via1_at $x [expr {[row_y $r] + $gate - 0.15}]
        lappend pins [list $polarity$element metal2 $x 0 [expr {$x + $track_width}] 0.5]
    }
}

# VDDA MESH
# Metal4 runs along every row over the tiles' source stacks, metal5 covers the
# array as a grid of column and row stripes with via4 fields in every tile. The
# only VDDA pin is on metal5 at the centre of the array.
# Four cuts a patch, four patches a tile
proc via4_patch {x y} {
    rect via4 [expr {$x - 1.4}] [expr {$y - 1.4}] [expr {$x + 1.4}] [expr {$y + 1.4}]
}
set bottom [row_y 0]
for {set r 0} {$r <= 10} {incr r} {
    set y [row_y $r]
    rect metal4 [expr {$left_margin + 0.3}] [expr {$y + 0.3}] [expr {$array_right - 0.3}] [expr {$y + $tile_height - 0.3}]
    rect metal5 [expr {$left_margin + 0.5}] [expr {$y + 6.0}] [expr {$array_right - 0.5}] [expr {$y + $tile_height - 6.0}]
}
for {set c 0} {$c <= 9} {incr c} {
    set x [column_x $c]
    rect metal5 [expr {$x + 6.0}] [expr {$bottom + 0.5}] [expr {$x + $tile_width - 6.0}] [expr {$array_top - 0.5}]
}
rect metal5 [expr {$spine_x + 0.5}] [expr {$bottom + 0.5}] [expr {$spine_x + 7.5}] [expr {$array_top - 0.5}]
for {set r 0} {$r <= 10} {incr r} {
    set y [row_y $r]
    for {set c 0} {$c <= 9} {incr c} {
        set x [column_x $c]
        foreach fx {0.25 0.75} {
            foreach fy {0.25 0.75} {
                via4_patch [expr {$x + $fx * $tile_width}] [expr {$y + $fy * $tile_height}]
            }
        }
    }
    via4_patch [expr {$spine_x + $spine_width / 2.0}] [expr {$y + $tile_height / 2.0}]
}
set centre_y [expr {[row_y 5] + $tile_height / 2.0}]
lappend pins [list VDDA metal5 [expr {$spine_x + 1.5}] [expr {$centre_y - 2.0}] [expr {$spine_x + 6.5}] [expr {$centre_y + 2.0}]]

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

# OUTPUT BUS LENGTHS
# Rail from the unit's switch-drain stack to the spine, then the spine to the pin.
for {set s 0} {$s < 8} {incr s} {
    set totals {}
    foreach net {IOUTP IOUTN} x_stack [list [expr {$switch_p_x + 0.6}] [expr {$switch_n_x + 0.6}]] {
        set total 0.0
        set spine_centre [expr {$spine_x + [tcl::mathop::+ {*}$spine($net)] / 2.0}]
        for {set k 0} {$k < 8} {incr k} {
            lassign $element_tile([expr {8 * $s + $k}]) r c
            set x [expr {[column_x $c] + $x_stack}]
            set y [expr {[row_y $r] + [tcl::mathop::+ {*}$rail($net)] / 2.0}]
            set total [expr {$total + abs($x - $spine_centre) + ($layout_top - $y)}]
        }
        lappend totals [format "%s %.1f" $net $total]
    }
    puts "bus length, subarray $s (um, sum over its 8 units): [join $totals {, }]"
}
puts [format "array %.2f x %.2f um" $array_right $layout_top]

# OUTPUT
select top cell
gds write $out/unit_array.gds
quit -noprompt
