# Postamplifier with both replica-bias loops, drawn from the kit's device generators.
#
# Rows from the bottom: loop 1 capacitors, resistors, NMOS, PMOS, loop 2 capacitors. A
# channel of metal3 tracks lies between each pair of rows, a track for each net there, and
# every pin rises to the channel above its row on metal2 (metal4 for MIM plates), except
# the top capacitors, which drop to the channel below them. The stages stand in zones from left to right in signal
# order, so that each net stays within its zone's width. Nets of more than one channel
# climb on metal4 risers near their pins. Run from the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc sdl_postamp.tcl

drc off
units internal
snap internal
cellname create sdl_postamp
load sdl_postamp

# RULES
# Widths and pitches in um; every coordinate is rounded to the 5 nm grid.
set stub_width 0.28
set plate_stub_width 0.34
set track_width 0.34
set track_pitch 0.80
set riser_width 0.34
set riser_space 0.40
set device_gap 0.50
set zone_gap 3.0
set channel_margin 1.5
set segment 60.0

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc label_at {net x y layer} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
}

# DEVICE OUTLINES
# Generated cells are placed by the lower left corner of their fixed outline. A pin is
# {net x y layer}; layer m1 leaves on metal2, m4 on metal4.
proc mos_edge {kind} {
    return [expr {$kind eq "p" ? 0.83 : 0.785}]
}

# A resistor is an even snake of segments about 60 um long, whose length is chosen so that the
# extracted snake equals the schematic's l: Magic reads nx * (l + 0.13) - 4.29 um.
proc resistor_shape {total} {
    global segment
    set nx [expr {max(2, 2 * round($total / (2 * $segment)))}]
    set l [expr {round((($total + 4.29) / $nx - 0.13) * 100) / 100.0}]
    return [list $nx $l]
}

proc outline {kind size} {
    switch $kind {
        n - p {
            lassign $size w l
            return [list [expr {$l + 1.43}] [expr {$w + 2 * [mos_edge $kind]}]]
        }
        r {
            lassign [resistor_shape [lindex $size 0]] nx l
            return [list [expr {2 * (($nx - 1) * 0.415 + 0.74)}] [expr {$l + 1.13}]]
        }
        c {
            # A MIM plate keeps 1.34 um from the next cap's bottom plate (capm.11).
            lassign $size w l
            return [list [expr {$w + 2.86}] [expr {$l + 0.4}]]
        }
    }
}

# PLACEMENT AND PINS
# Each entry: name kind size nets. Kind n or p is {w l} with nets d g s b, r is {l} with
# nets a b sub, c is {w l} with nets top bottom. Dummies have every pin on their rail.
proc place {entry x y direction} {
    lassign $entry name kind size nets
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    switch $kind {
        n - p {
            lassign $size w l
            lassign $nets drain gate source bulk
            set device [expr {$kind eq "n" ? "nfet_01v8" : "pfet_01v8"}]
            magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf 1 viagt 100
            set edge [mos_edge $kind]
            set cx [expr {$x + $l / 2.0 + 0.715}]
            set cy [expr {$y + $w / 2.0 + $edge}]
            set side [expr {$l / 2.0 + 0.19}]
            return [list \
                [list $source [expr {$cx - $side}] $cy m1] \
                [list $gate $cx [expr {$cy + $w / 2.0 + 0.275}] m1] \
                [list $drain [expr {$cx + $side}] $cy m1] \
                [list $bulk [expr {$cx + $l / 2.0 + 0.62}] [expr {$cy + $w / 2.0 + $edge}] m1]]
        }
        r {
            lassign [resistor_shape [lindex $size 0]] nx l
            magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $nx snake 1 viagt 100
            lassign $nets first second bulk
            set half_width [expr {($nx - 1) * 0.415 + 0.74}]
            set cx [expr {$x + $half_width}]
            set end [expr {($nx - 1) * 0.415}]
            set foot [expr {$y + 0.565}]

            # Both ends of an even snake sit at its foot; an mcon lifts each to metal1.
            foreach xe [list [expr {$cx - $end}] [expr {$cx + $end}]] {
                square mcon $xe [expr {$foot + 0.45}] 0.17
                paint_box metal1 [expr {$xe - 0.16}] [expr {$foot + 0.25}] [expr {$xe + 0.16}] [expr {$foot + 1.85}]
            }
            return [list \
                [list $first [expr {$cx - $end}] [expr {$foot + 1.6}] m1] \
                [list $second [expr {$cx + $end}] [expr {$foot + 1.6}] m1] \
                [list $bulk [expr {$cx + $half_width - 0.3}] [expr {$y + $l + 1.13}] m1]]
        }
        c {
            lassign $size w l
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
            lassign $nets top bottom
            if {$direction eq "up"} {
                return [list \
                    [list $top [expr {$x + $w / 2.0 + 0.2}] [expr {$y + $l - 0.3}] m4] \
                    [list $bottom [expr {$x + $w + 1.6}] [expr {$y + $l}] m4]]
            }
            return [list \
                [list $top [expr {$x + $w / 2.0 + 0.2}] [expr {$y + 0.7}] m4] \
                [list $bottom [expr {$x + $w + 1.6}] [expr {$y + 0.4}] m4]]
        }
    }
}

