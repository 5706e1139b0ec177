# Run in batch from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/driver_row.tcl
# Writes build/layout/driver_row.gds.

snap internal
set out build/layout
file mkdir $out

source layout/row_order.tcl

# SWITCH DRIVER CELL
# draw_switch_driver draws the cell switch_driver in memory, switch_driver_pins lists
# its port shapes for the caller to label.
namespace eval switch_driver {
    variable width 10.0
    variable netlist build/netlist/switch_driver.spice
    variable mirror 0
    variable rail_height 0.6
    variable top_rail -0.5
    variable bottom_margin 0.2
    variable d_column 2.0
    # rail tap contacts: two groups of three cuts (0.85 um), a quarter of the width
    # from each edge, so no point of a band is more than about 2.1 um along the rail
    # from a tap
    variable tap_groups {2.5 7.5}
    variable tap_group_half 0.425
}

# GEOMETRY HELPERS
# Coordinates are in um on Magic's 5 nm grid. With mirror set, every shape is
# reflected about the centre line, which draws the GN half from the GP half.
proc switch_driver::u {value} { return [expr {int(round($value * 200.0))}] }
proc switch_driver::grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc switch_driver::rect {layer x0 y0 x1 y1} {
    variable mirror
    variable width
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    if {$mirror} { lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1 }
    box [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

# Via1 with its metal1 and metal2 enclosures, centred on (x, y). The metal1
# enclosure is widened along x on straps and tracks, along y on gate pads.
proc switch_driver::via {x y {pad 0}} {
    set dx [expr {$pad ? 0.13 : 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - $dx}] [expr {$y - 0.29 + $dx}] [expr {$x + $dx}] [expr {$y + 0.29 - $dx}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc switch_driver::vline {x y0 y1 {half 0.13}} {
    rect metal2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# SIZES
# W, L and model of every device, read from the netlist by instance name
proc switch_driver::read_sizes {} {
    variable netlist
    variable sizes
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set sizes [dict create]
    foreach line [split $text \n] {
        if {![regexp {^X(M\w+)\s} $line -> name]} { continue }
        if {![regexp {sky130_fd_pr__(\S+)} $line -> model]
            || ![regexp {\sL=([0-9.]+)} $line -> l]
            || ![regexp {\sW=([0-9.]+)} $line -> w]} {
            error "$netlist: cannot read the size of $name"
        }
        if {abs($l * 200.0 - round($l * 200.0)) > 1e-6} { error "$netlist: L = $l of $name is off the 5 nm grid" }
        dict set sizes $name [list $model $w $l]
    }
    foreach name {MDN MDP MCK MWD MWB MKXN MKXP MKBN MKBP MAPN1 MAPN2 MAPP1 MAPP2 MOPN MOPP MEPP MFPN
        MSPN MSPP MANN1 MANN2 MANP1 MANP2 MONN MONP MENP MFNN MSNN MSNP MIXN MIXP MBXN MBXP
        MIBN MIBP MBBN MBBP MKPE MKNE} {
        if {![dict exists $sizes $name]} { error "$netlist: no device $name" }
    }
    if {[dict size $sizes] != 39} { error "$netlist: [dict size $sizes] devices, the layout draws 39" }
}

# FLOORPLAN
# Four rows, each an NMOS and a PMOS band facing each other across a routing
# channel, with the rails on the outer sides. Adjacent rows share a rail and, for
# two PMOS bands, their n-well. Each band has a fixed finger height, so the cell
# keeps its height when the devices are resized.
proc switch_driver::floorplan {} {
    variable bands
    variable rails
    variable channels
    variable rail_height
    variable top_rail
    variable bottom_margin
    variable bottom
    variable wells
    set rows {
        {N1 n 2.0 P1 p 2.6 {GPLOW GNLOW}}
        {P2 p 2.5 N2 n 2.2 {XBBUF XBUF}}
        {N3 n 2.2 P3 p 2.5 {}}
        {P4 p 2.2 N4 n 4.0 {X D XB}}
    }
    set bands [dict create]
    set rails [list [list VSS [expr {$top_rail - $rail_height}] $top_rail]]
    set channels [dict create]
    set wells {}
    set y [expr {$top_rail - $rail_height}]
    foreach row $rows {
        lassign $row upper upper_type upper_height lower lower_type lower_height tracks
        set upper_inner [grid [expr {$y - $upper_height - 0.58}]]
        set gap [expr {2.66 + 0.44 * [llength $tracks]}]
        set lower_inner [grid [expr {$upper_inner - $gap}]]
        dict set bands $upper [dict create type $upper_type side 1 inner $upper_inner height $upper_height]
        dict set bands $lower [dict create type $lower_type side -1 inner $lower_inner height $lower_height]
        set nband [expr {$upper_type eq "n" ? $upper : $lower}]
        set index 0
        foreach track $tracks {
            dict set channels $track [channel_y $nband [expr {1.55 + 0.44 * $index}]]
            incr index
        }
        set middle [expr {($upper_inner + $lower_inner) / 2.0}]
        lappend wells $middle
        set rail_top [grid [expr {$lower_inner - $lower_height - 0.58}]]
        set y [grid [expr {$rail_top - $rail_height}]]
        lappend rails [list [expr {$lower_type eq "n" ? "VSS" : "VDDD"}] $y $rail_top]
    }
    set bottom [grid [expr {$y - $bottom_margin}]]
}

# y of a point at a distance from a band's inner diffusion edge, positive into
# the diffusion and towards its rail, negative into the channel
proc switch_driver::at {band offset} {
    variable bands
    set b [dict get $bands $band]
    return [expr {[dict get $b inner] + [dict get $b side] * $offset}]
}
proc switch_driver::channel_y {nband offset} { return [at $nband [expr {-$offset}]] }

# y of a band's tracks: inner and outer straps, gate pads
proc switch_driver::track {band kind} {
    variable bands
    set height [dict get $bands $band height]
    switch $kind {
        inner { return [at $band -0.65] }
        pad { return [at $band -1.10] }
        outer { return [at $band [expr {$height + 0.29}]] }
    }
    error "unknown track $kind"
}

# Crossing tracks swap with the side, so that each half lands its own net on its
# own track.
proc switch_driver::own {net} {
    variable mirror
    if {!$mirror} { return $net }
    return [dict get {GPLOW GNLOW GNLOW GPLOW XBUF XBBUF XBBUF XBUF X XB XB X D D} $net]
}
proc switch_driver::channel {net} {
    variable channels
    return [dict get $channels [own $net]]
}

# DEVICES
# Fingers stand side by side along a horizontal diffusion strip whose inner edge
# is aligned across the band. Source and drain columns alternate: even columns
# run out to the rail or to the outer strap, odd ones in to the inner strap over
# the gate bar. The gate bar (poly and li1) is tapped by an li1 stub that passes
# under the inner strap to a metal1 pad in the channel. A device grows about its
# centre x, pulled left of limit and pushed right if it would come closer than
# 0.27 um to the device named in after.
proc switch_driver::footprint {name band x {after ""} {limit ""}} {
    variable sizes
    variable bands
    variable devices
    lassign [dict get $sizes $name] model w l
    set b [dict get $bands $band]
    set type [dict get $b type]
    set height [dict get $b height]
    if {[string index $model 0] ne $type} { error "$name ($model) placed in the $type band $band" }
    set nf [expr {int(ceil($w / $height - 1e-6))}]
    if {$name eq "MCK" && $nf % 2} { incr nf }
    set finger [grid [expr {double($w) / $nf}]]
    if {$finger < 0.42 - 1e-6} { error "$name: W = $w in $nf fingers gives fingers under 0.42 um" }
    if {abs($finger * $nf - $w) > 0.005 * $w} { error "$name: W = $w does not split into $nf fingers on the grid" }
    set step [expr {$l + 0.29}]
    set extent [expr {0.29 + $nf * $step}]
    set left [grid [expr {$x - $extent / 2.0}]]
    if {$limit ne ""} {
        set left [tcl::mathfunc::min $left [grid [expr {$limit - $extent}]]]
    }
    if {$after ne ""} {
        set left [tcl::mathfunc::max $left [expr {[dict get $devices $after right] + 0.27}]]
    }
    return [dict create model $model l $l type $type height $height nf $nf finger $finger step $step \
        left $left right [expr {$left + $extent}]]
}

proc switch_driver::mos {name band x outer {after ""} {limit ""}} {
    variable devices
    set shape [footprint $name $band $x $after $limit]
    dict with shape {}
    set diff [expr {$type eq "n" ? "ndiffusion" : "pdiffusion"}]
    set contact [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    rect $diff $left [at $band 0] $right [at $band $finger]
    set rail_edge [expr {$height + 0.58}]
    set centres {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$left + 0.06 + $k * $step}]
        rect $contact $cx [at $band 0.06] [expr {$cx + 0.17}] [at $band [expr {$finger - 0.06}]]
        rect locali $cx [at $band -0.02] [expr {$cx + 0.17}] [at $band [expr {$finger + 0.02}]]
        rect viali $cx [at $band 0.06] [expr {$cx + 0.17}] [at $band [expr {$finger - 0.06}]]
        if {$k % 2} {
            rect metal1 [expr {$cx - 0.03}] [at $band $finger] [expr {$cx + 0.2}] [at $band -0.8]
        } elseif {$outer eq "rail"} {
            rect metal1 [expr {$cx - 0.03}] [at $band 0] [expr {$cx + 0.2}] [at $band [expr {$rail_edge + 0.3}]]
        } else {
            rect metal1 [expr {$cx - 0.03}] [at $band 0] [expr {$cx + 0.2}] [at $band [expr {$height + 0.44}]]
        }
        if {$k < $nf} {
            set gx [expr {$cx + 0.23}]
            rect poly $gx [at $band -0.155] [expr {$gx + $l}] [at $band [expr {$finger + 0.13}]]
            if {[string match *lvt $model]} {
                rect pfetlvt $gx [at $band 0] [expr {$gx + $l}] [at $band $finger]
            }
            set gc [expr {$gx + $l / 2.0}]
            rect polycont [expr {$gc - 0.085}] [at $band -0.235] [expr {$gc + 0.085}] [at $band -0.405]
            lappend centres $gc
        }
    }
    set first [lindex $centres 0]
    set last [lindex $centres end]
    set poly_left [tcl::mathfunc::min [expr {$left + 0.29}] [expr {$first - 0.165}]]
    set poly_right [tcl::mathfunc::max [expr {$right - 0.29}] [expr {$last + 0.165}]]
    rect poly $poly_left [at $band -0.155] $poly_right [at $band -0.485]
    rect locali [expr {$first - 0.165}] [at $band -0.235] [expr {$last + 0.165}] [at $band -0.405]

    # straps
    rect metal1 $left [at $band -0.5] $right [at $band -0.8]
    if {$outer ne "rail"} {
        rect metal1 $left [at $band [expr {$height + 0.14}]] $right [at $band [expr {$height + 0.44}]]
    }
    dict set devices $name [dict create band $band left $left right $right first $first last $last nf $nf finger $finger]
}

# Long keeper drawn turned by 90 degrees: the channel runs along the band, W
# across it, and the gate is tapped at the centre line, where both keepers' gates
# meet on VSS.
proc switch_driver::keeper {name band right} {
    variable sizes
    variable bands
    variable devices
    variable width
    lassign [dict get $sizes $name] model w l
    set b [dict get $bands $band]
    set height [dict get $b height]
    if {[dict get $b type] ne "p" || [string index $model 0] ne "p"} { error "$name must be a pfet in a PMOS band" }
    set length [expr {$l + 0.58}]
    if {$length > $height + 1e-6} { error "$name: L = $l does not fit the $height um band $band" }
    set left [grid [expr {$right - $w}]]
    rect pdiffusion $left [at $band 0] $right [at $band $length]
    foreach {y0 y1} [list 0.06 0.23 [expr {$l + 0.35}] [expr {$l + 0.52}]] {
        rect pdiffc [expr {$left + 0.06}] [at $band $y0] [expr {$right - 0.06}] [at $band $y1]
        rect locali [expr {$left - 0.02}] [at $band $y0] [expr {$right + 0.02}] [at $band $y1]
        rect viali [expr {$left + 0.06}] [at $band $y0] [expr {$right - 0.06}] [at $band $y1]
    }
    rect metal1 [expr {$left + 0.03}] [at $band 0.29] [expr {$right - 0.03}] [at $band -0.8]
    rect metal1 [expr {$left + 0.03}] [at $band [expr {$l + 0.29}]] [expr {$right - 0.03}] [at $band [expr {$height + 0.88}]]
    rect poly [expr {$left - 0.13}] [at $band 0.29] [expr {$width / 2.0}] [at $band [expr {$l + 0.29}]]
    set centre [at $band [expr {0.29 + $l / 2.0}]]
    set x [expr {$width / 2.0}]
    rect polycont [expr {$x - 0.085}] [expr {$centre - 0.085}] [expr {$x + 0.085}] [expr {$centre + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$centre - 0.085}] [expr {$x + 0.165}] [expr {$centre + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$centre - 0.085}] [expr {$x + 0.085}] [expr {$centre + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$centre - 0.16}] [expr {$x + 0.13}] [expr {$centre + 0.16}]
    rect metal1 $left [at $band -0.5] $right [at $band -0.8]
    dict set devices $name [dict create band $band left $left right $right gate_y $centre]
}

# Gate pad of a device: li1 stub from the gate bar at x_stub (clamped to the bar)
# and a metal1 pad reaching x_via, where a via1 lands
proc switch_driver::gate {name x_via {x_stub ""}} {
    variable devices
    set d [dict get $devices $name]
    set band [dict get $d band]
    if {$x_stub eq ""} { set x_stub $x_via }
    set low [expr {[dict get $d first] - 0.08}]
    set high [expr {[dict get $d last] + 0.08}]
    set x_stub [tcl::mathfunc::max $low [tcl::mathfunc::min $high $x_stub]]
    rect locali [expr {$x_stub - 0.085}] [at $band -0.235] [expr {$x_stub + 0.085}] [at $band -1.185]
    rect viali [expr {$x_stub - 0.085}] [at $band -1.015] [expr {$x_stub + 0.085}] [at $band -1.185]
    rect metal1 [expr {[tcl::mathfunc::min $x_stub $x_via] - 0.13}] [at $band -0.94] \
        [expr {[tcl::mathfunc::max $x_stub $x_via] + 0.13}] [at $band -1.26]
    via $x_via [track $band pad] 1
}

# Via on a device's inner or outer strap, the strap stretched to reach it
proc switch_driver::tap {name kind x} {
    variable devices
    set d [dict get $devices $name]
    set band [dict get $d band]
    set y [track $band $kind]
    set left [tcl::mathfunc::min [dict get $d left] [expr {$x - 0.16}]]
    set right [tcl::mathfunc::max [dict get $d right] [expr {$x + 0.16}]]
    rect metal1 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    via $x $y
}

# One strap across several devices of one net on the same track
proc switch_driver::strap {kind x0 x1 band} {
    set y [track $band $kind]
    rect metal1 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

proc switch_driver::extent {name} {
    variable devices
    return [list [dict get $devices $name left] [dict get $devices $name right]]
}

# Slot check: devices of a band must keep 0.27 um of diffusion spacing, 0.3 um
# from the cell edge and 0.2 um from the centre line.
proc switch_driver::check_band {names {centre_gap 0.2}} {
    variable width
    set previous 0.03
    foreach name $names {
        lassign [extent $name] left right
        if {$left < $previous + 0.27 - 1e-6} { error "$name does not fit its slot (left edge at $left um)" }
        set previous $right
    }
    if {$previous > $width / 2.0 - $centre_gap / 2.0 + 1e-6} { error "[lindex $names end] reaches past the centre line" }
}

# HALF CELL
# The GP half, x from 0 to 5. Drawn again with mirror set, it is the GN half.
# m2 columns of the half (x in um)
namespace eval switch_driver {
    variable column
    array set column {
        lowout  1.0
        gpgate  1.9
        GP      2.5
        AP      3.0
        GPE     3.5
        lowin   4.0
        bufout  4.5
        bufin   1.5
        X       1.4
        XINV    2.2
        keepg   0.95
        XW      3.5
    }
}

proc switch_driver::draw_half {} {
    variable column
    variable devices
    variable channels
    variable rail_height
    variable top_rail
    variable width
    array set c [array get column]

    # ROW 1: output stage
    mos MSPN N1 1.2 rail
    mos MOPN N1 2.3 rail MSPN
    mos MFPN N1 3.4 strap MOPN
    mos MSPP P1 1.15 rail
    mos MOPP P1 2.35 rail MSPP
    mos MEPP P1 3.62 rail MOPP
    keeper MKPE P1 4.675
    check_band {MSPN MOPN MFPN}
    check_band {MSPP MOPP MEPP}
    if {[dict get $devices MKPE left] < [lindex [extent MEPP] 1] + 0.27 - 1e-6} {
        error "MKPE does not fit beside MEPP"
    }
    strap inner [lindex [extent MOPN] 0] [lindex [extent MFPN] 1] N1
    strap inner [lindex [extent MEPP] 0] 4.675 P1

    # GP: pin column from the top edge to both output drains
    tap MOPN inner $c(GP)
    tap MOPP inner $c(GP)
    set pin_bottom [expr {$top_rail - $rail_height - 0.2}]
    vline $c(GP) [track P1 inner] $pin_bottom
    vline $c(GP) $pin_bottom 0.0 0.25
    # GP to the GPLOW inverter's gates, joined to the pin column across the channel
    gate MSPN $c(gpgate) 1.2
    gate MSPP $c(gpgate) 1.2
    vline $c(gpgate) [track P1 pad] [track N1 pad]
    set jog [dict get $channels GNLOW]
    rect metal2 [expr {$c(gpgate) - 0.13}] [expr {$jog - 0.13}] [expr {$c(GP) + 0.13}] [expr {$jog + 0.13}]

    # GPLOW out
    tap MSPN inner $c(lowout)
    tap MSPP inner $c(lowout)
    vline $c(lowout) [track P1 inner] [track N1 inner]
    via $c(lowout) [channel GPLOW]

    # GPE
    tap MFPN outer $c(GPE)
    tap MEPP inner $c(GPE)
    vline $c(GPE) [track P1 inner] [track N1 outer]

    # ROW 2: NAND
    mos MAPP1 P2 1.45 rail
    mos MAPP2 P2 3.3 rail MAPP1
    mos MAPN1 N2 1.6 rail
    mos MAPN2 N2 3.4 strap MAPN1
    check_band {MAPP1 MAPP2}
    check_band {MAPN1 MAPN2}
    strap inner [lindex [extent MAPP1] 0] [lindex [extent MAPP2] 1] P2
    strap inner [lindex [extent MAPN1] 0] [lindex [extent MAPN2] 1] N2

    # AP up to the output stage
    tap MAPN2 outer $c(AP)
    tap MAPP2 inner $c(AP)
    gate MOPN $c(AP)
    gate MOPP $c(AP)
    vline $c(AP) [track N2 outer] [track N1 pad]

    # GNLOW in, from its crossing track to the NAND and the GP pull-up
    gate MFPN $c(lowin)
    gate MAPP2 $c(lowin)
    gate MAPN2 $c(lowin)
    vline $c(lowin) [track N2 pad] [track N1 pad]
    via $c(lowin) [channel GNLOW]

    # XBBUF in
    gate MAPP1 $c(bufin)
    gate MAPN1 $c(bufin)
    vline $c(bufin) [track N2 pad] [track P2 pad]
    via $c(bufin) [channel XBBUF]

    # ROW 3: latch buffers
    mos MIXN N3 1.5 rail
    mos MBXN N3 4.0 rail MIXN
    mos MIXP P3 1.5 rail
    mos MBXP P3 3.7 rail MIXP
    check_band {MIXN MBXN}
    check_band {MIXP MBXP}

    # XINV
    tap MIXN inner $c(XINV)
    tap MIXP inner $c(XINV)
    gate MBXN $c(XINV)
    gate MBXP $c(XINV)
    vline $c(XINV) [track P3 inner] [track N3 inner]

    # XBUF out, up to its crossing track and the GP pull-up
    tap MBXN inner $c(bufout)
    tap MBXP inner $c(bufout)
    gate MEPP $c(bufout)
    vline $c(bufout) [track P3 inner] [track P1 pad]
    via $c(bufout) [channel XBUF]

    # ROW 4: latch
    mos MKXP P4 1.15 rail
    mos MKXN N4 1.15 rail
    # the D inverter's slot, drawn with the centre parts
    dict set devices MDN [footprint MDN N4 2.15 MKXN]
    set clock [footprint MCK N4 [expr {$width / 2.0}]]
    mos MWB N4 3.5 strap MDN [expr {[dict get $clock left] - 0.27}]
    check_band {MKXN MDN MWB} [expr {2.0 * ($width / 2.0 - [dict get $clock left] + 0.27)}]

    # X: keeper drains, latch output on the outer strap, buffer gates
    tap MKXN inner $c(X)
    tap MKXP inner $c(X)
    gate MIXN $c(X)
    gate MIXP $c(X)
    vline $c(X) [track N4 inner] [track N3 pad]
    via $c(X) [channel X]
    tap MWB outer $c(XW)
    vline $c(XW) [track N4 outer] [dict get $channels XB]
    via $c(XW) [channel X]

    # XB in, to the keeper gates
    gate MKXN $c(keepg)
    gate MKXP $c(keepg)
    vline $c(keepg) [track N4 pad] [track P4 pad]
    via $c(keepg) [channel XB]

    # FOOT strap on to the centre, where the clock device meets it
    strap inner [lindex [extent MWB] 0] [expr {$width / 2.0}] N4
}

# CENTRE AND ONE-SIDED PARTS
proc switch_driver::draw_centre {} {
    variable devices
    variable rails
    variable bands
    variable width
    variable wells
    variable channels
    variable column
    variable bottom
    variable d_column
    variable tap_groups
    variable tap_group_half
    variable mirror 0
    array set c [array get column]
    set middle [expr {$width / 2.0}]

    # RAILS AND TAPS
    foreach rail $rails {
        lassign $rail net y0 y1
        set y [expr {($y0 + $y1) / 2.0}]
        rect metal1 0 $y0 $width $y1
        set kind [expr {$net eq "VSS" ? "psubdiff" : "nsubdiff"}]
        # n-taps stop short of the cell edge, where the n-well ends
        set inset [expr {$net eq "VSS" ? 0.0 : 0.2}]
        rect $kind $inset [expr {$y - 0.17}] [expr {$width - $inset}] [expr {$y + 0.17}]
        # Contacts in two short groups, mirrored about the centre line: a tap carries
        # only bulk current, never a device's supply current, and every contact cut is
        # a node of the resistance extraction.
        foreach centre $tap_groups {
            set x0 [expr {$centre - $tap_group_half}]
            set x1 [expr {$centre + $tap_group_half}]
            rect ${kind}cont $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
            rect locali [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
            rect viali $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
        }
    }
    foreach {top bottom_well} $wells {
        rect nwell 0 $bottom_well $width $top
    }

    # CROSSING TRACKS
    # The GP-side net of each pair runs on one track, the GN-side net on the other.
    foreach {net from to} [list \
        GPLOW $c(lowout) [expr {$width - $c(lowin)}] \
        GNLOW $c(lowin) [expr {$width - $c(lowout)}] \
        XBUF $c(bufout) [expr {$width - $c(bufin)}] \
        XBBUF $c(bufin) [expr {$width - $c(bufout)}] \
        X $c(X) [expr {$width - $c(keepg)}] \
        XB $c(keepg) [expr {$width - $c(X)}]] {
        set y [dict get $channels $net]
        rect metal1 [expr {$from - 0.16}] [expr {$y - 0.15}] [expr {$to + 0.16}] [expr {$y + 0.15}]
    }

    # VSS to both long keepers' gates
    set gate_y [dict get $devices MKPE gate_y]
    via $middle [expr {([lindex $rails 0 1] + [lindex $rails 0 2]) / 2.0}]
    vline $middle $gate_y [lindex $rails 0 2]
    via $middle $gate_y

    # CLOCK FOOT
    mos MCK N4 $middle rail
    gate MCK $middle
    vline $middle $bottom [track N4 pad]

    # D INVERTER
    # The one asymmetric part: D and DB on the GP side, D across to MWD on its
    # own track.
    # DB column between the D pad and the FOOT strap
    set db_column [expr {[lindex [extent MWB] 0] - 0.3}]
    mos MDP P4 2.45 rail MKXP
    mos MDN N4 2.15 rail MKXN
    check_band {MKXP MDP} 1.3
    set stub [tcl::mathfunc::max [expr {[dict get $devices MDN first] - 0.08}] \
        [tcl::mathfunc::min [expr {[dict get $devices MDN last] + 0.08}] $d_column]]
    set pad_right [expr {[tcl::mathfunc::max $stub $d_column] + 0.13}]
    if {$db_column < $pad_right + 0.27 || $db_column > $column(XW) - 0.4} {
        error "no room for the DB column between MDN and MWB"
    }
    gate MDN $d_column
    gate MDP $d_column
    vline $d_column $bottom [track P4 pad]
    via $d_column [dict get $channels D]
    tap MDN inner $db_column
    tap MDP inner $db_column
    vline $db_column [track N4 inner] [track P4 inner]
    gate MWB $db_column 3.5

    set mirror 1
    set d_jumper 2.7
    gate MWD $d_jumper 3.5
    vline $d_jumper [track N4 pad] [dict get $channels D]
    via $d_jumper [dict get $channels D]
    set mirror 0
    rect metal1 [expr {$d_column - 0.16}] [expr {[dict get $channels D] - 0.15}] \
        [expr {$width - $d_jumper + 0.16}] [expr {[dict get $channels D] + 0.15}]
}

proc switch_driver::draw {} {
    variable devices [dict create]
    variable sizes
    variable mirror
    read_sizes
    floorplan
    set here [cellname list self]
    load switch_driver -silent
    select top cell
    erase *
    snap internal

    # MWD and the GN half are mirror images of MWB and the GP half
    foreach {left right} {
        MSPN MSNN MOPN MONN MFPN MFNN MSPP MSNP MOPP MONP MEPP MENP MKPE MKNE
        MAPP1 MANP1 MAPP2 MANP2 MAPN1 MANN1 MAPN2 MANN2
        MIXN MIBN MBXN MBBN MIXP MIBP MBXP MBBP MKXP MKBP MKXN MKBN MWB MWD
    } {
        if {[dict get $sizes $left] ne [dict get $sizes $right]} {
            error "$left and $right differ in size, the halves would not be mirror images"
        }
    }
    set mirror 0
    draw_half
    set gp_half $devices
    set mirror 1
    draw_half
    set mwd [dict get $devices MWB]
    set devices $gp_half
    dict set devices MWD $mwd
    set mirror 0
    draw_centre
    select clear
    if {$here ne "" && $here ne "switch_driver" && $here ne "(UNNAMED)"} { load $here -silent }
}

proc switch_driver::pins {} {
    variable rails
    variable bottom
    variable d_column
    variable width
    set pins {}
    foreach net {VDDD VSS} {
        foreach rail $rails {
            lassign $rail name y0 y1
            if {$name eq $net} { lappend pins [list $net metal1 4.0 $y0 6.0 $y1] }
        }
    }
    foreach {net x} [list D $d_column CK [expr {$width / 2.0}]] {
        lappend pins [list $net metal2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$bottom + 0.3}]]
    }
    lappend pins [list GP metal2 2.25 -0.3 2.75 0.0]
    lappend pins [list GN metal2 7.25 -0.3 7.75 0.0]
    return $pins
}

proc draw_switch_driver {} {
    switch_driver::draw
    return switch_driver
}

# Port shapes as {name layer x0 y0 x1 y1} in the schematic's port order. Every
# VDDD and VSS rail is a piece of its own until the level above straps them.
proc switch_driver_pins {} { return [switch_driver::pins] }

# ROW
draw_switch_driver
snap internal

# All coordinates below are in um, converted to Magic's internal 5 nm grid.
proc u {value} { return [expr {int(round($value * 200.0))}] }

# Every rectangle painted in the top cell is kept by layer, so that via stacks
# can be placed clear of the lines already drawn.
array set drawn {}
set recording 0
proc rect {layer x0 y0 x1 y1} {
    global drawn recording
    box [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
    if {$recording} { lappend drawn($layer) [list $x0 $y0 $x1 $y1] }
}

proc overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}]
}

# True when nothing recorded on the layer comes within the spacing of the area
proc clear {layer x0 y0 x1 y1 spacing} {
    global drawn
    if {![info exists drawn($layer)]} { return 1 }
    set area [list [expr {$x0 - $spacing}] [expr {$y0 - $spacing}] [expr {$x1 + $spacing}] [expr {$y1 + $spacing}]]
    foreach other $drawn($layer) {
        if {[overlaps $area $other]} { return 0 }
    }
    return 1
}

# Square pads from metal$bottom to metal$top, centred on (x, y)
array set pad_half {1 0.25 2 0.3 3 0.3 4 0.3}
array set cut_half {1 0.13 2 0.16 3 0.16}
proc pad_stack {x y bottom top} {
    global pad_half cut_half
    for {set level $bottom} {$level <= $top} {incr level} {
        set h $pad_half($level)
        rect metal$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        set h $cut_half($level)
        rect via$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc pad_stack_fits {x y bottom top} {
    global pad_half
    for {set level [expr {max($bottom, 2)}]} {$level <= min($top, 3)} {incr level} {
        set h $pad_half($level)
        set spacing [expr {$level == 2 ? 0.14 : 0.3}]
        if {![clear metal$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $spacing]} { return 0 }
    }
    return 1
}

proc checked_pad_stack {x y bottom top what} {
    if {![pad_stack_fits $x $y $bottom $top]} { error [format "%s at (%.2f, %.2f) meets another line" $what $x $y] }
    pad_stack $x $y $bottom $top
}

# INVERTER SIZES
# clock_inverter is drawn from its netlist, one nfet and one pfet of one length.
proc netlist_sizes {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set sizes {}
    foreach device {MN MP} {
        if {![regexp -line "^X$device .* L=(\[0-9.\]+) W=(\[0-9.\]+)" $text -> l w]} {
            error "$path: no sizes for X$device"
        }
        dict set sizes $device [list $l $w]
    }
    return $sizes
}
set inverter_sizes [netlist_sizes build/netlist/clock_inverter.spice]
lassign [dict get $inverter_sizes MN] gate_length nfet_width
lassign [dict get $inverter_sizes MP] pfet_length pfet_width
if {$gate_length != $pfet_length} { error "clock_inverter: nfet and pfet lengths differ, one gate line is drawn" }

# CLOCK INVERTER
# VSS rail at the bottom, nfet, gate contact, pfet, VDDD rail at the top; the
# input pad sits left of the gate contact and the output pad on the drain
# column. Taps under both rails tie the well and the substrate.
proc draw_clock_inverter {wn wp l} {
    load clock_inverter -silent
    set width 2.0
    set xg 1.2
    set g0 [expr {$xg - $l / 2.0}]
    set g1 [expr {$xg + $l / 2.0}]
    set s0 [expr {$g0 - 0.225}]
    set s1 [expr {$g0 - 0.055}]
    set d0 [expr {$g1 + 0.055}]
    set d1 [expr {$g1 + 0.225}]

    # VSS rail and p-tap
    rect metal1 0 0 $width 0.48
    rect psubdiff 0.2 0.07 [expr {$width - 0.2}] 0.41
    rect psubdiffcont 0.4 0.155 [expr {$width - 0.4}] 0.325
    rect locali 0.32 0.155 [expr {$width - 0.32}] 0.325
    rect mcon 0.4 0.155 [expr {$width - 0.4}] 0.325

    # nfet
    set yn0 0.75
    set yn1 [expr {$yn0 + $wn}]
    rect ndiff [expr {$s0 - 0.06}] $yn0 [expr {$d1 + 0.06}] $yn1
    rect ndiffc $s0 [expr {$yn0 + 0.06}] $s1 [expr {$yn1 - 0.06}]
    rect ndiffc $d0 [expr {$yn0 + 0.06}] $d1 [expr {$yn1 - 0.06}]
    rect locali $s0 0.155 $s1 [expr {$yn1 + 0.02}]
    rect locali $d0 [expr {$yn0 - 0.02}] $d1 [expr {$yn1 + 0.02}]

    # gate contact and input pad
    set pc0 [expr {$yn1 + 0.21}]
    set pc1 [expr {$pc0 + 0.17}]
    rect polycont [expr {$g0 - 0.145}] $pc0 [expr {$g0 + 0.025}] $pc1
    rect poly [expr {$g0 - 0.195}] [expr {$pc0 - 0.08}] $g1 [expr {$pc1 + 0.08}]
    rect locali 0.45 $pc0 [expr {$g0 + 0.105}] $pc1
    rect mcon 0.5 $pc0 0.67 $pc1
    rect metal1 0.41 [expr {$pc0 - 0.06}] 0.76 [expr {$pc1 + 0.06}]

    # pfet
    set yp0 [expr {$pc1 + 0.25}]
    set yp1 [expr {$yp0 + $wp}]
    rect pdiff [expr {$s0 - 0.06}] $yp0 [expr {$d1 + 0.06}] $yp1
    rect pdiffc $s0 [expr {$yp0 + 0.06}] $s1 [expr {$yp1 - 0.06}]
    rect pdiffc $d0 [expr {$yp0 + 0.06}] $d1 [expr {$yp1 - 0.06}]
    rect poly $g0 [expr {$yn0 - 0.13}] $g1 [expr {$yp1 + 0.13}]
    rect locali $d0 [expr {$yp0 - 0.02}] $d1 [expr {$yp1 + 0.02}]

    # VDDD rail and n-tap
    set tap0 [expr {$yp1 + 0.3}]
    set tap1 [expr {$tap0 + 0.34}]
    set tc [expr {($tap0 + $tap1) / 2.0}]
    set height [expr {$tc + 0.24}]
    rect locali $s0 [expr {$yp0 - 0.02}] $s1 [expr {$tc + 0.085}]
    rect nsubdiff 0.2 $tap0 [expr {$width - 0.2}] $tap1
    rect nsubdiffcont 0.4 [expr {$tc - 0.085}] [expr {$width - 0.4}] [expr {$tc + 0.085}]
    rect locali 0.32 [expr {$tc - 0.085}] [expr {$width - 0.32}] [expr {$tc + 0.085}]
    rect mcon 0.4 [expr {$tc - 0.085}] [expr {$width - 0.4}] [expr {$tc + 0.085}]
    rect metal1 0 [expr {$tc - 0.24}] $width $height
    rect nwell 0 [expr {$yp0 - 0.18}] $width [expr {$tap1 + 0.18}]

    # drains joined, output pad
    set jx0 [expr {$d0 + 0.07}]
    set jx1 [expr {$d1 + 0.07}]
    rect locali $jx0 [expr {$yn0 - 0.02}] $jx1 [expr {$yp1 + 0.02}]
    set yo [expr {$yp0 + 0.8}]
    rect mcon $jx0 $yo $jx1 [expr {$yo + 0.17}]
    rect metal1 [expr {$jx0 - 0.06}] [expr {$yo - 0.06}] [expr {$jx1 + 0.06}] [expr {$yo + 0.23}]

    return [dict create width $width height $height \
        in [list 0.585 [expr {($pc0 + $pc1) / 2.0}]] \
        in_bus [list [expr {$pc0 - 0.06}] [expr {$pc1 + 0.06}]] \
        out [list [expr {($jx0 + $jx1) / 2.0}] [expr {$yo + 0.085}]] \
        out_bus [list [expr {$yo - 0.06}] [expr {$yo + 0.23}]] \
        VSS {0 0.48} VDDD [list [expr {$tc - 0.24}] $height] \
        nwell [list [expr {$yp0 - 0.18}] [expr {$tap1 + 0.18}]]]
}
set inverter [draw_clock_inverter $nfet_width $pfet_width $gate_length]
set inverter_width [dict get $inverter width]
set inverter_height [dict get $inverter height]
lassign [dict get $inverter in] in_x in_y
lassign [dict get $inverter out] out_x out_y
lassign [dict get $inverter in_bus] in_bus0 in_bus1
lassign [dict get $inverter out_bus] out_bus0 out_bus1

# DRIVER CELL GEOMETRY
# switch_driver is flattened into a scratch cell and read back from its .mag
# file for the rails (metal1 across the whole cell) and the metal2 that via
# stacks onto those rails must avoid. Its pins come from switch_driver_pins.
load switch_driver -silent
select top cell
lassign [select bbox] bx0 by0 bx1 by1
set driver_height [expr {-$by0 / 200.0}]
if {$bx0 != 0 || $bx1 != [u $pitch] || $by1 != 0} {
    error [format "switch_driver spans x %.3f to %.3f and reaches y %.3f; expected 0 to %.1f with its top at 0" \
        [expr {$bx0 / 200.0}] [expr {$bx1 / 200.0}] [expr {$by1 / 200.0}] $pitch]
}
flatten driver_flat
load driver_flat -silent
save $out/driver_flat
load driver_row -silent
cellname delete driver_flat

proc read_mag {path} {
    set handle [open $path]
    set scale 0.01
    set layer ""
    set rects [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / double($b)}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
    }
    close $handle
    file delete $path
    return $rects
}
set driver_rects [read_mag $out/driver_flat.mag]
set driver_pin_shapes {}
foreach pin [switch_driver_pins] {
    lassign $pin name layer x0 y0 x1 y1
    lappend driver_pin_shapes [list $name $layer $x0 $y0 $x1 $y1]
}

proc driver_layer {types} {
    global driver_rects
    set result {}
    foreach type $types {
        if {[dict exists $driver_rects $type]} { lappend result {*}[dict get $driver_rects $type] }
    }
    return $result
}
set driver_metal1 [driver_layer {metal1 viali mcon via1 via m2contact}]
set driver_metal2 [driver_layer {metal2 via1 via m2contact via2 m3contact}]
set driver_contacts [driver_layer {via1 via m2contact}]
if {[driver_layer {metal3 via2 m3contact metal4 via3 metal5 via4}] ne ""} { error "switch_driver uses metal3 or above" }

proc driver_pin {name} {
    global driver_pin_shapes
    set found [lsearch -all -inline -index 0 $driver_pin_shapes $name]
    if {[llength $found] == 0} { error "switch_driver has no pin $name" }
    return $found
}

# Metal2 of the pin that reaches the cell edge at y_edge
proc edge_pin {name y_edge} {
    global driver_metal2
    foreach shape [driver_pin $name] {
        lassign $shape text type lx0 ly0 lx1 ly1
        set x [expr {($lx0 + $lx1) / 2.0}]
        foreach r $driver_metal2 {
            lassign $r x0 y0 x1 y1
            if {$x0 <= $x && $x <= $x1 && abs(($y_edge > -0.001 ? $y1 : $y0) - $y_edge) < 0.001} {
                return [list [expr {max($x0, $x - 0.2)}] [expr {min($x1, $x + 0.2)}] $x $x0 $x1]
            }
        }
    }
    error "switch_driver: no metal2 of $name at the edge y = $y_edge"
}
lassign [edge_pin D [expr {-$driver_height}]] d_x0 d_x1 d_x
lassign [edge_pin CK [expr {-$driver_height}]] ck_x0 ck_x1 ck_x
lassign [edge_pin GP 0.0] - - - gp_x0 gp_x1
lassign [edge_pin GN 0.0] - - - gn_x0 gn_x1

# Rails: y ranges where metal1 covers the whole width of the cell
proc covered {rects y0 y1 width} {
    set spans {}
    foreach r $rects {
        lassign $r x0 ry0 x1 ry1
        if {$ry0 <= $y0 && $ry1 >= $y1} { lappend spans [list $x0 $x1] }
    }
    set reach 0.0
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x0 x1
        if {$x0 > $reach + 1e-6} { return 0 }
        set reach [expr {max($reach, $x1)}]
    }
    return [expr {$reach >= $width - 1e-6}]
}
set levels {}
foreach r $driver_metal1 { lappend levels [lindex $r 1] [lindex $r 3] }
set levels [lsort -real -unique $levels]
set driver_rails {}
set rail_start ""
for {set i 0} {$i < [llength $levels] - 1} {incr i} {
    set y0 [lindex $levels $i]
    set y1 [lindex $levels [expr {$i + 1}]]
    if {[covered $driver_metal1 $y0 $y1 $pitch]} {
        if {$rail_start eq ""} { set rail_start $y0 }
        set rail_end $y1
    } elseif {$rail_start ne ""} {
        lappend driver_rails [list $rail_start $rail_end]
        set rail_start ""
    }
}
if {$rail_start ne ""} { lappend driver_rails [list $rail_start $rail_end] }
set rail_nets {}
foreach rail $driver_rails {
    lassign $rail y0 y1
    set net ""
    foreach name {VDDD VSS} {
        foreach shape [driver_pin $name] {
            set ly [expr {([lindex $shape 3] + [lindex $shape 5]) / 2.0}]
            if {$ly >= $y0 && $ly <= $y1} { set net $name }
        }
    }
    if {$net eq ""} { error [format "switch_driver: rail at y %.3f to %.3f carries no VDDD or VSS pin" $y0 $y1] }
    if {$y1 - $y0 < 0.44} { error [format "switch_driver: %s rail at y %.3f is under 0.44 um high" $net $y0] }
    lappend rail_nets $net
}
foreach net {VDDD VSS} {
    if {[lsearch $rail_nets $net] < 0} { error "switch_driver has no $net rail" }
}

# Free x positions on a rail for a via1 and via2 stack: no metal2 or via1 of
# the cell or of its neighbours within reach
proc rail_slots {y0 y1} {
    global driver_metal2 driver_contacts pitch
    set yc [expr {($y0 + $y1) / 2.0}]
    set metal2 {}
    foreach shift [list 0.0 $pitch -$pitch] {
        foreach r $driver_metal2 {
            lassign $r x0 ry0 x1 ry1
            lappend metal2 [list [expr {$x0 + $shift}] $ry0 [expr {$x1 + $shift}] $ry1]
        }
    }
    set slots {}
    for {set x 0.8} {$x <= $pitch - 0.8} {set x [expr {$x + 0.05}]} {
        set window [list [expr {$x - 0.64}] [expr {$yc - 0.49}] [expr {$x + 0.64}] [expr {$yc + 0.49}]]
        set cut [list [expr {$x - 0.45}] [expr {$y0 - 0.05}] [expr {$x + 0.45}] [expr {$y1 + 0.05}]]
        set free 1
        foreach r $metal2 { if {[overlaps $window $r]} { set free 0; break } }
        if {$free} { foreach r $driver_contacts { if {[overlaps $cut $r]} { set free 0; break } } }
        if {$free} { lappend slots $x }
    }
    return $slots
}

# ROW GEOMETRY
# The row's top edge is y = 0, where GP and GN meet the switch row. Below the
# drivers come the leaf row, the branch row, the H-tree's tracks and the two
# root rows; D lines run down through all of them to the bottom edge.
set row_x0 [expr {[cell_left 0] - 1.0}]
set row_x1 [expr {[cell_left 66] + 1.0}]
set centre_x [cell_left 33]
set driver_bottom [expr {-$driver_height}]
set leaf_y [expr {$driver_bottom - 2.0 - $inverter_height}]
set branch_y [expr {$leaf_y - 1.0 - $inverter_height}]
set track_pitch 1.2
set track_half 0.3
set level0 [expr {$branch_y - 1.2}]
proc track_y {level} {
    global level0 track_pitch
    return [expr {$level0 - $track_pitch * $level}]
}
set root_b_y [expr {[track_y 5] - 1.3 - $inverter_height}]
set root_a_y [expr {$root_b_y - 1.0 - $inverter_height}]
set bottom [expr {$root_a_y - 1.0}]

proc eighth_cells {b} {
    set first [expr {$b < 4 ? 8 * $b : 34 + 8 * ($b - 4)}]
    set cells {}
    for {set q $first} {$q < $first + 8} {incr q} { lappend cells $q }
    return $cells
}
proc span_centre {cells} {
    global pitch
    return [expr {([cell_left [lindex $cells 0]] + [cell_left [lindex $cells end]] + $pitch) / 2.0}]
}
for {set b 0} {$b < 8} {incr b} { set branch_x($b) [span_centre [eighth_cells $b]] }
set branch_x(8) $centre_x
foreach {h members} {0 {0 1 2 3} 1 {4 5 6 7}} {
    set cells {}
    foreach b $members { lappend cells {*}[eighth_cells $b] }
    set half_x($h) [span_centre $cells]
}
foreach {k members} {0 {0 1} 1 {2 3} 2 {4 5} 3 {6 7}} {
    set cells {}
    foreach b $members { lappend cells {*}[eighth_cells $b] }
    set quarter_x($k) [span_centre $cells]
}

# D line of row cell q
proc d_line_x {q} {
    global d_x
    return [expr {[cell_left $q] + $d_x}]
}

# From here on every rectangle is kept for the via stacks' clearance checks.
set recording 1
load driver_row -silent

# DRIVERS
# Driver e is placed at cell_left(element_cell(e)), directly below its switch cell.
for {set q 0} {$q < 66} {incr q} {
    box [u [cell_left $q]] 0 [u [cell_left $q]] 0
    getcell switch_driver child 0 0 parent [u [cell_left $q]] 0
    select clear
}

# GP and GN must land on the switch cell's gate pins
set pins {}
for {set q 0} {$q < 66} {incr q} {
    set e $cell_element($q)
    set left [cell_left $q]
    foreach name {GP GN} x0 [list $gp_x0 $gn_x0] x1 [list $gp_x1 $gn_x1] gate {2.25 7.25} {
        if {$x0 > $gate + 1e-6 || $x1 < $gate + 0.5 - 1e-6} {
            error [format "%s%d reaches the top edge at x %.3f to %.3f, the switch cell's pin is %.2f to %.2f" \
                $name $e [expr {$left + $x0}] [expr {$left + $x1}] [expr {$left + $gate}] [expr {$left + $gate + 0.5}]]
        }
        set px0 [expr {$left + $gate}]
        set px1 [expr {$px0 + 0.5}]
        rect metal2 $px0 -0.5 $px1 0
        lappend pins [list $name$e metal2 $px0 -0.5 $px1 0]
    }
}

# D LINES
for {set q 0} {$q < 66} {incr q} {
    set e $cell_element($q)
    set left [cell_left $q]
    rect metal2 [expr {$left + $d_x0}] $bottom [expr {$left + $d_x1}] $driver_bottom
    lappend pins [list D$e metal2 [expr {$left + $d_x0}] $bottom [expr {$left + $d_x1}] [expr {$bottom + 0.5}]]
}

# INVERTER ROWS
proc place_inverter {x y} {
    box [u $x] [u $y] [u $x] [u $y]
    getcell clock_inverter child 0 0 parent [u $x] [u $y]
    select clear
}

# A group of inverters side by side, inputs and outputs bused on metal1
proc place_group {x_first y count} {
    global inverter_width in_x out_x in_bus0 in_bus1 out_bus0 out_bus1
    for {set k 0} {$k < $count} {incr k} { place_inverter [expr {$x_first + $inverter_width * $k}] $y }
    set x_last [expr {$x_first + $inverter_width * ($count - 1)}]
    rect metal1 [expr {$x_first + $in_x - 0.175}] [expr {$y + $in_bus0}] [expr {$x_last + $in_x + 0.175}] [expr {$y + $in_bus1}]
    rect metal1 [expr {$x_first + $out_x - 0.145}] [expr {$y + $out_bus0}] [expr {$x_last + $out_x + 0.145}] [expr {$y + $out_bus1}]
}

proc row_rails {y} {
    global inverter row_x0 row_x1
    foreach net {VSS VDDD} {
        lassign [dict get $inverter $net] r0 r1
        rect metal1 $row_x0 [expr {$y + $r0}] $row_x1 [expr {$y + $r1}]
    }
}

# LEAF ROW
# Each leaf's output is under its driver's CK pin.
set leaf_offset [expr {$ck_x - $out_x}]
set leaf_in [expr {$leaf_offset + $in_x}]
if {abs($leaf_in - $d_x) < 0.6 || abs($ck_x - $d_x) < 0.6} {
    error [format "switch_driver's D at x %.2f leaves no room for the leaf under CK at x %.2f" $d_x $ck_x]
}
row_rails $leaf_y
set spine_y [expr {$leaf_y + $in_y}]
set lsb_spine_y [expr {$leaf_y + $out_y + 0.15}]
for {set q 0} {$q < 66} {incr q} {
    set left [cell_left $q]
    place_inverter [expr {$left + $leaf_offset}] $leaf_y
    set x [expr {$left + $ck_x}]
    set y [expr {$leaf_y + $out_y}]
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal2 [expr {$left + $ck_x0}] $y [expr {$left + $ck_x1}] $driver_bottom
}
for {set q 0} {$q < 66} {incr q} {
    checked_pad_stack [expr {[cell_left $q] + $leaf_in}] $spine_y 1 3 "leaf input"
}

# SPINES
# Every spine runs from the first to the last leaf of its eighth. The LSB
# spine has the same length on a track of its own over the middle eighths.
set spine_length [expr {7 * $pitch}]
for {set b 0} {$b < 8} {incr b} {
    set cells [eighth_cells $b]
    set x0 [expr {[cell_left [lindex $cells 0]] + $leaf_in}]
    set x1 [expr {[cell_left [lindex $cells end]] + $leaf_in}]
    if {abs($x1 - $x0 - $spine_length) > 1e-6} { error "spine $b is [expr {$x1 - $x0}] um long" }
    rect metal3 [expr {$x0 - $track_half}] [expr {$spine_y - $track_half}] [expr {$x1 + $track_half}] [expr {$spine_y + $track_half}]
    if {$branch_x($b) < $x0 || $branch_x($b) > $x1} { error "branch $b sits beyond its spine" }
    set spine_at($b) $spine_y
}
set x0 [expr {$centre_x - $spine_length / 2.0}]
set x1 [expr {$centre_x + $spine_length / 2.0}]
rect metal3 $x0 [expr {$lsb_spine_y - $track_half}] $x1 [expr {$lsb_spine_y + $track_half}]
foreach q {32 33} {
    set x [expr {[cell_left $q] + $leaf_in}]
    rect metal3 [expr {$x - $track_half}] $spine_y [expr {$x + $track_half}] $lsb_spine_y
}
set spine_at(8) $lsb_spine_y

# BRANCH ROW
# Four inverters under the middle of every eighth and of the LSB cells. Each
# takes the H-tree at its input bus and drives its spine from the output bus,
# both at the middle.
row_rails $branch_y
set branch_in_y [expr {$branch_y + $in_y}]
set branch_out_y [expr {$branch_y + $out_y}]
for {set b 0} {$b <= 8} {incr b} {
    set x $branch_x($b)
    place_group [expr {$x - 2.0 * $inverter_width}] $branch_y 4
    checked_pad_stack $x $branch_in_y 1 3 "branch $b input"
    checked_pad_stack $x $branch_out_y 1 3 "branch $b output"
    rect metal3 [expr {$x - $track_half}] $branch_out_y [expr {$x + $track_half}] $spine_at($b)
}

# LSB branch loads: four dummy leaves on the left, the two LEAF inverters on the
# right, their inputs joined to the LSB branch's output bus
set lsb_first [expr {$centre_x - 2.0 * $inverter_width}]
set lsb_last [expr {$lsb_first + 3.0 * $inverter_width}]
set dummy_first [expr {$lsb_first - 0.4 - 4.0 * $inverter_width}]
for {set k 0} {$k < 4} {incr k} { place_inverter [expr {$dummy_first + $inverter_width * $k}] $branch_y }
set leaf_out_first [expr {$lsb_last + $inverter_width + 1.6}]
place_group $leaf_out_first $branch_y 2
lassign [dict get $inverter nwell] well0 well1
rect nwell $dummy_first [expr {$branch_y + $well0}] [expr {$leaf_out_first + 2.0 * $inverter_width}] [expr {$branch_y + $well1}]
set join_left [expr {$lsb_first - 0.4}]
set join_right [expr {$leaf_out_first - 0.4}]
rect metal1 [expr {$dummy_first + $in_x - 0.175}] [expr {$branch_y + $in_bus0}] [expr {$join_left + 0.3}] [expr {$branch_y + $in_bus1}]
rect metal1 $join_left [expr {$branch_y + $in_bus0}] [expr {$join_left + 0.3}] [expr {$branch_y + $out_bus1}]
rect metal1 $join_left [expr {$branch_y + $out_bus0}] [expr {$lsb_first + $out_x}] [expr {$branch_y + $out_bus1}]
rect metal1 [expr {$lsb_last + $out_x}] [expr {$branch_y + $out_bus0}] [expr {$join_right + 0.3}] [expr {$branch_y + $out_bus1}]
rect metal1 $join_right [expr {$branch_y + $in_bus0}] [expr {$join_right + 0.3}] [expr {$branch_y + $out_bus1}]
rect metal1 $join_right [expr {$branch_y + $in_bus0}] [expr {$leaf_out_first + $in_x}] [expr {$branch_y + $in_bus1}]

# ROOT ROWS
# Root A takes CLK, root B drives the H-tree from the row's centre.
row_rails $root_b_y
row_rails $root_a_y
place_group [expr {$centre_x - 8.0 * $inverter_width}] $root_b_y 16
place_group [expr {$centre_x - 2.0 * $inverter_width}] $root_a_y 4
set root_out_y [expr {$root_b_y + $out_y}]
checked_pad_stack $centre_x $root_out_y 1 3 "root output"
checked_pad_stack $centre_x [expr {$root_b_y + $in_y}] 1 2 "root B input"
checked_pad_stack $centre_x [expr {$root_a_y + $out_y}] 1 2 "root A output"
rect metal2 [expr {$centre_x - 0.15}] [expr {$root_a_y + $out_y}] [expr {$centre_x + 0.15}] [expr {$root_b_y + $in_y}]
rect metal3 [expr {$centre_x - $track_half}] $root_out_y [expr {$centre_x + $track_half}] [track_y 5]

# H-TREE
# Root to the halves' centres on level 5, to the quarters' centres on level 3,
# to the branch drivers on level 1, each level rising straight to the next.
proc hline {x0 x1 y} {
    global track_half
    rect metal3 [expr {min($x0, $x1) - $track_half}] [expr {$y - $track_half}] [expr {max($x0, $x1) + $track_half}] [expr {$y + $track_half}]
    return [expr {abs($x1 - $x0)}]
}
proc vline {x y0 y1} {
    global track_half
    rect metal3 [expr {$x - $track_half}] [expr {min($y0, $y1)}] [expr {$x + $track_half}] [expr {max($y0, $y1)}]
    return [expr {abs($y1 - $y0)}]
}
set level_length(1) {}
set level_length(2) {}
set level_length(3) {}
array set path_length {}
foreach h {0 1} {
    set l1 [hline $centre_x $half_x($h) [track_y 5]]
    set r1 [vline $half_x($h) [track_y 5] [track_y 3]]
    lappend level_length(1) $l1
    foreach k [list [expr {2 * $h}] [expr {2 * $h + 1}]] {
        set l2 [hline $half_x($h) $quarter_x($k) [track_y 3]]
        set r2 [vline $quarter_x($k) [track_y 3] [track_y 1]]
        lappend level_length(2) $l2
        foreach b [list [expr {2 * $k}] [expr {2 * $k + 1}]] {
            set l3 [hline $quarter_x($k) $branch_x($b) [track_y 1]]
            set r3 [vline $branch_x($b) [track_y 1] $branch_in_y]
            lappend level_length(3) $l3
            set path_length($b) [expr {$l1 + $r1 + $l2 + $r2 + $l3 + $r3}]
        }
    }
}

# The LSB branch's feed leaves the root at the centre and winds through the gap
# between the middle quarters, on levels 4 to 0, to the same length.
set run [expr {($path_length(0) - ($branch_in_y - [track_y 5])) / 4.0}]
set meander_left [expr {$centre_x - $run / 2.0}]
set meander_right [expr {$centre_x + $run / 2.0}]
if {$meander_left - $track_half < $branch_x(3) + $track_half + 1.0 || $meander_right + $track_half > $branch_x(4) - $track_half - 1.0} {
    error [format "the LSB feed's runs of %.2f um do not fit between the middle branches" $run]
}
set length [vline $centre_x [track_y 5] [track_y 4]]
set x $centre_x
foreach level {4 3 2 1 0} target [list $meander_left $meander_right $meander_left $meander_right $centre_x] {
    set length [expr {$length + [hline $x $target [track_y $level]]}]
    set x $target
    if {$level > 0} {
        set length [expr {$length + [vline $x [track_y $level] [track_y [expr {$level - 1}]]]}]
    }
}
set length [expr {$length + [vline $centre_x [track_y 0] $branch_in_y]}]
set path_length(8) $length
for {set b 1} {$b <= 8} {incr b} {
    if {abs($path_length($b) - $path_length(0)) > 0.001} {
        error [format "H-tree: branch %d is %.3f um from the root, branch 0 is %.3f um" $b $path_length($b) $path_length(0)]
    }
}
foreach level {1 2 3} {
    if {[tcl::mathfunc::max {*}$level_length($level)] - [tcl::mathfunc::min {*}$level_length($level)] > 0.001} {
        error "H-tree: level $level runs differ: $level_length($level)"
    }
}

# CLK AND LEAF
# Both leave the bottom edge near the centre on metal2, between the D lines.
proc d_clear {x} {
    for {set q 0} {$q < 66} {incr q} {
        if {abs([d_line_x $q] - $x) < 0.8} { return 0 }
    }
    return 1
}
set clk_x $centre_x
if {![d_clear $clk_x]} { error "a D line runs at the row's centre, where CLK enters" }
checked_pad_stack $clk_x [expr {$root_a_y + $in_y}] 1 2 "CLK input"
rect metal2 [expr {$clk_x - 0.15}] $bottom [expr {$clk_x + 0.15}] [expr {$root_a_y + $in_y}]
lappend pins [list CLK metal2 [expr {$clk_x - 0.15}] $bottom [expr {$clk_x + 0.15}] [expr {$bottom + 0.5}]]
set leaf_pin_x ""
for {set x [expr {$leaf_out_first + $out_x}]} {$x <= $leaf_out_first + $inverter_width + $out_x} {set x [expr {$x + 0.05}]} {
    if {[d_clear $x]} { set leaf_pin_x $x; break }
}
if {$leaf_pin_x eq ""} { error "no room for LEAF between the D lines" }
rect metal1 [expr {$leaf_out_first + $out_x}] [expr {$branch_y + $out_bus0}] [expr {max($leaf_pin_x + 0.25, $leaf_out_first + $inverter_width + $out_x)}] [expr {$branch_y + $out_bus1}]
checked_pad_stack $leaf_pin_x [expr {$branch_y + $out_y}] 1 2 "LEAF output"
rect metal2 [expr {$leaf_pin_x - 0.15}] $bottom [expr {$leaf_pin_x + 0.15}] [expr {$branch_y + $out_y}]
lappend pins [list LEAF metal2 [expr {$leaf_pin_x - 0.15}] $bottom [expr {$leaf_pin_x + 0.15}] [expr {$bottom + 0.5}]]

# SUPPLY
# Metal5 carries both supplies along the row, VDDD over the upper part and VSS
# over the lower. Metal4 stripes run down every cell, one for each net, and
# take via3 from metal3 rails over the drivers' rails and from via stacks on
# the inverter rows' rails. Cuts are drawn as one wide area each, which keeps
# the resistance extraction small.
set top_margin -0.6
set metal5_split [expr {($top_margin + $bottom + 0.5) / 2.0}]
set metal5(VDDD) [list [expr {$metal5_split + 0.8}] $top_margin]
set metal5(VSS) [list [expr {$bottom + 0.5}] [expr {$metal5_split - 0.8}]]
foreach net {VDDD VSS} {
    lassign $metal5($net) y0 y1
    rect metal5 $row_x0 $y0 $row_x1 $y1
}

# Stripe x in a cell: clear of D and CK and of the leaf, 2 um apart
proc stripe_ok {x} {
    global d_x ck_x leaf_offset inverter_width pitch
    foreach line [list $d_x $ck_x] {
        foreach shift [list 0.0 $pitch -$pitch] {
            if {abs($x - $line + $shift) < 0.8} { return 0 }
        }
    }
    if {$x > $leaf_offset - 0.7 && $x < $leaf_offset + $inverter_width + 0.7} { return 0 }
    return 1
}
set stripes {}
for {set x 1.0} {$x <= 9.0 && [llength $stripes] < 2} {set x [expr {$x + 0.05}]} {
    if {[stripe_ok $x] && ([llength $stripes] == 0 || $x - [lindex $stripes 0] >= 2.0)} { lappend stripes $x }
}
if {[llength $stripes] < 2} { error "no room for two supply stripes in a cell" }
set stripe_x(VDDD) [lindex $stripes 0]
set stripe_x(VSS) [lindex $stripes 1]
set stripe_half 0.8
for {set q 0} {$q < 66} {incr q} {
    foreach net {VDDD VSS} {
        set x [expr {[cell_left $q] + $stripe_x($net)}]
        rect metal4 [expr {$x - $stripe_half}] [expr {$bottom + 0.5}] [expr {$x + $stripe_half}] $top_margin
        lassign $metal5($net) y0 y1
        rect via4 [expr {$x - 0.6}] [expr {$y0 + 0.4}] [expr {$x + 0.6}] [expr {$y1 - 0.4}]
    }
}

# Driver rails: metal3 over each, via1 and via2 where the cell leaves room
foreach rail $driver_rails net $rail_nets {
    lassign $rail y0 y1
    set yc [expr {($y0 + $y1) / 2.0}]
    set half [expr {max(0.35, ($y1 - $y0) / 2.0)}]
    rect metal3 $row_x0 [expr {$yc - $half}] $row_x1 [expr {$yc + $half}]
    set slots [rail_slots $y0 $y1]
    if {[llength $slots] == 0} { error [format "switch_driver's %s rail at y %.3f has no room for a via stack" $net $y0] }
    set slot [lindex $slots [expr {[llength $slots] / 2}]]
    for {set q 0} {$q < 66} {incr q} {
        set x [expr {[cell_left $q] + $slot}]
        rect via1 [expr {$x - 0.4}] [expr {$y0 + 0.09}] [expr {$x + 0.4}] [expr {$y1 - 0.09}]
        rect metal2 [expr {$x - 0.5}] [expr {$yc - 0.35}] [expr {$x + 0.5}] [expr {$yc + 0.35}]
        rect via2 [expr {$x - 0.4}] [expr {$yc - 0.2}] [expr {$x + 0.4}] [expr {$yc + 0.2}]
        set x [expr {[cell_left $q] + $stripe_x($net)}]
        rect via3 [expr {$x - 0.5}] [expr {$yc - $half + 0.1}] [expr {$x + 0.5}] [expr {$yc + $half - 0.1}]
    }
}

# Inverter rows: a via stack under the stripe wherever the lines leave room,
# over the inverters too, because a group's rail carries its whole current
proc rail_stacks {y} {
    global inverter stripe_x
    set count 0
    foreach net {VSS VDDD} {
        lassign [dict get $inverter $net] r0 r1
        set yc [expr {$y + ($r0 + $r1) / 2.0}]
        for {set q 0} {$q < 66} {incr q} {
            set centre [expr {[cell_left $q] + $stripe_x($net)}]
            foreach dx {0.0 -0.2 0.2 -0.4 0.4} {
                set x [expr {$centre + $dx}]
                if {![clear metal2 [expr {$x - 0.35}] [expr {$yc - 0.35}] [expr {$x + 0.35}] [expr {$yc + 0.35}] 0.14]} { continue }
                if {![clear metal3 [expr {$x - 0.35}] [expr {$yc - 0.35}] [expr {$x + 0.35}] [expr {$yc + 0.35}] 0.3]} { continue }
                rect via1 [expr {$x - 0.2}] [expr {$yc - 0.15}] [expr {$x + 0.2}] [expr {$yc + 0.15}]
                rect metal2 [expr {$x - 0.35}] [expr {$yc - 0.35}] [expr {$x + 0.35}] [expr {$yc + 0.35}]
                rect via2 [expr {$x - 0.2}] [expr {$yc - 0.2}] [expr {$x + 0.2}] [expr {$yc + 0.2}]
                rect metal3 [expr {$x - 0.35}] [expr {$yc - 0.35}] [expr {$x + 0.35}] [expr {$yc + 0.35}]
                rect via3 [expr {$x - 0.2}] [expr {$yc - 0.2}] [expr {$x + 0.2}] [expr {$yc + 0.2}]
                incr count
                break
            }
        }
    }
    return $count
}
foreach name {leaf branch root_b root_a} {
    set stacks($name) [rail_stacks [set ${name}_y]]
}

foreach net {VDDD VSS} {
    lassign $metal5($net) y0 y1
    lappend pins [list $net metal5 [expr {$centre_x - 2.0}] $y0 [expr {$centre_x + 2.0}] $y1]
}

# PORTS
# Labels are made ports in the schematic's order.
set order {VDDD VSS CLK LEAF}
foreach kind {D GP GN} {
    for {set e 0} {$e < 66} {incr e} { lappend order $kind$e }
}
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

puts [format "driver row %.1f x %.1f um, drivers %.2f um high, stripes at %.2f (VDDD) and %.2f (VSS) in each cell" \
    [expr {$row_x1 - $row_x0}] [expr {-$bottom}] $driver_height $stripe_x(VDDD) $stripe_x(VSS)]
puts [format "H-tree: levels %.2f, %.2f, %.2f um, every branch %.2f um from the root, LSB runs %.2f um" \
    [lindex $level_length(1) 0] [lindex $level_length(2) 0] [lindex $level_length(3) 0] $path_length(0) $run]
puts "rail stacks: leaf $stacks(leaf), branch $stacks(branch), root B $stacks(root_b), root A $stacks(root_a)"

# OUTPUT
select top cell
gds write $out/driver_row.gds
quit -noprompt
