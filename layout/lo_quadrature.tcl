# SIZES (schematic values)
set filter_res_length 4.0     ;# res_high_po_5p73, every filter unit
set stage1_cap 11.34          ;# cap_mim_m3_1, W = L
set stage2_cap 6.53
set coupling_cap 15.6
set bias_res_length 19        ;# res_high_po_0p35
# name {model W nf L}
array set device {
    MHN {nfet_01v8 1 1 0.15}
    MHP {pfet_01v8 1 1 0.15}
    MN1 {nfet_01v8_lvt 24 4 0.15}
    MP1 {pfet_01v8_lvt 72 6 0.35}
    MN2 {nfet_01v8_lvt 12 2 0.15}
    MP2 {pfet_01v8_lvt 36 3 0.35}
    MN3 {nfet_01v8 6 1 0.15}
    MP3 {pfet_01v8 15 2 0.15}
    MN4 {nfet_01v8 12 2 0.15}
    MP4 {pfet_01v8 30 3 0.15}
    MTN {nfet_01v8 1 1 0.15}
    MTP {pfet_01v8 2 1 0.15}
}

# Phase of each slot in every filter array
set slots {D ip in qp qn qn qp in ip D}
set phases {ip in qp qn}
array set stage1_input {ip LO_P in LO_N qp VSS qn VSS}
array set stage1_cap_bottom {ip VSS in VSS qp LO_P qn LO_N}
array set stage2_cap_bottom {ip a_qn in a_qp qp a_ip qn a_in}

file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag *.ext]

# DRAWING HELPERS
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} { square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square m2 $x $y 0.37; square m3 $x $y 0.5; square via2 $x $y 0.28 }
proc via3 {x y} { square m3 $x $y 0.5; square m4 $x $y 0.5; square via3 $x $y 0.32 }

# Wires by centre line
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }

# Tap strip, p or n, strapped in metal1
proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    # a strip along x or along y: centre line c, ends e1 and e2
    if {$x2 - $x1 > $y2 - $y1} {
        set draw hwire; set c [expr {($y1 + $y2) / 2.0}]; set e1 $x1; set e2 $x2
    } else {
        set draw vwire; set c [expr {($x1 + $x2) / 2.0}]; set e1 $y1; set e2 $y2
    }
    $draw $diff $c $e1 $e2 0.41
    $draw m1 $c [expr {$e1 - 0.1}] [expr {$e2 + 0.1}] 0.6
    $draw li $c $e1 $e2 0.17
    $draw $cont $c [expr {$e1 + 0.3}] [expr {$e2 - 0.3}] 0.17
    $draw mcon $c [expr {$e1 + 0.3}] [expr {$e2 - 0.3}] 0.17
}

# Kit device cells, one for each parameter set
proc kitcell {generator args} {
    global kitcells
    set key [list $generator {*}$args]
    if {![info exists kitcells($key)]} {
        set kitcells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$generator {*}$args]
    }
    return $kitcells($key)
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
}

# MOS ROWS
# Sized for the 6 um nfet and 12 um pfet fingers
set nfet_bottom 20.0         ;# nfet diffusions start here
set pfet_top 40.5            ;# pfet diffusions end here
set vss_y 19.0
set vdd_y 41.4
set spine_bottom 19.61
set spine_top 40.935
set well_bottom 27.9
set well_top 42.0

# Contact to contact; short fingers are stretched to 0.54 in mos
proc finger_pitch {fingers length} {
    if {$fingers > 1} { set length [expr {max($length, 0.25)}] }
    return [expr {$length + 0.29}]
}

proc half_width {name} {
    global device
    lassign $device($name) model width fingers length
    return [expr {$fingers * [finger_pitch $fingers $length] / 2.0}]
}