# VIAS
proc via12 {x y} {
    square metal1 $x $y 0.32
    square via1 $x $y 0.26
}

proc via23 {x y} {
    square via2 $x $y 0.28
}

proc via34 {x y} {
    square via3 $x $y 0.32
}

# ZONES
# Signal order from left to right: loop 1 level shift and control, first gain stage with
# its replica, loop 2 level shift and second gain stage with its replica, last stage with
# its replica and the clamp biases, then the two loop OTAs, whose nets are slow. The first gain stage and its
# replica alternate unit by unit, and each OTA pair is split into two fingers a side in the
# order A B B A. Both groups have dummies at the ends.
set zones {
    {
        {
            {XR1LA r 491 {da1 cm1 VSS}} {XR1LB r 651 {sense1 cm1 VSS}}
            {XV1RC r 851 {VDD source1 VSS}} {XV1RV r 601 {vr1 diode1 VSS}}
        } {
            {XL1A1 n {20 0.5} {da1 IN tail1a VSS}} {XL1B1 n {10 0.5} {sense1 vr1 tail1a VSS}}
            {XL1A2 n {10 0.5} {da1 IN tail1b VSS}} {XL1B2 n {20 0.5} {sense1 vr1 tail1b VSS}}
            {XL1SA n {4 4} {tail1a NB VSS VSS}} {XL1SB n {4 4} {tail1b NB VSS VSS}}
            {XL1C n {7 1} {cm1 cm1 VSS VSS}} {XV1D n {20 0.5} {diode1 diode1 VSS VSS}}
        } {
            {XL1PA p {8 3} {da1 PB VDD VDD}} {XL1PB p {8 3} {sense1 PB VDD VDD}}
            {XL1PC p {8 6} {cm1 PB VDD VDD}}
            {XV1C p {4 1} {vr1 ctl1 source1 VDD}} {XV1P p {4 16} {vr1 PB VDD VDD}}
        }
    } {
        {
            {XF1A r 501 {sense1 filt1a VSS}} {XF1B r 501 {filt1a filt1b VSS}}
            {XF1C r 501 {filt1b filt1c VSS}} {XF1D r 501 {filt1c filt1 VSS}}
        } {
            {DN1 n {5.6 1} {VSS VSS VSS VSS}}
            {XG1A1N n {5.6 1} {n1a sense1 VSS VSS}} {XR1AN n {5.6 1} {setp1 setp1 VSS VSS}}
            {XG1A2N n {5.6 1} {n1a sense1 VSS VSS}} {XR1BN n {5.6 1} {setp1 setp1 VSS VSS}}
            {XG1A3N n {5.6 1} {n1a sense1 VSS VSS}} {XR1CN n {5.6 1} {setp1 setp1 VSS VSS}}
            {DN2 n {5.6 1} {VSS VSS VSS VSS}}
            {DN3 n {1.61 2} {VSS VSS VSS VSS}}
            {XG1A1D n {1.61 2} {n1a n1a VSS VSS}} {XR1AD n {1.61 2} {setp1 setp1 VSS VSS}}
            {XG1A2D n {1.61 2} {n1a n1a VSS VSS}} {XR1BD n {1.61 2} {setp1 setp1 VSS VSS}}
            {XG1A3D n {1.61 2} {n1a n1a VSS VSS}} {XR1CD n {1.61 2} {setp1 setp1 VSS VSS}}
            {DN4 n {1.61 2} {VSS VSS VSS VSS}}
            {XG1BN n {4.2 1} {n1b n1a VSS VSS}} {XG1BD n {3.22 2} {n1b n1b VSS VSS}}
            {XG1BC n {0.42 0.5} {VDD vclamp n1b VSS}}
            {XG1CN n {4.2 1} {gout1 n1b VSS VSS}} {XG1CD n {3.22 2} {gout1 gout1 VSS VSS}}
            {XG1CC n {0.42 0.5} {VDD vclamp gout1 VSS}}
        } {
            {DP1 p {8 6} {VDD VDD VDD VDD}}
            {XG1A1P p {8 6} {n1a PB VDD VDD}} {XR1AP p {8 6} {setp1 PB VDD VDD}}
            {XG1A2P p {8 6} {n1a PB VDD VDD}} {XR1BP p {8 6} {setp1 PB VDD VDD}}
            {XG1A3P p {8 6} {n1a PB VDD VDD}} {XR1CP p {8 6} {setp1 PB VDD VDD}}
            {DP2 p {8 6} {VDD VDD VDD VDD}}
            {XG1BP p {8 6} {n1b PB VDD VDD}} {XG1CP p {8 6} {gout1 PB VDD VDD}}
        }
    } {
        {
            {XL2R r 120 {source2a source2b VSS}}
            {XR2LA r 401 {da2 cm2 VSS}} {XR2LB r 501 {sense2 cm2 VSS}}
            {XV2RC r 1201 {VDD source2 VSS}} {XV2RV r 2001 {vr2 VSS VSS}}
        } {
            {XL2SA n {4 10} {da2 NB VSS VSS}} {XL2SB n {4 10} {sense2 NB VSS VSS}}
            {XL2C n {9 1} {cm2 cm2 VSS VSS}}
            {XG2AN n {5 1} {n2a sense2 VSS VSS}} {XG2AD n {2 1} {n2a n2a VSS VSS}}
            {XG2AC n {0.42 0.5} {VDD vclamp n2a VSS}}
            {XR2N n {5 1} {setp2 setp2 VSS VSS}} {XR2D n {2 1} {setp2 setp2 VSS VSS}}
            {XR2C n {0.42 0.5} {VDD vclamp setp2 VSS}}
            {XG2BN n {5 1} {gout2 n2a VSS VSS}} {XG2BD n {2 1} {gout2 gout2 VSS VSS}}
            {XG2BC n {0.42 0.5} {VDD vclamp gout2 VSS}}
        } {
            {XL2A p {8 0.5} {da2 gout1 source2a VDD}} {XL2B p {8 0.5} {sense2 vr2 source2b VDD}}
            {XL2TA p {8 5} {source2a PB VDD VDD}} {XL2TB p {8 5} {source2b PB VDD VDD}}
            {XL2PC p {8 12} {cm2 PB VDD VDD}}
            {XV2C p {4 1} {vr2 ctl2 source2 VDD}} {XV2P p {8 16} {vr2 PB VDD VDD}}
            {XG2AP p {16 12} {n2a PB VDD VDD}} {XR2P p {16 12} {setp2 PB VDD VDD}}
            {XG2BP p {16 12} {gout2 PB VDD VDD}}
        }
    } {
        {
            {XF2A r 501 {sense2 filt2a VSS}} {XF2B r 501 {filt2a filt2b VSS}}
            {XF2C r 501 {filt2b filt2c VSS}} {XF2D r 501 {filt2c filt2 VSS}}
        } {
            {XG3AN n {8 1} {OUT gout2 VSS VSS}} {XG3AD n {1 1} {OUT OUT VSS VSS}}
            {XG3AC n {0.42 0.5} {VDD vclamp_last OUT VSS}}
            {XG3BN n {8 1} {OUT gout2 VSS VSS}} {XG3BD n {1 1} {OUT OUT VSS VSS}}
            {XG3BC n {0.42 0.5} {VDD vclamp_last OUT VSS}}
            {XR3AN n {8 1} {REF REF VSS VSS}} {XR3AD n {1 1} {REF REF VSS VSS}}
            {XR3AC n {0.42 0.5} {VDD vclamp_last REF VSS}}
            {XR3BN n {8 1} {REF REF VSS VSS}} {XR3BD n {1 1} {REF REF VSS VSS}}
            {XR3BC n {0.42 0.5} {VDD vclamp_last REF VSS}}
            {XKD n {8.4 0.5} {vclamp vclamp clampref VSS}}
            {XKGN n {2.5 1} {clampref clampref VSS VSS}} {XKGD n {1 1} {clampref clampref VSS VSS}}
            {XKGC n {0.42 0.5} {VDD vclamp clampref VSS}}
            {XK3D n {8.4 0.5} {vclamp_last vclamp_last clampref_last VSS}}
            {XK3GN n {4 1} {clampref_last clampref_last VSS VSS}} {XK3GD n {0.5 1} {clampref_last clampref_last VSS VSS}}
            {XK3GC n {0.42 0.5} {VDD vclamp_last clampref_last VSS}}
            {XPLN n {4 2} {pb_last NB VSS VSS}}
        } {
            {XG3AP p {16 12} {OUT pb_last VDD VDD}} {XG3BP p {16 12} {OUT pb_last VDD VDD}}
            {XR3AP p {16 12} {REF pb_last VDD VDD}} {XR3BP p {16 12} {REF pb_last VDD VDD}}
            {XKP p {8 16} {vclamp PB VDD VDD}} {XKGP p {8 12} {clampref PB VDD VDD}}
            {XK3P p {8 16} {vclamp_last pb_last VDD VDD}} {XK3GP p {8 12} {clampref_last pb_last VDD VDD}}
            {XPLP p {8 2} {pb_last pb_last VDD VDD}}
        }
    } {
        {
            {XO1RM r 3001 {mirror1a VSS VSS}} {XO1RN r 3001 {mirror1b VSS VSS}}
        } {
            {XO1M n {2 20} {omirror1 omirror1 mirror1a VSS}} {XO1N n {2 20} {ctl1 omirror1 mirror1b VSS}}
            {XB1S n {13 4} {ebase1 NB VSS VSS}}
        } {
            {XO1T p {1.6 16} {otail1 PB VDD VDD}}
            {DP3 p {20 10} {VDD VDD VDD VDD}}
            {XO1A1 p {20 10} {omirror1 setp1 otail1 VDD}} {XO1B1 p {20 10} {ctl1 filt1 otail1 VDD}}
            {XO1B2 p {20 10} {ctl1 filt1 otail1 VDD}} {XO1A2 p {20 10} {omirror1 setp1 otail1 VDD}}
            {DP4 p {20 10} {VDD VDD VDD VDD}}
            {XB1D p {4 1.5} {ebase1 ebase1 VDD VDD}}
        }
    } {
        {
            {XO2RM r 3001 {mirror2a VSS VSS}} {XO2RN r 3001 {mirror2b VSS VSS}}
        } {
            {XO2M n {2 20} {omirror2 omirror2 mirror2a VSS}} {XO2N n {2 20} {ctl2 omirror2 mirror2b VSS}}
            {XB2S n {10 4} {ebase2 NB VSS VSS}}
        } {
            {XO2T p {5.5 16} {otail2 PB VDD VDD}}
            {DP5 p {20 10} {VDD VDD VDD VDD}}
            {XO2A1 p {20 10} {omirror2 setp2 otail2 VDD}} {XO2B1 p {20 10} {ctl2 filt2 otail2 VDD}}
            {XO2B2 p {20 10} {ctl2 filt2 otail2 VDD}} {XO2A2 p {20 10} {omirror2 setp2 otail2 VDD}}
            {DP6 p {20 10} {VDD VDD VDD VDD}}
            {XB2D p {8 2} {ebase2 ebase2 VDD VDD}}
        }
    }
}

