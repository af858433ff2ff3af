# Capacitor array and its switches

# Unit columns of the left half, mirrored for the right half
# Gaps differ because each column gap carries a different number of wires. Rows are 1.14 um
# apart at the plates, which keeps every plate 1.34 um clear of the next capacitor as the kit
# asks. Between rows 1 and 2 and between rows 3 and 4, where Cs units meet Cc units, the gap
# grows by 1.44 um to hold a VSS metal3 strip at that same clearance.
set unit_x {-45.1 -33.0 -20.0 -7.2}
set unit_pitch_y 9.3
set shield_gap 1.44

# Summing-node trunks, one each side of the centre line
set summing_trunk_x 20.73

# Common-centroid order of one half, rows 1 to 4 from the bottom, columns 1 to 3 from the outside
# S and F share the summing node, A and B are the Cc halves.
set unit_order {
    {S F S}
    {B F A}
    {A F B}
    {S F S}
}

# Find a unit's origin, rows from the bottom and columns from the left
proc unit_origin {column row} {
    global unit_x unit_pitch_y shield_gap
    if {$column < 4} {
        set x [lindex $unit_x $column]
    } else {
        set x [expr {-[lindex $unit_x [expr {7 - $column}]]}]
    }
    set shields [expr {($row >= 2) + ($row >= 4)}]
    return [list $x [expr {4.08 + $row * $unit_pitch_y + $shields * $shield_gap}]]
}

# Leave the array 1.34 um above the top capacitors, as the kit asks of the exit vias
set array_exit [expr {[lindex [unit_origin 0 5] 1] + 5.42}]

