# Quadrature buffer qbuf, run from the repository root into build/layout

cellname rename (UNNAMED) qbuf
load qbuf

# Outline
# Every transistor is a one-finger unit. Tails and input pairs stand on the
# vss rail. Everything else is pulled in towards a channel of metal2 tracks
# with its sources led out to the rails, so gate and drain lines stay short.
# The height leaves room for pfet units up to 11.25 um.
set height 27.0
set rail 0.8
set nmos_base 1.5
set load_base 11.0
set inverter_nmos_top 11.2
set inverter_pmos_base 14.2

# Row positions follow the tail row, so the tails' count and pitch set the width
set tail_pitch 2.0
set tails_per_half 6
set centre [expr {5.2 + $tail_pitch * ($tails_per_half - 1) + 4.6}]
set chains [expr {$centre + 21.6}]
set width [expr {$chains + 19.2}]

# Net tracks in the channel, metal2, 0.5 um apart
# Tracks are drawn 0.2 um wide, only the vias 0.3 um, so neighbours keep
# 0.3 um apart and couple less.
# inp and inn sit on k0 and k4. With their pin stubs of 0.8 and 1.6 um the
# path from each pin to the far gate is then the same length. The two
# common nodes lie next to them and ibias between, so both inputs have
# alike neighbours.
# The inverter nets share four tracks end to end, which keeps the channel
# over the inverters short. Neighbouring tracks carry nets that swing in
# phase, except across tracks 10 and 11, where stage1_b runs beside
# stage1_a and out beside stage3_a.
set tracks {inp 0 common_a 1 ibias 2 common_b 3 inn 4 mirror_a 5 mirror_b 6
            amp_b 7 amp_a 8 gate_a 9 stage2_a 9 stage1_b 10
            out 10 stage1_a 11 stage3_a 11 gate_b 12 stage2_b 12 tap 12}
proc track {net} {
    global tracks
    return [expr {7.5 + 0.5 * [dict get $tracks $net]}]
}

# Drawing helpers
proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