# Places one device of the table centred on x, raised by lift, and returns
# {pitch first_column gate_pad_bottom gate_pad_top source_via drain_via}.
# Gate pad offsets are those the kit generator draws.
# Even columns are sources, as in the schematic's as/ad, so a source is outermost.
proc mos {name x {lift 0}} {
    global device nfet_bottom pfet_top
    set bottom [expr {$nfet_bottom + $lift}]
    set top [expr {$pfet_top + $lift}]
    lassign $device($name) model width fingers length
    set w [expr {double($width) / $fingers}]

    # The generator alternates top and bottom gate contacts on fingers shorter
    # than 0.26. min_allc 0 keeps both on every finger, and min_effl 0.25 widens
    # the pitch so that neighbouring poly pads stay 0.21 apart.
    set cell [kitcell $model w $w l $length nf $fingers guard 0 min_allc 0 min_effl 0.25]
    set pitch [finger_pitch $fingers $length]
    set first [expr {$x - $fingers * $pitch / 2.0}]
    if {[string index $model 0] eq "n"} {
        set y [expr {$bottom + $w / 2.0}]
        set pads [list [expr {$bottom - 0.275}] [expr {$bottom + $w + 0.275}]]
        set vias [list [expr {$bottom + 0.16}] [expr {$bottom + $w - 0.16}]]
    } else {
        set y [expr {$top - $w / 2.0}]
        set pads [list [expr {$top - $w - 0.32}] [expr {$top + 0.32}]]
        set vias [list [expr {$top - 0.16}] [expr {$top - $w + 0.16}]]
    }
    place $cell $x $y
    return [list $pitch $first {*}$pads {*}$vias]
}

# Both gate pad rows strapped to the spine, sources to the rail, a via on
# every drain. Returns {drain_via_y drain_columns}.
proc mos_wire {name x spine rail} {
    global device
    lassign $device($name) model width fingers length
    lassign [mos $name $x] pitch first pad_bottom pad_top source_y drain_y
    set right [expr {$first + ($fingers - 0.5) * $pitch + 0.16}]
    foreach pad [list $pad_bottom $pad_top] {
        hwire m1 $pad [expr {$spine - 0.15}] $right 0.23
    }
    for {set c 0} {$c <= $fingers} {incr c 2} {
        set cx [expr {$first + $c * $pitch}]
        via1 $cx $source_y
        vwire m2 $cx $source_y $rail 0.32
        via1 $cx $rail
        via2 $cx $rail
    }
    set drains {}
    for {set c 1} {$c <= $fingers} {incr c 2} {
        set cx [expr {$first + $c * $pitch}]
        via1 $cx $drain_y
        lappend drains $cx
    }
    return [list $drain_y $drains]
}

proc spine {x} {
    global spine_bottom spine_top
    vwire m1 $x $spine_bottom $spine_top 0.3
}

# Inverter on its input spine. Both drain buses span the drains of both
# devices, so every link lands on each. Returns {nfet_bus pfet_bus bus_right}.
proc inverter {nfet pfet x spine} {
    global vss_y vdd_y
    lassign [mos_wire $nfet $x $spine $vss_y] nbus ndrains
    lassign [mos_wire $pfet $x $spine $vdd_y] pbus pdrains
    set drains [lsort -real [concat $ndrains $pdrains]]
    set left [expr {[lindex $drains 0] - 0.16}]
    set right [expr {[lindex $drains end] + 0.16}]
    hwire m2 $nbus $left $right 0.32
    hwire m2 $pbus $left $right 0.32
    foreach link [lsort -unique -real [list [lindex $ndrains 0] [lindex $ndrains end]]] {
        vwire m2 $link [expr {$nbus - 0.16}] [expr {$pbus + 0.16}] 0.32
    }
    spine $spine
    return [list $nbus $pbus $right]
}

# CHAIN
set chain_width 25.5
set chain_top 42.3
set cc_x 8.7                 ;# top-plate centre, where the filter riser lands
set cc_bottom 0.5
set g_x 2.3
set hold_x 1.2
set output_x 24.54
set test_y 26.7
set test_b_y 27.6

load lo_chain -silent