# CAPACITOR ROWS
# Loop 1 along the bottom, loop 2 along the top, each under or over the zones it serves.
set bottom_caps {
    {XV1F1 c {22.2 22.2} {vr1 VSS}} {XV1F2 c {22.2 22.2} {vr1 VSS}}
    {XF1 c {12 12} {filt1 VSS}}
    {XE1A1 c {22.2 22.2} {ctl1 ebase1}} {XE1A2 c {22.2 22.2} {ctl1 ebase1}}
    {XE1B1 c {22.2 22.2} {ctl1 ebase1}} {XE1B2 c {22.2 22.2} {ctl1 ebase1}}
    {XE1C1 c {22.2 22.2} {ctl1 ebase1}} {XE1C2 c {22.2 22.2} {ctl1 ebase1}}
    {XE1D1 c {22.2 22.2} {ctl1 ebase1}} {XE1D2 c {22.2 22.2} {ctl1 ebase1}}
    {XE1E1 c {22.2 22.2} {ctl1 ebase1}} {XE1E2 c {22.2 22.2} {ctl1 ebase1}}
    {XB1C c {22.4 22.4} {VDD ebase1}}
    {XKF c {10 10} {vclamp VSS}}
    {XK3F c {10 10} {vclamp_last VSS}}
}
set top_caps {
    {XPLC1 c {27.9 27.9} {VDD pb_last}} {XPLC2 c {27.9 27.9} {VDD pb_last}}
    {XPLC3 c {27.9 27.9} {VDD pb_last}} {XPLC4 c {27.9 27.9} {VDD pb_last}}
    {XB2C c {22.4 22.4} {VDD ebase2}}
    {XV2F c {15 15} {vr2 VSS}}
    {XF21 c {22.2 22.2} {filt2 VSS}} {XF22 c {22.2 22.2} {filt2 VSS}}
    {XE2A1 c {22.2 22.2} {ctl2 ebase2}} {XE2A2 c {22.2 22.2} {ctl2 ebase2}}
    {XE2B1 c {22.2 22.2} {ctl2 ebase2}} {XE2B2 c {22.2 22.2} {ctl2 ebase2}}
    {XE2C1 c {22.2 22.2} {ctl2 ebase2}} {XE2C2 c {22.2 22.2} {ctl2 ebase2}}
    {XE2D1 c {22.2 22.2} {ctl2 ebase2}} {XE2D2 c {22.2 22.2} {ctl2 ebase2}}
    {XE2E1 c {22.2 22.2} {ctl2 ebase2}} {XE2E2 c {22.2 22.2} {ctl2 ebase2}}
}

