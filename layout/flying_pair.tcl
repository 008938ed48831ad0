# Flying pair layout

set out [lindex $argv end]
if {![string match *.gds $out]} {set out build/layout/flying_pair.gds}

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load flying_pair -silent
snap internal

# Array geometry
set ncol 12
set nrow 5
set pitch_x 37.2
set pitch_y 34.2
set plate 15.6
set columns_a {0 2 6 7 8 10}
set half_x [expr {($ncol - 1) / 2.0 * $pitch_x + $plate}]
set half_y [expr {($nrow - 1) / 2.0 * $pitch_y + $plate}]

# Section B is section A turned by 180 degrees about the array center
set turn 0

proc xf {x y} {
    global turn
    if {$turn} {return [list [expr {-$x}] [expr {-$y}]]}
    return [list $x $y]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [xf $x1 $y1] a b
    lassign [xf $x2 $y2] c d
    box values [format %.3fum [expr {min($a,$c)}]] [format %.3fum [expr {min($b,$d)}]] \
        [format %.3fum [expr {max($a,$c)}]] [format %.3fum [expr {max($b,$d)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pin {name layer x y} {
    lassign [xf $x $y] a b
    box values [format %.3fum $a] [format %.3fum $b] [format %.3fum $a] [format %.3fum $b]
    label $name c $layer
    port make
}

# Via stack between two metal levels, with pads on every level
set metals {m1 m2 m3 m4 m5 m6}
set vias {via1 via2 via3 via4 via5}

proc stack {x y lo hi} {
    global metals vias
    for {set i $lo} {$i <= $hi} {incr i} {
        if {$i == 6} {square m6 $x $y 1.8} elseif {$i == 5 && $hi == 6} {square m5 $x $y 1.2} else {square [lindex $metals [expr {$i - 1}]] $x $y 0.4}
    }
    for {set i $lo} {$i < $hi} {incr i} {
        if {$i == 5} {square via5 $x $y 1.0} else {square [lindex $vias [expr {$i - 1}]] $x $y 0.3}
    }
}

# Device placement, returns the bounding box in the section's own frame
proc place {cell x y} {
    global turn
    lassign [xf $x $y] a b
    box values 0 0 0 0
    if {$turn} {
        getcell $cell 180 child 0 0 parent [format %.3fum $a] [format %.3fum $b]
    } else {
        getcell $cell child 0 0 parent [format %.3fum $a] [format %.3fum $b]
    }
    lassign [box values] x1 y1 x2 y2
    if {$turn} {return [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]]}
    return [list $x1 $y1 $x2 $y2]
}

# Transistor with its terminals brought out to riser points
proc mos_cell {type total l nf} {
    set w [expr {$total / double($nf)}]
    if {$w < 1.0} {
        # A finger under 1 um leaves too little metal on its contacts beside a gate or guard ring,
        # so it is drawn bare and gets its body from the neighbouring well.
        return [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
            gate_ring 0 guard 0 viagate 0 viasrc 0 viadrn 0]
    }

    # Full-length drain and source vias come within 0.15 um of the gate contact metal at L of 0.5 um and up
    return [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf gate_ring 1 conn_gates 1 guard 1 \
        viasrc 90 viadrn 90]
}

proc mos {type total l nf x y nets} {
    global risers
    lassign $nets dn gn sn bn
    set w [expr {$total / double($nf)}]
    set small [expr {$w < 1.0}]
    lassign [place [mos_cell $type $total $l $nf] $x $y] bl bb br bt
    set p [expr {$l + 0.38}]
    set yg [expr {$y + $w / 2.0 + 0.22}]
    if {$small} {
        set bl [expr {$x - 2.0}]
        set br [expr {$x + 2.0}]
    }

    # Drain and source bars, the left one led out to the left and the right one to the right
    if {$small} {
        set ends {}
        foreach net [list $dn $sn] side {-1 1} {
            set cx [expr {$x + $side * $p / 2}]
            set px [expr {$cx + $side * 0.55}]
            rect m1 [expr {min($cx, $cx + $side * 0.75)}] [expr {$y - 0.08}] [expr {max($cx, $cx + $side * 0.75)}] [expr {$y + 0.08}]
            stack $px $y 1 3
            lappend ends [list $net $px $y]
        }
        lassign $ends left right
    } elseif {$nf == 1} {
        set left [list $dn [expr {$x - $p / 2}] $y]
        set right [list $sn [expr {$x + $p / 2}] $y]
        foreach {net cx cy} [concat $left $right] {square via2 $cx $cy 0.2}
    } else {
        set ys [expr {$y + $w / 4.0}]
        set yd [expr {$y - $w / 4.0}]
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$x + ($k - $nf / 2.0) * $p}]
            set cy [expr {$k % 2 ? $ys : $yd}]
            rect via2 [expr {$cx - 0.1}] [expr {$cy - 0.15}] [expr {$cx + 0.1}] [expr {$cy + 0.15}]
        }
        set left [list $sn [expr {$x + ($nf / 2.0 - 1) * $p}] $ys]
        set right [list $dn [expr {$x - $nf / 2.0 * $p}] $yd]
    }
    lassign $left net cx cy
    set rx [expr {$bl - 1.0}]
    rect m3 $rx [expr {$cy - 0.2}] [expr {$cx + 0.15}] [expr {$cy + 0.2}]
    stack $rx $cy 3 4
    lappend risers [list $net $rx $cy]
    lassign $right net cx cy
    set rx [expr {$br + 1.0}]
    rect m3 [expr {$cx - 0.15}] [expr {$cy - 0.2}] $rx [expr {$cy + 0.2}]
    stack $rx $cy 3 4
    lappend risers [list $net $rx $cy]

    # Gate, led up clear of the drain and source metal before it turns to its riser
    set gx [expr {$x + (0.5 - $nf / 2.0) * $p}]
    set rx [expr {$bl - 2.0}]
    set ye [expr {$yg + 0.8}]
    if {$small} {
        rect m1 [expr {$x - 0.215}] $yg [expr {$x + 0.215}] [expr {$ye + 0.2}]
        rect m1 [expr {$x - 0.215}] [expr {$y - $w / 2.0 - 0.8}] [expr {$x + 0.215}] [expr {$y - $w / 2.0 - 0.265}]
        stack $gx $ye 1 2
    } else {
        rect m2 [expr {$gx - 0.1}] $yg [expr {$gx + 0.1}] [expr {$ye + 0.1}]
    }
    rect m2 $rx [expr {$ye - 0.1}] $gx [expr {$ye + 0.1}]
    stack $rx $ye 2 4
    lappend risers [list $gn $rx $ye]

    # Lone bottom gate contact, which needs more metal for its area
    if {$nf == 1 && !$small} {
        set yb [expr {$y - $w / 2.0 - 0.22}]
        rect m2 [expr {$x - 0.45}] [expr {$yb - 0.1}] [expr {$x + 0.45}] [expr {$yb + 0.1}]
    }

    # Body tie, from the guard ring
    if {!$small} {
        set yb [expr {$y - $w / 2.0 - 0.59}]
        rect m1 [expr {$x - 0.2}] [expr {$yb - 1.0}] [expr {$x + 0.2}] $yb
        stack $x [expr {$yb - 0.8}] 1 4
        lappend risers [list $bn $x [expr {$yb - 0.8}]]
    }
    return [list $bl $bb $br $bt]
}