set taps [dict create]
proc tap {net x} {
    global taps
    dict lappend taps $net $x
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect m4 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect via3 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

# Device geometry by gate length: gate line half width, diffusion stripe
# centre, inner edge of the drain riser, cell width
# Risers keep 0.29 um from the gate line, twice the rule, to halve the
# Miller coupling between an inverter's input and output lines.
proc geometry {type l} {
    if {$type eq "pfet_01v8_lvt"} { return {0.16 0.32 0.45 1.29} }
    if {$l >= 1.0} { return {0.23 0.645 0.65 1.58} }
    if {$l >= 0.5} { return {0.23 0.395 0.40 1.08} }
    if {[string match pfet* $type]} { return {0.16 0.22 0.45 1.09} }
    if {$l >= 0.3} { return {0.16 0.295 0.45 0.88} }
    return {0.16 0.22 0.45 0.73}
}

# One-finger transistor centred on x with its diffusion from y up. Returns
# the diffusion's y range and the edge of the gate contact that faces the
# channel (above an nfet, below a pfet).
proc unit {name type w l x y} {
    lassign [geometry $type $l] gate stripe riser span
    if {[string match nfet* $type]} {
        box [um [expr {$x - $span / 2}]] [um [expr {$y - 0.13}]] \
            [um [expr {$x - $span / 2}]] [um [expr {$y - 0.13}]]
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 \
            guard 0 topc 1 botc 0
        return [list $y [expr {$y + $w}] [expr {$y + $w + 0.16}]]
    }
    box [um [expr {$x - $span / 2}]] [um [expr {$y - 0.5}]] \
        [um [expr {$x - $span / 2}]] [um [expr {$y - 0.5}]]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 \
        guard 0 topc 0 botc 1
    return [list $y [expr {$y + $w}] [expr {$y - 0.205}]]
}

# Metal1 riser from the stripe on one side (1 right, -1 left) to y_end.
# Returns the riser's outer edge, where its vias are centred.
proc riser {type l x side bottom top y_end} {
    lassign [geometry $type $l] gate stripe riser span
    set middle [expr {($bottom + $top) / 2}]
    set inner [expr {$x + $side * $stripe}]
    set near [expr {$x + $side * $riser}]
    set far [expr {$x + $side * ($riser + 0.16)}]
    if {$y_end > $middle} {
        rect m1 $inner $middle $far $top
    } else {
        rect m1 $inner $bottom $far $middle
    }
    rect m1 $near $middle $far $y_end
    return $far
}

# Stripe on one side straight to its rail
proc to_rail {type l x side bottom top} {
    global rail height
    lassign [geometry $type $l] gate stripe riser span
    set x1 [expr {$x + $side * $stripe - 0.115}]
    set x2 [expr {$x + $side * $stripe + 0.115}]
    if {[string match nfet* $type]} {
        rect m1 $x1 [expr {$rail - 0.05}] $x2 [expr {$bottom + 0.1}]
    } else {
        rect m1 $x1 [expr {$top - 0.1}] $x2 [expr {$height - $rail + 0.05}]
    }
}

proc gate_line {type l x y1 y2} {
    lassign [geometry $type $l] gate stripe riser span
    rect m1 [expr {$x - $gate}] $y1 [expr {$x + $gate}] $y2
}

# Row-end dummy: both stripes to the rail, the gate led out on the free side
# (outward) and down or up to the same rail, so LVS drops it as shorted
proc dummy {name type w l x y outward} {
    global rail height
    lassign [unit $name $type $w $l $x $y] bottom top pad
    to_rail $type $l $x 1 $bottom $top
    to_rail $type $l $x -1 $bottom $top
    lassign [geometry $type $l] gate stripe riser span
    set edge [expr {$x + $outward * ($stripe + 0.315)}]
    set outer [expr {$edge + $outward * 0.25}]
    if {[string match nfet* $type]} {
        rect m1 [expr {$x - $outward * $gate}] $pad $outer [expr {$pad + 0.23}]
        rect m1 $edge [expr {$rail - 0.05}] $outer [expr {$pad + 0.23}]
    } else {
        rect m1 [expr {$x - $outward * $gate}] $pad $outer [expr {$pad - 0.23}]
        rect m1 $edge [expr {$pad - 0.23}] $outer [expr {$height - $rail + 0.05}]
    }
}

# Supply rails and taps
# Each rail is doubled on metal2 and metal3 for the 125 C current density
# (metal1 and metal2 1.05 mA/um, metal3 2.5 mA/um there), so 3.7 mA can
# enter a rail at one end.
foreach {y1 y2} [list 0 $rail [expr {$height - $rail}] $height] {
    rect m1 0 $y1 $width $y2
    rect m2 0 $y1 $width $y2
    rect m3 0 $y1 $width $y2
    rect via1 0.2 [expr {$y1 + 0.2}] [expr {$width - 0.2}] [expr {$y2 - 0.2}]
    rect via2 0.2 [expr {$y1 + 0.2}] [expr {$width - 0.2}] [expr {$y2 - 0.2}]
}
rect psd 0.3 0.15 [expr {$width - 0.3}] 0.65
rect psc 0.45 0.25 [expr {$width - 0.45}] 0.55
rect li 0.3 0.15 [expr {$width - 0.3}] 0.65
rect mcon 0.45 0.25 [expr {$width - 0.45}] 0.55
rect nwell 0.2 [expr {$height - 1.2}] [expr {$width - 0.2}] $height
rect nwell [expr {$centre - 5.4}] 10.3 [expr {$centre + 5.4}] $height
rect nwell $chains 13.5 [expr {$width - 0.2}] $height
# the top tap row sits on the rail's centre line, as the bottom one does, so a
# buffer flipped onto this one's rail shares its contacts
rect nsd 0.5 [expr {$height - 0.6}] [expr {$width - 0.5}] [expr {$height - 0.2}]
rect nsc 0.65 [expr {$height - 0.5}] [expr {$width - 0.65}] [expr {$height - 0.3}]
rect li 0.5 [expr {$height - 0.6}] [expr {$width - 0.5}] [expr {$height - 0.2}]
rect mcon 0.65 [expr {$height - 0.5}] [expr {$width - 0.65}] [expr {$height - 0.3}]

# Second vdd tap row over the amplifier, 1 um lower
# The taller inverter pfets pushed the top row just past 15 um from the
# load pfets (latch-up rule LU.3), so the amplifier's wells get their own.
set low_tap [expr {$height - 1.45}]
rect nwell 0.2 [expr {$low_tap - 0.4}] $chains [expr {$height - 1.0}]
rect nsd 0.5 [expr {$low_tap - 0.2}] [expr {$chains - 0.6}] [expr {$low_tap + 0.2}]
rect nsc 0.65 [expr {$low_tap - 0.1}] [expr {$chains - 0.75}] [expr {$low_tap + 0.1}]
rect li 0.5 [expr {$low_tap - 0.2}] [expr {$chains - 0.6}] [expr {$low_tap + 0.2}]
rect mcon 0.65 [expr {$low_tap - 0.1}] [expr {$chains - 0.75}] [expr {$low_tap + 0.1}]
rect m1 0.5 [expr {$low_tap - 0.2}] [expr {$chains - 0.6}] [expr {$height - $rail + 0.05}]

# Input pins and their jogs up to the tracks
rect m2 0 3.8 0.96 4.2
via1 0.8 4.0
rect m1 0.65 3.84 0.95 [track inp]
via1 0.8 [track inp]
tap inp 0.8
rect m2 0 5.8 1.76 6.2
via1 1.6 6.0
rect m1 1.45 5.84 1.75 [track inn]
via1 1.6 [track inn]
tap inn 1.6
rect m2 0 7.85 2.56 8.15
via1 2.4 8.0
rect m1 2.25 7.84 2.55 [track ibias]
via1 2.4 [track ibias]
tap ibias 2.4

# Amplifier row: dummy, tails, input pairs, tails, dummy
# The row is mirrored about the centre, half a to the left and half b to the
# right, and the tails alternate a b a b a b | b a b a b a so both halves
# share the same spread of threshold along the row. Gates run inp inn | inp inn.
set tail_places {}
for {set unit 0} {$unit < $tails_per_half} {incr unit} {
    lappend tail_places [expr {5.2 + $tail_pitch * $unit}] [expr {$unit % 2 ? "b" : "a"}]
}
for {set unit 0} {$unit < $tails_per_half} {incr unit} {
    lappend tail_places [expr {$centre + 4.6 + $tail_pitch * $unit}] [expr {$unit % 2 ? "a" : "b"}]
}
dummy dummy_left nfet_01v8 4.5 1 [expr {5.2 - $tail_pitch}] $nmos_base -1
dummy dummy_right nfet_01v8 4.5 1 [expr {$centre + 4.6 + $tail_pitch * $tails_per_half}] $nmos_base 1
set index 0
foreach {x half} $tail_places {
    set side [expr {$x < $centre ? 1 : -1}]
    lassign [unit tail$index nfet_01v8 4.5 1 $x $nmos_base] bottom top pad
    to_rail nfet_01v8 1 $x [expr {-$side}] $bottom $top
    gate_line nfet_01v8 1 $x $pad [expr {[track ibias] + 0.16}]
    via1 $x [track ibias]
    tap ibias $x
    set end [riser nfet_01v8 1 $x $side $bottom $top [expr {[track common_$half] + 0.16}]]
    via1 $end [track common_$half]
    tap common_$half $end
    incr index
}

# Input pairs and their mirror loads, one column each
# Every pair gate line runs up to the inn track so all four are alike. The
# drains face outwards, as amp_a and amp_b would couple along the column.
foreach {offset pair load input drain mirror common} {
    -2.4 xm1 xm7  inp mirror_a mirror_a common_a
    -0.8 xm2 xm8  inn amp_a    mirror_a common_a
    0.8  xm5 xm10 inp amp_b    mirror_b common_b
    2.4  xm4 xm9  inn mirror_b mirror_b common_b
} {
    set x [expr {$centre + $offset}]
    set side [expr {$x < $centre ? -1 : 1}]
    lassign [unit $pair nfet_01v8 4 0.15 $x $nmos_base] nbottom ntop npad
    lassign [unit $load pfet_01v8_lvt 6 0.35 $x $load_base] pbottom ptop ppad
    to_rail pfet_01v8_lvt 0.35 $x [expr {-$side}] $pbottom $ptop
    gate_line nfet_01v8 0.15 $x $npad [expr {[track inn] + 0.16}]
    via1 $x [track $input]
    tap $input $x
    gate_line pfet_01v8_lvt 0.35 $x $ppad [expr {[track $mirror] - 0.16}]
    via1 $x [track $mirror]
    tap $mirror $x
    set end [riser nfet_01v8 0.15 $x $side $nbottom $ntop [expr {($pbottom + $ptop) / 2}]]
    riser pfet_01v8_lvt 0.35 $x $side $pbottom $ptop [expr {($nbottom + $ntop) / 2}]
    via1 $end [track $drain]
    tap $drain $end
    set end [riser nfet_01v8 0.15 $x [expr {-$side}] $nbottom $ntop [expr {[track $common] + 0.16}]]
    via1 $end [track $common]
    tap $common $end
}
tap inp [expr {$centre + 2.4}]
dummy load_left pfet_01v8_lvt 6 0.35 [expr {$centre - 4.0}] $load_base -1
dummy load_right pfet_01v8_lvt 6 0.35 [expr {$centre + 4.0}] $load_base 1

# Coupling capacitors above the loads, placed as mirror images
# The top plate (metal4) takes the amplifier output and the bottom plate
# (metal3) the inverter gate, each dropping to its track on a finger.
foreach {half left top_x bottom_x} {a -8.51 -3.0 -1.2 b 0.65 3.0 1.2} {
    set left [expr {$centre + $left}]
    set top_x [expr {$centre + $top_x}]
    set bottom_x [expr {$centre + $bottom_x}]
    box [um $left] [um 17.6] [um $left] [um 17.6]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc$half w 6 l 6
    set y [track amp_$half]
    rect m4 [expr {$top_x - 0.2}] [expr {$y + 0.26}] [expr {$top_x + 0.2}] 18.4
    rect m3 [expr {$top_x - 0.24}] [expr {$y - 0.24}] [expr {$top_x + 0.24}] [expr {$y + 0.74}]
    via2 $top_x $y
    via3 $top_x [expr {$y + 0.5}]
    tap amp_$half $top_x
    set y [track gate_$half]
    set low [expr {min([track gate_a], [track gate_b]) - 0.24}]
    rect m3 [expr {$bottom_x - 0.15}] $low [expr {$bottom_x + 0.15}] 17.8
    via2 $bottom_x $y
    tap gate_$half $bottom_x
}

# Feedback resistors
# Upright between the amplifiers and the inverters: the top end meets the
# gate track, the bottom end comes up beside the body to the stage 1 output,
# so the long feed hangs on the low impedance side. The feeds face away from
# each other and both run to the higher track, so a and b load alike.
set feed_top [expr {max([track stage1_a], [track stage1_b]) + 0.16}]
foreach {half x side} {a -2.6 -1 b -1.0 1} {
    set x [expr {$chains + $x}]
    box [um [expr {$x - 0.175}]] [um 1.25] [um [expr {$x - 0.175}]] [um 1.25]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rf$half l 10 guard 0
    set y [track gate_$half]
    rect m1 [expr {$x - 0.16}] [expr {min(14.0, $y - 0.16)}] [expr {$x + 0.16}] [expr {max(14.0, $y + 0.16)}]
    via1 $x $y
    tap gate_$half $x
    set y [track stage1_$half]
    set feed [expr {$x + $side * 0.75}]
    rect m1 [expr {$x - $side * 0.125}] 1.3 [expr {$feed + $side * 0.15}] 1.7
    rect m1 [expr {$feed - 0.1}] 1.3 [expr {$feed + 0.1}] $feed_top
    via1 $feed $y
    tap stage1_$half $feed
}

# Inverter chains, keepers, output stage and tap
# Chains a and b alternate at stage 1 and 2, so each keeper sits between the
# two nodes it ties, and chain a's stage 3, the output pair and the tap end
# the row. Nfets hang below the channel and pfets stand above it, their
# sources led to the rails. Stage 1, stage 3 and the output stage are split
# into two units each. A chain's two stage 1 units stand side by side, so its
# gate track ends there.
set column 0
foreach {name nw nl pw input output} {
    1_a0 6    0.3  7.5   gate_a   stage1_a
    1_a1 6    0.3  7.5   gate_a   stage1_a
    1_b0 3    0.3  3.75  gate_b   stage1_b
    1_b1 3    0.3  3.75  gate_b   stage1_b
    2_a  3.75 0.15 9     stage1_a stage2_a
    2_b  3.75 0.15 9     stage1_b stage2_b
    k1   0.9  0.15 2.25  stage2_a stage2_b
    k2   0.9  0.15 2.25  stage2_b stage2_a
    3_a0 2.5  0.15 7.5   stage2_a stage3_a
    3_a1 2.5  0.15 7.5   stage2_a stage3_a
    o1   2.25 0.15 5.625 stage3_a out
    o2   2.25 0.15 5.625 stage3_a out
    t    1.5  0.15 3.75  out      tap
} {
    set x [expr {$chains + 2.2 + 1.2 * $column}]
    lassign [unit n$name nfet_01v8 $nw $nl $x [expr {$inverter_nmos_top - $nw}]] nbottom ntop npad
    lassign [unit p$name pfet_01v8 $pw 0.15 $x $inverter_pmos_base] pbottom ptop ppad
    to_rail nfet_01v8 $nl $x -1 $nbottom $ntop
    to_rail pfet_01v8 0.15 $x -1 $pbottom $ptop
    gate_line nfet_01v8 $nl $x $npad $ppad
    via1 $x [track $input]
    tap $input $x
    set end [riser nfet_01v8 $nl $x 1 $nbottom $ntop [expr {($pbottom + $ptop) / 2}]]
    riser pfet_01v8 0.15 $x 1 $pbottom $ptop [expr {($nbottom + $ntop) / 2}]
    via1 $end [track $output]
    tap $output $end
    incr column
}
dummy n_left nfet_01v8 6 0.3 [expr {$chains + 1.0}] [expr {$inverter_nmos_top - 6}] -1
dummy p_left pfet_01v8 7.5 0.15 [expr {$chains + 1.0}] $inverter_pmos_base -1
set x [expr {$width - 1.4}]
dummy n_right nfet_01v8 1.5 0.15 $x [expr {$inverter_nmos_top - 1.5}] 1
dummy p_right pfet_01v8 3.75 0.15 $x $inverter_pmos_base 1
tap out $width
tap tap $width

# Tracks, each from its first to its last tap
dict for {net xs} $taps {
    set xs [lsort -real $xs]
    set y [track $net]
    set x1 [expr {max(0.0, [lindex $xs 0] - 0.16)}]
    set x2 [expr {min($width, [lindex $xs end] + 0.16)}]
    rect m2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# Pins
proc pin {name layer x1 y1 x2 y2 use class} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
    port use $use
    port class $class
}
pin inp m2 0 3.8 0.4 4.2 signal input
pin inn m2 0 5.8 0.4 6.2 signal input
pin ibias m2 0 7.8 0.4 8.2 signal input
pin out m2 [expr {$width - 0.4}] [expr {[track out] - 0.2}] $width [expr {[track out] + 0.2}] signal output
pin tap m2 [expr {$width - 0.4}] [expr {[track tap] - 0.2}] $width [expr {[track tap] + 0.2}] signal output
pin vss m1 0 0 $width $rail ground bidirectional
pin vdd m1 0 [expr {$height - $rail}] $width $height power bidirectional

# Outputs
select top cell
property FIXED_BBOX "0 0 [expr {round($width * 100)}] [expr {round($height * 100)}]"
cd build/layout
writeall force
gds write qbuf.gds
lef write qbuf -hide
quit -noprompt
