# ---------------------------------------------------------------------------
# enf_ppf.tcl   Polyphase filter layout with range and trim banks
# ---------------------------------------------------------------------------
# Run from the project root by make layout; writes build/layout/enf_ppf.gds.
#
# Floor plan (um, origin at the centre):
#   I array (branches 1, 3) centred at y = +Y, Q array (2, 4) at y = -Y, the
#   Q array drawn as the mirror image of the I array across y = 0, with its
#   own fixed cap and resistor sizes.
#   In each array the left half is the mirror image of the right half with
#   the two branches exchanged, so branch 1 mirrors branch 3 (and 2 mirrors
#   4) in every device and wire, na feeds from the left and nb from the right.
#   Cap rows: outer row holds branch A on the left and B on the right, inner
#   row the reverse, so each weighted bit (2 and 4 units) of A and B shares
#   its centroid. The two fixed caps sit either side of the axis, with bit 0
#   of the same branch at the far side. The Q fixed caps are placed so that
#   the Q branches share a centroid with every unit on; the I fixed caps,
#   larger, sit next to the crossover of the A and B top-plate buses, and
#   the I branches' centroids lie 2.9 um apart along x with every unit on.
#   Each unit's switch and 20 k bias resistor sit in the device row beside
#   its cap, outer units outward, inner units toward y = 0. The I array's
#   units (cap and switch) are 1.35 times the Q array's on the same pitch;
#   the taller I switch keeps its gate end where the Q switch has it.

set Y        33.0
set PITCH     5.4
set COL1     17.2
set CHAN      3.9
set XEND     40.9
set XNA     -47.2
set XNB      47.2
set XGND     41.0
set XRANGE   60.0
set XRPART   56.0
set XOUT     71.75
set XIN      78.4
set XBIAS    52.0
set CODEX    {CI0 42.0 CI1 42.8 CI2 43.6 CQ0 44.4 CQ1 45.2 CQ2 46.0}
set DECAPS   {CI0 CI1 CI2 RANGE CQ0 CQ1 CQ2}
set DECAP_Y -88.5
set GND_Y   -73.0

units microns

# ---------------------------------------------------------------------------
# drawing helpers
# ---------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box $xa $ya $xb $yb
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# cut box and landing pads of each via; TopMetal1 needs 1.9 um round TopVia1
set VIA {
    via1 {m1 0.4 m2 0.4 0.3}
    via2 {m2 0.4 m3 0.4 0.3}
    via3 {m3 0.4 m4 0.4 0.3}
    via4 {m4 0.4 m5 0.4 0.3}
    via5 {m5 0.62 m6 1.9 0.62}
    via6 {m6 1.9 m7 2.0 1.9}
}

