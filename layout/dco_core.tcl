# SIZES
# w is the finger width and l the length in um. Header and diode fingers are
# drawn in units of unit_fingers, interleaved over two rows.
set sizes {
    ring_p {model pfet_01v8_lvt w 4   l 0.35 fingers 2}
    ring_n {model nfet_01v8_lvt w 2   l 0.3  fingers 2}
    tap_p  {model pfet_01v8_lvt w 1   l 0.35 fingers 1}
    tap_n  {model nfet_01v8_lvt w 0.5 l 0.15 fingers 1}
    header {model pfet_01v8_lvt w 4   l 0.35 fingers 20}
    diode  {model pfet_01v8_lvt w 4   l 0.35 fingers 16}
}
set unit_fingers 2

# HEADER_L lengthens header and diode together at constant W/L
if {[info exists ::env(HEADER_L)] && $::env(HEADER_L) ne ""} {
    foreach name {header diode} {
        set scale [expr {$::env(HEADER_L) / [dict get $sizes $name l]}]
        dict set sizes $name w [expr {[dict get $sizes $name w] * $scale}]
        dict set sizes $name l $::env(HEADER_L)
    }
}
set out build/layout
if {[info exists ::env(LAYOUT_DIR)] && $::env(LAYOUT_DIR) ne ""} {set out $::env(LAYOUT_DIR)}

# SPACINGS
set rail 0.48          ;# m1 rail width
set tap_to_diff 0.3
set track_width 0.36   ;# holds a via1 pad
set track_pitch 0.8
set shield_width 0.2   ;# vss lines between the tracks, 0 for none
set shield_gap 0.3
set stage_gap 0.4
set unit_gap 0.3
set well_gap 1.3       ;# nwell to nwell at another potential

# HELPERS
proc q {value} {format %.3f [expr {round($value / 0.005) * 0.005}]}

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc via1 {x y} {
    box [q [expr {$x - 0.13}]]um [q [expr {$y - 0.13}]]um [q [expr {$x + 0.13}]]um [q [expr {$y + 0.13}]]um
    sky130::via1_draw
}

proc mcon {x y} {
    box [q [expr {$x - 0.085}]]um [q [expr {$y - 0.085}]]um [q [expr {$x + 0.085}]]um [q [expr {$y + 0.085}]]um
    paint mcon
}

proc text {name layer x y} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $name c $layer
}

# Tap strip under a rail: psd in the substrate, nsd in a well
proc tap_rail {type x1 x2 y} {
    global rail
    set diff [dict get {p psd n nsd} $type]
    set cont [dict get {p psc n nsc} $type]
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - $rail / 2}] $x2 [expr {$y + $rail / 2}]
}

# Device cell from the kit's generator, with the extents that placing needs
proc device {name nf gate {gatevia 0}} {
    global sizes
    set size [dict get $sizes $name]
    set model [dict get $size model]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w [dict get $size w] l [dict get $size l] nf $nf guard 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}] viagate $gatevia]
    load $cell
    select top cell
    set whole [box values]
    set geometry [dict create cell $cell gate $gate]
    foreach {key layer} [list diff [expr {[string match p* $model] ? "pdiff" : "ndiff"}] \
            m1 m1 li li poly poly] {
        box values {*}$whole
        select area $layer
        dict set geometry $key [lmap v [select bbox] {magic::i2u $v}]
    }
    select clear

    # source and drain strips are 0.23 um of m1 at an even pitch
    lassign [dict get $geometry m1] x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 0.23) / $nf}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {lappend strips [expr {$x1 + 0.115 + $i * $pitch}]}
    dict set geometry strips $strips
    lassign [dict get $geometry li] lx1 ly1 lx2 ly2
    dict set geometry pad [expr {$gate eq "top" ? [list [expr {$ly2 - 0.17}] $ly2] : [list $ly1 [expr {$ly1 + 0.17}]]}]
    dict set geometry padw [expr {max([dict get $size l], 0.33)}]
    return $geometry
}

proc place {geometry x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} {
        getcell [dict get $geometry cell] v child 0 0 parent [q $x]um [q $y]um
    } else {
        getcell [dict get $geometry cell] child 0 0 parent [q $x]um [q $y]um
    }
}

proc at {geometry key index} {lindex [dict get $geometry $key] $index}

# centre of gate finger i
proc gate_x {geometry i} {
    set strips [dict get $geometry strips]
    if {$i eq "end"} {set i [expr {[llength $strips] - 2}]}
    expr {([lindex $strips $i] + [lindex $strips [expr {$i + 1}]]) / 2}
}