# Place a unit, flipping the right half so that its plate contact faces the axis
proc unit {name column row} {
    lassign [unit_origin $column $row] x y
    box [g [expr {$x - 4.81}]]um [g [expr {$y - 4.08}]]um [g [expr {$x - 4.81}]]um [g [expr {$y - 4.08}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 7.76 l 7.76
    if {$column >= 4} {
        select cell $name
        sideways
        select clear
    }
}

# Mirror a left-half x about the axis for the right half
proc mx {x column} { return [expr {$column < 4 ? $x : -$x}] }

# Height of the Cs-bottom wire under the top dummy row: the B2 track that leads to the switches
# The wire must stay under the row's plates, where the dummies cover it.
proc cs_row5_y {} {
    global track_y
    set y $track_y(B2,BSP,L)
    set row5 [lindex [unit_origin 0 5] 1]
    if {abs($y - $row5) > 3.9} { error "the B2 track of BSP at $y leaves the top dummy row" }
    return $y
}

proc metal2_wire {x1 y1 x2 y2} {
    rect metal2 [expr {min($x1, $x2) - 0.17}] [expr {min($y1, $y2) - 0.17}] \
        [expr {max($x1, $x2) + 0.17}] [expr {max($y1, $y2) + 0.17}]
}

# Take a Cs bottom plate down to metal2 beside its plate contacts, on both halves, and run it
# to the height yto
proc cs_riser {x y yto} {
    foreach sign {1 -1} {
        set xv [expr {$sign * ($x + 3.6)}]
        via2_at $xv $y
        metal2_wire $xv $y $xv $yto
    }
}

# Draw and wire the array
proc draw_array {} {
    global array_exit unit_order track_y shield_gap summing_trunk_x
    set p_nets {S {SUMP BSP} F {SUMP BFP} A {TAP BAP} B {TBP BBP}}

    # place the units
    for {set row 0} {$row < 6} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            unit C${row}_$column $column $row
        }
    }

    # tie each dummy's plates together and join the ring in metal3
    for {set row 0} {$row < 6} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            if {$row > 0 && $row < 5 && $column > 0 && $column < 7} continue
            lassign [unit_origin $column $row] x y
            rect metal4 [expr {min($x + [mx 2.5 $column], $x + [mx 4.6 $column])}] [expr {$y - 0.5}] \
                [expr {max($x + [mx 2.5 $column], $x + [mx 4.6 $column])}] [expr {$y + 0.5}]
        }
    }
    # The top dummy row is joined across the whole gap, so that it covers the Cs-bottom wire
    # run under it.
    foreach row {0 5} {
        set half [expr {$row == 5 ? 4.08 : 1.0}]
        for {set column 0} {$column < 7} {incr column} {
            set y [lindex [unit_origin 0 $row] 1]
            set left [expr {[lindex [unit_origin $column $row] 0] + 4.0}]
            set right [expr {[lindex [unit_origin [expr {$column + 1}] $row] 0] - 4.0}]
            rect metal3 $left [expr {$y - $half}] $right [expr {$y + $half}]
        }
    }
    # Fill the side columns across the whole gap: a narrow strap leaves notches that Magic refuses.
    foreach column {0 7} {
        set x [lindex [unit_origin $column 0] 0]
        rect metal3 [expr {$x - 4.81}] 4.0 [expr {$x + 4.81}] [lindex [unit_origin 0 5] 1]
    }

    # shield the plates of rows 1 and 2, and of rows 3 and 4, from each other
    foreach row {2 4} {
        set y [expr {[lindex [unit_origin 0 $row] 1] - 4.08 - $shield_gap / 2.0 - 0.57}]
        rect metal3 -45.1 [expr {$y - 0.15}] 45.1 [expr {$y + 0.15}]
    }

    # take the ring up to the VSS trunks
    foreach column {0 7} {
        set x [lindex [unit_origin $column 5] 0]
        rect metal3 [expr {$x - 0.2}] [expr {[lindex [unit_origin 0 5] 1] + 1.42}] [expr {$x + 0.2}] $array_exit
        trunk VSS $x $array_exit
    }

    # list the channel wires of the left half, each metal4 from its lowest unit to the exit
    # above the array
    # Every Cc wire has a VSS wire or another Cc wire between it and any Cs or Cf bottom or
    # summing-node plate. The A and B top wires of a gap now sit 0.4 to 0.5 um apart, which the
    # VSS wires left room for. The Cs bottoms leave by metal2 under the dummy ring instead.
    set wires {
        TBP -39.615 TAP -38.815
        BAP -27.01 BBP -26.31
        BFP -14.71 TAP -13.31 TBP -12.41
        BBP -1.11 BAP -0.41
    }
    set shields {-25.61 -14.01 -1.81}
    array set lowest {}
    for {set row 1} {$row <= 4} {incr row} {
        foreach column {1 2 3} {
            set kind [lindex $unit_order [expr {$row - 1}] [expr {$column - 1}]]
            lassign [dict get $p_nets $kind] top bottom
            lassign [unit_origin $column $row] x y

            # connect the top plate: summing node on metal5 above, Cc halves by a metal4 stub to the left
            if {$top eq "SUMP"} {
                via4_at [expr {$x - 0.73}] $y
                via4_at [expr {-($x - 0.73)}] $y
            } else {
                set wire [expr {$column == 1 ? ($top eq "TAP" ? -38.815 : -39.615) : ($top eq "TAP" ? -13.31 : -12.41)}]
                foreach sign {1 -1} {
                    set a [expr {$sign * ($wire - 0.2)}]
                    set b [expr {$sign * ($x - 4.415 + 0.6)}]
                    rect metal4 [expr {min($a, $b)}] [expr {$y - 0.5}] [expr {max($a, $b)}] [expr {$y + 0.5}]
                }
                set lowest($top,[g $wire]) [expr {[info exists lowest($top,[g $wire])] ? min($lowest($top,[g $wire]), $y) : $y}]
            }

            # connect the bottom plate: Cf and the first column's Cc by their own metal4 contact
            # strips, Cs by metal2 down or up to the dummy ring, the third column's Cc by a metal3
            # stub under the wires
            if {$column == 1 && $bottom ne "BSP"} {
                set wire [expr {$bottom eq "BAP" ? -27.01 : -26.31}]
                foreach sign {1 -1} {
                    set a [expr {$sign * ($x + 4.5)}]
                    set b [expr {$sign * ($wire + 0.2)}]
                    rect metal4 [expr {min($a, $b)}] [expr {$y - 0.5}] [expr {max($a, $b)}] [expr {$y + 0.5}]
                }
            } elseif {$column == 2} {
                set wire -14.71
                foreach sign {1 -1} {
                    set a [expr {$sign * ($x + 4.5)}]
                    set b [expr {$sign * ($wire + 0.2)}]
                    rect metal4 [expr {min($a, $b)}] [expr {$y - 0.5}] [expr {max($a, $b)}] [expr {$y + 0.5}]
                }
            } elseif {$bottom eq "BSP"} {
                cs_riser $x $y [expr {$row == 1 ? 4.08 : [cs_row5_y]}]
                continue
            } else {
                set wire [expr {$bottom eq "BBP" ? -1.11 : -0.41}]
                foreach sign {1 -1} {
                    set a [expr {$sign * ($x + 4.3)}]
                    set b [expr {$sign * ($wire + 0.2)}]
                    rect metal3 [expr {min($a, $b)}] [expr {$y - 0.3}] [expr {max($a, $b)}] [expr {$y + 0.3}]
                    via3_at [expr {$sign * $wire}] $y
                }
            }
            set lowest($bottom,[g $wire]) [expr {[info exists lowest($bottom,[g $wire])] ? min($lowest($bottom,[g $wire]), $y) : $y}]
        }
    }
    # draw the wires and their exits
    foreach {net x} $wires {
        set y0 [expr {$lowest($net,[g $x]) - 0.5}]
        foreach sign {1 -1} {
            set name [expr {$sign > 0 ? $net : [swapped $net]}]
            if {$net eq "BFP"} {
                rect metal4 [expr {$sign * $x - 0.2}] $y0 [expr {$sign * $x + 0.2}] [expr {$array_exit + 0.2}]
                via3_at [expr {$sign * $x}] $array_exit
                trunk $name [expr {$sign * $x}] $array_exit
            } else {
                riser [expr {$sign * $x}] $y0 C0,$name,F
            }
        }
    }

    # Shield the Cc risers above the array from the tracks they cross with VSS metal3 under them:
    # the bottoms up to the first shield track, the tops up to the third.
    set shield_end $track_y(C0,VSS~1,F)
    set top_end $track_y(C0,VSS~3,F)
    foreach {from to end} [list -27.91 -25.41 $shield_end -2.01 2.01 $shield_end \
            -14.21 -12.01 $top_end -39.915 -37.815 $top_end] {
        foreach sign {1 -1} {
            set a [expr {$sign * $from}]
            set b [expr {$sign * $to}]
            rect metal3 [expr {min($a, $b)}] [expr {$array_exit - 0.2}] [expr {max($a, $b)}] [expr {$end - 0.35}]
        }
    }

    # draw the VSS wires, tied to the bottom dummy row and carried up to the first shield track
    set tie_y [lindex [unit_origin 0 0] 1]
    foreach x $shields {
        foreach sign {1 -1} {
            set xs [expr {$sign * $x}]
            rect metal4 [expr {$xs - 0.2}] [expr {$tie_y - 0.5}] [expr {$xs + 0.2}] [expr {$array_exit + 0.2}]
            via3_at $xs $array_exit
            trunk VSS $xs $array_exit $shield_end
        }
    }
    foreach {from to} {-28.5 -25.41 -15.4 -13.81 -2.6 -1.61} {
        foreach sign {1 -1} {
            set a [expr {$sign * $from}]
            set b [expr {$sign * $to}]
            rect metal4 [expr {min($a, $b)}] [expr {$tie_y - 0.5}] [expr {max($a, $b)}] [expr {$tie_y + 0.5}]
        }
    }
    # The VSS wire beside the first column's bottom contacts stops short of the Cc stubs of rows
    # 2 and 3, which cross its place. Beside the Cc units it is not needed.
    set y2 [lindex [unit_origin 1 2] 1]
    set y3 [lindex [unit_origin 1 3] 1]
    set y5 [lindex [unit_origin 1 5] 1]
    foreach sign {1 -1} {
        set xs [expr {$sign * -27.71}]
        rect metal4 [expr {$xs - 0.2}] [expr {$tie_y - 0.5}] [expr {$xs + 0.2}] [expr {$y2 - 0.8}]
        rect metal4 [expr {$xs - 0.2}] [expr {$y3 + 0.8}] [expr {$xs + 0.2}] [expr {$array_exit + 0.2}]
        via3_at $xs $array_exit
        trunk VSS $xs $array_exit $shield_end
    }

    # shield the Cc plates from the Cf plates beside them with VSS metal3 down the column gaps,
    # 1.34 um clear of the capacitors
    set y0 [lindex [unit_origin 0 0] 1]
    foreach {from to} {-27.75 -26.05 -14.75 -13.25} {
        foreach sign {1 -1} {
            set a [expr {$sign * $from}]
            set b [expr {$sign * $to}]
            rect metal3 [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $y5
        }
    }

    # The VSS wire beside the first column's summing-node plates starts above the Cc-top stub
    # of row 3 and is tied to the dummy plate of row 5.
    foreach sign {1 -1} {
        set xs [expr {$sign * -38.015}]
        rect metal4 [expr {$xs - 0.2}] [expr {$y3 + 0.9}] [expr {$xs + 0.2}] [expr {$array_exit + 0.2}]
        via3_at $xs $array_exit
        set a [expr {$sign * -37.815}]
        set b [expr {$sign * -37.3}]
        rect metal4 [expr {min($a, $b)}] [expr {$y5 - 0.5}] [expr {max($a, $b)}] [expr {$y5 + 0.5}]
    }

    # join the Cs bottoms in metal2 under the dummy ring: row 0 and the side column on each
    # half, and the B2 track under row 5 out to the side switches
    # BSN also reaches the short on the left side, along a second wire under row 0.
    set y5 [cs_row5_y]
    foreach sign {1 -1} {
        set name [expr {$sign > 0 ? "BSP" : "BSN"}]
        set key [expr {$sign > 0 ? "B2,BSP,L" : "B2,BSN,R"}]
        metal2_wire [expr {$sign * -45.1}] $tie_y [expr {$sign * -3.6}] $tie_y
        metal2_wire [expr {$sign * -45.1}] $tie_y [expr {$sign * -45.1}] $y5
        stretch $key [expr {$sign * -45.1}]
        stretch $key [expr {$sign * -3.6}]
    }
    set low 1.5
    set bsn_y $track_y(B1,BSN,L)
    metal2_wire 45.1 $low 45.1 $tie_y
    metal2_wire 45.1 $low -47.5 $low
    metal2_wire -47.5 $low -47.5 $bsn_y
    stretch B1,BSN,L -47.5
    stretch B1,BSP,L -45.1

    # strap the summing node on metal5: rows 1 and 4 across, the Cf column up and out of the array
    foreach sign {1 -1} {
        set name [expr {$sign > 0 ? "SUMP" : "SUMN"}]
        set xc [expr {$sign * -$summing_trunk_x}]
        foreach row {1 4} {
            set y [lindex [unit_origin 0 $row] 1]
            set a [expr {$sign * (-33.73 - 0.8)}]
            set b [expr {$sign * (-7.93 + 0.8)}]
            rect metal5 [expr {min($a, $b)}] [expr {$y - 0.8}] [expr {max($a, $b)}] [expr {$y + 0.8}]
        }
        set y1 [expr {[lindex [unit_origin 0 1] 1] - 0.8}]
        set key [expr {$sign > 0 ? "C0,SUMP,L" : "C0,SUMN,R"}]
        set ysum $track_y($key)

        # carry the summing node up on metal5 over a VSS plate, clear of every track it passes
        rect metal5 [expr {$xc - 0.8}] $y1 [expr {$xc + 0.8}] [expr {$ysum + 0.8}]
        via4_at $xc $ysum
        via3_at $xc $ysum
        via2_at $xc $ysum
        stretch $key $xc
        trunk $name $xc $ysum
        rect metal3 [expr {$xc - 1.0}] [expr {$array_exit - 0.2}] [expr {$xc + 1.0}] [expr {$ysum - 0.6}]
        trunk VSS $xc $array_exit $track_y(C0,VSS~3,F)
    }
}