# TRACK ORDER
# Bottom to top in every channel. OUT runs between the supplies, and REF away from OUT and
# gout2. The loop filters, the E plates and the control nodes sit above a VSS guard track,
# away from the stage outputs.
set order {
    VSS OUT VDD NB PB IN da1 sense1 tail1a tail1b cm1 n1a n1b gout1 vclamp clampref
    vclamp_last clampref_last
    da2 sense2 source2a source2b cm2 n2a gout2 pb_last REF setp1 setp2
    omirror1 omirror2 mirror1a mirror1b mirror2a mirror2b otail1 otail2
    source1 source2 diode1 filt1a filt1b filt1c filt2a filt2b filt2c
    guard vr1 vr2 filt1 filt2 ctl1 ebase1 ctl2 ebase2
}
set quiet {vr1 vr2 filt1 filt2 ctl1 ebase1 ctl2 ebase2}

# ROWS AND CHANNELS
# A row is {direction entries}, with entries placed at their own x. Channel k lies between
# rows k and k + 1; a row that rises uses the channel above it, one that drops the one below.
set left 6.0
set output_zone 3
set output_gap 4.0
set zone_x {}
set x $left
foreach zone $zones {
    if {[llength $zone_x] == $output_zone + 1} {
        set x [expr {$x + $output_gap}]
    }
    lappend zone_x $x
    set widest 0
    foreach group $zone {
        set width 0
        foreach entry $group {
            set width [expr {$width + [lindex [outline [lindex $entry 1] [lindex $entry 2]] 0] + $device_gap}]
        }
        set widest [expr {max($widest, $width)}]
    }
    set x [expr {$x + $widest + $zone_gap}]
}
set zone_end $x

