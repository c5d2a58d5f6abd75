# ---------------------------------------------------------------------------
# enf_gilbert.tcl   Gilbert cell layout, Magic
# ---------------------------------------------------------------------------
# The x = 0 line is the axis of symmetry. npn13G2 origins are the emitter
# centres of the kit's fixed cell, whose collector pad lies above the emitter
# and base pad below it.

# ---------------------------------------------------------------------------
# placement
# ---------------------------------------------------------------------------
# Instance order of each row. A name is a device of the schematic plus a
# suffix (q1a, q1b, ...), so more halves per device are only more names.
# gm row: four A B B A groups, so both devices share the row's centroid
set gm_row   {dummy q1a q2a q2b q1b q1c q2c q2d q1d q1e q2e q2f q1f q1g q2g q2h q1h dummy}
set quad_row {dummy q3a q4a q4b q3b q5b q6b q6a q5a dummy}

# collector, base and emitter net of each device
array set terminals {
    q1 {ca   RFP ea}
    q2 {cb   RFN eb}
    q3 {OUTP LOP ca}
    q4 {OUTN LON ca}
    q5 {OUTN LOP cb}
    q6 {OUTP LON cb}
}

set pitch    5.8      ;# substrate rings of neighbours coincide
set y_gm     0.0
set y_quad  10.6

# horizontal Metal3 tracks (um)
array set track {
    ca     4.6    cb     5.6
    LON    6.6    LOP    7.6
    RFP   -4.6    RFN   -5.6
    out1  15.2    out2  16.2
    vb_gm -20.14  gnd  -12.3
}
# emitter tracks over the emitter pads, relative to the row
array set emitter_track { ea 0.4  eb -0.4  ca 0.4  cb 0.4 }

# x of the side structures follow the row widths
set gm_half   [expr {([llength $gm_row] - 1) * $pitch / 2.0}]
set quad_half [expr {([llength $quad_row] - 1) * $pitch / 2.0}]
set x_riser   [expr {max($quad_half, $gm_half) + 4.1}]   ;# ca and cb rise beside both rows
set x_drop    [expr {$gm_half + 3.0}]     ;# ea and eb drop to the degeneration resistors
set degeneration_w 30.0                    ;# rppd width of each degeneration resistor
set x_res     [expr {$x_drop + 0.5 - $degeneration_w / 2.0}]   ;# degeneration resistors, outer end under the drop
set x_bias    [expr {$x_drop + 3.5}]      ;# base bias resistors
set x_bias_dummy [expr {$x_bias + 2.0}]
set y_res    -7.5
set y_sink  -11.5
set y_bias  -13.6
set x_ring  [expr {max($x_riser, $x_bias_dummy) + 1.9}]
set ring    [list [expr {-$x_ring}] -22.0 $x_ring 17.8]
set ring_width 0.6