# Place the output short astride the input pair, so that both outputs reach it alike
place R1 left NSHORT nl 4 0.35 1 {OUTN OUTP} {PHI1E}
place R1 right PSHORT pl 4 0.35 2 {OUTP OUTN OUTP} {PHI1EB PHI1EB} VDD

# Place the top-plate switches next to the input pair
# The Cc-top equalisers and the crossed selects come first, so that the Cc-top tracks of one
# side reach only a short way into the other.
place R1 left NPSA nl 4 0.35 1 {TAN TAP} {PS}
place R1 left PPSA pl 4 0.35 2 {TAP TAN TAP} {PSB PSB} VDD
place R1 right NPSB nl 4 0.35 1 {TBP TBN} {PS}
place R1 right PPSB pl 4 0.35 2 {TBN TBP TBN} {PSB PSB} VDD
sym R1 NXA nl 2 0.35 1 {TAN SUMP} {XA}
sym R1 PXA pl 4 0.35 1 {SUMP TAN} {XAB} VDD
sym R1 NXB nl 2 0.35 1 {TBN SUMP} {XB}
sym R1 PXB pl 4 0.35 1 {SUMP TBN} {XBB} VDD
sym R1 KS n 0.42 0.15 1 {SUMP VSS} {ENB}
sym R1 NTOP nl 5 0.35 1 {VCM SUMP} {PHI1E}
sym R1 PTOP pl 5 0.35 1 {SUMP VCM} {PHI1EB} VDD
sym R1 NSA nl 2 0.35 1 {TAP SUMP} {SA}
sym R1 PSA pl 4 0.35 1 {SUMP TAP} {SAB} VDD
sym R1 NSB nl 2 0.35 1 {TBP SUMP} {SB}
sym R1 PSB pl 4 0.35 1 {SUMP TBP} {SBB} VDD
sym R1 NRTA nl 2 0.35 1 {VCM TAP} {PHI1E}
sym R1 PRTA pl 4 0.35 1 {TAP VCM} {PHI1EB} VDD
sym R1 NRTB nl 2 0.35 1 {VCM TBP} {PHI1E}
sym R1 PRTB pl 4 0.35 1 {TBP VCM} {PHI1EB} VDD
sym R1 KTA n 0.42 0.15 1 {VSS TAP} {ENB} VSS
sym R1 KTB n 0.42 0.15 1 {VSS TBP} {ENB}

