# osc, the oscillator core with its coarse, fine, proportional and tracking banks, from the kit's device
# generators; run by `make layout` in build/layout, which receives every cell and osc.gds

drc off
units internal
snap internal
set layout_dir .

# core

proc core_um {value} {
    return "[format %.3f [expr {round($value * 200) / 200.0}]]um"
}

proc core_rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    box [core_um $x0] [core_um $y0] [core_um $x1] [core_um $y1]
    paint $layer
}

# a0 a1 measured from the axis, side -1 is the p side
proc core_side {layer side a0 y0 a1 y1} {
    core_rect $layer [expr {$side * $a0}] $y0 [expr {$side * $a1}] $y1
}

proc core_pin {name layer x0 y0 x1 y1} {
    core_rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc core_fet {name w l nf side a y} {
    set pitch [dict get {0.15 0.48 0.3 0.59 0.5 0.79} $l]
    set half [expr {$nf * $pitch / 2.0 + 0.57}]
    set x [expr {$side * $a}]
    box [core_um [expr {$x - $half}]] [core_um [expr {$y - $w / 2.0 - 0.785}]] \
        [core_um [expr {$x - $half}]] [core_um [expr {$y - $w / 2.0 - 0.785}]]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf $nf
}

# strip positions from the axis, innermost first
proc core_strips {a nf pitch} {
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$a - $nf * $pitch / 2.0 + $k * $pitch}]
    }
    return $strips
}

proc core_vias {layer side centers width y0 y1} {
    foreach a $centers {
        core_side $layer $side [expr {$a - $width / 2.0}] $y0 [expr {$a + $width / 2.0}] $y1
    }
}

# via1 on a generator strip, the strip widened to the via's width first
proc core_strip_vias {side centers y0 y1} {
    core_vias metal1 $side $centers 0.26 [expr {$y0 - 0.05}] [expr {$y1 + 0.05}]
    core_vias via1 $side $centers 0.26 $y0 $y1
}

proc core_every {strips first} {
    set picked {}
    for {set k $first} {$k < [llength $strips]} {incr k 2} {
        lappend picked [lindex $strips $k]
    }
    return $picked
}

proc core_steps {a0 a1 step} {
    set points {}
    for {set a $a0} {$a <= $a1 + 1e-6} {set a [expr {$a + $step}]} {
        lappend points $a
    }
    return $points
}

# gate bar to metal3 or metal4, vias staggered so via2 never sits on via1 or via3
proc core_gate_stack {side a0 a1 y0 y1 band0 band1 top} {
    core_side metal2 $side $a0 $y0 $a1 $y1
    core_side metal3 $side $a0 $band0 $a1 $band1
    set odd [core_steps [expr {$a0 + 0.2}] [expr {$a1 - 0.2}] 0.8]
    set even [core_steps [expr {$a0 + 0.6}] [expr {$a1 - 0.2}] 0.8]
    core_vias via1 $side $odd 0.26 [expr {$y0 + 0.05}] [expr {$y1 - 0.05}]
    core_vias via2 $side $even 0.28 [expr {$y0 + 0.05}] [expr {$y1 - 0.05}]
    if {$top == 4} {
        core_side metal4 $side $a0 $band0 $a1 $band1
        core_vias via3 $side $odd 0.32 [expr {$band0 + 0.05}] [expr {$band1 - 0.05}]
    }
}

# one pair quadrant: drain band up or down, drain and gate either local or crossed to the far tab
proc core_pair_part {name side y drain_up drain_cross gate_up gate_cross} {
    core_fet $name 3 0.15 23 $side 7.09 $y
    set strips [core_strips 7.09 23 0.48]
    set sources [core_every $strips 0]
    set drains [core_every $strips 1]
    set outer [expr {[lindex $strips end] + 0.2}]
    if {$drain_up} {
        set d0 [expr {$y + 0.15}]; set d1 [expr {$y + 1.35}]
        set s0 [expr {$y - 1.35}]; set s1 [expr {$y - 0.15}]
    } else {
        set d0 [expr {$y - 1.35}]; set d1 [expr {$y - 0.15}]
        set s0 [expr {$y + 0.15}]; set s1 [expr {$y + 1.35}]
    }

    # drain and source straps
    core_side metal2 $side 1.3 $d0 $outer $d1
    core_strip_vias $side $drains [expr {$d0 + 0.05}] [expr {$d1 - 0.05}]
    core_vias via2 $side [lrange $sources 1 end] 0.28 [expr {$d0 + 0.05}] [expr {$d1 - 0.05}]
    core_side metal2 $side 0 $s0 [expr {[lindex $sources end] + 0.2}] $s1
    core_strip_vias $side $sources [expr {$s0 + 0.05}] [expr {$s1 - 0.05}]
    if {$drain_cross} {
        core_side metal3 $side -7 $d0 $outer $d1
        core_side via3 $side -6.8 [expr {$d0 + 0.05}] -3.2 [expr {$d1 - 0.05}]
    } else {
        core_side metal3 $side 1.3 $d0 $outer $d1
        core_side metal4 $side 1.3 $d0 $outer $d1
        core_vias via3 $side $drains 0.32 [expr {$d0 + 0.05}] [expr {$d1 - 0.05}]
    }

    # gate bars tied by links outside the ring
    set inner [expr {[lindex $strips 0] - 0.995}]
    set link [expr {[lindex $strips end] + 0.855}]
    core_side metal1 $side $inner [expr {$y + 1.66}] [expr {$link + 0.14}] [expr {$y + 2.06}]
    core_side metal1 $side $inner [expr {$y - 2.06}] [expr {$link + 0.14}] [expr {$y - 1.66}]
    core_side metal1 $side $inner [expr {$y - 2.06}] [expr {$inner + 0.14}] [expr {$y + 2.06}]
    core_side metal1 $side $link [expr {$y - 2.06}] [expr {$link + 0.14}] [expr {$y + 2.06}]
    if {$gate_up} {
        set g0 [expr {$y + 1.66}]; set g1 [expr {$y + 2.06}]
        set b0 $g0; set b1 [expr {$y + 2.36}]
    } else {
        set g0 [expr {$y - 2.06}]; set g1 [expr {$y - 1.66}]
        set b0 [expr {$y - 2.36}]; set b1 $g1
    }
    if {$gate_cross} {
        core_gate_stack $side 1.4 12.8 $g0 $g1 $b0 $b1 3
        core_side metal3 $side -7 $b0 1.4 $b1
        core_side via3 $side -6.8 [expr {$b0 + 0.05}] -3.2 [expr {$b1 - 0.05}]
    } else {
        core_gate_stack $side 1.4 12.8 $g0 $g1 $b0 $b1 4
    }
}

# one tail quadrant, drains up to the tail strap, sources down to vss
# both end strips are sources, which keeps the tail node at 36 strips rather than 40
proc core_tail_part {name side y} {
    core_fet $name 4 0.5 18 $side 8.68 $y
    set strips [core_strips 8.68 18 0.79]
    core_side metal2 $side 0 [expr {$y + 0.2}] 17.8 [expr {$y + 1.8}]
    core_strip_vias $side [core_every $strips 1] [expr {$y + 0.25}] [expr {$y + 1.75}]
    core_side metal2 $side 1.37 [expr {$y - 1.8}] 19.0 [expr {$y - 0.2}]
    core_strip_vias $side [core_every $strips 0] [expr {$y - 1.75}] [expr {$y - 0.25}]
    core_side via2 $side 17.05 [expr {$y + 0.3}] 17.75 [expr {$y + 1.7}]
    core_side via2 $side 18.25 [expr {$y - 1.7}] 18.95 [expr {$y - 0.3}]

    # ring tie onto the source strap
    set ring [expr {[lindex $strips end] + 0.43}]
    core_side metal1 $side $ring [expr {$y - 1.8}] [expr {$ring + 0.26}] [expr {$y - 0.2}]
    core_side mcon $side [expr {$ring + 0.045}] [expr {$y - 1.7}] [expr {$ring + 0.215}] [expr {$y - 1.1}]
    core_side via1 $side $ring [expr {$y - 0.9}] [expr {$ring + 0.26}] [expr {$y - 0.3}]

    set inner [expr {[lindex $strips 0] - 0.995}]
    set link [expr {[lindex $strips end] + 0.855}]
    core_side metal1 $side $inner [expr {$y + 2.16}] [expr {$link + 0.14}] [expr {$y + 2.56}]
    core_side metal1 $side $inner [expr {$y - 2.56}] [expr {$link + 0.14}] [expr {$y - 2.16}]
}

# one row of the fixed capacitor, source and drain on vbias, gate bars onto the tank bands
proc core_fixed_row {name side y w nf} {
    core_fet $name $w 0.3 $nf $side [expr {1.0 + $nf * 0.295 + 0.57}] $y
    set strips [core_strips [expr {1.0 + $nf * 0.295 + 0.57}] $nf 0.59]
    set half [expr {$w / 2.0}]
    core_side metal2 $side 1.37 [expr {$y - $half + 0.5}] 27.6 [expr {$y + $half - 0.5}]
    core_strip_vias $side $strips [expr {$y - $half + 0.55}] [expr {$y + $half - 0.55}]
    set end [expr {[lindex $strips end] - 0.15}]
    foreach sign {-1 1} {
        set bar [expr {$y + $sign * ($half + 0.36)}]
        core_side metal1 $side 1.72 [expr {$bar - 0.2}] $end [expr {$bar + 0.2}]
        core_side via1 $side 1.77 [expr {$bar - 0.15}] [expr {$end - 0.05}] [expr {$bar + 0.15}]
    }
}