proc via {type x y} {
    global VIA
    lassign [dict get $VIA $type] lower lowpad upper uppad cut
    centred $lower $x $y $lowpad $lowpad
    centred $upper $x $y $uppad $uppad
    centred $type $x $y $cut $cut
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

proc orient {sx sy} {
    return [dict get {1,1 0 1,-1 v -1,1 h -1,-1 180} "$sx,$sy"]
}

proc place {cell x y {sx 1} {sy 1}} {
    getcell $cell [orient $sx $sy] child 0 0 parent $x $y
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $name c $layer
    port make $index
}

# Local frame: a point (x, y) of a part drawn at (x0, y0), mirrored by sx, sy
proc at {x0 y0 sx sy x y} {
    return [list [expr {$x0 + $sx * $x}] [expr {$y0 + $sy * $y}]]
}

proc lrect {frame layer x1 y1 x2 y2} {
    lassign $frame x0 y0 sx sy
    lassign [at $x0 $y0 $sx $sy $x1 $y1] xa ya
    lassign [at $x0 $y0 $sx $sy $x2 $y2] xb yb
    rect $layer $xa $ya $xb $yb
}

proc lvia {frame type x y} {
    lassign $frame x0 y0 sx sy
    lassign [at $x0 $y0 $sx $sy $x $y] xa ya
    via $type $xa $ya
}

proc lstack {frame x y from to} {
    lassign $frame x0 y0 sx sy
    lassign [at $x0 $y0 $sx $sy $x $y] xa ya
    stack $xa $ya $from $to
}

proc lplace {frame cell x y} {
    lassign $frame x0 y0 sx sy
    lassign [at $x0 $y0 $sx $sy $x $y] xa ya
    place $cell $xa $ya $sx $sy
}

# ---------------------------------------------------------------------------
# devices from the kit's generators
# ---------------------------------------------------------------------------
# unit switches: Q bank 6 um (Ron 200 ohm tt), I bank 8.1 um (148 ohm)
set SWITCH  [magic::gencell_makecell sg13g2::sg13_lv_nmos w 6 l 0.13 nf 1 guard 0 botc 0]
set SWITCH_I [magic::gencell_makecell sg13g2::sg13_lv_nmos w 8.1 l 0.13 nf 1 guard 0 botc 0]
set RSWITCH [magic::gencell_makecell sg13g2::sg13_lv_nmos w 10 l 0.13 nf 4 guard 0 botc 0 conn_gates 1]
# unit caps: Q 14.0 fF, I 18.9 fF; fixed caps: I 112 fF, Q 41 fF
set UNITCAP [magic::gencell_makecell sg13g2::cap_cmim w 3.0 l 3.0 guard 0]
set UNITCAP_I [magic::gencell_makecell sg13g2::cap_cmim w 3.5 l 3.5 guard 0]
set FIXED_I [magic::gencell_makecell sg13g2::cap_cmim w 8.6 l 8.6 guard 0]
set FIXED_Q [magic::gencell_makecell sg13g2::cap_cmim w 5.2 l 5.2 guard 0]
set OUTCAP  [magic::gencell_makecell sg13g2::cap_cmim w 18.3 l 18.3 guard 0]
set DECAP   [magic::gencell_makecell sg13g2::cap_cmim w 25.8 l 25.8 guard 0]
# the generator stops at 30 um a side; the rules allow 5625 um2 a device
set INCAP   [magic::gencell_makecell sg13g2::cap_cmim w 31.6 l 31.6 guard 0 wmax 32 lmax 32]
# 20 k unit bias and 50 k pull-downs: straight segments in series
set RBIAS   [magic::gencell_makecell sg13g2::rppd w 0.5 l 19 bar 0 guard 0]
set RPULL   [magic::gencell_makecell sg13g2::rppd w 0.5 l 24.25 bar 0 guard 0]
# I branches: 195 ohm fixed, 427 ohm range segment
set RFIXED  [magic::gencell_makecell sg13g2::rppd w 2.2 l 1.38 bar 0 guard 0]
set RSEG    [magic::gencell_makecell sg13g2::rppd w 1.1 l 1.54 bar 0 guard 0]
# Q branches: same lengths at 1.5/2.2 of the width, 1.47 times the I
# branches' R (287 and 627 ohm)
set RFIXEDQ [magic::gencell_makecell sg13g2::rppd w 1.5 l 1.38 bar 0 guard 0]
set RSEGQ   [magic::gencell_makecell sg13g2::rppd w 0.75 l 1.54 bar 0 guard 0]
set RISLAND [magic::gencell_makecell sg13g2::rppd w 2 l 4.55 bar 0 guard 0]

load enf_ppf
box values 0 0 0 0

# ---------------------------------------------------------------------------
# trim unit: switch, 2 x 19 um bias resistor, y to the cap's bottom plate
# ---------------------------------------------------------------------------
# Drawn in the cap's frame with the devices on the +y side and the switch on
# the -x side. lo: 1 = na line, 2 = nb line; bit picks the gate line.
proc unit {frame lo bit switch ysw} {
    global RBIAS
    lplace $frame $switch -1.5 $ysw
    lplace $frame $RBIAS   0.3 16.41
    lplace $frame $RBIAS   1.7 16.41

    # y: source, resistor and bottom plate
    lrect $frame m2 -1.345 6.4 0.48 6.9
    lstack $frame -0.6 6.65 2 4
    lrect $frame m4 -0.8 1.0 -0.4 6.9
    lvia $frame via4 -0.6 1.2

    # resistor halves joined at the far end
    lrect $frame m2 0.12 26.005 1.88 26.375

    # drain and resistor end to the LO line
    set ylo [expr {$lo == 1 ? 4.4 : 5.2}]
    lrect $frame m2 -1.855 $ylo -1.655 6.6
    lvia $frame via2 -1.755 $ylo
    lrect $frame m2 1.6 $ylo 1.8 6.6
    lvia $frame via2 1.7 $ylo

    # gate to its code line
    set yg [expr {13.8 + 0.8 * $bit}]
    lrect $frame m2 -1.6 12.5 -1.4 13.0
    lvia $frame via2 -1.5 13.0
    lrect $frame m3 -1.65 12.9 -1.35 [expr {$yg + 0.2}]
    lvia $frame via2 -1.5 $yg
}

# ---------------------------------------------------------------------------
# device row lines: substrate tie, LO lines, code lines
# ---------------------------------------------------------------------------
proc row_lines {y0 sy codes} {
    global XEND XNA XNB XGND CODEX
    set frame [list 0 $y0 1 $sy]

    # substrate tie, GND
    lrect $frame psd -$XEND 3.0 $XEND 3.6
    lrect $frame psc [expr {-$XEND + 0.3}] 3.15 [expr {$XEND - 0.3}] 3.45
    lrect $frame m1 [expr {-$XGND - 0.3}] 3.15 [expr {$XGND + 0.3}] 3.45

    # na and nb lines, each to its trunk
    lrect $frame m3 [expr {$XNA - 0.3}] 4.2 $XEND 4.6
    lrect $frame m3 -$XEND 5.0 [expr {$XNB + 0.3}] 5.4
    lstack $frame $XNA 4.4 3 4
    lstack $frame $XNB 5.2 3 4

    # code lines to the code trunks
    foreach bit {0 1 2} {
        set xt [dict get $CODEX [lindex $codes $bit]]
        set yg [expr {13.8 + 0.8 * $bit}]
        lrect $frame m2 -$XEND [expr {$yg - 0.2}] [expr {$xt + 0.2}] [expr {$yg + 0.2}]
        lstack $frame $xt $yg 2 4
    }
}

# ---------------------------------------------------------------------------
# cap array of one I/Q pair
# ---------------------------------------------------------------------------
# g = +1 draws the I array at y0 > 0, g = -1 its mirror image (Q) below.
# A: branch whose units fill the outer row on the left (I: 1, Q: 2);
# unitcap, wu: the array's unit cap and its side; switch, ysw: its unit
# switch and that switch's centre above the cap;
# loA, loB: LO line of each branch's units and fixed cap; xf: distance of
# the fixed caps from the axis, next to it unless given.
proc cap_array {y0 g unitcap wu switch ysw fixed side codes loA loB {xf {}}} {
    global PITCH COL1 CHAN XGND XOUT
    set outer [expr {$y0 + $g * 2.7}]
    set inner [expr {$y0 - $g * 2.7}]

    # slot map, left half, column 1 nearest the axis: outer A, inner B
    set bits  {2 1 2 0 -}
    set inbit {2 1 2 - -}

    row_lines $outer $g $codes
    row_lines $inner [expr {-$g}] $codes

    foreach sx {1 -1} {
        for {set k 0} {$k < 5} {incr k} {
            set x [expr {-$sx * ($COL1 + $PITCH * $k)}]
            place $unitcap $x $outer
            place $unitcap $x $inner

            # outer slot: A on the left, B on the right
            set bit [lindex $bits $k]
            if {$bit ne "-"} {
                set lo [expr {$sx == 1 ? $loA : $loB}]
                unit [list $x $outer $sx $g] $lo $bit $switch $ysw
                via via6 $x $outer
                rect m7 [expr {$x - 1.0}] $outer [expr {$x + 1.0}] [expr {$y0 + $g * 8.0}]
            }

            # inner slot: B on the left, A on the right
            set bit [lindex $inbit $k]
            if {$bit ne "-"} {
                set lo [expr {$sx == 1 ? $loB : $loA}]
                unit [list $x $inner $sx [expr {-$g}]] $lo $bit $switch $ysw
                via via6 $x $inner
                rect m7 [expr {$x - 1.0}] $inner [expr {$x + 1.0}] [expr {$y0 - $g * 8.0}]
            }
        }
        dummies $y0 $g [expr {-$sx}] $wu
    }

    # top-plate buses: outer left A, outer right B, inner left B, inner right A
    rect m7 [expr {-$XOUT - 1.0}] [expr {$y0 + $g * 6.0}] -1.1 [expr {$y0 + $g * 8.0}]
    rect m7 1.1 [expr {$y0 + $g * 6.0}] [expr {$XOUT + 1.0}] [expr {$y0 + $g * 8.0}]
    set xlast [expr {$COL1 + 2 * $PITCH + 1.0}]
    rect m7 -$xlast [expr {$y0 - $g * 6.0}] -1.1 [expr {$y0 - $g * 8.0}]
    rect m7 1.1 [expr {$y0 - $g * 6.0}] $xlast [expr {$y0 - $g * 8.0}]

    # crossover on the axis: A all on TopMetal2, B dips to TopMetal1
    rect m7 -3.1 [expr {$y0 + $g * 8.0}] -1.1 [expr {$y0 - $g * 1.0}]
    rect m7 -3.1 [expr {$y0 - 1.0}] 3.1 [expr {$y0 + 1.0}]
    rect m7 1.1 [expr {$y0 + $g * 1.0}] 3.1 [expr {$y0 - $g * 8.0}]
    rect m7 1.1 [expr {$y0 + $g * 8.0}] 3.1 [expr {$y0 + $g * 4.0}]
    via via6 2.05 [expr {$y0 + $g * 4.0}]
    rect m6 1.1 [expr {$y0 + $g * 4.95}] 3.0 [expr {$y0 - $g * 4.95}]
    rect m6 -3.0 [expr {$y0 - $g * 3.05}] 3.0 [expr {$y0 - $g * 4.95}]
    via via6 -2.05 [expr {$y0 - $g * 4.0}]
    rect m7 -3.1 [expr {$y0 - $g * 4.0}] -1.1 [expr {$y0 - $g * 8.0}]

    # fixed caps: B left of the axis, A right, both strapped to the inner bus;
    # bottom plate down to the LO line of the inner row
    if {$xf eq {}} { set xf [expr {$CHAN + $side / 2.0}] }
    foreach sx {-1 1} lo [list $loB $loA] {
        set x [expr {$sx * $xf}]
        place $fixed $x $y0
        via via6 $x $y0
        rect m7 [expr {$x - 1.0}] $y0 [expr {$x + 1.0}] [expr {$y0 - $g * 8.0}]
        set yplate [expr {$y0 - $g * ($side / 2.0 - 0.4)}]
        set yline  [expr {$inner - $g * ($lo == 1 ? 4.4 : 5.2)}]
        via via4 $x $yplate
        rect m4 [expr {$x - 0.2}] $yplate [expr {$x + 0.2}] $yline
        via via3 $x $yline
    }
}

# Dummy caps at the outer end (both rows) and beside bit 0 in the inner row:
# both plates tied to GND, so LVS drops them. wu: unit side; the stack down
# from TopMetal2 keeps its TopMetal1 space to the last unit's plate.
proc dummies {y0 g sx wu} {
    global PITCH COL1 XGND
    set outer [expr {$y0 + $g * 2.7}]
    set inner [expr {$y0 - $g * 2.7}]
    set x4 [expr {$sx * ($COL1 + 3 * $PITCH)}]
    set x5 [expr {$sx * ($COL1 + 4 * $PITCH)}]
    set xe [expr {$x5 + $sx * ($wu + 0.95)}]

    # bottom plates joined in Metal5, carried out past the array end
    rect m5 [expr {$x4 + $sx * 2.0}] [expr {$inner - 1.0}] [expr {$x5 - $sx * 2.0}] [expr {$inner + 1.0}]
    rect m5 [expr {$x5 - 1.0}] $outer [expr {$x5 + 1.0}] $inner
    rect m5 [expr {$x5 + $sx * 2.0}] [expr {$inner - 1.0}] [expr {$xe + $sx * 0.95}] [expr {$inner + 1.0}]

    # top plates joined in TopMetal2, then down to the Metal5 extension
    foreach x [list $x4 $x5] { via via6 $x $inner }
    via via6 $x5 $outer
    rect m7 [expr {$x4 - $sx * 1.0}] [expr {$inner - 1.0}] [expr {$xe + $sx * 1.0}] [expr {$inner + 1.0}]
    rect m7 [expr {$x5 - 1.0}] $outer [expr {$x5 + 1.0}] $inner
    stack $xe $inner 5 7

    # to GND
    stack $x5 $y0 1 5
    rect m1 $x5 [expr {$y0 - 0.2}] [expr {$sx * ($XGND + 0.3)}] [expr {$y0 + 0.2}]
}

# ---------------------------------------------------------------------------
# range part of one branch: switch, segment, fixed R (I 427 and 195 ohm, Q 1.47 times those)
# ---------------------------------------------------------------------------
# Drawn with the array on the +x side; sx = -1 mirrors it for nb branches.
proc range_part {x0 y0 sx sy xtrunk fbus rseg rfixed} {
    global RSWITCH XGND
    set frame [list $x0 $y0 $sx $sy]
    set trunk [expr {($xtrunk - $x0) * $sx}]
    lplace $frame $RSWITCH 0 0
    lplace $frame $rseg    3.2 0
    lplace $frame $rfixed  6.4 0

    # drains (input side) joined below, to the trunk and the fixed R
    foreach xd {-1.02 0 1.02} {
        lrect $frame m2 [expr {$xd - 0.1}] -5.4 [expr {$xd + 0.1}] -4.96
    }
    lrect $frame m2 -1.12 -5.8 [expr {$trunk + 0.2}] -5.4
    lstack $frame $trunk -5.6 2 4
    lrect $frame m2 6.2 -5.8 6.6 -0.745

    # sources to the segment; narrow pads keep the strip spacing
    foreach xs {-0.51 0.51} {
        lrect $frame m2 [expr {$xs - 0.14}] -1.3 [expr {$xs + 0.14}] -0.7
        lrect $frame via2 [expr {$xs - 0.15}] -1.15 [expr {$xs + 0.15}] -0.85
        lrect $frame m3 [expr {$xs - 0.2}] -1.2 [expr {$xs + 0.2}] -0.8
    }
    lrect $frame m3 -0.71 -1.2 3.4 -0.8
    lvia $frame via2 3.2 -1.01

    # filter node: segment and fixed R, up to the top-plate bus
    lrect $frame m2 2.77 0.745 7.33 1.195
    lstack $frame 4.8 0.97 2 7
    lassign [at $x0 $y0 $sx $sy 4.8 0.97] xs ys
    rect m7 [expr {$xs - 1.0}] $ys [expr {$xs + 1.0}] $fbus

    # gate to the RANGE trunk
    lvia $frame via2 0 5.35
    lrect $frame m3 -4.2 5.15 0.2 5.55
    lvia $frame via3 -4.0 5.35

    # substrate tie
    lrect $frame psd -2.6 -5.5 -2.0 5.0
    lrect $frame psc -2.45 -5.3 -2.15 4.8
    lrect $frame m1 -2.5 -7.2 -2.1 -5.3
    lrect $frame m1 -2.5 -7.2 [expr {abs($x0) - $XGND + 0.3}] -6.8
}

# ---------------------------------------------------------------------------
# the block
# ---------------------------------------------------------------------------
# The Q fixed caps sit where their moment about the axis equals that of
# the bit-0 unit on the other side (41.4 fF x 11.28 um = 14.0 fF x 33.4 um),
# so both Q branches share their centroid with every unit on. The I units'
# switches (8.1 um) sit 1.05 um lower than the Q units' (6 um), so that
# both reach their gate line at the same height.
cap_array  $Y  1 $UNITCAP_I 3.5 $SWITCH_I 8.32 $FIXED_I 9.8 {CI0 CI1 CI2} 2 1
cap_array -$Y -1 $UNITCAP 3.0 $SWITCH 9.37 $FIXED_Q 6.4 {CQ0 CQ1 CQ2} 1 2 11.28

# range parts: branch 1 and 2 from na (left), 3 and 4 from nb (right)
range_part -$XRPART  $Y  1  1 $XNA [expr {$Y + 7.0}] $RSEG  $RFIXED
range_part -$XRPART -$Y  1 -1 $XNA [expr {-$Y - 7.0}] $RSEGQ $RFIXEDQ
range_part  $XRPART  $Y -1  1 $XNB [expr {$Y + 7.0}] $RSEG  $RFIXED
range_part  $XRPART -$Y -1 -1 $XNB [expr {-$Y - 7.0}] $RSEGQ $RFIXEDQ

# na and nb trunks
foreach x [list $XNA $XNB] {
    rect m4 [expr {$x - 0.3}] [expr {-$Y - 8.1}] [expr {$x + 0.3}] [expr {$Y + 8.1}]
}

# output coupling caps at the ends of the outer buses
foreach x [list -$XOUT $XOUT] {
    foreach y [list $Y -$Y] {
        place $OUTCAP $x $y
        via via6 $x $y
        rect m7 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$y + ($y > 0 ? 8.0 : -8.0)}]
    }
}