# Coupling cap; the kit cell origin sits 0.73 right of the plate centre
set cc_half [expr {($coupling_cap + 0.4) / 2.0}]
set cc_y [expr {$cc_bottom + $cc_half}]
place [kitcell cap_mim_m3_1 w $coupling_cap l $coupling_cap] [expr {$cc_x + 0.73}] $cc_y
set cc_top [expr {$cc_y + $cc_half}]
rect m3 [expr {$g_x - 0.3}] [expr {$cc_top - 0.2}] [expr {$g_x + 0.3}] [expr {$cc_top + 0.6}]
via2 $g_x [expr {$cc_top + 0.35}]

# Feedback resistor
set rb_y 17.6
set rb_span [expr {$bias_res_length + 4.16}]
set rb_left [expr {$g_x - 1.05}]
place [kitcell res_high_po_0p35 l $bias_res_length guard 0] [expr {$rb_left + $rb_span / 2.0}] $rb_y 90
via1 $g_x $rb_y
vwire m2 $g_x [expr {$cc_top + 0.2}] [expr {$spine_bottom + 0.32}] 0.32
via1 $g_x [expr {$spine_bottom + 0.16}]

# Rails and well. Each rail has a metal3 strap over it, fed by a via2 on every source column, because
# the metal1 rails alone lost 113 to 150 mV along the four chains.
tap p 0 [expr {$vss_y - 0.2}] $chain_width [expr {$vss_y + 0.2}]
tap n 0 [expr {$vdd_y - 0.2}] $chain_width [expr {$vdd_y + 0.2}]
hwire m3 $vss_y 0 $chain_width 2.4
hwire m3 $vdd_y 0 $chain_width 2.4
rect nwell 0 $well_bottom $chain_width $well_top

# Hold pair; its gates are tied by chain type at the top level, and every
# gate pad is widened because a lone pad is under the metal1 minimum area
lassign [mos MHN $hold_x] - - npad_bottom npad_top nsource ndrain
lassign [mos MHP $hold_x] - - ppad_bottom ppad_top psource pdrain
foreach pad [list $npad_bottom $npad_top $ppad_bottom $ppad_top] {
    hwire m1 $pad [expr {$hold_x - 0.3}] [expr {$hold_x + 0.3}] 0.23
}
set hold_source [expr {$hold_x - 0.22}]
set hold_drain [expr {$hold_x + 0.22}]
foreach {source drain rail} [list $nsource $ndrain $vss_y $psource $pdrain $vdd_y] {
    via1 $hold_source $source
    vwire m2 $hold_source $source $rail 0.32
    via1 $hold_source $rail
    via2 $hold_source $rail
    via1 $hold_drain $drain
    hwire m2 $drain [expr {$hold_drain - 0.16}] [expr {$g_x + 0.16}] 0.32
    via1 $g_x $drain
}

# Inverters, each spine 0.8 clear of the wider device
set spine $g_x
set spines {}
foreach {nfet pfet} {MN1 MP1 MN2 MP2 MN3 MP3 MN4 MP4} {
    set half [expr {max([half_width $nfet], [half_width $pfet])}]
    set x [expr {$spine + 0.8 + $half}]
    lassign [inverter $nfet $pfet $x $spine] nbus pbus bus_right
    lappend spines $spine
    set spine [expr {$x + $half + 0.8}]
    if {$nfet ne "MN4"} {
        hwire m2 $nbus $bus_right [expr {$spine + 0.16}] 0.32
        via1 $spine $nbus
    }
}

# x1 to the feedback resistor
set spine2 [lindex $spines 1]
set rb_right [expr {$rb_left + $rb_span - 1.05}]
set x1_y 18.1
hwire m1 $x1_y [expr {$spine2 - 0.16}] [expr {$rb_right + 0.16}] 0.3
vwire m1 $rb_right $rb_y $x1_y 0.3
via1 $spine2 $x1_y
vwire m2 $spine2 $x1_y [expr {$spine_bottom + 0.32}] 0.32
via1 $spine2 [expr {$spine_bottom + 0.16}]

