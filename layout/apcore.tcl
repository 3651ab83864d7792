# drawing helpers, coordinates in um

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

set metals {m1 m2 m3 m4 m5}
set vias {via1 via2 via3 via4}

# one cut between metal i and i+1, with a 0.4 um pad on both metals
proc via {level x y} {
    global metals vias
    set lower [lindex $metals [expr {$level - 1}]]
    set upper [lindex $metals $level]
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect [lindex $vias [expr {$level - 1}]] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# bare cut, for terminals whose own metal is narrower than a pad
proc cut {level x y} {
    global vias
    rect [lindex $vias [expr {$level - 1}]] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hline {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    if {$x0 > $x1} {set t $x0; set x0 $x1; set x1 $t}
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vline {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    if {$y0 > $y1} {set t $y0; set y0 $y1; set y1 $t}
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc place {cell name x y} {
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

proc tie {x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    sg13g2::subconn_draw
}

proc pin {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

proc finish {cell} {
    select top cell
    gds write build/gds/$cell.gds
}

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# allpass_core

load allpass_core
box 0 0 0 0

# npn13G2 unit: terminal heights and column pitch
set pitch_x 6.7
set pitch_y 7.11
set base_y -1.14
set emitter_y 0.0
set collector_y 1.13

dict set npn Q1 {d inp tailf}
dict set npn Q2 {e inn tailf}
dict set npn Q3 {outp inp tail1}
dict set npn Q4 {outn inn tail1}
dict set npn Q5 {vdd vdd me}
dict set npn Q6 {me me e}
dict set npn Q7 {vdd vdd md}
dict set npn Q8 {md md d}
dict set npn Q9 {c9 d outn}
dict set npn Q10 {c10 e outp}
dict set npn dummy {vss vss vss}

# cross-coupled quads, column by column as {lower upper}
proc quad {a b} {
    return [list [list ${a}a ${b}a] [list ${b}b ${a}b] [list ${b}c ${a}c] [list ${a}d ${b}d]]
}
set band_lower [concat {{dummy dummy}} [quad Q1 Q2] [quad Q3 Q4] [quad Q9 Q10] {{dummy dummy}}]
set band_upper [concat {{dummy dummy}} [quad Q7 Q5] [quad Q8 Q6] {{dummy dummy}}]

# channel buses on metal4, lowest first
set buses {outn outp tail1 tailf inn inp c10 c9 e d me md vdd}
set bus_y0 12.5
set index 0
foreach net $buses {
    set bus_y($net) [expr {$bus_y0 + $index}]
    incr index
}
set lower_y 0.0
set upper_y [expr {$bus_y(vdd) + 1.0 + 3.33}]
set array_left [expr {-$pitch_x / 2}]
set array_right [expr {([llength $band_lower] - 0.5) * $pitch_x}]
set bus_left [expr {$array_left - 0.5}]

# substrate ties: below the lower band, above the upper band, and up the left side
set tie_low [expr {$lower_y - 3.33 - 1.0}]
set tie_high [expr {$upper_y + $pitch_y + 3.78 + 0.7}]
tie $array_left [expr {$tie_low - 0.3}] $array_right $tie_low
tie $array_left $tie_high $array_right [expr {$tie_high + 0.3}]
set tie_x [expr {$array_left - 1.5}]
tie $tie_x [expr {$tie_low - 0.3}] [expr {$tie_x + 0.3}] [expr {$tie_high + 0.3}]
rect m1 [expr {$tie_x + 0.3}] [expr {$tie_low - 0.3}] $array_left $tie_low
rect m1 [expr {$tie_x + 0.3}] $tie_high $array_left [expr {$tie_high + 0.3}]

# one band: units, terminal straps on metal2 and column tracks on metal3
# slots 0 to 5 serve the lower band and 6 to 9 the upper one, so tracks of the two bands never meet
proc band {columns first_column row_y slot0 tie_y tie_edge} {
    global npn pitch_x pitch_y base_y emitter_y collector_y bus_y
    set column_index $first_column
    foreach column $columns {
        set x [expr {$column_index * $pitch_x}]
        set slots [dict create]
        set row 0
        foreach unit $column {
            set y [expr {$row_y + $row * $pitch_y}]
            regexp {^(Q[0-9]+|dummy)} $unit - device
            if {$device eq "dummy"} {
                place npn13G2 dummy_${column_index}_$row $x $y
            } else {
                place npn13G2 $unit $x $y
            }
            foreach net [dict get $npn $device] height [list $collector_y $base_y $emitter_y] {
                if {![dict exists $slots $net]} {
                    dict set slots $net [expr {$slot0 + [dict size $slots]}]
                }
                set track [expr {$x - 2.7 + 0.6 * [dict get $slots $net]}]
                set strap_y [expr {$y + $height}]
                if {$height == $emitter_y} {
                    hline m2 [expr {min($x - 0.925, $track - 0.15)}] [expr {max($x + 0.925, $track + 0.15)}] $strap_y 0.2
                } else {
                    set left [expr {min($x - 0.4, $track - 0.15)}]
                    set right [expr {max($x + 0.4, $track + 0.15)}]
                    hline m2 $left $right $strap_y 0.2
                    cut 1 $x $strap_y
                }
                cut 2 $track $strap_y
            }
            incr row
        }
        set low [expr {$row_y - 1.5}]
        set high [expr {$row_y + $pitch_y + 1.5}]
        dict for {net slot} $slots {
            set track [expr {$x - 2.7 + 0.6 * $slot}]
            if {$net eq "vss"} {
                set target $tie_y
            } else {
                set target $bus_y($net)
            }
            vline m3 $track [expr {min($low, $target)}] [expr {max($high, $target)}] 0.3
            if {$net eq "vss"} {
                stack 1 3 $track $target
                vline m1 $track $target $tie_edge 0.4
            } else {
                via 3 $track $target
            }
        }
        incr column_index
    }
}

band $band_lower 0 $lower_y 0 [expr {$tie_low - 1.0}] [expr {$tie_low - 0.3}]
band $band_upper 2 $upper_y 6 [expr {$tie_high + 1.0}] [expr {$tie_high + 0.3}]

# capacitor halves beside the array, C1 top plate on d, C2 top plate on e
set cap [magic::gencell_makecell sg13g2::cap_cmim w 36.5 l 36.5 wmax 40 lmax 40]
set cap_y [expr {($bus_y(outn) + $bus_y(vdd)) / 2.0}]
set cap1_x [expr {$array_right + 3.0 + 18.85}]
set cap2_x [expr {$cap1_x + 41.0}]
place $cap C1 $cap1_x $cap_y
place $cap C2 $cap2_x $cap_y
set bus_right [expr {$cap2_x + 20.5}]
foreach net $buses {
    if {$net eq "d" || $net eq "e"} {
        hline m4 $bus_left $bus_right $bus_y($net) 0.4
    } else {
        hline m4 $bus_left $array_right $bus_y($net) 0.4
    }
}
foreach {x bottom top} [list $cap1_x e d $cap2_x d e] {
    via 4 [expr {$x - 18.55}] $bus_y($bottom)
    set pad_x [expr {$x + 19.85}]
    rect m6 [expr {$x + 17.5}] [expr {$bus_y($top) - 1.0}] [expr {$pad_x + 0.65}] [expr {$bus_y($top) + 1.0}]
    rect m5 [expr {$pad_x - 0.5}] [expr {$bus_y($top) - 0.5}] [expr {$pad_x + 0.5}] [expr {$bus_y($top) + 0.5}]
    rect via5 [expr {$pad_x - 0.31}] [expr {$bus_y($top) - 0.31}] [expr {$pad_x + 0.31}] [expr {$bus_y($top) + 0.31}]
    via 4 $pad_x $bus_y($top)
}

# collector cascodes left of the ties, gate and drain on vdd
set cascode [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 1 nf 1]
set cascode_y [expr {$bus_y(c9) + 2.0}]
foreach {name net x} [list M1 c9 [expr {$tie_x - 6.0}] M2 c10 [expr {$tie_x - 3.0}]] {
    place $cascode $name $x $cascode_y
    set drain [expr {$x - 0.69}]
    set source [expr {$x + 0.69}]
    rect m2 [expr {$drain - 0.1}] [expr {$cascode_y + 4.9}] [expr {$drain + 0.1}] [expr {$cascode_y + 5.365}]
    rect m2 [expr {$drain - 0.1}] [expr {$cascode_y + 5.075}] [expr {$x - 0.39}] [expr {$cascode_y + 5.365}]
    cut 2 $drain $bus_y(vdd)
    hline m3 [expr {$drain - 0.15}] $bus_left $bus_y(vdd) 0.3
    cut 2 $source $bus_y($net)
    hline m3 [expr {$source - 0.15}] $bus_left $bus_y($net) 0.3
}
foreach net {vdd c9 c10} {
    via 3 [expr {$bus_left + 0.2}] $bus_y($net)
}

# ports
foreach net {vdd inp inn outp outn tailf tail1} {
    pin $net m4 [expr {$bus_left + 1.0}] $bus_y($net)
}
pin vss m1 [expr {($tie_x + 0.3 + $array_left) / 2.0}] [expr {$tie_low - 0.15}]

finish allpass_core

# bias_mirrors

load bias_mirrors
box 0 0 0 0

proc nmos {name w l fingers x pad_y} {
    set cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w $w l $l nf $fingers]
    place $cell $name $x [expr {$pad_y - $w / 2.0 - 0.22}]
}

# stripe and gate positions of a gencell nmos: drains on even stripes, sources on odd ones
proc stripes {l fingers x kind} {
    set pitch [expr {$l + 0.38}]
    set result {}
    for {set k 0} {$k <= $fingers} {incr k} {
        if {($kind eq "drain") == ($k % 2 == 0)} {
            lappend result [expr {$x + ($k - $fingers / 2.0) * $pitch}]
        }
    }
    return $result
}

proc gates {l fingers x} {
    set pitch [expr {$l + 0.38}]
    set result {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend result [expr {$x + ($k + 0.5 - $fingers / 2.0) * $pitch}]
    }
    return $result
}

# metal3 line joining stripes at one height, reaching out to extra x positions
proc strap {xs y extra} {
    foreach x $xs {
        cut 2 $x $y
    }
    set all [concat $xs $extra]
    hline m3 [expr {[tcl::mathfunc::min {*}$all] - 0.15}] [expr {[tcl::mathfunc::max {*}$all] + 0.15}] $y 0.3
}

# metal4 riser between two metal3 points
proc riser {x y0 y1} {
    via 3 $x $y0
    via 3 $x $y1
    vline m4 $x $y0 $y1 0.4
}

# rppd in straight bars of near equal length, chained by metal1 at alternate ends
# Bar counts follow the mirror ratios where these are whole numbers, so the heads scale with the bodies.
# Bars one grid step longer sit apart from the rest, because a step in merged SalBlock next to
# a head breaks Sal.d.
set bar_pitch 0.86
set bar_bottom 2.0
proc resistor {name total count x0} {
    global bar_pitch bar_bottom
    set steps [expr {round($total * 200.0)}]
    set base [expr {$steps / $count}]
    set extra [expr {$steps % $count}]
    set heads {}
    set x $x0
    for {set i 0} {$i < $count} {incr i} {
        if {$i == $extra && $extra > 0} {
            set x [expr {$x + $bar_pitch}]
        }
        set length [expr {($base + ($i < $extra ? 1 : 0)) / 200.0}]
        set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l $length bar 0 guard 0]
        place $cell ${name}_$i $x [expr {$bar_bottom + $length / 2.0}]
        foreach y [list [expr {$bar_bottom - 0.24}] [expr {$bar_bottom + $length + 0.24}]] {
            rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        lappend heads [list $x [expr {$bar_bottom + $length}]]
        set x [expr {$x + $bar_pitch}]
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lindex $heads $i] xa ta
        lassign [lindex $heads [expr {$i + 1}]] xb tb
        if {$i % 2 == 0} {
            rect m1 [expr {$xa - 0.23}] [expr {$bar_bottom - 0.385}] [expr {$xb + 0.23}] [expr {$bar_bottom - 0.095}]
        } else {
            rect m1 [expr {$xa - 0.23}] [expr {min($ta, $tb) + 0.095}] [expr {$xb + 0.23}] [expr {max($ta, $tb) + 0.385}]
        }
    }
    return $heads
}

# head of a bar up to metal4
proc head {bar} {
    lassign $bar x top
    set y [expr {$top + 0.24}]
    cut 2 $x $y
    via 3 $x $y
    return $y
}

# chain end to the substrate tie below or above the bars
proc to_ground {chain} {
    global bar_bottom tie_y
    lassign [lindex $chain end] x top
    if {[llength $chain] % 2} {
        vline m1 $x 0.3 [expr {$bar_bottom - 0.095}] 0.46
    } else {
        vline m1 $x [expr {$top + 0.095}] [lindex $tie_y 1] 0.46
    }
}

# rows: resistor bars, then mirrors, then cascodes, with substrate ties between
set tie_y {0.0 101.0}
set mirror_y 122.9
set levels_mirror [list [expr {$mirror_y - 0.8}] [expr {$mirror_y - 1.6}] [expr {$mirror_y - 2.4}] [expr {$mirror_y - 3.2}]]
lappend tie_y [expr {$mirror_y + 1.2}]
set cascode_y [expr {$mirror_y + 23.1}]
set level_source [expr {$cascode_y - 0.8}]
set level_drain [expr {$cascode_y - 1.6}]
lappend tie_y [expr {$cascode_y + 1.2}]
set top_y [expr {$cascode_y + 3.0}]
lassign $levels_mirror level_1 level_2 level_3 level_4

# reference and If branches, mirrors interdigitated as Mr Mf Mf Mr
set x0 2.0
set rc [resistor Rc 291.65 4 $x0]
set rr [resistor Rr 194.34 2 [expr {$x0 + 6 * $bar_pitch}]]
set rf [resistor Rf 194.34 2 [expr {$x0 + 9 * $bar_pitch}]]
to_ground $rr
to_ground $rf

set mirror_x [list [expr {$x0 + 3.0}] [expr {$x0 + 7.5}] [expr {$x0 + 12.0}] [expr {$x0 + 16.5}]]
foreach name {Mr_a Mf_a Mf_b Mr_b} x $mirror_x {
    nmos $name 10 2 1 $x $mirror_y
}
set mr [list [lindex $mirror_x 0] [lindex $mirror_x 3]]
set mf [list [lindex $mirror_x 1] [lindex $mirror_x 2]]
set mr_drain {}; set mr_source {}; set mf_drain {}; set mf_source {}
foreach x $mr {lappend mr_drain [expr {$x - 1.19}]; lappend mr_source [expr {$x + 1.19}]}
foreach x $mf {lappend mf_drain [expr {$x - 1.19}]; lappend mf_source [expr {$x + 1.19}]}

set mcr_x [expr {$x0 + 3.0}]
set mcf_x [expr {$x0 + 16.0}]
nmos Mcr 20 2 1 $mcr_x $cascode_y
nmos Mcf 20 6 3 $mcf_x $cascode_y

set xr_x [expr {$x0 + 5.6}]
set xf_x [expr {$x0 + 12.81}]
set bias_x [expr {$x0 + 1.0}]
strap $mr_drain $level_1 $xr_x
strap $mf_drain $level_2 $xf_x
strap $mr_source $level_3 [lindex $rr 0 0]
strap $mf_source $level_4 [lindex $rf 0 0]
strap [stripes 2 1 $mcr_x source] $level_source $xr_x
strap [stripes 2 1 $mcr_x drain] $level_drain $bias_x
strap [stripes 6 3 $mcf_x source] $level_source $xf_x
set tailf_x [expr {$mcf_x + 3.19}]
strap [stripes 6 3 $mcf_x drain] $level_drain $tailf_x

riser $xr_x $level_source $level_1
riser $xf_x $level_source $level_2
riser $bias_x $level_drain $mirror_y
riser [lindex $rr 0 0] [head [lindex $rr 0]] $level_3
riser [lindex $rf 0 0] [head [lindex $rf 0]] $level_4
riser [lindex $rc 0 0] [head [lindex $rc 0]] $cascode_y
riser [lindex $rc 3 0] [head [lindex $rc 3]] $mirror_y
riser $tailf_x $level_drain $top_y
set outputs [list tailf $tailf_x]

set mirror_gates [concat [gates 2 1 [lindex $mirror_x 0]] [gates 2 1 [lindex $mirror_x 1]] [gates 2 1 [lindex $mirror_x 2]] [gates 2 1 [lindex $mirror_x 3]]]
set cascode_gates [concat [gates 2 1 $mcr_x] [gates 6 3 $mcf_x]]

# single branches: cascode over mirror over degeneration, in 10 um fingers like Mr and Mf
set x [expr {$x0 + 28.0}]
foreach {port cascode mirror width fingers rname rlength bars} {
    tail1 Mc1 M1 10 4 R1 97.04 1
    tailin Mci Mi 10 2 Ri 194.34 2
    rep Mcp Mp 4 1 Rp 972.8 10
    ibr Mcr1 Mbr 10 1 Rbr 388.96 4
    ibs Mcs1 Mbs 10 1 Rbs 388.96 4
    ibuf Mcu Mu 6 1 Ru 648.46 7
} {
    set half [expr {$fingers * 2.38 / 2.0 + 0.42}]
    set device_x [expr {$x + 2.0 + $half}]
    set bars_x [expr {$x + 0.3}]
    set rise_x [expr {$x + 1.3}]
    set out_x [expr {$device_x + $half + 1.0}]
    set chain [resistor $rname $rlength $bars $bars_x]
    to_ground $chain
    nmos $mirror $width 2 $fingers $device_x $mirror_y
    nmos $cascode $width 2 $fingers $device_x $cascode_y
    strap [stripes 2 $fingers $device_x source] $level_source $rise_x
    strap [stripes 2 $fingers $device_x drain] $level_drain $out_x
    strap [stripes 2 $fingers $device_x drain] $level_1 $rise_x
    strap [stripes 2 $fingers $device_x source] $level_3 $bars_x
    riser $rise_x $level_source $level_1
    riser $bars_x [head [lindex $chain 0]] $level_3
    riser $out_x $level_drain $top_y
    lappend outputs $port $out_x
    set mirror_gates [concat $mirror_gates [gates 2 $fingers $device_x]]
    set cascode_gates [concat $cascode_gates [gates 2 $fingers $device_x]]
    set x [expr {max($out_x + 2.0, [lindex $chain end 0] + 2.0)}]
}
set right $x

# gate buses
foreach xg $mirror_gates {cut 2 $xg $mirror_y}
foreach xg $cascode_gates {cut 2 $xg $cascode_y}
hline m3 [expr {$bias_x - 0.2}] [expr {[tcl::mathfunc::max {*}$mirror_gates] + 0.5}] $mirror_y 0.4
hline m3 [expr {$x0 - 0.2}] [expr {[tcl::mathfunc::max {*}$cascode_gates] + 0.5}] $cascode_y 0.4

# substrate ties, the bottom one also ends the resistor chains
foreach y $tie_y {
    tie 1.0 $y [expr {$right - 0.5}] [expr {$y + 0.3}]
    rect m1 0.3 $y 1.0 [expr {$y + 0.3}]
}
tie 0.0 0.0 0.3 [expr {[lindex $tie_y end] + 0.3}]

# ports
foreach {port x} $outputs {
    pin $port m4 $x $top_y
}
pin iref m3 [expr {$x0 + 0.3}] $cascode_y
pin vss m1 0.65 [expr {[lindex $tie_y 1] + 0.15}]

finish bias_mirrors