# Place the switches for input sampling and Cf feedback
sym SC NINS nl 3 0.35 2 {INP BSP INP} {PHI1D PHI1D}
sym SC PINS pl 4 0.35 3 {BSP INP BSP INP} {PHI1DB PHI1DB PHI1DB} VDD
sym SC NINF nl 3 0.35 2 {INP BFP INP} {PHI1D PHI1D}
sym SC PINF pl 4 0.35 3 {BFP INP BFP INP} {PHI1DB PHI1DB PHI1DB} VDD
sym SC NFB nl 4 0.35 2 {OUTP BFP OUTP} {PHI2 PHI2} VSS
sym SC PFB pl 4 0.35 4 {BFP OUTP BFP OUTP BFP} {PHI2B PHI2B PHI2B PHI2B} VDD

# Place the reference switches and the Cc-bottom shorts, all Cc-bottom devices together
place SB left NRFAP nl 4 0.35 1 {REFP BAP} {PHI1R} VSS
place SB left PRFAP pl 4 0.35 2 {BAP REFP BAP} {PHI1RB PHI1RB} VDD
place SB left NRFBP nl 4 0.35 1 {REFP BBP} {PHI1R}
place SB left PRFBP pl 4 0.35 2 {BBP REFP BBP} {PHI1RB PHI1RB} VDD