# Kit inverter, pins brought out like a transistor's
proc inverter {x y nets} {
    global risers
    lassign $nets yn an vdd vss
    lassign [place sg13g2_inv_1 $x $y] bl bb br bt
    set ax [expr {$x + 0.4675}]
    set ay [expr {$y + 1.685}]
    square via1 $ax $ay 0.2
    set rx [expr {$bl - 2.0}]
    rect m2 $rx [expr {$ay - 0.15}] [expr {$ax + 0.2}] [expr {$ay + 0.15}]
    stack $rx $ay 2 4
    lappend risers [list $an $rx $ay]

    set vy [expr {$y + 3.78}]
    square via1 [expr {$x + 0.2}] $vy 0.2
    set rx [expr {$bl - 1.0}]
    rect m2 $rx [expr {$vy - 0.15}] [expr {$x + 0.35}] [expr {$vy + 0.15}]
    stack $rx $vy 2 4
    lappend risers [list $vdd $rx $vy]

    set ox [expr {$x + 0.97}]
    set oy [expr {$y + 2.5}]
    square via1 $ox $oy 0.2
    set rx [expr {$br + 1.0}]
    rect m2 [expr {$ox - 0.2}] [expr {$oy - 0.15}] $rx [expr {$oy + 0.15}]
    stack $rx $oy 2 4
    lappend risers [list $yn $rx $oy]

    stack [expr {$x + 1.2}] $y 1 4
    lappend risers [list $vss [expr {$x + 1.2}] $y]
    return [list $bl $bb $br $bt]
}