# Output riser from the last pfet bus
hwire m2 $pbus $bus_right [expr {$output_x + 0.25}] 0.32
vwire m2 $output_x [expr {$pbus - 0.16}] $chain_top 0.5

# HOLD TIES
# The I+ and Q+ chains pull g up from test_b and keep the nfet as the dummy;
# the I- and Q- chains pull g down from TEST and keep the pfet as the dummy.
load hold_tie_p -silent
rect m1 [expr {$hold_x - 0.145}] [expr {$vss_y + 0.25}] [expr {$hold_x + 0.145}] [expr {$nfet_bottom - 0.16}]
set tie_y [expr {$ppad_bottom - 0.32}]
rect m1 [expr {$hold_x - 0.16}] [expr {$tie_y - 0.16}] [expr {$hold_x + 0.16}] [expr {$ppad_bottom + 0.115}]
via1 $hold_x $tie_y
via2 $hold_x $tie_y
vwire m3 $hold_x [expr {$test_b_y - 0.2}] [expr {$tie_y + 0.24}] 0.4

load hold_tie_n -silent
set tie_y [expr {$npad_top + 0.385}]
rect m1 [expr {$hold_x - 0.16}] [expr {$npad_top - 0.115}] [expr {$hold_x + 0.16}] [expr {$tie_y + 0.16}]
via1 $hold_x $tie_y
via2 $hold_x $tie_y
vwire m3 $hold_x [expr {$tie_y - 0.26}] [expr {$test_y + 0.2}] 0.4
rect m1 [expr {$hold_x - 0.145}] [expr {$pfet_top + 0.205}] [expr {$hold_x + 0.145}] [expr {$vdd_y - 0.25}]

# FILTER
# Rows from the bottom: IN channel, stage-1 row, A channel, stage-2 row, B channel. Each of the ten slots
# holds one unit of every element of its phase, a stage-1 resistor beside a stage-1 capacitor and a
# stage-2 string beside a stage-2 capacitor, so each resistor meets its capacitor inside the slot and the
# channels carry only what passes between slots. Signal lines are 3 um wide and every tap is a via array,
# because with 0.5 um lines the wire between a resistor and its capacitor reached 20 to 58 ohm.
# Each stage-2 string is one kit cell of two units sharing the middle head, so every phase has two mid
# nodes of one head each, which LVS merges into m_ip and so on. A line joining the two heads, as the
# schematic draws it, put 20 fF on the mid node and cost 0.4 degrees at ss_hot, 2.5 GHz.
load lo_quadrature -silent

set signal_width 3.0
set shield_width 0.5
set line_gap 0.4
set slot_pitch 21.5
set slot_left 1.5
set r_offset 3.0             ;# resistor centre from the slot's left edge
set plate_offset 14.2        ;# capacitor plate centre from the slot's left edge
set filter_right [expr {$slot_left + 10 * $slot_pitch + 1.5}]
set signal_x1 1.5
set c1_half [expr {($stage1_cap + 0.4) / 2.0}]
set c2_half [expr {($stage2_cap + 0.4) / 2.0}]
set string_half 7.985        ;# kit cell of the stage-2 strings, poly to poly

# Lines from y0 up, shields between signals; returns the shield centres and the top edge
proc channel {y0 nets} {
    global line line_half signal_width shield_width line_gap filter_right signal_x1
    set shields {}
    set y $y0
    foreach net [concat S [join [lmap n $nets {list $n S}]]] {
        set w [expr {$net eq "S" ? $shield_width : $signal_width}]
        set centre [expr {$y + $w / 2.0}]
        if {$net eq "S"} {
            hwire m2 $centre 0.2 [expr {$filter_right - 0.2}] $w
            via1 0.5 $centre
            via1 [expr {$filter_right - 0.5}] $centre
            lappend shields $centre
        } else {
            hwire m2 $centre $signal_x1 [expr {$filter_right - 1.5}] $w
            set line($net) $centre
            set line_half($net) [expr {$w / 2.0}]
        }
        set y [expr {$y + $w + $line_gap}]
    }
    return [list $shields [expr {$y - $line_gap}]]
}