# ---------------------------------------------------------------------------
# drawing primitives
# ---------------------------------------------------------------------------
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
               [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# One cut, 0.05 um of both metals around it
proc via {kind x y} {
    rect $kind [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
}

proc hwire {layer y x1 x2 {width 0.5}} {
    set h [expr {$width/2.0}]
    rect $layer [expr {min($x1,$x2)-$h}] [expr {$y-$h}] [expr {max($x1,$x2)+$h}] [expr {$y+$h}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set h [expr {$width/2.0}]
    rect $layer [expr {$x-$h}] [expr {min($y1,$y2)-$h}] [expr {$x+$h}] [expr {max($y1,$y2)+$h}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc device_of {name} { return [string range $name 0 1] }

# ---------------------------------------------------------------------------
# npn13G2 terminals
# ---------------------------------------------------------------------------
# Vias to the pads sit on Metal1 tabs clear of the contact bars: Magic loses
# the base contact where a Via1 lands on it.
proc collector_up {x y y_bus} {
    rect metal1 [expr {$x-0.3}] [expr {$y+1.1}] [expr {$x+0.3}] [expr {$y+1.945}]
    via via1 $x [expr {$y+1.8}]
    vwire metal2 $x [expr {$y+1.8}] $y_bus
    via via2 $x $y_bus
}

proc base_down {x y y_bus} {
    rect metal1 [expr {$x-0.3}] [expr {$y-1.945}] [expr {$x+0.3}] [expr {$y-1.1}]
    via via1 $x [expr {$y-1.8}]
    vwire metal2 $x [expr {$y-1.8}] $y_bus
    via via2 $x $y_bus
}

proc emitter_strap {x y y_track} {
    via via2 $x [expr {$y+$y_track}]
}

# Dummy: collector, base and emitter on one Metal1 plate, tied to the ring
proc dummy_npn {x y x_ring} {
    rect metal1 [expr {$x-0.925}] [expr {$y-1.25}] [expr {$x+0.925}] [expr {$y+1.26}]
    hwire metal1 $y $x $x_ring
}

# x of each instance in a row, centred on the axis
proc row_x {row pitch} {
    set n [llength $row]
    set xs {}
    for {set i 0} {$i < $n} {incr i} {
        lappend xs [expr {($i - ($n-1)/2.0) * $pitch}]
    }
    return $xs
}

# ---------------------------------------------------------------------------
# cell
# ---------------------------------------------------------------------------
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load enf_gilbert
box values 0 0 0 0

lassign $ring ring_x1 ring_y1 ring_x2 ring_y2
set x_ring_left  [expr {$ring_x1 + $ring_width/2.0}]
set x_ring_right [expr {$ring_x2 - $ring_width/2.0}]

# ---------------------------------------------------------------------------
# gm pair (ABBA) and quad (each LO pair around its own centroid)
# ---------------------------------------------------------------------------
# The quad halves mirror as q3 <-> q5 and q4 <-> q6, so OUTP and OUTN, and
# ca and cb, are mirror images; LOP and LON map onto themselves.
set spans [dict create]
foreach {row y c_side} [list $gm_row $y_gm gm $quad_row $y_quad quad] {
    foreach name $row x [row_x $row $pitch] {
        place npn13G2 $x $y
        if {$name eq "dummy"} {
            dummy_npn $x $y [expr {$x < 0 ? $x_ring_left : $x_ring_right}]
            continue
        }
        lassign $terminals([device_of $name]) c b e
        if {$c_side eq "gm"} {
            collector_up $x $y $track($c)
            base_down $x $y $track($b)
            dict lappend spans $c $x
            dict lappend spans $b $x
        } else {
            # quad collectors: OUTP on the inner track left of the axis and on
            # the outer one right of it, OUTN the other way round
            set inner [expr {($x < 0) == ($c eq "OUTP")}]
            set y_out [expr {$inner ? $track(out1) : $track(out2)}]
            collector_up $x $y $y_out
            base_down $x $y $track($b)
            dict lappend spans "$c.[expr {$x < 0 ? {left} : {right}}]" $x
            dict lappend spans $b $x
        }
        emitter_strap $x $y $emitter_track($e)
        dict lappend spans "$e.emitter" $x
    }
}

# ---------------------------------------------------------------------------
# emitter tracks
# ---------------------------------------------------------------------------
# gm emitters run out to the drops, quad emitters to the risers
hwire metal3 [expr {$y_gm + $emitter_track(ea)}] [expr {-$x_drop}] \
    [tcl::mathfunc::max {*}[dict get $spans ea.emitter]] 0.4
hwire metal3 [expr {$y_gm + $emitter_track(eb)}] $x_drop \
    [tcl::mathfunc::min {*}[dict get $spans eb.emitter]] 0.4
hwire metal3 [expr {$y_quad + $emitter_track(ca)}] [expr {-$x_riser}] \
    [tcl::mathfunc::max {*}[dict get $spans ca.emitter]] 0.4
hwire metal3 [expr {$y_quad + $emitter_track(cb)}] $x_riser \
    [tcl::mathfunc::min {*}[dict get $spans cb.emitter]] 0.4

# ---------------------------------------------------------------------------
# gm collectors up to the quad emitters
# ---------------------------------------------------------------------------
foreach {net side} {ca -1 cb 1} {
    set x_end [expr {$side * $x_riser}]
    hwire metal3 $track($net) $x_end [lindex [lsort -real [dict get $spans $net]] [expr {$side < 0 ? "end" : 0}]]
    via via2 $x_end $track($net)
    vwire metal2 $x_end $track($net) [expr {$y_quad + $emitter_track($net)}]
    via via2 $x_end [expr {$y_quad + $emitter_track($net)}]
}

# ---------------------------------------------------------------------------
# LO buses, equal length
# ---------------------------------------------------------------------------
set x_lo [tcl::mathfunc::max {*}[lmap x [concat [dict get $spans LOP] [dict get $spans LON]] {expr {abs($x)}}]]
foreach net {LOP LON} {
    hwire metal3 $track($net) [expr {-$x_lo}] $x_lo
}
pin LOP metal3 [expr {-$x_lo-0.25}] [expr {$track(LOP)-0.25}] [expr {-$x_lo+0.25}] [expr {$track(LOP)+0.25}]
pin LON metal3 [expr {$x_lo-0.25}] [expr {$track(LON)-0.25}] [expr {$x_lo+0.25}] [expr {$track(LON)+0.25}]

# ---------------------------------------------------------------------------
# outputs, mirror images but for the crossover
# ---------------------------------------------------------------------------
# OUTP steps from the inner to the outer track on Metal2 left of the axis;
# OUTN bridges over it on Metal4 and steps down right of the axis.
set x_step 1.2
set x_bridge 2.0
set x_out [tcl::mathfunc::max {*}[lmap x [concat [dict get $spans OUTP.left] [dict get $spans OUTN.right]] {expr {abs($x)}}]]
hwire metal3 $track(out1) [expr {-$x_out}] [expr {-$x_step}]
hwire metal3 $track(out1) $x_out $x_step
hwire metal3 $track(out2) [tcl::mathfunc::min {*}[dict get $spans OUTN.left]] [expr {-$x_bridge}]
hwire metal3 $track(out2) [tcl::mathfunc::max {*}[dict get $spans OUTP.right]] [expr {-$x_step}]
via via2 [expr {-$x_step}] $track(out1)
vwire metal2 [expr {-$x_step}] $track(out1) $track(out2)
via via2 [expr {-$x_step}] $track(out2)
via via3 [expr {-$x_bridge}] $track(out2)
hwire metal4 $track(out2) [expr {-$x_bridge}] $x_step
vwire metal4 $x_step $track(out2) $track(out1)
via via3 $x_step $track(out1)
pin OUTP metal3 [expr {-$x_out-0.25}] [expr {$track(out1)-0.25}] [expr {-$x_out+0.25}] [expr {$track(out1)+0.25}]
pin OUTN metal3 [expr {$x_out-0.25}] [expr {$track(out1)-0.25}] [expr {$x_out+0.25}] [expr {$track(out1)+0.25}]

# ---------------------------------------------------------------------------
# degeneration, tail sink, base bias
# ---------------------------------------------------------------------------
set degeneration [magic::gencell_makecell sg13g2::rppd w $degeneration_w l 0.5 bar 0 guard 0]
set bias_res     [magic::gencell_makecell sg13g2::rppd w 1 l 12.6 bar 0 guard 0]
set sink [magic::gencell_makecell sg13g2::sg13_hv_nmos w 3 l 0.5 nf 25 \
              guard 0 viagate 0 topc 1 botc 0 conn_gates 1]
set sink_fingers 25
set sink_pitch   0.88

# degeneration resistors, their heads at y_res +- 0.49 (bias: +- 6.54)
foreach side {-1 1} {
    place $degeneration [expr {$side * $x_res}] $y_res
    vwire metal2 [expr {$side * $x_drop}] [expr {$y_gm + $emitter_track([expr {$side < 0 ? "ea" : "eb"}])}] [expr {$y_res + 0.69}]
}
via via2 [expr {-$x_drop}] [expr {$y_gm + $emitter_track(ea)}]
via via2 $x_drop [expr {$y_gm + $emitter_track(eb)}]

# tail sink on the axis: drains (even stripes) to tail, sources to GND
place $sink 0 $y_sink
set y_tail [expr {$y_sink + 0.8}]
set x_stripe0 [expr {-$sink_fingers * $sink_pitch / 2.0}]
for {set k 0} {$k <= $sink_fingers} {incr k} {
    set x [expr {$x_stripe0 + $k * $sink_pitch}]
    via via2 $x [expr {$k % 2 ? $track(gnd) : $y_tail}]
}
hwire metal3 $y_tail $x_stripe0 [expr {-$x_stripe0}] 0.4
hwire metal3 $track(gnd) $x_ring_left $x_ring_right 0.4
set x_tail [expr {min($x_res - 3.5, -$x_stripe0 - 1.0)}]
foreach side {-1 1} {
    set x [expr {$side * ($x_res - 3.5)}]
    via via2 $x [expr {$y_res - 0.49}]
    hwire metal3 [expr {$y_res - 0.49}] $x [expr {$side * $x_tail}] 0.4
    vwire metal3 [expr {$side * $x_tail}] [expr {$y_res - 0.49}] $y_tail
}

# sink gate line
rect metal1 -0.2 [expr {$y_sink + 1.545}] 0.2 [expr {$y_sink + 2.3}]
via via1 0 [expr {$y_sink + 2.15}]
rect metal2 -0.3 [expr {$y_sink + 1.9}] 0.3 [expr {$y_sink + 2.4}]
pin vbn metal2 -0.3 [expr {$y_sink + 1.9}] 0.3 [expr {$y_sink + 2.4}]

# base bias resistors: RF head up, vb_gm head down; dummies outside
foreach side {-1 1} net {RFP RFN} {
    set x [expr {$side * $x_bias}]
    place $bias_res $x $y_bias
    via via2 $x $track($net)
    vwire metal2 $x $track($net) [expr {$y_bias + 6.74}]
    via via2 $x [expr {$y_bias - 6.54}]
    set xd [expr {$side * $x_bias_dummy}]
    place $bias_res $xd $y_bias
    foreach head {6.54 -6.54} {
        hwire metal1 [expr {$y_bias + $head}] $xd [expr {$side < 0 ? $x_ring_left : $x_ring_right}] 0.29
    }
}
hwire metal3 $track(vb_gm) [expr {-$x_bias}] $x_bias
pin vb_gm metal3 -0.25 [expr {$track(vb_gm)-0.25}] 0.25 [expr {$track(vb_gm)+0.25}]

# RF buses out to the bias resistors
hwire metal3 $track(RFP) [expr {-$x_bias}] [tcl::mathfunc::max {*}[dict get $spans RFP]]
hwire metal3 $track(RFN) $x_bias [tcl::mathfunc::min {*}[dict get $spans RFN]]
pin RFP metal3 [expr {-$x_bias-0.25}] [expr {$track(RFP)-0.25}] [expr {-$x_bias+0.25}] [expr {$track(RFP)+0.25}]
pin RFN metal3 [expr {$x_bias-0.25}] [expr {$track(RFN)-0.25}] [expr {$x_bias+0.25}] [expr {$track(RFN)+0.25}]

# ---------------------------------------------------------------------------
# substrate ring (GND)
# ---------------------------------------------------------------------------
set w $ring_width
foreach {x1 y1 x2 y2} [list \
        $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1+$w}] \
        $ring_x1 [expr {$ring_y2-$w}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1+$w}] $ring_y2 \
        [expr {$ring_x2-$w}] $ring_y1 $ring_x2 $ring_y2] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1+0.1}] [expr {$y1+0.1}] [expr {$x2-0.1}] [expr {$y2-0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}
foreach x [list $x_ring_left $x_ring_right] {
    via via1 $x $track(gnd)
    rect metal2 [expr {$x-0.3}] [expr {$track(gnd)-0.3}] [expr {$x+0.3}] [expr {$track(gnd)+0.3}]
    via via2 $x $track(gnd)
}
pin GND metal1 -0.3 $ring_y1 0.3 [expr {$ring_y1+$w}]

# ---------------------------------------------------------------------------
# output
# ---------------------------------------------------------------------------
select top cell
gds write build/layout/enf_gilbert.gds
quit -noprompt