# MIM unit, centered on its own origin
proc mim {cell x y} {
    place $cell $x $y
}

proc column_x {c} {
    global ncol pitch_x
    return [expr {($c - ($ncol - 1) / 2.0) * $pitch_x}]
}

proc row_y {r} {
    global nrow pitch_y
    return [expr {($r - ($nrow - 1) / 2.0) * $pitch_y}]
}

# Rail levels above the array, in the section's own frame
set shield_lo [expr {$half_y + 2.0}]
set shield_hi [expr {$half_y + 4.0}]
set bot_spine_lo [expr {$half_y + 6.0}]
set bot_spine_hi [expr {$half_y + 8.0}]
set top_spine_lo [expr {$half_y + 10.0}]
set top_spine_hi [expr {$half_y + 12.0}]
set track_base [expr {$half_y + 16.0}]
set track_pitch 1.2

set shared {VDD VSS VOUT MID VCASC VBPRE}
set local {BOT TOP WELL FLOOR LINK CASCG PRESRC PREN G1 BOOST1 G4 RECH XFER PRE}
set unit_cell [magic::gencell_makecell sg13g2::cap_cmim w 30 l 30]
set hold_cell [magic::gencell_makecell sg13g2::cap_cmim w 15 l 15]

proc track_y {net} {
    global shared local track_base track_pitch
    set i [lsearch [concat $local $shared] $net]
    return [expr {$track_base + $i * $track_pitch}]
}

proc bus_x {net} {
    global shared half_x
    return [expr {$half_x + 12.0 + 1.5 * [lsearch $shared $net]}]
}

proc cell_half_width {cell} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    lassign [box values] x1 y1 x2 y2
    delete
    return [expr {($x2 - $x1) / 2.0}]
}