# input coupling caps, island bias resistors and vppf
foreach sx {-1 1} xt [list $XNA $XNB] {
    set xc [expr {$sx * $XIN}]
    place $INCAP $xc 0
    via via6 $xc 0
    rect m7 $xc -1.0 $xt 1.0
    stack $xt 0 4 7

    set xb [expr {$sx * $XBIAS}]
    place $RISLAND $xb 0
    rect m2 $xb 2.33 $xt 2.7
    stack $xt 2.515 2 4
    rect m2 [expr {$xb - 0.2}] -2.7 [expr {$xb + 0.2}] 0.2
}
rect m2 [expr {-$XBIAS - 0.2}] -0.2 [expr {$XBIAS + 0.2}] 0.2

# GND trunks from the top row to the GND line
foreach x [list -$XGND $XGND] {
    rect m1 [expr {$x - 0.3}] [expr {$GND_Y - 0.2}] [expr {$x + 0.3}] [expr {$Y + 6.45}]
}

# RANGE trunks
foreach x [list -$XRANGE $XRANGE] {
    rect m4 [expr {$x - 0.2}] -69.0 [expr {$x + 0.2}] [expr {$Y + 5.55}]
}

# code trunks: CI from the I array, CQ from the Q array
foreach {name x} $CODEX {
    set top [expr {[string match CI* $name] ? $Y + 2.7 + 15.8 : -$Y + 2.7 + 15.8}]
    set k   [lsearch $DECAPS $name]
    rect m4 [expr {$x - 0.2}] [expr {-66.6 - 0.8 * $k}] [expr {$x + 0.2}] $top
}