# Line of a net, or for VSS the shield nearest to y
proc target {net shields y} {
    global line
    if {$net ne "VSS"} { return $line($net) }
    set best [lindex $shields 0]
    foreach s $shields { if {abs($s - $y) < abs($best - $y)} { set best $s } }
    return $best
}

# Half the width of the line a tap lands on
proc half_of {net} {
    global line_half shield_width
    if {$net eq "VSS"} { return [expr {$shield_width / 2.0}] }
    return $line_half($net)
}

# Via arrays onto a line: columns at x offsets, rows up the line's width
proc tap_rows {net y pitch} {
    set count [expr {max(1, int((2 * [half_of $net] - 0.4) / $pitch) + 1)}]
    set rows {}
    for {set k 0} {$k < $count} {incr k} { lappend rows [expr {$y + ($k - ($count - 1) / 2.0) * $pitch}] }
    return $rows
}

proc m1_tap {net x y} {
    foreach row [tap_rows $net $y 0.6] { foreach dx {-0.3 0.3} { via1 [expr {$x + $dx}] $row } }
}

proc m3_tap {net x y} {
    foreach row [tap_rows $net $y 0.8] { via2 $x $row }
}

proc m4_tap {net x y} {
    foreach row [tap_rows $net $y 0.8] { via3 $x $row; via2 $x $row }
}

lassign [channel 2.0 {LO_P LO_N}] in_shields top
set row_x_y [expr {$top + 1.0 + $c1_half}]
set a_y0 [expr {$row_x_y + $c1_half + 1.0}]
lassign [channel $a_y0 {a_ip a_in a_qp a_qn}] a_shields top
set string_y [expr {$top + 1.0 + $string_half}]
set b_y0 [expr {$string_y + $string_half + 1.0}]
lassign [channel $b_y0 {b_ip b_in b_qp b_qn}] b_shields top
set c2_y [expr {$string_y + $string_half - $c2_half}]
set filter_top [expr {$top + 2.0}]

tap p 0.5 0.5 0.5 [expr {$filter_top - 0.5}]
tap p [expr {$filter_right - 0.5}] 0.5 [expr {$filter_right - 0.5}] [expr {$filter_top - 0.5}]
tap p 0.3 0.5 [expr {$filter_right - 0.3}] 0.5
tap p 0.3 [expr {$filter_top - 0.5}] [expr {$filter_right - 0.3}] [expr {$filter_top - 0.5}]

# Resistor columns: in -> a -> m -> b, heads joined across each channel in metal1.
# A dummy string is strapped over its whole length, so its middle head is on VSS too.
set r1_cell [kitcell res_high_po_5p73 l $filter_res_length guard 0]
set r2_cell [kitcell res_high_po_5p73 l $filter_res_length m 2 roverlap 1 guard 0]
set j 0
foreach phase $slots {
    set x [expr {$slot_left + $j * $slot_pitch + $r_offset}]
    place $r1_cell $x $row_x_y
    place $r2_cell $x $string_y
    if {$phase eq "D"} {
        set in VSS; set a VSS; set b VSS
    } else {
        set in $stage1_input($phase); set a a_$phase; set b b_$phase
    }
    set y [target $in $in_shields $row_x_y]
    vwire m1 $x [expr {$y - [half_of $in]}] [expr {$row_x_y - 2.5}] 1.0
    m1_tap $in $x $y
    vwire m1 $x [expr {$row_x_y + 2.5}] [expr {$string_y - 6.5}] 1.0
    m1_tap $a $x [target $a $a_shields 0]
    set y [target $b $b_shields 0]
    vwire m1 $x [expr {$string_y + 6.5}] [expr {$y + [half_of $b]}] 1.0
    m1_tap $b $x $y
    if {$phase eq "D"} { vwire m1 $x [expr {$string_y - 6.5}] [expr {$string_y + 6.5}] 1.0 }
    incr j
}