# distance from the diffusion edge to the far side of the gate pads
proc pad_depth {geometry} {
    lassign [dict get $geometry pad] p1 p2
    expr {[dict get $geometry gate] eq "top" ? $p2 - [at $geometry diff 3] : [at $geometry diff 1] - $p1}
}

proc vstrap {layer x y1 y2} {
    rect $layer [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# Gate pads of a placed device joined by li, from x1 to x2
proc gate_bar {geometry y x1 x2} {
    lassign [dict get $geometry pad] p1 p2
    rect li $x1 [expr {$y + $p1}] $x2 [expr {$y + $p2}]
    return [list [expr {$y + $p1}] [expr {$y + $p2}]]
}

# DEVICE CELLS
set P [device ring_p [dict get $sizes ring_p fingers] bottom]
set N [device ring_n [dict get $sizes ring_n fingers] top]
set TP [device tap_p [dict get $sizes tap_p fingers] bottom]
set TN [device tap_n [dict get $sizes tap_n fingers] top]
set H [device header $unit_fingers bottom 100]
set B [device diode $unit_fingers bottom 100]
foreach name {header diode} {
    if {[dict get $sizes $name fingers] % (2 * $unit_fingers) != 0} {
        error "$name fingers must fill two rows of $unit_fingers-finger units"
    }
}
foreach name {ring_p ring_n} {
    if {[dict get $sizes $name fingers] % 2 != 0} {error "$name needs an even number of fingers"}
}
foreach name {tap_p tap_n} {
    if {[dict get $sizes $name fingers] != 1} {error "$name is drawn as one finger"}
}

cellname create dco_core
load dco_core
box values 0 0 0 0

# STAGE GEOMETRY
# x is relative to the centre of the stage's inverter, y to the vss rail.
# PMOS tops and NMOS bottoms line up so that every source reaches its rail.
set y_nb [expr {0.205 + $tap_to_diff}]
set n_of [dict create]
foreach {key g} [list N $N TN $TN] {
    dict set n_of $key [expr {$y_nb - [at $g diff 1]}]
}
set y0 [expr {max([dict get $n_of N] + [at $N pad 1], [dict get $n_of TN] + [at $TN pad 1])}]
set y_link [expr {$y0 + 0.365}]
set y_tracks {}
set y_shields {}
set y [expr {$y0 + 0.6}]
if {$shield_width > 0} {
    foreach i {0 1 2} {
        lappend y_shields [expr {$y + $shield_width / 2}]
        lappend y_tracks [expr {$y + $shield_width + $shield_gap + $track_width / 2}]
        set y [expr {$y + $shield_width + $track_width + 2 * $shield_gap}]
    }
    lappend y_shields [expr {$y + $shield_width / 2}]
    set y [expr {$y + $shield_width}]
} else {
    set y_tracks [lmap i {0 1 2} {expr {$y + $track_width / 2 + $i * $track_pitch}}]
    set y [expr {[lindex $y_tracks end] + $track_width / 2}]
}
set y_pb [expr {$y + 0.3}]
set y_pt [expr {$y_pb + max([at $P diff 3] - [at $P pad 0], [at $TP diff 3] - [at $TP pad 0])}]
set p_of [dict create P [expr {$y_pt - [at $P diff 3]}] TP [expr {$y_pt - [at $TP diff 3]}]]
set y_vring [expr {$y_pt + $tap_to_diff + 0.205}]

# Input strap left of the inverter, tap inverter right of it with the drains
# lined up. The tap clears the inverter by the diffusion spacing (0.27) and by
# the lvt implant's spacing and its enclosure of the gates (0.38 + 2 x 0.18).
set x_in [expr {min([at $P strips 0], [at $N strips 0]) - 0.5}]
set tn_shift [expr {[at $TP strips end] - [at $TN strips end]}]
set x_tap [expr {max([at $P diff 2] + 0.27 - [at $TP diff 0], \
                     [at $P poly 2] + 0.74 - [at $TP poly 0], \
                     [at $N diff 2] + 0.27 - [at $TN diff 0] - $tn_shift, \
                     [at $N poly 2] + 0.74 - [at $TN poly 0] - $tn_shift) + 0.05}]
set x_tap_out [expr {$x_tap + [at $TP strips end]}]
set left [expr {min($x_in - 0.18, [at $P diff 0], [at $N diff 0])}]
set right [expr {max($x_tap + [at $TP diff 2], $x_tap + $tn_shift + [at $TN diff 2], $x_tap_out + 0.115)}]
set pitch [expr {$right - $left + $stage_gap}]
set stages {1 2 3}
set x_stage [lmap k $stages {expr {($k - 2) * $pitch}}]
set row_x1 [expr {[lindex $x_stage 0] + $left - 0.3}]
set row_x2 [expr {[lindex $x_stage end] + $right + 0.3}]

# RING STAGES
# Three equal stages. Node k has one m2 track across the whole row, the
# drain strap of stage k and the input strap of the next stage, so every node
# carries the same wire and the feedback from n3 is no longer than the others.
foreach k $stages x $x_stage {
    set node_in [expr {$k == 1 ? 3 : $k - 1}]
    place $P $x [dict get $p_of P]
    place $N $x [dict get $n_of N]
    place $TP [expr {$x + $x_tap}] [dict get $p_of TP]
    place $TN [expr {$x + $x_tap + $tn_shift}] [dict get $n_of TN]

    # sources to the rails, drains joined beside the gate pads
    foreach g [list $P $N] y [list [dict get $p_of P] [dict get $n_of N]] side {1 -1} {
        set strips [dict get $g strips]
        set edge [expr {$side > 0 ? [at $g diff 3] : [at $g diff 1]}]
        set inner [expr {$side > 0 ? [at $g diff 1] : [at $g diff 3]}]
        set rail_y [expr {$side > 0 ? $y_vring : 0}]
        set join [expr {$y + $inner - $side * (0.17 + [pad_depth $g])}]
        for {set i 0} {$i < [llength $strips]} {incr i} {
            set s [expr {$x + [lindex $strips $i]}]
            if {$i % 2 == 0} {
                vstrap m1 $s [expr {$y + $edge - $side * 0.1}] $rail_y
            } else {
                vstrap m1 $s [expr {$y + $inner + $side * 0.1}] $join
            }
        }
        rect m1 [expr {$x + [lindex $strips 1] - 0.115}] [expr {$join - 0.115}] \
                [expr {$x + [lindex $strips end-1] + 0.115}] [expr {$join + 0.115}]
        lappend joins $join
    }
    foreach g [list $TP $TN] xs [list [expr {$x + $x_tap}] [expr {$x + $x_tap + $tn_shift}]] \
            y [list [dict get $p_of TP] [dict get $n_of TN]] side {1 -1} {
        set edge [expr {$side > 0 ? [at $g diff 3] : [at $g diff 1]}]
        vstrap m1 [expr {$xs + [at $g strips 0]}] [expr {$y + $edge - $side * 0.1}] [expr {$side > 0 ? $y_vring : 0}]
    }

    # inverter gates and the input strap
    set xi [expr {$x + $x_in}]
    set pg [gate_bar $P [dict get $p_of P] [expr {$xi - 0.115}] [expr {$x + [gate_x $P end] + [dict get $P padw] / 2}]]
    set ng [gate_bar $N [dict get $n_of N] [expr {$xi - 0.115}] [expr {$x + [gate_x $N end] + [dict get $N padw] / 2}]]
    rect li [expr {$xi - 0.115}] [lindex $ng 0] [expr {$xi + 0.115}] [lindex $pg 1]
    rect m1 [expr {$xi - 0.115}] [expr {[lindex $ng 0] - 0.06}] [expr {$xi + 0.115}] [expr {[lindex $pg 1] + 0.06}]
    mcon $xi [expr {[lindex $ng 0] + 0.085}]
    mcon $xi [expr {[lindex $pg 1] - 0.085}]

    # drain strap between the joins
    rect m1 [expr {$x - 0.115}] [lindex $joins 1] [expr {$x + 0.115}] [lindex $joins 0]
    set joins {}

    # tap inverter: gates joined by li, fed from the drain strap in m1
    set xtp [expr {$x + $x_tap}]
    set xtn [expr {$x + $x_tap + $tn_shift}]
    set tpg [gate_bar $TP [dict get $p_of TP] [expr {$xtp - [dict get $TP padw] / 2}] [expr {$xtp + [dict get $TP padw] / 2}]]
    set tng [gate_bar $TN [dict get $n_of TN] [expr {$xtn - [dict get $TN padw] / 2}] [expr {$xtn + [dict get $TN padw] / 2}]]
    rect li [expr {$xtp - 0.085}] [expr {$y_link - 0.085}] [expr {$xtp + 0.085}] [lindex $tpg 1]
    rect li [expr {$xtn - 0.085}] [lindex $tng 0] [expr {$xtn + 0.085}] [expr {$y_link + 0.085}]
    set x_land [expr {$xtp - 0.45}]
    rect li [expr {$x_land - 0.085}] [expr {$y_link - 0.085}] [expr {max($xtp, $xtn) + 0.085}] [expr {$y_link + 0.085}]
    mcon $x_land $y_link
    rect m1 [expr {$x - 0.115}] [expr {$y_link - 0.115}] [expr {$x_land + 0.145}] [expr {$y_link + 0.115}]

    # tap output strap
    set xo [expr {$x + $x_tap_out}]
    set tdn [expr {[dict get $n_of TN] + [at $TN diff 3]}]
    set tdp [expr {[dict get $p_of TP] + [at $TP diff 1]}]
    rect m1 [expr {$xo - 0.115}] [expr {$tdn - 0.1}] [expr {$xo + 0.115}] [expr {$tdp + 0.1}]
    text tap$k m1 $xo [expr {($tdn + $tdp) / 2}]

    # ring node k leaves on its track, node_in arrives on its own
    via1 $x [lindex $y_tracks [expr {$k - 1}]]
    via1 $xi [lindex $y_tracks [expr {$node_in - 1}]]
}

foreach k $stages y $y_tracks {
    rect m2 $row_x1 [expr {$y - $track_width / 2}] $row_x2 [expr {$y + $track_width / 2}]
    text n$k m2 [expr {$row_x1 + 0.3}] $y
}

# shields tie to the vss rail beyond the end of the row
if {[llength $y_shields]} {
    set x_tie [expr {$row_x2 + 0.6}]
    foreach y $y_shields {
        rect m2 $row_x1 [expr {$y - $shield_width / 2}] [expr {$x_tie + 0.13}] [expr {$y + $shield_width / 2}]
    }
    rect m2 [expr {$x_tie - 0.13}] -0.18 [expr {$x_tie + 0.13}] [lindex $y_shields end]
    rect m1 $row_x2 [expr {-$rail / 2}] [expr {$x_tie + 0.18}] [expr {$rail / 2}]
    via1 $x_tie 0
}

# RING RAILS AND WELL
tap_rail p $row_x1 $row_x2 0
tap_rail n $row_x1 $row_x2 $y_vring
text vss m1 [expr {$row_x1 + 0.3}] 0
text vring m1 [expr {$row_x1 + 0.3}] $y_vring
set ring_well_top [expr {$y_vring + 0.205 + 0.2}]
rect nwell [expr {$row_x1 - 0.2}] [expr {$y_pb - 0.1}] [expr {$row_x2 + 0.2}] $ring_well_top

# HEADER AND DIODE
# Two equal rows of units, the lower one mirrored so that both rows' gates
# share the vbp bar. Within a row the header and diode units interleave
# about the row's centre, so both devices have their centroid there.
proc interleave {a b} {
    set slots {}
    for {set i 0} {$i < $a} {incr i} {lappend slots [list [expr {($i + 0.5) / $a}] 0 H]}
    for {set i 0} {$i < $b} {incr i} {lappend slots [list [expr {($i + 0.5) / $b}] 1 B]}
    lmap slot [lsort -real -index 0 [lsort -integer -index 1 $slots]] {lindex $slot 2}
}
set row [interleave [expr {[dict get $sizes header fingers] / $unit_fingers / 2}] \
                    [expr {[dict get $sizes diode fingers] / $unit_fingers / 2}]]
set unit_pitch [expr {max([at $H diff 2] - [at $H diff 0], [at $B diff 2] - [at $B diff 0]) + $unit_gap}]
set x_units [lmap i [lsearch -all $row *] {expr {($i - ([llength $row] - 1) / 2.0) * $unit_pitch}}]
set head_x1 [expr {[lindex $x_units 0] + [at $H diff 0] - 0.3}]
set head_x2 [expr {[lindex $x_units end] + [at $H diff 2] + 0.3}]

set y_vdd_low [expr {$ring_well_top + $well_gap + 0.18 + 0.205}]
set y_bb [expr {$y_vdd_low + 0.205 + $tap_to_diff}]
set y_ob [expr {$y_bb + [at $H diff 3]}]
set y_oa [expr {$y_ob - 2 * [at $H poly 1] + 0.4}]
set y_vdd_high [expr {$y_oa + [at $H diff 3] + $tap_to_diff + 0.205}]
set pad_m1 [list [expr {[at $H pad 0] - 0.03}] [expr {[at $H pad 1] + 0.03}]]
set bar_y1 [expr {$y_ob - [lindex $pad_m1 1]}]
set bar_y2 [expr {$y_oa + [lindex $pad_m1 1]}]
set bus_a [expr {$y_oa + ([at $H diff 1] + [at $H diff 3]) / 2}]
set bus_b [expr {$y_ob - ([at $H diff 1] + [at $H diff 3]) / 2}]

foreach kind $row x $x_units {
    set g [expr {$kind eq "H" ? $H : $B}]
    place $g $x $y_oa
    place $g $x $y_ob 1
    foreach i [lsearch -all [dict get $g strips] *] {
        set s [expr {$x + [at $g strips $i]}]
        if {$i % 2 == 0} {
            rect m1 [expr {$s - 0.115}] [expr {$y_oa + [at $g diff 3] - 0.1}] [expr {$s + 0.115}] $y_vdd_high
            rect m1 [expr {$s - 0.115}] $y_vdd_low [expr {$s + 0.115}] [expr {$y_ob - [at $g diff 3] + 0.1}]
        } elseif {$kind eq "B"} {
            vstrap m1 $s [expr {$y_ob - [at $g diff 1] - 0.1}] $bar_y1
            vstrap m1 $s [expr {$y_oa + [at $g diff 1] + 0.1}] $bar_y2
        } else {
            via1 $s $bus_a
            via1 $s $bus_b
        }
    }
}

# vbp bar, vring buses and the straps between the rows and down to the ring
set h_drains [lmap i [lsearch -all $row H] {expr {[lindex $x_units $i] + [at $H strips 1]}}]
rect m1 $head_x1 $bar_y1 $head_x2 $bar_y2
text vbp m1 [expr {$head_x1 + 0.3}] [expr {($bar_y1 + $bar_y2) / 2}]
foreach y [list $bus_a $bus_b] {
    rect m2 [expr {[lindex $h_drains 0] - 0.13}] [expr {$y - $track_width / 2}] \
            [expr {[lindex $h_drains end] + 0.13}] [expr {$y + $track_width / 2}]
}
set straps [list [lindex $h_drains 1] [lindex $h_drains end-1]]
foreach x $straps {
    rect m2 [expr {$x - 0.13}] [expr {$y_vring - 0.18}] [expr {$x + 0.13}] $bus_a
    via1 $x $y_vring
}

tap_rail n $head_x1 $head_x2 $y_vdd_low
tap_rail n $head_x1 $head_x2 $y_vdd_high
text vdd m1 [expr {$head_x1 + 0.3}] $y_vdd_high
foreach x [list [expr {$head_x1 - 0.6}] [expr {$head_x2 + 0.6}]] {
    rect m1 [expr {min($x, $head_x1)}] [expr {$y_vdd_low - $rail / 2}] [expr {max($x, $head_x2)}] [expr {$y_vdd_low + $rail / 2}]
    rect m1 [expr {min($x, $head_x1)}] [expr {$y_vdd_high - $rail / 2}] [expr {max($x, $head_x2)}] [expr {$y_vdd_high + $rail / 2}]
    rect m2 [expr {$x - 0.13}] [expr {$y_vdd_low - 0.18}] [expr {$x + 0.13}] [expr {$y_vdd_high + 0.18}]
    via1 $x $y_vdd_low
    via1 $x $y_vdd_high
}
rect nwell [expr {$head_x1 - 0.2}] [expr {$y_vdd_low - 0.205 - 0.18}] [expr {$head_x2 + 0.2}] [expr {$y_vdd_high + 0.205 + 0.18}]

# SAVE AND CHECK
file mkdir $out
cd $out
select top cell
writeall force
save dco_core
gds write dco_core.gds

drc style drc(full)
drc check
drc catchup
set errors [drc listall why]
set count 0
set report [open dco_core.drc w]
foreach {why boxes} $errors {
    incr count [llength $boxes]
    lassign [lindex $boxes 0] x1 y1
    puts $report "[llength $boxes] $why (first at [magic::i2u $x1] [magic::i2u $y1] um)"
}
puts $report "total $count"
close $report
puts "DRC total $count"
quit -noprompt