# ---------------------------------------------------------------------------
# gate decoupling caps with their 50 k pull-downs underneath
# ---------------------------------------------------------------------------
rect psd -98.0 [expr {$GND_Y - 0.3}] 98.0 [expr {$GND_Y + 0.3}]
rect psc -97.7 [expr {$GND_Y - 0.15}] 97.7 [expr {$GND_Y + 0.15}]
rect m1  -98.0 [expr {$GND_Y - 0.2}] 98.0 [expr {$GND_Y + 0.2}]

foreach name $DECAPS {
    set k  [lsearch $DECAPS $name]
    set xd [expr {-84.6 + 28.2 * $k}]
    set yk [expr {-66.4 - 0.8 * $k}]

    # code line from its trunk to the decap
    if {$name eq "RANGE"} {
        rect m3 -60.2 [expr {$yk - 0.2}] 60.2 [expr {$yk + 0.2}]
        foreach x {-60.0 60.0} { via via3 $x $yk }
    } else {
        set xt [dict get $CODEX $name]
        rect m3 [expr {min($xd - 2.3, $xt - 0.2)}] [expr {$yk - 0.2}] [expr {max($xd, $xt) + 0.2}] [expr {$yk + 0.2}]
        via via3 $xt $yk
    }

    # decap: top plate to the code line, bottom plate to GND
    place $DECAP $xd $DECAP_Y
    via via6 $xd $DECAP_Y
    rect m7 [expr {$xd - 1.0}] $DECAP_Y [expr {$xd + 1.0}] $yk
    stack $xd $yk 3 7
    stack [expr {$xd + 6.0}] -75.6 1 5
    rect m1 [expr {$xd + 5.8}] -75.6 [expr {$xd + 6.2}] [expr {$GND_Y + 0.2}]

    # pull-down: four 24.25 um segments, pin end and GND end at the top
    foreach dx {-2.1 -0.7 0.7 2.1} { place $RPULL [expr {$xd + $dx}] -89.9 }
    rect m2 [expr {$xd - 2.3}] -77.535 [expr {$xd - 1.9}] $yk
    via via2 [expr {$xd - 2.1}] $yk
    rect m2 [expr {$xd - 2.28}] -102.45 [expr {$xd - 0.52}] -102.08
    rect m2 [expr {$xd - 0.88}] -77.72 [expr {$xd + 0.88}] -77.35
    rect m2 [expr {$xd + 0.52}] -102.45 [expr {$xd + 2.28}] -102.08
    rect m2 [expr {$xd + 1.92}] -77.8 [expr {$xd + 2.28}] -77.3
    rect m1 [expr {$xd + 1.87}] -77.68 [expr {$xd + 2.33}] [expr {$GND_Y + 0.2}]
}