# One section, drawn in its own frame
proc section {s} {
    global risers columns_a nrow pitch_y plate half_x unit_cell hold_cell shared local
    global shield_lo shield_hi bot_spine_lo bot_spine_hi top_spine_lo top_spine_hi track_base
    set risers {}

    # Flying capacitor units and their column straps
    foreach c $columns_a {
        set xc [column_x $c]
        for {set r 0} {$r < $nrow} {incr r} {
            set yc [row_y $r]
            mim $unit_cell $xc $yc
            if {$r < $nrow - 1} {
                rect m5 [expr {$xc - 5}] [expr {$yc + $plate}] [expr {$xc + 5}] [expr {$yc + $pitch_y - $plate}]
                rect m6 [expr {$xc - 5}] [expr {$yc + $plate - 0.8}] [expr {$xc + 5}] [expr {$yc + $pitch_y - $plate + 0.8}]
            }
        }
        rect m5 [expr {$xc - 5}] [expr {$yc + $plate}] [expr {$xc + 5}] $bot_spine_hi
        rect m6 [expr {$xc - 5}] [expr {$yc + $plate - 0.8}] [expr {$xc + 5}] $top_spine_hi
    }
    set x_first [expr {[column_x [lindex $columns_a 0]] - 5}]
    set x_last [expr {[column_x [lindex $columns_a end]] + 5}]
    rect m5 $x_first $bot_spine_lo $x_last $bot_spine_hi
    rect m6 $x_first $top_spine_lo $x_last $top_spine_hi
    pin TOP$s m6 [expr {($x_first + $x_last) / 2}] [expr {($top_spine_lo + $top_spine_hi) / 2}]
    pin BOT$s m5 [expr {($x_first + $x_last) / 2 + 10}] [expr {($bot_spine_lo + $bot_spine_hi) / 2}]

    # Device row
    # Every transistor stands on one foot line, so that the tall wide-finger devices grow away from the tracks.
    set yd [expr {$track_base + 33.0}]
    set foot [expr {$yd - 7.5}]
    set gap 4.0
    set cursor -150.0

    # Well-hold capacitor
    set xh [expr {$cursor + 12.0}]
    mim $hold_cell $xh $yd
    rect m5 [expr {$xh + 3}] [expr {$yd - 10.1}] [expr {$xh + 4}] [expr {$yd - 8.0}]
    stack [expr {$xh + 3.5}] [expr {$yd - 9.6}] 4 5
    lappend risers [list VSS [expr {$xh + 3.5}] [expr {$yd - 9.6}]]
    rect m6 [expr {$xh - 12.0}] [expr {$yd - 1.0}] [expr {$xh - 7.0}] [expr {$yd + 1.0}]
    stack [expr {$xh - 11.0}] $yd 4 6
    lappend risers [list WELL [expr {$xh - 11.0}] $yd]
    set cursor [expr {$xh + 8.1 + $gap}]

    # Switches, well switch, steering cascode and precharge source
    # LV PMOS fingers stay at 15 um or less, since the kit's PSP model loses current per micrometre above
    # about 15 um a finger (30 um in one finger carries less than 15 um in two).
    set devices {
        sg13_hv_pmos 200 0.4 8 {TOP G1 VDD WELL} sw1
        sg13_hv_pmos 8 0.4 1 {VOUT G4 TOP WELL} sw4
        sg13_hv_pmos 2 0.4 1 {WELL BOOST1 G1 WELL} wb
        sg13_hv_pmos 2 2.0 1 {WELL G1 LINK WELL} fl2
        sg13_hv_pmos 2 2.0 1 {LINK BOOST1 FLOOR WELL} fl1
        sg13_hv_pmos 4 0.4 1 {FLOOR VOUT TOP FLOOR} ws1
        sg13_hv_pmos 4 0.4 1 {FLOOR TOP VOUT FLOOR} ws2
        sg13_lv_nmos 20 0.13 1 {BOT RECH VSS VSS} sw2
        sg13_lv_nmos 12 0.13 1 {CASCG XFER VCASC VSS} cgn
        inverter 0 0 0 {PREN PRE VDD VSS} pri
        sg13_lv_pmos 0.3 0.5 1 {CASCG XFER VDD VDD} cgp
        sg13_lv_pmos 30 1.0 2 {PRESRC VBPRE VDD VDD} prs
        sg13_lv_pmos 4 0.13 1 {BOT PREN PRESRC VDD} prw
        sg13_lv_pmos 40 0.5 4 {BOT CASCG MID VDD} cas
    }
    foreach {type total l nf nets name} $devices {
        if {$type eq "inverter"} {
            set x [expr {$cursor + 2.5}]
            set bbox [inverter $x [expr {$yd - 1.89}] $nets]
            set center($name) [expr {$x + 0.72}]
        } else {
            set w [expr {$total / double($nf)}]
            set x [expr {$cursor + 2.0 + [cell_half_width [mos_cell $type $total $l $nf]]}]
            set y [expr {$foot + $w / 2.0}]
            if {$w < 1.0} {
                set x [expr {$cursor + 2.0}]
                set y $yd
            }
            set bbox [mos $type $total $l $nf $x $y $nets]
            set center($name) $x
        }
        set cursor [expr {[lindex $bbox 2] + $gap}]
        if {$name eq "ws2"} {set cursor [expr {$cursor + 3.0}]}
        if {$name eq "pri"} {set cursor [expr {$cursor + 1.0}]}
    }

    # One well for the bare device and its neighbour's guard ring
    rect nwell [expr {$center(cgp) - 1.0}] [expr {$yd - 1.0}] $center(prs) [expr {$yd + 1.0}]

    # Plate straps from the tracks down to the spines
    set xt [expr {$center(sw1) + 4.0}]
    set yt [track_y TOP]
    stack $xt $yt 3 6
    rect m6 [expr {$xt - 1.0}] $top_spine_lo [expr {$xt + 1.0}] $yt
    lappend risers [list TOP $xt $yt]
    set xb [expr {$center(cas) + 2.0}]
    set yb [track_y BOT]
    stack $xb $yb 3 5
    rect m5 [expr {$xb - 1.0}] $bot_spine_lo [expr {$xb + 1.0}] $yb
    lappend risers [list BOT $xb $yb]

    # Risers and tracks
    foreach item $risers {
        lassign $item net x y
        set ty [track_y $net]
        if {$y > $ty} {
            rect m4 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] $y
            stack $x $ty 3 4
        }
        lappend xs($net) $x
    }
    foreach net $local {
        set ty [track_y $net]
        set lo [expr {[tcl::mathfunc::min {*}$xs($net)] - 0.2}]
        set hi [expr {[tcl::mathfunc::max {*}$xs($net)] + 0.2}]
        if {$net in {G1 BOOST1 G4 RECH XFER PRE}} {
            set lo [expr {$lo - 3.0}]
            rect m3 $lo [expr {$ty - 0.2}] $hi [expr {$ty + 0.2}]
            pin $net$s m3 [expr {$lo + 0.5}] $ty
        } else {
            rect m3 $lo [expr {$ty - 0.2}] $hi [expr {$ty + 0.2}]
        }
    }

    # Shared nets, with buses down the array's side to the other section
    foreach net $shared {
        set ty [track_y $net]
        set bx [bus_x $net]
        rect m3 [expr {-$bx - 0.2}] [expr {$ty - 0.2}] [expr {$bx + 0.2}] [expr {$ty + 0.2}]
        rect m4 [expr {-$bx - 0.15}] [expr {-$ty}] [expr {-$bx + 0.15}] $ty
        stack [expr {-$bx}] $ty 3 4
        stack [expr {-$bx}] [expr {-$ty}] 3 4
        if {$s eq "A"} {pin $net m3 [expr {-$bx + 1.0}] $ty}
    }

    # Shield link to VSS
    set bx [bus_x VSS]
    set ys [expr {-($shield_lo + $shield_hi) / 2}]
    rect m5 [expr {-$bx - 0.3}] [expr {-$shield_hi}] [expr {-$half_x - 4.0}] [expr {-$shield_lo}]
    stack [expr {-$bx}] $ys 4 5
}