# REFN sits at 0.5 V, so its switches are NMOS only
place SB right NRFAN n 4 0.15 1 {BAN REFN} {PHI1R} VSS
place SB right NRFBN n 4 0.15 1 {BBN REFN} {PHI1R}
place SB right NCCB nl 4 0.35 1 {BBN BBP} {PHI2}
place SB right PCCB pl 4 0.35 2 {BBP BBN BBP} {PHI2B PHI2B} VDD
place SB right NCCA nl 4 0.35 1 {BAN BAP} {PHI2}
place SB right PCCA pl 4 0.35 2 {BAP BAN BAP} {PHI2B PHI2B} VDD
place SB right NCCX nl 4 0.35 1 {BBP BAP} {PHI2}
place SB right PCCX pl 4 0.35 2 {BBP BAP BBP} {PHI2B PHI2B} VDD

# Place the Cc-bottom parks at the ends of the Cc-bottom devices
sym SB KBA n 0.42 0.15 1 {BAP VSS} {ENB}
sym SB KBB n 0.42 0.15 1 {VSS BBP} {ENB}

# Place the Cs-bottom short last, 1 um clear of the Cc devices
dict set rows(SB) left [expr {[dict get $rows(SB) left] - 1.0}]
place SB left NCSS nl 3 0.35 2 {BSP BSN BSP} {PHI2 PHI2}
place SB left PCSS pl 4 0.35 3 {BSN BSP BSN BSP} {PHI2B PHI2B PHI2B} VDD