# OUT and REF leave through the gap after the last stage, which the top capacitors keep clear.
set lead_low [expr {[lindex $zone_x [expr {$output_zone + 1}]] - $zone_gap - $output_gap}]
set lead_high [lindex $zone_x [expr {$output_zone + 1}]]

proc spread {entries x {keep_clear {}}} {
    global device_gap
    set placed {}
    foreach entry $entries {
        set width [lindex [outline [lindex $entry 1] [lindex $entry 2]] 0]
        if {$keep_clear ne "" && $x < [lindex $keep_clear 1] && $x + $width > [lindex $keep_clear 0]} {
            set x [lindex $keep_clear 1]
        }
        lappend placed [list $x $entry]
        set x [expr {$x + $width + $device_gap}]
    }
    return $placed
}

set rows {}
lappend rows [list up [spread $bottom_caps $left]]
foreach group {0 1 2} {
    set placed {}
    foreach zone $zones start $zone_x {
        lappend placed {*}[spread [lindex $zone $group] $start]
    }
    lappend rows [list up $placed]
}
lappend rows [list down [spread $top_caps $left [list $lead_low $lead_high]]]

proc row_nets {row} {
    set nets {}
    foreach item [lindex $row 1] {
        lappend nets {*}[lindex $item 1 3]
    }
    return $nets
}