# ---------------------------------------------------------------------------
# ports, in the schematic's order
# ---------------------------------------------------------------------------
pin GND   1 m1 -98.0 [expr {$GND_Y - 0.2}] -97.0 [expr {$GND_Y + 0.2}]
pin IP    2 m5 [expr {-$XIN - 16.4}] -1.0 [expr {-$XIN - 15.9}] 1.0
pin IN    3 m5 [expr {$XIN + 15.9}] -1.0 [expr {$XIN + 16.4}] 1.0
pin vppf  4 m2 -1.0 -0.2 1.0 0.2
set index 5
foreach name {RANGE CI0 CI1 CI2 CQ0 CQ1 CQ2} {
    set k  [lsearch $DECAPS $name]
    set xd [expr {-84.6 + 28.2 * $k}]
    set yk [expr {-66.4 - 0.8 * $k}]
    set xt [expr {$name eq "RANGE" ? 60.0 : [dict get $CODEX $name]}]
    set xl [expr {$xt > $xd ? $xd + 0.5 : $xd - 1.5}]
    pin $name $index m3 $xl [expr {$yk - 0.2}] [expr {$xl + 1.0}] [expr {$yk + 0.2}]
    incr index
}
foreach {name x y} [list OIP -$XOUT $Y OIN $XOUT $Y OQP -$XOUT -$Y OQN $XOUT -$Y] {
    pin $name $index m5 [expr {$x - 9.75}] [expr {$y - 1.0}] [expr {$x - 9.25}] [expr {$y + 1.0}]
    incr index
}

gds write build/layout/enf_ppf.gds
quit -noprompt
