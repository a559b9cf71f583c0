# Postamplifier of starved push-pull pairs with both replica-bias loops, drawn from the kit's
# device generators. Sizes and nets come from the schematic. Run from the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc sdl_postamp.tcl

drc off
units internal
snap internal
cellname create sdl_postamp
load sdl_postamp

# RULES
# Widths and pitches in um
set stub_width 0.28
set plate_stub_width 0.34
set track_width 0.34
set track_pitch 0.80
set track_space 0.50
set riser_width 0.34
set riser_space 0.40
set device_gap 0.50
set well_gap 2.00
set row_gap 1.50
set channel_margin 1.20
set left 4.5
set segment 28.0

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

# SCHEMATIC
# A name listed more than once below is drawn as that many equal fingers, or for a MIM
# capacitor as its m units.
set sizes [dict create]
set wiring [dict create]
set file [open [file join [file dirname [info script]] .. ip sdl_postamp.spice]]
foreach line [split [read $file] \n] {
    set words [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
    set model [lsearch $words sky130_fd_pr__*]
    if {![string match X* [lindex $words 0]] || $model < 0} {
        continue
    }
    set values [dict create w 0.35 m 1]
    foreach word [lrange $words $model end] {
        if {[regexp {^(\w+)=([\d.]+)$} $word -> key value]} {
            dict set values [string tolower $key] $value
        }
    }
    regexp {nfet|pfet|res|cap} [lindex $words $model] kind
    dict set sizes [lindex $words 0] [list [dict get {nfet n pfet p res r cap c} $kind] \
        [dict get $values w] [dict get $values l] [dict get $values m]]
    dict set wiring [lindex $words 0] [lrange $words 1 [expr {$model - 1}]]
}
close $file

# DEVICES
# An entry is an instance name, {name nets} to draw it with its pins on those nets in that
# order, or {gap width}.
proc shape {entry} {
    global sizes fingers
    lassign [dict get $sizes [lindex $entry 0]] kind w l
    if {$kind in {n p}} {
        set w [expr {$w / [dict get $fingers [lindex $entry 0]]}]
    }
    return [list $kind $w $l]
}

proc nets {entry} {
    global wiring
    if {[llength $entry] > 1} {
        return [lindex $entry 1]
    }
    return [dict get $wiring $entry]
}

proc mos_edge {kind} {
    return [expr {$kind eq "p" ? 0.83 : 0.785}]
}

# Magic reads a snake of nx segments of length l as nx * (l + 0.13) - 4.29 um, so l is chosen
# to make that the schematic's length.
proc resistor_shape {total} {
    global segment
    set nx [expr {2 * int(ceil($total / (2 * $segment)))}]
    set l [expr {round((($total + 4.29) / $nx - 0.13) * 100) / 100.0}]
    return [list $nx $l]
}

# Outline from lower left corner
proc outline {entry} {
    if {[lindex $entry 0] eq "gap"} {
        return [list [lindex $entry 1] 0]
    }
    lassign [shape $entry] kind w l
    switch $kind {
        n - p {
            return [list [expr {$l + 1.43}] [expr {$w + 2 * [mos_edge $kind]}]]
        }
        r {
            lassign [resistor_shape $l] nx l
            return [list [expr {2 * (($nx - 1) * 0.415 + 0.74)}] [expr {$l + 1.13}]]
        }
        c {
            # A MIM plate keeps 1.34 um from the next cap's bottom plate (capm.11).
            return [list [expr {$w + 2.86}] [expr {$l + 0.4}]]
        }
    }
}

# PINS
# A pin is {net x y layer}. Resistors and capacitors always face the channel below their row.
# NMOS bodies in a row that faces up get no pin: a rail ties their guard rings to VSS.
proc pins {entry x y direction} {
    set nets [nets $entry]
    lassign [shape $entry] kind w l
    set reach [expr {$direction eq "up" ? 1 : -1}]
    switch $kind {
        n - p {
            lassign $nets drain gate source bulk
            set edge [mos_edge $kind]
            set gate_x [expr {$x + $l / 2.0 + 0.715}]
            set side [expr {$l / 2.0 + 0.19}]
            set middle [expr {$y + $w / 2.0 + $edge}]
            set contact [expr {$middle + $reach * ($w / 2.0 - 0.16)}]
            set found [list [list $source [expr {$gate_x - $side}] $contact m1] \
                [list $gate $gate_x [expr {$middle + $reach * ($w / 2.0 + 0.275)}] m1] \
                [list $drain [expr {$gate_x + $side}] $contact m1]]
            if {$kind eq "p" || $reach < 0} {
                lappend found [list $bulk [expr {$gate_x + $l / 2.0 + 0.62}] [expr {$middle + $reach * ($w / 2.0 + $edge)}] m1]
            }
            return $found
        }
        r {
            lassign [resistor_shape $l] nx
            set span [expr {($nx - 1) * 0.83}]
            return [list [list [lindex $nets 0] [expr {$x + 0.74}] [expr {$y + 2.165}] m1] \
                [list [lindex $nets 1] [expr {$x + 0.74 + $span}] [expr {$y + 2.165}] m1] \
                [list VSS [expr {$x + 1.18 + $span}] $y m1]]
        }
        c {
            return [list [list [lindex $nets 0] [expr {$x + $w / 2.0 + 0.2}] [expr {$y + 0.7}] m4] \
                [list [lindex $nets 1] [expr {$x + $w + 1.6}] [expr {$y + 0.4}] m4]]
        }
    }
}

# The generator reuses an instance of the same name, so each finger gets a name of its own.
proc draw {entry x y direction} {
    global drawn
    set name [lindex $entry 0]
    if {[dict incr drawn $name] > 1} {
        set name ${name}_[dict get $drawn $name]
    }
    lassign [shape $entry] kind w l
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    switch $kind {
        n - p {
            set device [expr {$kind eq "n" ? "nfet_01v8" : "pfet_01v8"}]
            set ring [expr {$direction eq "up" ? "viagt" : "viagb"}]
            magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf 1 $ring 100
        }
        r {
            # Metal1 on both snake ends
            lassign [resistor_shape $l] nx l
            magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $nx snake 1 viagb 100
            foreach end [list [expr {$x + 0.74}] [expr {$x + 0.74 + ($nx - 1) * 0.83}]] {
                square mcon $end [expr {$y + 1.015}] 0.17
                paint_box metal1 [expr {$end - 0.16}] [expr {$y + 0.815}] [expr {$end + 0.16}] [expr {$y + 2.415}]
            }
        }
        c {
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
        }
    }
}

# PAIRS
# Every other pair is turned end for end, so that each net between two pairs spans one zone.
proc pair {stage {turned 0}} {
    set nmos [list X${stage}1D X${stage}1N X${stage}S X${stage}2N X${stage}2D]
    set pmos [list X${stage}1P X${stage}2P X${stage}T]
    if {$turned} {
        return [list [lreverse $nmos] [lreverse $pmos]]
    }
    return [list $nmos $pmos]
}

# FAST ZONES
# NMOS under PMOS, in signal order
set zones [list {
    {XC1A XC1S XC1B XL1SA XL1SB XL1A XL1B XL1B XL1A XL1A XL1B XL1B XL1A}
    {XV1P XV1C XC1D XL1PB XL1PA}
} [pair R1] [pair G1A] [pair G1B 1] [pair G1C] {
    {XB2E XT2B XL2SB XC2A XC2S XC2B XL2SA XT2A}
    {XL2TB XL2B XL2A XL2TA XB2Q XC2D}
} [pair R2] [pair G2A] [pair G2B 1] [pair G2C] [pair G3 1]]

# SLOW ROWS
# Each row is {devices capacitors}, the capacitors a band along its foot over the resistors.
# A gap in a band leaves a corridor for risers, which cannot cross a MIM plate.
set slow_rows {
    {
        {{XR1LB {cm1 sense1}} XF1A {XF1E {filtb1a sense1b}} XR1LA XL1R
         XL2R {XR2LB {cm2 sense2}} XF2A {XF2E {filtb2a sense2b}} XR2LA}
        {XF1 XF1N XV1F XV1F {gap 8} XF2 XF2N}
    } {
        {XO1T XO1A XO1B XO1B XO1A XB1D
         XB2P XO2A XO2B XO2B XO2A XO2T
         XV1D XV1D XB1S XB2D XV1RC XF1D XF1H}
        {XB1C XB1C XB1C XB1C {gap 8} XB2C XB2C XB2C XB2C}
    } {
        {XO1RM XO1M XO1N XO1RN}
        {XE1A XE1A XE1B XE1B {gap 8} XE1C XE1C XE1D XE1D}
    } {
        {XO2RM XO2M XO2N XO2RN}
        {XE1E XE1E XE2E XE2E {gap 8} XE2D XE2D XE2C XE2C}
    } {
        {XF1F XF1G XF1B XF1C XF2F XF2G XF2H XF2B XF2C XF2D XV1RV}
        {XE2A XE2A XE2B XE2B}
    }
}

# FINGERS
# Check against the schematic
set fingers [dict create]
foreach entry [concat {*}[concat {*}$zones] {*}[concat {*}$slow_rows]] {
    if {[lindex $entry 0] ne "gap" && ![dict exists $sizes [lindex $entry 0]]} {
        error "[lindex $entry 0] is not in the schematic"
    }
    dict incr fingers [lindex $entry 0]
}
dict for {name size} $sizes {
    if {![dict exists $fingers $name] || ([lindex $size 0] eq "c" && [dict get $fingers $name] != [lindex $size 3])} {
        error "$name is not drawn as the schematic has it"
    }
}

# PLACEMENT ALONG X
# Well spacing around PMOS
proc gap_between {previous entry} {
    global device_gap well_gap
    if {$previous eq "" || "gap" in [list [lindex $previous 0] [lindex $entry 0]]} {
        return 0
    }
    set kinds [list [lindex [shape $previous] 0] [lindex [shape $entry] 0]]
    if {"p" in $kinds && ([lindex $kinds 0] ne [lindex $kinds 1] || [lindex [nets $previous] 3] ne [lindex [nets $entry] 3])} {
        return $well_gap
    }
    return $device_gap
}

proc spread {entries x direction} {
    set placed {}
    set previous {}
    foreach entry $entries {
        set x [expr {$x + [gap_between $previous $entry]}]
        if {[lindex $entry 0] ne "gap"} {
            lappend placed [list $x $entry $direction]
        }
        set x [expr {$x + [lindex [outline $entry] 0]}]
        set previous $entry
    }
    return [list $placed $x]
}

# Fast rows by zone
set nmos_row {}
set pmos_row {}
set x $left
foreach zone $zones {
    lassign [spread [lindex $zone 0] $x up] placed nmos_end
    lappend nmos_row {*}$placed
    lassign [spread [lindex $zone 1] $x down] placed pmos_end
    lappend pmos_row {*}$placed
    set x [expr {max($nmos_end, $pmos_end) + $well_gap}]
}
set rows [list $nmos_row $pmos_row]
set guard_row 2

# Slow rows from the left
foreach row $slow_rows {
    lappend rows [concat [lindex [spread [lindex $row 0] $left down] 0] [lindex [spread [lindex $row 1] $left down] 0]]
}

set right 0
foreach row $rows {
    foreach item $row {
        set right [expr {max($right, [lindex $item 0] + [lindex [outline [lindex $item 1]] 0])}]
    }
}
set row_height [lmap row $rows {tcl::mathfunc::max 0 {*}[lmap item $row {lindex [outline [lindex $item 1]] 1}]}]

# Align to the facing channel
proc item_y {item y height} {
    lassign $item x entry direction
    if {$direction eq "up"} {
        return [expr {$y + $height - [lindex [outline $entry] 1]}]
    }
    return $y
}

# CHANNELS
# Slot 3k is the channel below row k, 3k + 1 the row and 3k + 2 the channel above it.
set supply_x [dict create VSS [expr {$right + 1.5}] VDD [expr {$right + 2.5}]]
set lead_x [dict create IN 1.0 NB 2.0 PB 3.0]
set edge [expr {$right + 4.0}]

# Pins and MIM obstacles
set slot_pins [dict create]
set net_slots [dict create]
set obstacles {}
set index 0
foreach row $rows height $row_height {
    foreach item $row {
        lassign $item x entry direction
        set slot [expr {3 * $index + ($direction eq "up" ? 2 : 0)}]
        foreach pin [pins $entry $x [item_y $item 0 $height] $direction] {
            dict lappend slot_pins $slot $pin
            dict lappend net_slots [lindex $pin 0] $slot
        }
        if {[lindex [shape $entry] 0] eq "c"} {
            lappend obstacles [list [expr {$x + 0.39}] [expr {$x + [lindex [outline $entry] 0] - 1.0}] $slot [expr {$slot + 1}]]
        }
    }
    incr index
}

proc pins_of {net slot} {
    global slot_pins
    return [lmap pin [dict get $slot_pins $slot] {expr {[lindex $pin 0] eq $net ? [lindex $pin 1] : [continue]}}]
}

# RISERS
proc free_at {x low high} {
    global obstacles riser_width riser_space
    set clear [expr {$riser_width / 2 + $riser_space}]
    foreach obstacle $obstacles {
        lassign $obstacle from to first last
        if {$x + $clear > $from && $x - $clear < $to && $low <= $last && $high >= $first} {
            return 0
        }
    }
    return 1
}

# Search from the median
set riser_x [dict create]
dict for {net slots} $net_slots {
    set slots [lsort -integer -unique $slots]
    dict set net_slots $net $slots
    if {[llength $slots] < 2 || [dict exists $supply_x $net] || [dict exists $lead_x $net]} {
        continue
    }
    set ends {}
    foreach slot $slots {
        set places [pins_of $net $slot]
        lappend ends [tcl::mathfunc::min {*}$places] [tcl::mathfunc::max {*}$places]
    }
    set ends [lsort -real $ends]
    set median [expr {([lindex $ends [llength $slots]] + [lindex $ends [llength $slots]-1]) / 2}]
    for {set step 0} {$step < 4000} {incr step} {
        set x [grid [expr {$median + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]]
        if {$x > $left && $x < $right && [free_at $x [lindex $slots 0] [lindex $slots end]]} {
            break
        }
    }
    if {$step == 4000} {
        error "no room for the riser of $net"
    }
    dict set riser_x $net $x
    lappend obstacles [list [expr {$x - $riser_width / 2}] [expr {$x + $riser_width / 2}] [lindex $slots 0] [lindex $slots end]]
}

# TRACKS
# Nets with risers, the stage nodes among them, take the tracks nearest the row, so that their
# stubs stay short. Nets whose spans do not overlap share a track.
set slot_tracks [dict create]
dict for {slot found} $slot_pins {
    set spans {}
    foreach net [lsort -unique [lmap pin $found {lindex $pin 0}]] {
        set places [pins_of $net $slot]
        foreach table [list $riser_x $supply_x $lead_x] {
            if {[dict exists $table $net]} {
                lappend places [dict get $table $net]
            }
        }
        if {$net in {OUT OUTB} && $slot == 2} {
            lappend places $edge
        }
        set low [expr {[tcl::mathfunc::min {*}$places] - 0.3}]
        set high [expr {max([tcl::mathfunc::max {*}$places] + 0.3, $low + 0.8)}]
        lappend spans [list [expr {![dict exists $riser_x $net]}] $low $high $net]
    }
    set tracks {}
    set count 0
    foreach group {0 1} {
        set ends {}
        foreach span [lsort -real -index 1 $spans] {
            lassign $span order low high net
            if {$order == $group} {
                set index 0
                while {$index < [llength $ends] && [lindex $ends $index] + $track_space > $low} {
                    incr index
                }
                lset ends $index $high
                lappend tracks [list $net [expr {$count + $index}] $low $high]
            }
        }
        incr count [llength $ends]
    }
    if {$slot % 3 == 0} {
        set tracks [lmap track $tracks {lset track 1 [expr {$count - 1 - [lindex $track 1]}]}]
    }
    dict set slot_tracks $slot [list $count $tracks]
}

# PLACEMENT ALONG Y
proc lay_channel {slot y} {
    global slot_tracks track_y channel_margin track_pitch track_width
    if {![dict exists $slot_tracks $slot]} {
        return 0
    }
    lassign [dict get $slot_tracks $slot] count tracks
    foreach track $tracks {
        dict set track_y $slot [lindex $track 0] [expr {$y + $channel_margin + $track_width / 2 + [lindex $track 1] * $track_pitch}]
    }
    return [expr {2 * $channel_margin + ($count - 1) * $track_pitch + $track_width}]
}

set y 0.0
set row_y {}
set track_y [dict create]
for {set index 0} {$index < [llength $rows]} {incr index} {
    if {$index == $guard_row} {
        set guard_y [expr {$y + 1.0}]
        set y [expr {$y + 2.0}]
    }
    set y [expr {$y + [lay_channel [expr {3 * $index}] $y]}]
    lappend row_y $y
    set y [expr {$y + [lindex $row_height $index]}]
    set above [lay_channel [expr {3 * $index + 2}] $y]
    if {$above == 0 && ![dict exists $slot_tracks [expr {3 * $index + 3}]]} {
        set above $row_gap
    }
    set y [expr {$y + $above}]
}
set height $y

# DEVICES
set drawn [dict create]
foreach row $rows base $row_y tall $row_height {
    foreach item $row {
        lassign $item x entry direction
        draw $entry $x [item_y $item $base $tall] $direction
    }
}

# STUBS AND TRACKS
# Labels for probing
set ports {IN OUT OUTB NB PB VDD VSS}
set labelled {}
dict for {slot found} $slot_pins {
    set base [lindex $row_y [expr {$slot / 3}]]
    foreach pin $found {
        lassign $pin net x y layer
        set y [expr {$y + $base}]
        set level [dict get $track_y $slot $net]
        set reach [expr {$level > $y ? 1 : -1}]
        if {$layer eq "m1"} {
            via12 $x $y
            paint_box metal2 [expr {$x - $stub_width / 2}] [expr {$y - $reach * 0.16}] [expr {$x + $stub_width / 2}] [expr {$level + $reach * 0.2}]
            via23 $x $level
        } else {
            paint_box metal4 [expr {$x - $plate_stub_width / 2}] [expr {$y - $reach * 0.3}] [expr {$x + $plate_stub_width / 2}] [expr {$level + $reach * 0.2}]
            via34 $x $level
        }
    }
    foreach track [lindex [dict get $slot_tracks $slot] 1] {
        lassign $track net index low high
        set level [dict get $track_y $slot $net]
        paint_box metal3 $low [expr {$level - $track_width / 2}] $high [expr {$level + $track_width / 2}]
        if {$net ni $labelled && $net ni $ports} {
            label_at $net [expr {$low + 0.2}] $level metal3
            lappend labelled $net
        }
    }
}

# RISERS ON METAL4
dict for {net x} $riser_x {
    set levels [lmap slot [dict get $net_slots $net] {dict get $track_y $slot $net}]
    paint_box metal4 [expr {$x - $riser_width / 2}] [expr {[tcl::mathfunc::min {*}$levels] - 0.2}] \
        [expr {$x + $riser_width / 2}] [expr {[tcl::mathfunc::max {*}$levels] + 0.2}]
    foreach level $levels {
        via34 $x $level
    }
}

# GUARD AND RAIL
# A substrate tie runs across the block between the fast rows and the filters, OTAs and MIM
# capacitors. The rail joins the guard rings of the NMOS row along their top edge.
set rail [expr {[lindex $row_y 0] + [lindex $row_height 0]}]
paint_box metal1 $left [expr {$rail - 0.115}] [dict get $supply_x VSS] [expr {$rail + 0.115}]
paint_box psubdiff 0.5 [expr {$guard_y - 0.25}] [expr {$right + 0.5}] [expr {$guard_y + 0.25}]
paint_box psubdiffcont 0.7 [expr {$guard_y - 0.085}] [expr {$right + 0.3}] [expr {$guard_y + 0.085}]
paint_box locali 0.6 [expr {$guard_y - 0.15}] [expr {$right + 0.4}] [expr {$guard_y + 0.15}]
paint_box mcon 0.8 [expr {$guard_y - 0.085}] [expr {$right + 0.2}] [expr {$guard_y + 0.085}]
paint_box metal1 0.6 [expr {$guard_y - 0.16}] [dict get $supply_x VSS] [expr {$guard_y + 0.16}]

# SUPPLIES
set bottom -4.5
set top [expr {$height + 4.5}]
paint_box metal3 0 $bottom $edge [expr {$bottom + 2.0}]
paint_box metal3 0 [expr {$top - 2.0}] $edge $top
set port_at [dict create VSS [list 1.0 [expr {$bottom + 1.0}] metal3] VDD [list 1.0 [expr {$top - 1.0}] metal3]]

# Supply risers and port leads
dict for {net x} [dict merge $supply_x $lead_x] {
    set levels [lmap {slot tracks} $track_y {expr {[dict exists $tracks $net] ? [dict get $tracks $net] : [continue]}}]
    foreach level $levels {
        via23 $x $level
    }
    switch $net {
        VSS {
            via12 $x $guard_y
            via12 $x $rail
            via23 $x [expr {$bottom + 1.0}]
            lappend levels $guard_y $rail [expr {$bottom + 1.0}]
        }
        VDD {
            via23 $x [expr {$top - 1.0}]
            lappend levels [expr {$top - 1.0}]
        }
        default {
            dict set port_at $net [list $x [expr {$bottom + 0.3}] metal2]
            lappend levels [expr {$bottom + 0.2}]
        }
    }
    paint_box metal2 [expr {$x - $stub_width / 2}] [expr {[tcl::mathfunc::min {*}$levels] - 0.2}] \
        [expr {$x + $stub_width / 2}] [expr {[tcl::mathfunc::max {*}$levels] + 0.2}]
}

# PORTS
foreach net {OUT OUTB} {
    dict set port_at $net [list [expr {$edge - 0.3}] [dict get $track_y 2 $net] metal3]
}

# Order of the subcircuit
set index 1
foreach net $ports {
    label_at $net {*}[dict get $port_at $net]
    port make $index
    incr index
}

puts "sdl_postamp: [format %.2f $edge] x [format %.2f [expr {$top - $bottom}]] um"
select top cell
gds write sdl_postamp
quit -noprompt