set channel_count [expr {[llength $rows] - 1}]
set channel_tracks {}
for {set k 0} {$k < $channel_count} {incr k} {
    set nets {}
    if {[lindex $rows $k 0] eq "up"} {
        lappend nets {*}[row_nets [lindex $rows $k]]
    }
    if {[lindex $rows [expr {$k + 1}] 0] eq "down"} {
        lappend nets {*}[row_nets [lindex $rows [expr {$k + 1}]]]
    }
    set present {}
    foreach net $order {
        if {$net eq "guard"} {
            foreach quiet_net $quiet {
                if {$quiet_net in $nets} {
                    lappend present guard
                    break
                }
            }
        } elseif {$net in $nets} {
            lappend present $net
        }
    }
    lappend channel_tracks $present
}

# PLACEMENT
set y 0.0
set track_y {}
set channel_pins {}
for {set k 0} {$k < $channel_count} {incr k} {
    lappend track_y [dict create]
    lappend channel_pins {}
}
set right $zone_end
set k 0
foreach row $rows {
    lassign $row direction items
    set top $y
    foreach item $items {
        lassign $item x entry
        set pins [place $entry $x $y $direction]
        set channel [expr {$direction eq "up" ? $k : $k - 1}]
        lset channel_pins $channel [concat [lindex $channel_pins $channel] $pins]
        set top [expr {max($top, $y + [lindex [outline [lindex $entry 1] [lindex $entry 2]] 1])}]
        set right [expr {max($right, $x + [lindex [outline [lindex $entry 1] [lindex $entry 2]] 0])}]
    }
    if {$k < $channel_count} {
        set base [expr {$top + $channel_margin + $track_width / 2}]
        set tracks [dict create]
        foreach net [lindex $channel_tracks $k] {
            dict set tracks $net $base
            set base [expr {$base + $track_pitch}]
        }
        lset track_y $k $tracks
        set y [expr {$base - $track_pitch + $track_width / 2 + $channel_margin}]
    } else {
        set y $top
    }
    incr k
}
set height $y