# Capacitors: stage 1 between IN and A, stage 2 under B.
# Top plates leave in metal4 left of centre, bottom plates in metal3 right of centre.
set c1_cell [kitcell cap_mim_m3_1 w $stage1_cap l $stage1_cap]
set c2_cell [kitcell cap_mim_m3_1 w $stage2_cap l $stage2_cap]
# One capacitor: top plate in metal4 at top_x up to its line, bottom plate in metal3 at bottom_x
# down to its line; a dummy's plates go to the nearest shield. The kit cell origin sits 0.73 right
# of the plate centre.
proc cap_slot {cell plate cy half top_x top top_shields top_near bottom_x bottom bottom_shields bottom_near} {
    place $cell [expr {$plate + 0.73}] $cy
    set y [target $top $top_shields $top_near]
    vwire m4 $top_x [expr {$cy + $half - 1.0}] [expr {$y + [half_of $top]}] 1.0
    m4_tap $top $top_x $y
    set y [target $bottom $bottom_shields $bottom_near]
    vwire m3 $bottom_x [expr {$y - [half_of $bottom]}] [expr {$cy - $half + 0.4}] 1.0
    m3_tap $bottom $bottom_x $y
}

set j 0
foreach phase $slots {
    set plate [expr {$slot_left + $j * $slot_pitch + $plate_offset}]
    if {$phase eq "D"} {
        set top1 VSS; set bottom1 VSS; set top2 VSS; set bottom2 VSS
    } else {
        set top1 a_$phase; set bottom1 $stage1_cap_bottom($phase)
        set top2 b_$phase; set bottom2 $stage2_cap_bottom($phase)
    }
    cap_slot $c1_cell $plate $row_x_y $c1_half [expr {$plate - 3.0}] \
        $top1 $a_shields [expr {$a_y0 + 4.0}] [expr {$plate + 3.0}] $bottom1 $in_shields $row_x_y
    cap_slot $c2_cell $plate $c2_y $c2_half [expr {$plate - 1.5}] \
        $top2 $b_shields [expr {$b_y0 + 2.5}] [expr {$plate + 3.0}] $bottom2 $a_shields $string_y
    incr j
}

# CHAINS
# I+ | I- and Q+ | Q- are mirror pairs. Each riser leaves its b line and climbs to the
# coupling cap; the jog makes every riser as long as the one from the lowest line.
set chain_x [grid [expr {($filter_right - 4 * $chain_width - 5.0) / 2.0}]]
set chain_y [expr {$filter_top + 1.8}]
set jog_y [expr {$filter_top + 0.6}]
set lowest $line(b_ip)
set k 0
foreach phase $phases {
    set left [expr {$chain_x + $k * $chain_width}]
    if {$k % 2 == 0} {
        set orient 0; set origin $left; set sign 1
    } else {
        set orient h; set origin [expr {$left + $chain_width}]; set sign -1
    }
    place lo_chain $origin $chain_y $orient
    if {$phase eq "ip" || $phase eq "qp"} {
        place hold_tie_p $origin $chain_y $orient
    } else {
        place hold_tie_n $origin $chain_y $orient
    }
    set riser [expr {$origin + $sign * $cc_x}]
    set jog [expr {$line(b_$phase) - $lowest}]
    set start [expr {$riser - $jog}]
    m4_tap b_$phase $start $line(b_$phase)
    vwire m4 $start [expr {$line(b_$phase) - [half_of b_$phase]}] [expr {$jog_y + 0.5}] 1.0
    hwire m4 $jog_y [expr {$start - 0.5}] [expr {$riser + 0.5}] 1.0
    vwire m4 $riser [expr {$jog_y - 0.5}] [expr {$chain_y + $cc_bottom + 1.4}] 1.0
    set out($phase) [expr {$origin + $sign * $output_x}]
    incr k
}
set chains_right [expr {$chain_x + 4 * $chain_width}]