# tank band over the gate bars between y0 and y1, via2 clear of the bars, via3 over them
proc core_fixed_band {side y0 y1 v2 v3} {
    foreach layer {metal2 metal3 metal4} {
        core_side $layer $side 1.72 $y0 25.02 $y1
    }
    core_side via2 $side 1.8 [lindex $v2 0] 24.94 [lindex $v2 1]
    foreach {v0 v1} $v3 {
        core_side via3 $side 1.8 $v0 24.94 $v1
    }
}

proc core_res {name l side a y} {
    set x [expr {$side * $a}]
    box [core_um [expr {$x - 0.74}]] [core_um [expr {$y - $l / 2.0 - 2.645}]] \
        [core_um [expr {$x - 0.74}]] [core_um [expr {$y - $l / 2.0 - 2.645}]]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l
}

# terminal widened for via1, up to metal2
proc core_res_tap {side a y0 y1} {
    core_side metal1 $side [expr {$a - 0.2}] $y0 [expr {$a + 0.2}] $y1
    core_side via1 $side [expr {$a - 0.15}] [expr {$y0 + 0.05}] [expr {$a + 0.15}] [expr {$y1 - 0.05}]
}

# metal3 of the mim spans x0 .. x0+w+1.86, y0 .. y0+w+0.4; flipped puts the bottom plate strip on the left
proc core_mim {name w x0 y0 flip} {
    box [core_um $x0] [core_um $y0] [core_um $x0] [core_um $y0]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

# via stack from a metal2 line up to a mim top plate, kept 1.34 um off the capm
proc core_plate_stack {side y0 y1} {
    core_side metal3 $side 29.6 $y0 30.25 [expr {$y1 + 0.8}]
    core_side via2 $side 29.65 [expr {$y0 + 0.1}] 30.2 [expr {$y1 - 0.05}]
    core_side via3 $side 29.65 [expr {$y1 + 0.1}] 30.2 [expr {$y1 + 0.75}]
    core_side metal4 $side 29.6 [expr {$y1 + 0.05}] 32.6 [expr {$y1 + 0.8}]
}

proc osc_core {{directory build/layout}} {
    load osc_core -force
    box 0 0 0 0

    # edge pins stand 0.55 um off the mim plates, as metal3 next to wide metal3 needs 0.4 um
    set edge 62.7

    # tail, two rows a side under the pair
    set tail0 5.385
    set tail1 [expr {$tail0 + 5.57}]
    foreach side {-1 1} tag {P N} {
        core_tail_part XMT${tag}0 $side $tail0
        core_tail_part XMT${tag}1 $side $tail1

        # vbn bars and links, then the collectors and the lines to the edges
        core_side metal1 $side 0 [expr {$tail0 + 2.16}] 16.785 [expr {$tail1 - 2.16}]
        core_side metal1 $side 0.575 [expr {$tail0 - 2.56}] 0.715 [expr {$tail1 + 2.56}]
        core_side metal1 $side 16.645 [expr {$tail0 - 2.56}] 16.785 [expr {$tail1 + 2.56}]
        core_side metal2 $side 1.3 [expr {$tail0 + 2.16}] $edge [expr {$tail1 - 2.16}]
        core_vias via1 $side [core_steps 1.6 16.4 0.8] 0.26 [expr {$tail0 + 2.21}] [expr {$tail1 - 2.21}]
        core_side metal3 $side 17.0 [expr {$tail0 + 0.2}] 17.8 [expr {$tail1 + 1.8}]
        core_side metal3 $side 18.2 1.3 19.0 [expr {$tail1 - 0.2}]
        core_side via2 $side 18.25 1.4 18.95 2.2
        core_side metal2 $side 19.0 [expr {$tail0 - 1.8}] $edge [expr {$tail0 - 0.2}]
        core_side metal2 $side 17.8 [expr {$tail1 + 0.2}] $edge [expr {$tail1 + 1.8}]
    }

    # vss under the tail, joining both collectors
    core_rect metal2 -19.0 1.3 19.0 2.3

    # cross-coupled pair, a cross-quad about the axis
    # rings of unequal width may not partly overlap across subcells, so the pair stands 0.6 um above the tail
    set pair0 16.625
    set pair1 [expr {$pair0 + 4.57}]
    core_pair_part XM1A -1 $pair1 1 0 1 1
    core_pair_part XM2A 1 $pair1 1 0 0 1
    core_pair_part XM2B -1 $pair0 1 1 0 0
    core_pair_part XM1B 1 $pair0 0 1 0 0

    # tail strap on the axis
    core_rect metal2 -1.0 [expr {$tail0 + 0.2}] 1.0 [expr {$pair1 - 0.15}]

    # fixed capacitors, four rows of 40 a side
    # 3.6 um fingers, 576 um in four equal rows that share their guard rings, re-centre the range on the
    # extracted tank
    set width 3.6
    set half [expr {$width / 2.0}]
    set rows {}
    for {set index 0} {$index < 4} {incr index} {
        lappend rows [expr {24.38 + $half + 0.785 + $index * ($width + 1.57)}]
    }
    foreach side {-1 1} tag {P N} {
        foreach y $rows index {0 1 2 3} {
            core_fixed_row XMB${tag}$index $side $y $width 40
        }
        set y [expr {[lindex $rows 0] - $half}]
        core_fixed_band $side [expr {$y - 1.0}] [expr {$y - 0.16}] \
            [list [expr {$y - 0.95}] [expr {$y - 0.61}]] [list [expr {$y - 0.54}] [expr {$y - 0.2}]]
        foreach y [lrange $rows 0 2] {
            set y [expr {$y + $half}]
            core_fixed_band $side [expr {$y + 0.16}] [expr {$y + 1.41}] \
                [list [expr {$y + 0.61}] [expr {$y + 0.96}]] \
                [list [expr {$y + 0.17}] [expr {$y + 0.52}] [expr {$y + 1.05}] [expr {$y + 1.4}]]
        }
        set y [expr {[lindex $rows end] + $half}]
        core_fixed_band $side [expr {$y + 0.16}] [expr {$y + 1.0}] \
            [list [expr {$y + 0.61}] [expr {$y + 0.95}]] [list [expr {$y + 0.2}] [expr {$y + 0.54}]]

        # vbias trunk at the outer ends of the rows
        core_side metal2 $side 26.8 19.0 27.6 52.25
    }
    core_rect metal2 -27.6 51.45 27.6 52.25

    # li bridges tie the separate rings to the tail's, which is tied to vss
    foreach side {-1 1} {
        foreach a {5.0 9.0 12.5} {
            core_side locali $side $a 13.7 [expr {$a + 0.5}] 14.38
            core_side locali $side $a 23.44 [expr {$a + 0.5}] 24.42
        }
    }

    # bias divider
    core_res XRL1 30.5 -1 29.0 36.35
    core_res_tap -1 29.0 52.7 53.6
    core_res_tap -1 29.0 19.2 20.9
    core_side metal2 -1 26.8 19.2 29.2 20.9
    core_res XRL2 16.4 1 29.0 38.0
    core_res_tap 1 29.0 46.4 48.0
    core_side metal2 1 26.8 46.4 29.2 48.0
    core_res_tap 1 29.0 28.0 29.6

    # resistor rings onto the mim bottom plates
    foreach side {-1 1} y {24.0 30.2} {
        core_side metal1 $side 29.6 $y 29.88 [expr {$y + 1.2}]
        core_side mcon $side 29.655 [expr {$y + 0.1}] 29.825 [expr {$y + 0.5}]
        core_side via1 $side 29.61 [expr {$y + 0.7}] 29.87 [expr {$y + 1.1}]
        core_side metal2 $side 29.6 $y 31.05 [expr {$y + 1.2}]
        core_side via2 $side 30.4 [expr {$y + 0.1}] 31.0 [expr {$y + 1.1}]
        core_side metal3 $side 30.35 $y 31.5 [expr {$y + 1.2}]
    }

    # low end of XRL2 onto the mim bottom plates
    core_side metal2 1 28.8 28.0 31.05 29.6
    core_side via2 1 30.4 28.1 31.0 29.5
    core_side metal3 1 30.35 28.0 31.5 29.6

    # mims, bottom plate strips toward the edges
    foreach side {-1 1} tag {A B} {
        set flip [expr {$side < 0}]
        core_mim XCVAR$tag 27.29 [expr {$side < 0 ? -60.55 : 31.4}] 0.3 $flip
        core_mim XCBIAS$tag 22.25 [expr {$side < 0 ? -55.51 : 31.4}] 28.49 $flip
        core_side metal3 $side 31.4 27.9 55.51 28.6
        core_plate_stack $side 0.2 1.0
        core_plate_stack $side 41.0 42.0
        core_side metal2 $side 26.8 41.0 $edge 42.0
        core_side metal3 $side 60.4 3.5 [expr {$edge - 1.5}] 6.5
    }

    # vvar and vdd across the cell
    core_rect metal2 -$edge 0.2 $edge 1.0
    core_rect metal2 -$edge 52.65 $edge 53.65

    # pins
    core_pin outp metal4 -7 14.265 -3 51.115
    core_pin outn metal4 3 14.265 7 51.115
    foreach name {vdd vss vbn vbias tail vvar} y {51.2 3.5 7.0 40.0 10.5 0.0} line {52.65 3.585 7.545 41.0 11.155 0.2} top {53.65 5.185 8.795 42.0 12.755 1.0} {
        foreach side {-1 1} {
            core_side via2 $side [expr {$edge - 1.5}] [expr {$line + 0.1}] [expr {$edge - 0.1}] [expr {$top - 0.1}]
            core_pin $name metal3 [expr {$side * ($edge - 1.6)}] $y [expr {$side * $edge}] [expr {$y + 3.0}]
        }
    }

    set cells [concat osc_core [cellname list children osc_core]]
    foreach cell $cells {
        cellname filepath $cell $directory
    }
    writeall force {*}$cells
}

# fine, proportional and tracking banks

proc bank_box {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc bank_pin {name layer x0 y0 x1 y1} {
    bank_box $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc bank_label {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
}

# start a cell from nothing, whatever an earlier run left on disk
proc bank_new {cell} {
    load $cell -force
    select top cell
    select area
    delete
}

# the cell and every cell it uses, written to the layout directory
proc bank_save {cell} {
    set cells [concat $cell [cellname list children $cell]]
    foreach name $cells {
        cellname filepath $name $::layout_dir
    }
    writeall force {*}$cells
}

# one generated cell per parameter set, placed as often as needed
set bank_devices [dict create]

proc bank_device {type args} {
    set key [list $type {*}$args]
    if {![dict exists $::bank_devices $key]} {
        box 0 0 0 0
        magic::gencell sky130::$type scratch {*}$args
        dict set ::bank_devices $key [instance list celldef scratch]
        select cell scratch
        delete
    }
    return [dict get $::bank_devices $key]
}

proc bank_place {cell name x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# via1 with metal1 and metal2 pads around it, centred on x y
proc bank_via1 {x y} {
    bank_box metal1 [expr {$x - 0.145}] [expr {$y - 0.175}] [expr {$x + 0.145}] [expr {$y + 0.175}]
    bank_box metal2 [expr {$x - 0.145}] [expr {$y - 0.175}] [expr {$x + 0.145}] [expr {$y + 0.175}]
    bank_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc bank_via2 {x y} {
    bank_box metal2 [expr {$x - 0.175}] [expr {$y - 0.2}] [expr {$x + 0.175}] [expr {$y + 0.2}]
    bank_box metal3 [expr {$x - 0.2}] [expr {$y - 0.175}] [expr {$x + 0.2}] [expr {$y + 0.175}]
    bank_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# via stack from metal1 to metal3, centred on x y
proc bank_stack {x y} {
    bank_via1 $x $y
    bank_via2 $x $y
}

proc bank_via3 {x y} {
    bank_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    bank_box metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    bank_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal3 straps over the gate bus rails, equal for gp and gn, 0.7 um apart to limit their coupling
# They cut the bus resistance by about three, which matters for the units far from the coupling mims.
proc bank_straps {half width columns} {
    foreach y {0.25 1.95} {
        bank_box metal3 -$half $y $half [expr {$y + $width}]
        foreach x $columns {
            bank_via2 $x [expr {$y + $width / 2}]
        }
    }
}

# contact from a guard ring's li to the metal1 over it
proc bank_tap {x0 y0 x1 y1} {
    bank_box viali $x0 $y0 $x1 $y1
}

proc osc_fine_unit {} {
    bank_new osc_fine_unit
    set half 2.5
    set varactor [bank_device sky130_fd_pr__pfet_01v8 w 1.2 l 0.15 nf 1 topc 0 botc 1]
    set nfet [bank_device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 topc 0 botc 1]
    set pfet [bank_device sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 topc 1 botc 0]
    set cap [bank_device sky130_fd_pr__cap_mim_m3_1 w 3 l 3]

    # rails
    bank_pin gn metal2 -$half 0.25 $half 1.25
    bank_pin gp metal2 -$half 1.95 $half 2.95
    bank_pin vdd metal1 -$half 5.1 $half 5.9
    bank_pin vss metal1 -$half 8.0 $half 8.5
    bank_box nwell -$half 2.48 $half 5.52
    bank_straps $half 0.75 {-1.8 0 1.8}

    # varactors, gates down to their own bus
    bank_place $varactor XMVP -1.05 4.0
    bank_place $varactor XMVN 1.05 4.0
    bank_box metal1 -1.195 2.0 -0.905 3.375
    bank_via1 -1.05 2.35
    bank_box metal1 0.905 0.6 1.195 3.375
    bank_via1 1.05 0.85
    foreach x {-1.05 1.05} {
        bank_box metal1 [expr {$x - 0.335}] 4.52 [expr {$x + 0.335}] 4.85
        bank_via1 $x 4.685
        bank_tap [expr {$x - 0.3}] 5.17 [expr {$x + 0.3}] 5.34
    }

    # inverter
    bank_place $nfet XMN -1.2 7.41
    bank_place $pfet XMP 1.2 6.8
    bank_box metal1 -1.535 7.7 -1.305 8.05
    bank_tap -1.6 8.165 -0.8 8.335
    bank_box metal1 0.865 5.8 1.095 6.2
    bank_tap 0.9 5.64 1.5 5.81
    bank_box metal1 -1.345 6.965 -0.31 7.195
    bank_box metal1 -0.6 6.965 -0.31 7.475
    bank_box metal1 -0.6 7.245 1.345 7.475
    bank_via1 -0.455 7.13
    bank_pin code metal2 -0.6 7.0 -0.31 8.6

    # sd node
    bank_via1 -0.98 7.58
    bank_box metal2 -1.125 4.45 -0.835 7.58
    bank_via1 1.42 6.43
    bank_box metal2 1.275 4.45 1.565 6.43
    bank_box metal2 -2.1 4.45 1.565 4.9

    # decoupling mim, top plate on sd through a metal3 island
    # The island stays 1.34 um from the capm, as Magic asks of metal3 that is not the bottom plate.
    bank_place $cap XCD 0 6.8
    bank_box metal3 -$half 5.1 $half 8.5
    bank_via2 1.25 8.25
    bank_via1 1.25 8.25
    bank_box metal2 -2.4 3.2 -1.95 4.85
    bank_box metal4 -2.0 3.0 -1.2 5.6
    bank_box metal3 -2.4 3.0 -1.2 3.9
    bank_via2 -2.175 3.45
    bank_via3 -1.6 3.45
    bank_save osc_fine_unit
}

proc osc_prop_unit {} {
    bank_new osc_prop_unit
    set half 4.7
    set varactor [bank_device sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 topc 0 botc 1]
    set nfet [bank_device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 topc 0 botc 1]
    set pfet [bank_device sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 topc 1 botc 0]
    set cap [bank_device sky130_fd_pr__cap_mim_m3_1 w 4 l 4]
    # resistors as straight segments in series, 4 x 32.75 um and 2 x 26.35 um
    set upper [bank_device sky130_fd_pr__res_high_po_0p35 l 32.75 nx 4]
    set lower [bank_device sky130_fd_pr__res_high_po_0p35 l 26.35 nx 2]

    # rails
    bank_pin gn metal2 -$half 0.25 $half 1.25
    bank_pin gp metal2 -$half 1.95 $half 2.95
    bank_pin vdd metal1 -$half 5.1 $half 5.9
    bank_pin vss metal1 -$half 8.0 $half 8.5
    bank_box nwell -$half 2.48 $half 5.52

    # varactors
    bank_place $varactor XMVP -1.05 4.35
    bank_place $varactor XMVN 1.05 4.35
    bank_box metal1 -1.195 2.0 -0.905 4.115
    bank_via1 -1.05 2.35
    bank_box metal1 0.905 0.6 1.195 4.115
    bank_via1 1.05 0.85
    foreach x {-1.05 1.05} {
        bank_box metal1 [expr {$x - 0.335}] 4.48 [expr {$x + 0.335}] 4.81
        bank_via1 $x 4.645
        bank_tap [expr {$x - 0.3}] 5.13 [expr {$x + 0.3}] 5.3
    }

    # inverter
    bank_place $nfet XMN -1.2 7.41
    bank_place $pfet XMP 1.2 6.8
    bank_box metal1 -1.535 7.7 -1.305 8.05
    bank_tap -1.6 8.165 -0.8 8.335
    bank_box metal1 0.865 5.8 1.095 6.2
    bank_tap 0.9 5.64 1.5 5.81
    bank_box metal1 -1.345 6.965 -0.31 7.195
    bank_box metal1 -0.6 6.965 -0.31 7.475
    bank_box metal1 -0.6 7.245 1.345 7.475
    bank_via1 -0.455 7.13
    bank_pin code metal2 -0.6 7.0 -0.31 8.6

    # drive, sd, vdd and vss taken down on metal3 to the resistors
    bank_via1 -0.98 7.58
    bank_box metal2 -1.125 5.0 -0.835 7.58
    bank_via1 1.42 6.43
    bank_box metal2 1.275 5.0 1.565 6.43
    bank_box metal2 -1.125 5.0 2.8 5.3
    bank_via2 2.6 5.15
    bank_box metal3 2.4 -38.5 2.8 5.15
    bank_box metal2 -2.6 4.45 1.2 4.83
    bank_via2 -2.4 4.64
    bank_box metal3 -2.6 -0.9 -2.2 4.64
    bank_stack -3.4 5.5
    bank_box metal3 -3.6 -0.9 -3.2 5.5
    bank_stack 3.4 8.25
    bank_box metal3 3.2 -42.5 3.6 8.25

    # resistors, vdd to sd on the left, sd to drive on the right
    bank_place $lower XRB -2.6 -16.505
    bank_place $upper XRA 1.4 -19.705
    foreach x {-3.015 -2.185 0.155 2.645} {
        bank_box metal1 [expr {$x - 0.125}] -1.3 [expr {$x + 0.125}] -0.725
    }
    bank_stack -3.4 -0.9
    bank_box metal1 -3.545 -1.075 -2.89 -0.725
    bank_stack -2.4 -0.9
    bank_box metal1 -2.545 -1.075 0.28 -0.725
    bank_stack 2.6 -0.9
    bank_box metal1 0.86 -1.6 1.94 -1.28
    bank_box metal1 -3.14 -31.73 -2.06 -31.4
    bank_box metal1 0.03 -38.13 1.11 -37.8
    bank_box metal1 1.69 -38.13 2.77 -37.8

    # guard rings joined in li and tied to vss
    bank_box locali -1.53 -10.0 -0.5 -9.5
    bank_stack 3.4 -1.5
    bank_box metal1 3.255 -3.0 3.6 -1.3
    bank_tap 3.3 -2.9 3.47 -1.5

    # decoupling mim, bottom plate on the vss line, top plate from drive
    bank_place $cap XCD -0.9 -42.5
    bank_box metal3 2.0 -42.8 3.6 -42.2
    bank_via3 2.6 -38.7
    bank_box metal4 -2.0 -39.0 2.8 -38.4
    bank_box metal4 -2.0 -41.0 -1.0 -38.4
    bank_save osc_prop_unit
}

proc osc_track_unit {} {
    bank_new osc_track_unit
    set half 4.2
    set varactor [bank_device sky130_fd_pr__pfet_01v8 w 1.6 l 0.3 nf 4 topc 0 botc 1]
    set nfet [bank_device sky130_fd_pr__nfet_01v8 w 0.84 l 0.15 nf 1 topc 0 botc 1]
    set pfet [bank_device sky130_fd_pr__pfet_01v8 w 1.68 l 0.15 nf 1 topc 1 botc 0]
    set cap [bank_device sky130_fd_pr__cap_mim_m3_1 w 6 l 6]

    # rails
    bank_pin gn metal2 -$half 0.25 $half 1.25
    bank_pin gp metal2 -$half 1.95 $half 2.95
    bank_pin vdd metal1 -$half 5.7 $half 6.5
    bank_pin vss metal1 -$half 9.5 $half 10.0
    bank_box nwell -$half 2.68 $half 6.12
    bank_straps $half 0.5 {-3.2 0 3.2}

    # varactors, four fingers each with gates and channels tied
    bank_place $varactor XMVP -2.0 4.4
    bank_place $varactor XMVN 2.0 4.4
    foreach x {-2.0 2.0} {
        bank_box metal1 [expr {$x - 1.03}] 3.345 [expr {$x + 1.03}] 3.575
        bank_box metal1 [expr {$x - 1.295}] 5.1 [expr {$x + 1.295}] 5.45
        bank_via1 $x 5.275
        bank_tap [expr {$x - 1.0}] 5.77 [expr {$x + 1.0}] 5.94
    }
    bank_box metal1 -2.145 2.0 -1.855 3.575
    bank_via1 -2.0 2.35
    bank_box metal1 1.855 0.6 2.145 3.575
    bank_via1 2.0 0.85

    # inverter
    bank_place $nfet XMN -2.0 8.635
    bank_place $pfet XMP 2.0 7.8
    bank_box metal1 -2.335 9.1 -2.105 9.55
    bank_tap -2.6 9.6 -1.4 9.77
    bank_box metal1 1.665 6.4 1.895 6.78
    bank_tap 1.5 6.22 2.5 6.39
    bank_box metal1 -2.145 7.98 -0.91 8.21
    bank_box metal1 -1.2 7.98 -0.91 8.895
    bank_box metal1 -1.2 8.665 2.145 8.895
    bank_via1 -1.055 8.4
    bank_pin code metal2 -1.2 8.2 -0.91 12.2

    # sd node
    bank_via1 -1.78 9.0
    bank_box metal2 -1.925 5.1 -1.635 11.75
    bank_via1 2.22 7.2
    bank_box metal2 2.075 5.1 2.365 7.2
    bank_box metal2 -3.9 5.1 2.365 5.5

    # decoupling mim, top plate brought over the vss rail to a metal3 island 1.34 um clear of the capm
    bank_place $cap XCD 0 6.85
    bank_box metal3 -$half 3.65 $half 10.05
    bank_via2 2.85 9.75
    bank_via1 2.85 9.75
    bank_box metal4 -3.0 9.5 -2.2 12.0
    bank_box metal3 -3.0 11.2 -1.5 11.95
    bank_via3 -2.6 11.575
    bank_via2 -1.78 11.575
    bank_save osc_track_unit
}

proc osc_fine_bank {} {
    bank_new osc_fine_bank
    set pitch 5.0
    set inner 33.5 ;# outside the mim column, so the proportional resistors hang beside it
    set row 54.0 ;# 3 um above the tank tabs
    set prop [expr {$inner + 4.7}]
    set first [expr {$inner + 9.4 + $pitch / 2}]
    set edge [expr {$inner + 9.4 + 32 * $pitch + 3.6}]
    set cap [bank_device sky130_fd_pr__cap_mim_m3_1 w 22.25 l 22.25]
    set chain [bank_device sky130_fd_pr__res_high_po_0p35 l 17 nx 4]

    # units, proportional ones innermost, even codes left and odd codes right
    bank_place osc_prop_unit XP0 -$prop $row h
    bank_place osc_prop_unit XP1 $prop $row
    bank_pin prop0 metal2 [expr {-$prop + 0.31}] [expr {$row + 7.6}] [expr {-$prop + 0.6}] [expr {$row + 8.6}]
    bank_pin prop1 metal2 [expr {$prop - 0.6}] [expr {$row + 7.6}] [expr {$prop - 0.31}] [expr {$row + 8.6}]
    for {set k 0} {$k < 32} {incr k} {
        set x [expr {$first + $k * $pitch}]
        bank_place osc_fine_unit XF[expr {2 * $k}] -$x $row h
        bank_place osc_fine_unit XF[expr {2 * $k + 1}] $x $row
        bank_pin fine[expr {2 * $k}] metal2 [expr {-$x + 0.31}] [expr {$row + 7.6}] [expr {-$x + 0.6}] [expr {$row + 8.6}]
        bank_pin fine[expr {2 * $k + 1}] metal2 [expr {$x - 0.6}] [expr {$row + 7.6}] [expr {$x - 0.31}] [expr {$row + 8.6}]
    }

    # rails through the middle and out to the edges
    bank_box metal1 -$edge [expr {$row + 8.0}] $edge [expr {$row + 8.5}]
    bank_box metal1 -$edge [expr {$row + 5.1}] $edge [expr {$row + 5.9}]
    bank_box metal2 -$inner [expr {$row + 1.95}] $inner [expr {$row + 2.95}]
    bank_box metal2 -$inner [expr {$row + 0.25}] $inner [expr {$row + 1.25}]
    bank_box metal3 -$inner [expr {$row + 1.95}] $inner [expr {$row + 2.7}]
    bank_box metal3 -$inner [expr {$row + 0.25}] $inner [expr {$row + 1.0}]
    bank_label gfp metal2 -1 [expr {$row + 1.95}] 1 [expr {$row + 2.95}]
    bank_label gfn metal2 -1 [expr {$row + 0.25}] 1 [expr {$row + 1.25}]
    foreach side {-1 1} {
        set x0 [expr {$side * $edge}]
        set x1 [expr {$side * ($edge - 1.6)}]
        set left [expr {min($x0, $x1)}]
        set right [expr {max($x0, $x1)}]
        bank_box metal1 $left [expr {$row + 3.5}] $right [expr {$row + 5.9}]
        bank_stack [expr {$side * ($edge - 0.8)}] [expr {$row + 4.0}]
        bank_stack [expr {$side * ($edge - 0.8)}] [expr {$row + 8.25}]
        bank_pin vdd metal3 $left [expr {$row + 2.0}] $right [expr {$row + 5.0}]
        bank_pin vss metal3 $left [expr {$row + 5.6}] $right [expr {$row + 8.6}]
        bank_pin vvar metal3 $left 0 $right 3.0
    }
    bank_box metal3 -$edge 0 $edge 3.0

    # coupling mims in a column each side, top plates on the tank tabs, placed as in the tracking bank
    foreach side {-1 1} net {p n} orient {h 0} {
        for {set i 0} {$i < 2} {incr i} {
            set y [expr {15.6 + $i * 23.9}]
            bank_place $cap XCF$net[string index AB $i] [expr {$side * 19.5}] $y $orient
            bank_box metal4 [expr {min($side * 8.0, $side * 3.0)}] [expr {$y - 10}] [expr {max($side * 8.0, $side * 3.0)}] [expr {$y + 10}]
        }
        bank_pin out$net metal4 [expr {min($side * 7.0, $side * 3.0)}] 4.5 [expr {max($side * 7.0, $side * 3.0)}] 50.6
    }

    # bottom plates up to the gate buses
    foreach x {-31.8 31.8} y {2.35 0.85} {
        set y [expr {$row + $y}]
        bank_box metal4 [expr {$x - 0.7}] 4.5 [expr {$x + 0.7}] [expr {$y + 0.3}]
        bank_via3 $x $y
        bank_via2 $x $y
        bank_box metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }

    # bias chains under the first units, gate end on the bottom plate bar, vvar end down to its line
    foreach side {-1 1} net {p n} orient {0 h} {
        set x [expr {$side * 47.0}]
        bank_place $chain XRF${net}0 $x 42.0 $orient
        foreach {from to y} {-1.245 -0.415 31.45 -0.415 0.415 52.2 0.415 1.245 31.45} {
            set a [expr {$x + $side * $from}]
            set b [expr {$x + $side * $to}]
            bank_box metal1 [expr {min($a, $b) - 0.125}] $y [expr {max($a, $b) + 0.125}] [expr {$y + 0.35}]
        }
        set a [expr {$x - $side * 1.245}]
        bank_box metal1 [expr {$a - 0.125}] 52.2 [expr {$a + 0.125}] 53.2
        bank_stack $a 53.2
        bank_via3 $a 53.2
        bank_box metal3 [expr {$a - 0.3}] 52.9 [expr {$a + 0.3}] 53.5
        bank_box metal4 [expr {min($a, $side * 31.1) - 0.3}] 52.9 [expr {max($a, $side * 31.1) + 0.3}] 53.5
        set a [expr {$x + $side * 1.245}]
        set b [expr {$side * 50.0}]
        bank_box metal1 [expr {min($a, $b) - 0.125}] 52.2 [expr {max($a, $b) + 0.125}] 52.55
        bank_via1 $b 52.375
        bank_box metal2 [expr {$b - 0.15}] 1.5 [expr {$b + 0.15}] 52.375
        bank_via2 $b 1.5

        # guard ring joined in li to the proportional unit's, which is tied to vss
        bank_box locali [expr {min($side * 41.5, $side * 45.1)}] 40.0 [expr {max($side * 41.5, $side * 45.1)}] 40.5
    }
    bank_save osc_fine_bank
}

proc osc_track_bank {} {
    bank_new osc_track_bank
    set pitch 8.4
    set inner 10.0 ;# units clear of the tank column
    set height 12.2
    set edge [expr {$inner + 16 * $pitch + 3.6}] ;# room for the edge pins
    set cap [bank_device sky130_fd_pr__cap_mim_m3_1 w 22.29 l 22.29]
    set chain [bank_device sky130_fd_pr__res_high_po_0p35 l 5 nx 4]

    # units upside down, even codes left and odd codes right
    for {set k 0} {$k < 16} {incr k} {
        set x [expr {$inner + $pitch / 2 + $k * $pitch}]
        bank_place osc_track_unit XT[expr {2 * $k}] -$x $height 180
        bank_place osc_track_unit XT[expr {2 * $k + 1}] $x $height v
        bank_pin track[expr {2 * $k}] metal2 [expr {-$x + 0.91}] 0 [expr {-$x + 1.2}] 1.0
        bank_pin track[expr {2 * $k + 1}] metal2 [expr {$x - 1.2}] 0 [expr {$x - 0.91}] 1.0
    }

    # rails through the middle and out to the edges
    bank_box metal1 -$edge 2.2 $edge 2.7
    bank_box metal1 -$edge 5.7 $edge 6.5
    bank_box metal2 -$inner 9.25 $inner 10.25
    bank_box metal2 -$inner 10.95 $inner 11.95
    bank_box metal3 -$inner 9.75 $inner 10.25
    bank_box metal3 -$inner 11.45 $inner 11.95
    bank_label gtp metal2 -1 9.25 1 10.25
    bank_label gtn metal2 -1 10.95 1 11.95
    foreach side {-1 1} {
        set x [expr {$side * ($edge - 0.8)}]
        bank_stack $x 2.45
        bank_stack $x 6.1
        set x0 [expr {$side * $edge}]
        set x1 [expr {$side * ($edge - 1.6)}]
        bank_pin vss metal3 [expr {min($x0, $x1)}] 0.9 [expr {max($x0, $x1)}] 3.9
        bank_pin vdd metal3 [expr {min($x0, $x1)}] 4.6 [expr {max($x0, $x1)}] 7.6
        bank_box metal3 [expr {min($x0, $x1)}] 2.2 [expr {max($x0, $x1)}] 2.7
        bank_box metal3 [expr {min($x0, $x1)}] 5.8 [expr {max($x0, $x1)}] 6.4
        bank_pin vvar metal3 [expr {min($x0, $x1)}] 12.7 [expr {max($x0, $x1)}] 15.7
    }
    bank_box metal3 -$edge 12.7 $edge 15.7

    # coupling mims in a column each side, top plates on the tank tabs
    # Centres at 19.5 um end the capm at 7.6 um, clear of the tab, and the 23.9 um pitch keeps each capm
    # 1.34 um from the next bottom plate.
    foreach side {-1 1} net {p n} orient {h 0} {
        for {set i 0} {$i < 4} {incr i} {
            set y [expr {28.345 + $i * 23.9}]
            bank_place $cap XCT$net[string index ABCD $i] [expr {$side * 19.5}] $y $orient
            bank_box metal4 [expr {min($side * 8.0, $side * 3.0)}] [expr {$y - 10}] [expr {max($side * 8.0, $side * 3.0)}] [expr {$y + 10}]
        }
        bank_pin out$net metal4 [expr {min($side * 7.0, $side * 3.0)}] 17.2 [expr {max($side * 7.0, $side * 3.0)}] 111.2
        bank_box metal4 [expr {min($side * 32.5, $side * 31.1)}] 9.6 [expr {max($side * 32.5, $side * 31.1)}] 111.2
    }
    foreach x {-31.8 31.8} y {10.1 11.6} {
        bank_via3 $x $y
        bank_via2 $x $y
        bank_box metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }

    # bias chains, four segments in series from the gate bus to vvar
    foreach side {-1 1} net {p n} orient {0 h} {
        set x [expr {$side * 36.5}]
        bank_place $chain XRT${net}0 $x 21.5 $orient
        foreach {from to y} {-1.245 -0.415 16.95 -0.415 0.415 25.7 0.415 1.245 16.95} {
            set a [expr {$x + $side * $from}]
            set b [expr {$x + $side * $to}]
            bank_box metal1 [expr {min($a, $b) - 0.125}] $y [expr {max($a, $b) + 0.125}] [expr {$y + 0.35}]
        }
        set a [expr {$x - $side * 1.245}]
        set b [expr {$side * 33.0}]
        bank_box metal1 [expr {min($a, $b) - 0.125}] 25.7 [expr {max($a, $b) + 0.125}] 26.05
        set b [expr {$side * 33.2}]
        bank_stack $b 25.875
        bank_via3 $b 25.875
        bank_box metal3 [expr {$b - 0.3}] 25.575 [expr {$b + 0.3}] 26.175
        bank_box metal4 [expr {min($b, $side * 31.1) - 0.3}] 25.5 [expr {max($b, $side * 31.1) + 0.3}] 26.3
        set a [expr {$x + $side * 1.245}]
        set b [expr {$side * 39.3}]
        bank_box metal1 [expr {min($a, $b) - 0.125}] 25.7 [expr {max($a, $b) + 0.125}] 26.05
        bank_via1 $b 25.875
        bank_box metal2 [expr {$b - 0.15}] 14.2 [expr {$b + 0.15}] 25.875
        bank_via2 $b 14.2

        # the guard ring reaches vss in li through the middle, clear of the units
        bank_box locali [expr {min($side * 34.6, $side * 9.0)}] 16.3 [expr {max($side * 34.6, $side * 9.0)}] 16.8
        bank_box locali [expr {min($side * 9.5, $side * 9.0)}] 2.2 [expr {max($side * 9.5, $side * 9.0)}] 16.8
        bank_tap [expr {min($side * 9.5, $side * 9.0)}] 2.3 [expr {max($side * 9.5, $side * 9.0)}] 2.6
    }
    bank_save osc_track_bank
}

# coarse bank

set coarse_devices {}

# drawing helpers

proc coarse_grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc coarse_box {x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box [coarse_grid $x0]um [coarse_grid $y0]um [coarse_grid $x1]um [coarse_grid $y1]um
}

proc coarse_rect {layer x0 y0 x1 y1} {
    coarse_box $x0 $y0 $x1 $y1
    paint $layer
}

# a via with both of its metals widened by margin on every side
proc coarse_via {via x0 y0 x1 y1 {margin 0.05}} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $via]
    foreach metal $metals {
        coarse_rect $metal [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }
    coarse_rect $via $x0 $y0 $x1 $y1
}

# empty a cell that was loaded from an earlier run
proc coarse_clear {} {
    box -1000um -1000um 1000um 1000um
    select area
    delete
}

proc coarse_pin {name layer x0 y0 x1 y1} {
    coarse_rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# getcell leaves the new use selected, and returns its name only for a cell not yet in memory
proc coarse_place {def orient inst} {
    set name [getcell $def $orient child 0 0]
    if {$name ne ""} {select cell $name}
    identify $inst
}

# place a generated device with its origin at x y and return its fixed bbox in um
proc coarse_device {inst type x y orient args} {
    box 0 0 0 0
    magic::gencell sky130::$type $inst {*}$args
    select cell $inst
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    coarse_box $x $y $x $y
    coarse_place $def $orient $inst
    cellname filepath $def $::layout_dir
    lappend ::coarse_devices $def
    set bbox {}
    foreach value [cellname property $def FIXED_BBOX] {lappend bbox [expr {$value * 0.005}]}
    return $bbox
}

# mosfet with its guard ring tied on the bottom (or top) side; returns a dict of its geometry
proc coarse_mos {inst type x y w l nf {ring viagb}} {
    set bbox [coarse_device $inst $type $x $y 0 w $w l $l nf $nf $ring 100]
    set ringx [lindex $bbox 2]
    set ringy [lindex $bbox 3]
    set pitch [expr {(2 * $ringx - 1.14) / $nf}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]}
    return [dict create x $x y $y w $w nf $nf ringx $ringx ringy $ringy strips $strips \
        bottom [expr {$y - $w / 2.0}] top [expr {$y + $w / 2.0}] \
        padtop [expr {$y + $ringy - 0.625}] padbottom [expr {$y - $ringy + 0.625}]]
}

# gate straps over both pad rows, joined by connectors just outside the ring
proc coarse_gates {mos} {
    dict with mos {
        set x0 [expr {$x - $ringx - 0.43}]
        set x1 [expr {$x + $ringx + 0.43}]
        coarse_rect metal1 $x0 $padtop $x1 [expr {$padtop + 0.23}]
        coarse_rect metal1 $x0 [expr {$padbottom - 0.23}] $x1 $padbottom
        foreach edge [list $x0 [expr {$x1 - 0.23}]] {
            coarse_rect metal1 $edge [expr {$padbottom - 0.23}] [expr {$edge + 0.23}] [expr {$padtop + 0.23}]
        }
    }
}

# metal2 strap over the strips of one parity (0 even, 1 odd), from xa to xb
proc coarse_strap {mos parity y0 y1 xa xb} {
    set strips [dict get $mos strips]
    for {set i $parity} {$i < [llength $strips]} {incr i 2} {
        set sx [lindex $strips $i]
        coarse_rect metal1 [expr {$sx - 0.13}] [expr {$y0 - 0.03}] [expr {$sx + 0.13}] [expr {$y1 + 0.03}]
        coarse_rect via1 [expr {$sx - 0.13}] $y0 [expr {$sx + 0.13}] $y1
    }
    coarse_rect metal2 $xa [expr {$y0 - 0.05}] $xb [expr {$y1 + 0.05}]
}

# resistor array as one series chain, segment 0 nearest the axis; returns the segment x list
proc coarse_resistor {inst x y length count side} {
    coarse_device $inst sky130_fd_pr__res_high_po_0p35 $x $y 0 l $length nx $count viagb 100 viagt 100
    set heady [expr {$length / 2.0 + 2.645}]
    set top0 [expr {$y + $heady - 2.7}]
    set top1 [expr {$y + $heady - 0.595}]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {lappend xs [expr {$x + $side * ($i - ($count - 1) / 2.0) * 0.83}]}
    for {set i 0} {$i < $count - 1} {incr i} {
        set xa [expr {min([lindex $xs $i], [lindex $xs $i+1]) - 0.125}]
        set xb [expr {max([lindex $xs $i], [lindex $xs $i+1]) + 0.125}]
        if {$i % 2} {
            coarse_rect metal1 $xa $top0 $xb $top1
        } else {
            coarse_rect metal1 $xa [expr {2 * $y - $top1}] $xb [expr {2 * $y - $top0}]
        }
    }
    return $xs
}

# coarse bit

# one resistor segment plus its rings sets the height; the width is set by the 8-unit caps
set coarse_height 16.5
set coarse_edge 54.7

proc coarse_bit {n} {
    global coarse_height coarse_edge
    set cell osc_coarse_bit$n
    load $cell -force
    coarse_clear
    set height $coarse_height
    set edge $coarse_edge
    # caps centred so the switch ring sits on the top rail, strips of the lower
    # nfets start where their ring lands on the bottom rail
    set tank 13.555
    set base 0.995

    # rails and edge columns
    foreach y0 [list 0 [expr {$height - 0.42}]] {
        coarse_rect metal1 -$edge $y0 $edge [expr {$y0 + 0.42}]
        foreach side {-1 1} {
            set x [expr {$side * ($edge - 0.4)}]
            coarse_via via1 [expr {$x - 0.25}] [expr {$y0 + 0.08}] [expr {$x + 0.25}] [expr {$y0 + 0.34}]
        }
    }
    set columns {vss 0 vdd 1.2 vbn 2.4 tail 3.6 vbias 4.8}
    foreach {net offset} $columns {
        set column($net) [expr {$edge - $offset - 0.4}]
        foreach side {-1 1} {
            if {$side > 0 && $net in {tail vbn}} continue
            set x [expr {$side * $column($net)}]
            coarse_rect metal2 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] $height
        }
    }

    # tank tabs
    coarse_rect metal4 -7 0 -3 $height
    coarse_rect metal4 3 0 7 $height

    # tank capacitors, bottom plate strip on the outer side, mim starting 0.3 um past the tab
    set cap [expr {round(($n * 3.746 - 0.15) * 100) / 100.0}]
    set origin [expr {8.03 + $cap / 2.0}]
    coarse_device XCP sky130_fd_pr__cap_mim_m3_1 -$origin $tank h w [expr {$n * 3.746 - 0.15}] l 3.596
    coarse_device XCN sky130_fd_pr__cap_mim_m3_1 $origin $tank 0 w [expr {$n * 3.746 - 0.15}] l 3.596
    set capouter [expr {7.3 + $cap + 1.66}]
    foreach side {-1 1} {
        coarse_rect metal4 [expr {$side * 6.9}] [expr {$tank - 1.6}] [expr {$side * 7.7}] [expr {$tank + 1.6}]
    }

    # switch, dn on the outer strips as in the schematic; 50 nm below the caps
    # so that its ring clears the taps of the bit above by 0.3 um
    set middle [expr {$tank - 0.05}]
    set switch [coarse_mos XMS sky130_fd_pr__nfet_01v8 0 $middle 3.9 0.15 [expr {2 * $n}] viagt]
    coarse_gates $switch
    set last [expr {($n - 1) * 0.48 + 0.2}]
    coarse_strap $switch 1 [expr {$middle + 0.25}] [expr {$middle + 1.55}] -6.9 $last
    coarse_strap $switch 0 [expr {$middle - 1.55}] [expr {$middle - 0.25}] [expr {-$last - 0.48}] 6.9
    coarse_via via2 -6.7 [expr {$middle + 0.3}] -5.1 [expr {$middle + 1.5}]
    coarse_via via2 5.1 [expr {$middle - 1.5}] 6.7 [expr {$middle - 0.3}]
    coarse_rect metal3 -7.2 [expr {$tank - 2.0}] -5.0 [expr {$tank + 2.0}]
    coarse_rect metal3 5.0 [expr {$tank - 2.0}] 7.2 [expr {$tank + 2.0}]
    set padbottom [dict get $switch padbottom]
    coarse_rect metal1 -0.15 9.97 0.15 $padbottom

    # hold resistors, 100 kohm a side as ten series segments; the small bits
    # keep them clear of the hold capacitor contact at 17.1 um
    set inner [expr {max($capouter, 17.1) + 0.6}]
    foreach side {-1 1} name {XRP XRN} {
        set segments [coarse_resistor $name [expr {$side * ($inner + 4.475)}] [expr {$height / 2.0}] 10.6 10 $side]
        set first [lindex $segments 0]
        set end [lindex $segments end]
        coarse_rect metal3 [expr {$side * ($capouter - 0.3)}] 13.9 [expr {$first + $side * 0.2}] 14.7
        coarse_via via1 [expr {$first - 0.13}] 14.05 [expr {$first + 0.13}] 14.55
        coarse_via via2 [expr {$first - 0.14}] 14.05 [expr {$first + 0.14}] 14.55
        set x [expr {$side * $column(vbias)}]
        coarse_rect metal1 [expr {$end - $side * 0.125}] 14.0 $x 14.6
        coarse_via via1 [expr {$x - 0.25}] 14.05 [expr {$x + 0.25}] 14.55
    }

    # tail segment and its switch, beside the p side resistors to keep the tail run short
    set switchwidth [expr {$n * 1.5}]
    set fingers [expr {$switchwidth > 3 ? int($switchwidth / 3) : 1}]
    set finger [expr {$switchwidth / $fingers}]
    set ringx [expr {$fingers == 1 ? 0.79 : $fingers * 0.24 + 0.57}]
    set xs [expr {1.6 + $ringx - $inner}]
    set tailwidth [expr {$n * 0.79 + 0.57}]
    set xt [expr {$xs + $ringx + 1.2 + $tailwidth}]
    set segment [coarse_mos XMT sky130_fd_pr__nfet_01v8 $xt [expr {$base + 2.25}] 4.5 0.5 [expr {2 * $n}]]
    set tailswitch [coarse_mos XMTS sky130_fd_pr__nfet_01v8 $xs [expr {$base + $finger / 2.0}] $finger 0.15 $fingers]
    coarse_gates $segment
    coarse_gates $tailswitch
    set ringx [dict get $tailswitch ringx]
    set right [expr {$xt + $tailwidth}]
    coarse_strap $segment 0 [expr {$base + 0.05}] [expr {$base + 0.65}] [expr {$xt - $tailwidth + 0.37}] [expr {$right + 0.9}]
    coarse_rect metal2 [expr {$right + 0.5}] 0.05 [expr {$right + 0.9}] [expr {$base + 0.7}]
    coarse_via via1 [expr {$right + 0.57}] 0.1 [expr {$right + 0.83}] 0.36 0.03
    set x0 [expr {[lindex [dict get $tailswitch strips] 1] - 0.2}]
    set x1 [expr {$xt + ($n - 1) * 0.79 + 0.2}]
    set seg [expr {($x0 + $x1) / 2.0}]
    coarse_strap $segment 1 [expr {$base + 0.95}] [expr {$base + 1.45}] $x0 $x1
    coarse_strap $tailswitch 1 [expr {$base + 0.95}] [expr {$base + 1.45}] $x0 $x1
    set x0 [expr {$xs - $ringx - 1.0}]
    coarse_strap $tailswitch 0 [expr {$base + 0.05}] [expr {$base + 0.65}] $x0 [expr {[lindex [dict get $tailswitch strips] end] + 0.2}]
    coarse_via via2 [expr {$x0 + 0.05}] [expr {$base + 0.1}] [expr {$x0 + 0.55}] [expr {$base + 0.6}]
    coarse_rect metal3 [expr {-$column(tail) - 0.4}] [expr {$base + 0.05}] [expr {$x0 + 0.6}] [expr {$base + 0.65}]
    coarse_via via2 [expr {-$column(tail) - 0.25}] [expr {$base + 0.1}] [expr {-$column(tail) + 0.25}] [expr {$base + 0.6}]

    # vbn from the segment gates
    set padtop [dict get $segment padtop]
    coarse_rect metal1 [expr {$xt - 0.16}] $padtop [expr {$xt + 0.16}] [expr {$padtop + 0.32}]
    coarse_rect via1 [expr {$xt - 0.13}] [expr {$padtop + 0.03}] [expr {$xt + 0.13}] [expr {$padtop + 0.29}]
    coarse_rect metal2 [expr {$xt - 1.0}] [expr {$padtop - 0.02}] [expr {$xt + 0.18}] [expr {$padtop + 0.34}]
    coarse_via via2 [expr {$xt - 0.95}] [expr {$padtop + 0.02}] [expr {$xt - 0.55}] [expr {$padtop + 0.30}] 0.03
    coarse_rect metal3 [expr {-$column(vbn) - 0.4}] [expr {$padtop - 0.05}] [expr {$xt - 0.5}] [expr {$padtop + 0.37}]
    coarse_via via2 [expr {-$column(vbn) - 0.25}] $padtop [expr {-$column(vbn) + 0.25}] [expr {$padtop + 0.32}] 0.03

    # gate bus, from the tail switch over the switch to the hold capacitor
    set padtop [dict get $tailswitch padtop]
    coarse_rect metal1 [expr {$xs - 0.16}] $padtop [expr {$xs + 0.16}] [expr {$padtop + 0.26}]
    coarse_rect via1 [expr {$xs - 0.13}] $padtop [expr {$xs + 0.13}] [expr {$padtop + 0.26}]
    coarse_rect metal2 [expr {$xs - 0.2}] $padtop [expr {$xs + 0.2}] 10.33
    coarse_rect via1 [expr {$xs - 0.13}] 10.02 [expr {$xs + 0.13}] 10.28
    coarse_rect metal1 [expr {$xs - 0.2}] 9.9 17.1 10.4

    # inverter
    set xn 1.6
    set xp 4.6
    set width [expr {0.42 * ($n + 1)}]
    set pull [coarse_mos XMN sky130_fd_pr__nfet_01v8 $xn [expr {$base + $width / 2.0}] $width 0.15 1]
    coarse_gates $pull
    set width [expr {0.84 * ($n + 1)}]
    set fingers [expr {$width > 4 ? 2 : 1}]
    set finger [expr {$width / $fingers}]
    set ringy [expr {$finger / 2.0 + 0.83}]
    set push [coarse_mos XMP sky130_fd_pr__pfet_01v8 $xp [expr {7.0 - $ringy}] $finger 0.15 $fingers viagt]
    coarse_gates $push
    set strips [dict get $pull strips]
    foreach strip $strips y1 [list [expr {$base + 0.36}] 10.33] y0 [list 0.05 $base] {
        coarse_rect metal1 [expr {$strip - 0.13}] [expr {$base + 0.02}] [expr {$strip + 0.13}] [expr {$base + 0.34}]
        coarse_rect via1 [expr {$strip - 0.13}] [expr {$base + 0.05}] [expr {$strip + 0.13}] [expr {$base + 0.31}]
        coarse_rect metal2 [expr {$strip - 0.14}] $y0 [expr {$strip + 0.14}] $y1
    }
    set strip [lindex $strips 1]
    coarse_rect metal2 [expr {$strip - 0.14}] 9.97 [expr {$strip + 0.14}] 10.33
    coarse_rect via1 [expr {$strip - 0.13}] 10.02 [expr {$strip + 0.13}] 10.28
    coarse_via via1 [expr {$xn - 0.35}] 0.1 [expr {$xn - 0.09}] 0.36 0.0
    set bottom [dict get $push bottom]
    set top [dict get $push top]
    set ringx [dict get $push ringx]
    set riser [expr {$xp - $ringx - 0.32}]
    set strips [dict get $push strips]
    set evenlast [lindex $strips [expr {$fingers % 2 ? $fingers - 1 : $fingers}]]
    coarse_strap $push 0 [expr {$bottom + 0.05}] [expr {$bottom + 0.31}] [expr {$riser - 0.15}] [expr {$evenlast + 0.2}]
    coarse_rect metal2 [expr {$riser - 0.15}] $bottom [expr {$riser + 0.15}] 8.85
    coarse_rect metal1 [expr {$riser - 0.17}] 6.855 [expr {$xp - $ringx + 0.1}] 7.145
    coarse_rect via1 [expr {$riser - 0.13}] 6.87 [expr {$riser + 0.13}] 7.13
    coarse_via via2 [expr {$riser - 0.14}] 8.4 [expr {$riser + 0.14}] 8.8 0.0
    set strip [lindex [dict get $push strips] 1]
    coarse_rect metal1 [expr {$strip - 0.13}] [expr {$top - 0.34}] [expr {$strip + 0.13}] [expr {$top - 0.02}]
    coarse_rect via1 [expr {$strip - 0.13}] [expr {$top - 0.31}] [expr {$strip + 0.13}] [expr {$top - 0.05}]
    coarse_rect metal2 [expr {$strip - 0.14}] [expr {$top - 0.36}] [expr {$strip + 0.14}] 10.33
    coarse_rect via1 [expr {$strip - 0.13}] 10.02 [expr {$strip + 0.13}] 10.28
    foreach mos [list $pull $push] {
        set x [expr {[dict get $mos x] + [dict get $mos ringx] + 0.315}]
        set padtop [dict get $mos padtop]
        coarse_rect metal1 [expr {$x - 0.13}] [expr {$padtop - 0.06}] [expr {$x + 0.13}] [expr {$padtop + 0.26}]
        coarse_rect via1 [expr {$x - 0.13}] [expr {$padtop - 0.03}] [expr {$x + 0.13}] [expr {$padtop + 0.23}]
        coarse_rect metal2 [expr {$x - 0.15}] [expr {$padtop - 0.06}] [expr {$x + 0.15}] 10.4
        coarse_via via2 [expr {$x - 0.14}] 10.01 [expr {$x + 0.14}] 10.35 0.0
    }
    set codestart [expr {$xn + [dict get $pull ringx] + 0.115}]

    # gate hold capacitor; its top plate is reached on the outer side because
    # unrelated metal3 must stay 1.34 um clear of any mim
    coarse_device XCG sky130_fd_pr__cap_mim_m3_1 11.37 4.0 h w 6 l 6
    coarse_rect metal4 14.8 3.9 17.1 4.5
    coarse_rect metal3 16.5 3.0 17.1 4.6
    coarse_rect via3 16.64 4.05 16.96 4.37
    coarse_rect via2 16.6 3.1 17.0 3.5
    coarse_rect metal2 16.5 3.0 17.1 10.33
    coarse_rect via1 16.67 10.02 16.93 10.28
    coarse_rect via2 8.15 1.2 8.85 6.8
    coarse_rect metal2 8.1 0.05 8.9 6.85
    coarse_rect via1 8.15 0.08 8.85 0.34

    # horizontal tracks on metal3
    coarse_rect metal3 [expr {-$column(vdd) - 0.4}] 8.35 [expr {$column(vdd) + 0.4}] 8.85
    coarse_rect metal3 [expr {-$column(vbias) - 0.4}] 9.15 [expr {$column(vbias) + 0.4}] 9.65
    foreach side {-1 1} {
        foreach {net y0} {vdd 8.4 vbias 9.2} {
            set x [expr {$side * $column($net)}]
            coarse_via via2 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] [expr {$y0 + 0.4}] 0.0
        }
    }
    coarse_rect metal3 $codestart 9.95 $edge 10.4

    # ports
    coarse_pin outp metal4 -7 0 -3 $height
    coarse_pin outn metal4 3 0 7 $height
    foreach net {vdd vss vbias tail vbn} {
        coarse_pin $net metal2 [expr {-$column($net) - 0.4}] 0 [expr {-$column($net) + 0.4}] $height
    }
    coarse_pin code metal3 [expr {$edge - 0.6}] 9.95 $edge 10.4

    # inner nets, named for the benches' probes
    foreach {net layer x y} [list dp metal3 -6.1 $tank dn metal3 6.1 $tank gate metal1 16.8 9.93 \
                                 seg metal2 $seg [expr {$base + 0.92}]] {
        coarse_box $x $y $x $y
        label $net c $layer
    }

    coarse_outline $edge $height
    save $::layout_dir/$cell
    foreach def [lsort -unique $::coarse_devices] {writeall force $def}
}

# the property is read in lambda, 0.01 um
proc coarse_outline {edge height} {
    property FIXED_BBOX "[expr {round(-$edge * 100)}] 0 [expr {round($edge * 100)}] [expr {round($height * 100)}]"
}

# coarse bank

proc coarse_bank {} {
    global coarse_height coarse_edge
    set cell osc_coarse_bank
    load $cell -force
    coarse_clear
    set edge $coarse_edge

    # bits stacked from the bottom, smallest first
    set y 0
    foreach {inst n} {XB0 1 XB1 2 XB2 4 XB3 8 XB4A 8 XB4B 8} {
        coarse_box 0 $y 0 $y
        coarse_place osc_coarse_bit$n 0 $inst
        set base($inst) $y
        set y [expr {$y + $coarse_height}]
    }
    set height $y

    # tank tabs
    coarse_pin outp metal4 -7 0 -3 $height
    coarse_pin outn metal4 3 0 7 $height

    # codes on the right edge, the two halves of the upper bit joined
    foreach inst {XB0 XB1 XB2 XB3} index {0 1 2 3} {
        coarse_pin band$index metal3 [expr {$edge - 0.6}] [expr {$base($inst) + 9.95}] $edge [expr {$base($inst) + 10.4}]
    }
    coarse_pin band4 metal3 [expr {$edge - 0.6}] [expr {$base(XB4A) + 9.95}] $edge [expr {$base(XB4B) + 10.4}]

    # shared nets on metal3 over their columns, in the clear span above each bit's code track
    set offsets {vss 0 vdd 1.2 vbn 2.4 tail 3.6 vbias 4.8}
    set pins {
        -1 vss XB0 10.7 -1 vdd XB0 14.0 -1 vbias XB1 10.7 -1 tail XB1 14.0 -1 vbn XB2 10.7
        1 vss XB0 10.7 1 vdd XB0 14.0 1 vbias XB1 10.7
    }
    foreach {side net inst y0} $pins {
        set y0 [expr {$base($inst) + $y0}]
        set y1 [expr {$y0 + 3.0}]
        set offset [dict get $offsets $net]
        set column [expr {$side * ($edge - $offset - 0.4)}]
        set inner [expr {$side * ($edge - max($offset + 0.8, 1.6))}]
        coarse_rect via2 [expr {$column - 0.25}] [expr {$y0 + 0.3}] [expr {$column + 0.25}] [expr {$y1 - 0.3}]
        coarse_pin $net metal3 [expr {$side * $edge}] $y0 $inner $y1
    }

    coarse_outline $edge $height
    save $::layout_dir/$cell
}

# top

# top cell osc: the four parts stacked along the tank's axis, the tank buses on metal5 over them, the shared
# nets on metal4 trunks at the sides and the codes at the edges

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# pin rectangles of a saved cell, in um: name -> list of {layer x0 y0 x1 y1}
proc pins {cell} {
    set file [open $cell.mag]
    set result [dict create]
    foreach line [split [read $file] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ni {flabel rlabel}} continue
        set layer [lindex $words 1]
        set at 2
        if {[lindex $words 2] eq "s"} { set at 3 }
        set coords [lrange $words $at [expr {$at + 3}]]
        dict lappend result [lindex $words end] [list $layer {*}[lmap value $coords {expr {$value / 200.0}}]]
    }
    close $file
    return $result
}

# instances of a saved cell, unrotated: {cell id dx dy} in um
proc uses {cell} {
    set file [open $cell.mag]
    set result {}
    foreach line [split [read $file] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "use"} {
            set def [lindex $words 1]
            set id [lindex $words 2]
        } elseif {[lindex $words 0] eq "transform"} {
            lassign [lrange $words 1 6] a b c d e f
            if {$a != 1 || $e != 1} { error "$cell: instance $id is rotated" }
            lappend result [list $def $id [expr {$c / 200.0}] [expr {$f / 200.0}]]
        }
    }
    close $file
    return $result
}

# bounding box of a saved cell, in um
proc extent {cell} {
    load $cell
    select top cell
    set values [box values]
    return [lmap value $values {expr {$value / 200.0}}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# via4 arrays over a tab, cut inside the overlap with the bus
proc tank_tap {x0 y0 x1 y1} {
    rect via4 [expr {$x0 + 0.4}] [expr {$y0 + 0.4}] [expr {$x1 - 0.4}] [expr {$y1 - 0.4}]
}

# parts from the bottom, with the gap that the side stubs need
set parts {osc_track_bank osc_core osc_coarse_bank osc_fine_bank}
set part_gap 6.0

# shared nets on metal4 trunks beyond the widest part, outermost first; vdd and vss on both sides
set trunks {vss vdd vvar vbn vbias tail}
set trunk_width 3.0
set trunk_pitch 6.0
set bus_inner 3.0
set bus_outer 7.0

proc offset_pins {cell dx dy} {
    set result [dict create]
    dict for {name rects} [pins $cell] {
        foreach r $rects {
            lassign $r layer x0 y0 x1 y1
            dict lappend result $name [list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        }
    }
    return $result
}

proc draw_osc {} {
    global parts part_gap trunks trunk_width trunk_pitch bus_inner bus_outer

    # stack
    set y 0.0
    set half 0.0
    set placed [dict create]
    foreach cell $parts {
        lassign [extent $cell] x0 y0 x1 y1
        dict set placed $cell [list [expr {$y - $y0}] [expr {$y - $y0 + $y1}]]
        set half [expr {max($half, -$x0, $x1)}]
        set y [expr {$y - $y0 + $y1 + $part_gap}]
    }
    set top [expr {$y - $part_gap}]
    load osc -force
    set all [dict create]
    foreach cell $parts {
        set dy [lindex [dict get $placed $cell] 0]
        place $cell 0 $dy
        dict for {name rects} [offset_pins $cell 0 $dy] {
            foreach r $rects { dict lappend all $name [list $cell {*}$r] }
        }
    }

    # tank buses on metal5, tapped at every tab
    set bus_bottom $top
    foreach {net sign} {outp -1 outn 1} {
        set x0 [expr {$sign * $bus_outer}]
        set x1 [expr {$sign * $bus_inner}]
        foreach r [dict get $all $net] {
            lassign $r cell layer a0 b0 a1 b1
            if {$layer ne "metal4"} continue
            set bus_bottom [expr {min($bus_bottom, $b0)}]
            tank_tap [expr {min($x0, $x1)}] $b0 [expr {max($x0, $x1)}] $b1
        }
    }
    foreach {net sign} {outp -1 outn 1} {
        set x0 [expr {min($sign * $bus_outer, $sign * $bus_inner)}]
        set x1 [expr {max($sign * $bus_outer, $sign * $bus_inner)}]
        pin $net metal5 $x0 $bus_bottom $x1 $top
    }

    # side trunks, each joining the parts that reach it, and their stubs
    set edge [expr {$half + 2.0 + [llength $trunks] * $trunk_pitch}]
    set index 0
    foreach net $trunks {
        set offset [expr {$half + 2.0 + ([llength $trunks] - 1 - $index) * $trunk_pitch}]
        incr index
        foreach side {-1 1} {
            set near [expr {min($side * $offset, $side * ($offset + $trunk_width))}]
            set far [expr {max($side * $offset, $side * ($offset + $trunk_width))}]
            set reached {}
            set cells {}
            foreach r [expr {[dict exists $all $net] ? [dict get $all $net] : {}}] {
                lassign $r cell layer a0 b0 a1 b1
                if {$layer ne "metal3" || ($side < 0 && $a0 > 0) || ($side > 0 && $a1 < 0)} continue
                lappend reached $r
                lappend cells $cell
            }
            if {[llength [lsort -unique $cells]] < 2} continue
            set low $top
            set high 0.0
            foreach r $reached {
                lassign $r cell layer a0 b0 a1 b1
                if {$side < 0} {
                    rect metal3 $near $b0 $a1 $b1
                } else {
                    rect metal3 $a0 $b0 $far $b1
                }
                rect via3 [expr {$near + 0.2}] [expr {$b0 + 0.2}] [expr {$far - 0.2}] [expr {$b1 - 0.2}]
                set low [expr {min($low, $b0)}]
                set high [expr {max($high, $b1)}]
            }
            if {$net in {vss vdd vvar vbn}} {
                pin $net metal4 $near $low $far $high
            } else {
                rect metal4 $near $low $far $high
            }
        }
    }

    # codes at the edges: fine and proportional at the top, tracking at the bottom, band at the sides
    dict for {name rects} $all {
        if {![regexp {^(fine|prop|track)[0-9]+$} $name]} continue
        foreach r $rects {
            lassign $r cell layer a0 b0 a1 b1
            pin $name $layer $a0 $b0 $a1 $b1
        }
    }
    dict for {name rects} $all {
        if {![regexp {^band[0-4]$} $name]} continue
        lassign [lindex $rects 0] cell layer a0 b0 a1 b1
        set x [expr {$a0 < 0 ? -$edge : $edge}]
        set b1 [expr {min($b1, $b0 + 0.5)}]
        pin $name $layer [expr {min($x, $a0)}] $b0 [expr {max($x, $a1)}] $b1
    }
    # the coarse bits' inner nets by instance, since the two halves of the upper bit are otherwise interchangeable
    set bank [lindex [dict get $placed osc_coarse_bank] 0]
    foreach use [uses osc_coarse_bank] {
        lassign $use def id dx dy
        dict for {net rects} [pins $def] {
            if {$net ni {dp dn gate seg}} continue
            lassign [lindex $rects 0] layer a0 b0
            set x [expr {$a0 + $dx}]
            set y [expr {$b0 + $dy + $bank}]
            rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
            label [string tolower $id]_$net c $layer
        }
    }

    save osc
    gds write osc.gds
}

# drawing order: the units before the banks that place them, the parts before the top
if {[catch {
    osc_core $layout_dir
    osc_fine_unit
    osc_prop_unit
    osc_track_unit
    osc_fine_bank
    osc_track_bank
    foreach size {1 2 4 8} { coarse_bit $size }
    coarse_bank
    draw_osc
} message]} {
    puts stderr "layout failed: $::errorInfo"
    exit 1
}
quit -noprompt