# RISERS
# A net of more than one channel climbs on metal4 at the first free place from the median
# of its pins. Metal4 already holds the MIM plate stubs in the outer channels.
set taken {}
for {set k 0} {$k < $channel_count} {incr k} {
    foreach pin [lindex $channel_pins $k] {
        lassign $pin net x y layer
        if {$layer eq "m4"} {
            set ty [dict get [lindex $track_y $k] $net]
            lappend taken [list $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
        }
    }
}

proc free_at {x low high} {
    global taken riser_width riser_space
    foreach segment $taken {
        lassign $segment sx slow shigh
        if {abs($x - $sx) < $riser_width + $riser_space && $low < $shigh + 1.0 && $high > $slow - 1.0} {
            return 0
        }
    }
    return 1
}

set riser_x [dict create]
foreach net $order {
    if {$net in {VDD VSS guard}} {
        continue
    }
    set ys {}
    set xs {}
    for {set k 0} {$k < $channel_count} {incr k} {
        if {[dict exists [lindex $track_y $k] $net]} {
            lappend ys [dict get [lindex $track_y $k] $net]
            foreach pin [lindex $channel_pins $k] {
                if {[lindex $pin 0] eq $net} {
                    lappend xs [lindex $pin 1]
                }
            }
        }
    }
    if {[llength $ys] < 2} {
        continue
    }
    set xs [lsort -real $xs]
    set median [lindex $xs [expr {[llength $xs] / 2}]]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    for {set step 0} {$step < 2000} {incr step} {
        set x [grid [expr {$median + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]]
        if {[free_at $x $low $high]} {
            break
        }
    }
    dict set riser_x $net $x
    lappend taken [list $x $low $high]
    set half [expr {$riser_width / 2}]
    paint_box metal4 [expr {$x - $half}] [expr {$low - 0.2}] [expr {$x + $half}] [expr {$high + 0.2}]
    foreach ty $ys {
        via34 $x $ty
    }
}

# PORT LEADS AND SUPPLY RISERS
# Signal ports leave on metal2 to the top edge, IN, NB and PB beside the first zone and
# OUT and REF beside the last stage, apart from each other. The supplies climb at the right edge
# to straps along the bottom and top.
set bottom_edge -5.0
set vss_strap -4.0
set vdd_strap [expr {$height + 2.5}]
set top_edge [expr {$height + 3.5}]
set supply_x [dict create VSS [expr {$right + 2.0}] VDD [expr {$right + 3.0}]]
set width [expr {$right + 4.5}]
set lead_x [dict create IN 1.5 NB 2.75 PB 4.0 OUT [expr {$lead_low + 1.5}] REF [expr {$lead_high - 1.5}]]
set lead_channel [dict create]
dict for {net x} $lead_x {
    for {set k 0} {$k < $channel_count} {incr k} {
        if {[dict exists [lindex $track_y $k] $net]} {
            dict set lead_channel $net $k
        }
    }
}

# TRACKS AND STUBS
set labelled {}
set ports {IN OUT REF NB PB VDD VSS}
for {set k 0} {$k < $channel_count} {incr k} {
    set tracks [lindex $track_y $k]
    set pins [lindex $channel_pins $k]
    set all_xs {}
    foreach pin $pins {
        lappend all_xs [lindex $pin 1]
    }
    dict for {net ty} $tracks {
        set xs {}
        if {$net eq "guard"} {
            set xs [list [tcl::mathfunc::min {*}$all_xs] [dict get $supply_x VSS]]
        } else {
            foreach pin $pins {
                if {[lindex $pin 0] eq $net} {
                    lappend xs [lindex $pin 1]
                }
            }
        }
        foreach {table key} [list $riser_x $net $supply_x $net] {
            if {[dict exists $table $key]} {
                lappend xs [dict get $table $key]
            }
        }
        if {[dict exists $lead_channel $net] && [dict get $lead_channel $net] == $k} {
            lappend xs [dict get $lead_x $net]
        }
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set high [expr {max([tcl::mathfunc::max {*}$xs] + 0.3, $low + 0.8)}]
        paint_box metal3 $low [expr {$ty - $track_width / 2}] $high [expr {$ty + $track_width / 2}]
        if {$net ne "guard" && $net ni $labelled && $net ni $ports} {
            label_at $net [expr {$low + 0.2}] $ty metal3
            lappend labelled $net
        }
    }

    foreach pin $pins {
        lassign $pin net x y layer
        set ty [dict get $tracks $net]
        set reach [expr {$ty > $y ? 1 : -1}]
        if {$layer eq "m1"} {
            via12 $x $y
            set half [expr {$stub_width / 2}]
            paint_box metal2 [expr {$x - $half}] [expr {$y - $reach * 0.16}] [expr {$x + $half}] [expr {$ty + $reach * 0.2}]
            via23 $x $ty
        } else {
            set half [expr {$plate_stub_width / 2}]
            paint_box metal4 [expr {$x - $half}] [expr {$y - $reach * 0.3}] [expr {$x + $half}] [expr {$ty + $reach * 0.2}]
            via34 $x $ty
        }
    }
}

# SUPPLIES
paint_box metal3 0 [expr {$bottom_edge}] $width [expr {$vss_strap + 1.0}]
paint_box metal3 0 [expr {$vdd_strap - 1.0}] $width $top_edge
dict for {net x} $supply_x {
    set ys [list [expr {$net eq "VSS" ? $vss_strap : $vdd_strap}]]
    for {set k 0} {$k < $channel_count} {incr k} {
        foreach track [list $net [expr {$net eq "VSS" ? "guard" : ""}]] {
            if {[dict exists [lindex $track_y $k] $track]} {
                lappend ys [dict get [lindex $track_y $k] $track]
            }
        }
    }
    set half [expr {$stub_width / 2}]
    paint_box metal2 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach ty $ys {
        via23 $x $ty
    }
}

# PORTS
set index 1
foreach net $ports {
    if {$net eq "VSS"} {
        label_at VSS 1.0 $vss_strap metal3
    } elseif {$net eq "VDD"} {
        label_at VDD 1.0 $vdd_strap metal3
    } else {
        set x [dict get $lead_x $net]
        set ty [dict get [lindex $track_y [dict get $lead_channel $net]] $net]
        paint_box metal2 [expr {$x - $stub_width / 2}] [expr {$ty - 0.2}] [expr {$x + $stub_width / 2}] $top_edge
        via23 $x $ty
        label_at $net $x [expr {$top_edge - 0.2}] metal2
    }
    port make $index
    incr index
}

select top cell
gds write sdl_postamp
quit -noprompt