# TEST INVERTER
set test_x [expr {$chains_right + 1.5}]
set test_spine [expr {$test_x - 1.02}]
set test_right [expr {$test_x + 2.5}]
tap p $chains_right [expr {$chain_y + $vss_y - 0.2}] $test_right [expr {$chain_y + $vss_y + 0.2}]
tap n $chains_right [expr {$chain_y + $vdd_y - 0.2}] $test_right [expr {$chain_y + $vdd_y + 0.2}]
rect nwell [expr {$chain_x - 0.5}] [expr {$chain_y + $well_bottom}] [expr {$test_right + 0.5}] [expr {$chain_y + $well_top}]
lassign [mos MTN $test_x $chain_y] - - npad_bottom npad_top nsource ndrain
lassign [mos MTP $test_x $chain_y] - - ppad_bottom ppad_top psource pdrain
hwire m1 $npad_bottom [expr {$test_x - 0.3}] [expr {$test_x + 0.3}] 0.23
hwire m1 $ppad_top [expr {$test_x - 0.3}] [expr {$test_x + 0.3}] 0.23
set source [expr {$test_x - 0.22}]
set drain [expr {$test_x + 0.22}]
foreach {y rail} [list $nsource [expr {$chain_y + $vss_y}] $psource [expr {$chain_y + $vdd_y}]] {
    via1 $source $y
    vwire m2 $source $y $rail 0.32
    via1 $source $rail
    via2 $source $rail
    hwire m3 $rail $chains_right $test_right 2.4
}
via1 $drain $ndrain
via1 $drain $pdrain
vwire m2 $drain $ndrain $pdrain 0.32
via2 $drain [expr {$chain_y + $test_b_y}]
hwire m1 $npad_top $test_spine [expr {$test_x + 0.16}] 0.23
hwire m1 $ppad_bottom $test_spine [expr {$test_x + 0.16}] 0.23
vwire m1 $test_spine [expr {$npad_top - 0.115}] [expr {$ppad_bottom + 0.115}] 0.3
via1 $test_spine [expr {$chain_y + $test_y}]
via2 $test_spine [expr {$chain_y + $test_y}]

# TEST and test_b tracks between the nfet and pfet rows of every chain
hwire m3 [expr {$chain_y + $test_y}] $chain_x [expr {$test_right + 1.0}] 0.4
hwire m3 [expr {$chain_y + $test_b_y}] $chain_x [expr {$drain + 0.25}] 0.4

# Chain VSS to the filter guard ring
vwire m1 0.5 [expr {$filter_top - 0.8}] [expr {$chain_y + $vss_y + 0.3}] 0.6
hwire m1 [expr {$chain_y + $vss_y}] 0.2 [expr {$chain_x + 0.5}] 0.6

# PORTS
set top [expr {$chain_y + $chain_top + 2.5}]
set lo_x1 -3.0
pin LO_P m2 $lo_x1 [expr {$line(LO_P) - 0.25}] [expr {$signal_x1 + 0.5}] [expr {$line(LO_P) + 0.25}] 1
pin LO_N m2 $lo_x1 [expr {$line(LO_N) - 0.25}] [expr {$signal_x1 + 0.5}] [expr {$line(LO_N) + 0.25}] 2
pin TEST m3 $test_right [expr {$chain_y + $test_y - 0.2}] [expr {$test_right + 1.0}] [expr {$chain_y + $test_y + 0.2}] 3
set index 4
foreach phase $phases name {LOI_P LOI_N LOQ_P LOQ_N} {
    pin $name m2 [expr {$out($phase) - 0.25}] [expr {$chain_y + $chain_top - 0.5}] [expr {$out($phase) + 0.25}] $top $index
    incr index
}
pin VDD m1 [expr {$test_right - 1.0}] [expr {$chain_y + $vdd_y - 0.3}] $test_right [expr {$chain_y + $vdd_y + 0.3}] 8
pin VSS m1 0.2 [expr {$chain_y + $vss_y - 0.3}] 1.2 [expr {$chain_y + $vss_y + 0.3}] 9

gds write lo_quadrature.gds
quit -noprompt