# Shield segment on Metal5 and TopMetal1, tied together through TopVia1
proc shield {x1 y1 x2 y2} {
    rect m5 $x1 $y1 $x2 $y2
    rect m6 $x1 $y1 $x2 $y2
    set along [expr {max($x2 - $x1, $y2 - $y1)}]
    set n [expr {int($along / 15.0) + 1}]
    for {set i 0} {$i < $n} {incr i} {
        set f [expr {($i + 0.5) / $n}]
        if {$x2 - $x1 > $y2 - $y1} {
            square via5 [expr {$x1 + $f * ($x2 - $x1)}] [expr {($y1 + $y2) / 2.0}] 1.0
        } else {
            square via5 [expr {($x1 + $x2) / 2.0}] [expr {$y1 + $f * ($y2 - $y1)}] 1.0
        }
    }
}

# VSS shields between every A and B unit, and between each spine and the other section's column ends
proc shields {} {
    global ncol columns_a half_x shield_lo shield_hi
    set turn 0
    for {set c 0} {$c < $ncol} {incr c} {
        set owner($c) [expr {$c in $columns_a ? "A" : "B"}]
    }
    for {set c 0} {$c < $ncol - 1} {incr c} {
        if {$owner($c) ne $owner([expr {$c + 1}])} {
            set xm [expr {([column_x $c] + [column_x [expr {$c + 1}]]) / 2.0}]
            shield [expr {$xm - 1.0}] [expr {-$shield_hi}] [expr {$xm + 1.0}] $shield_hi
        }
    }
    set c 0
    while {$c < $ncol} {
        set e $c
        while {$e + 1 < $ncol && $owner([expr {$e + 1}]) eq $owner($c)} {incr e}
        set lo [expr {$c == 0 ? -$half_x - 4.0 : ([column_x $c] + [column_x [expr {$c - 1}]]) / 2.0 - 1.0}]
        set hi [expr {$e == $ncol - 1 ? $half_x + 4.0 : ([column_x $e] + [column_x [expr {$e + 1}]]) / 2.0 + 1.0}]
        if {$owner($c) eq "B"} {
            shield $lo $shield_lo $hi $shield_hi
        } else {
            shield $lo [expr {-$shield_hi}] $hi [expr {-$shield_lo}]
        }
        set c [expr {$e + 1}]
    }
}

# Draw both sections and the shields
set turn 0
section A
set turn 1
section B
set turn 0
shields

select top cell
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
