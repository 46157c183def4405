# ----------------------------------------------------------------------------
# palna_bias.tcl : bias block layout from the kit's device generators
# ----------------------------------------------------------------------------
# The kit's generators always draw at the origin, so each device is drawn
# there and moved to its place, and the layout is built 1 mm away until the
# end. Devices stand in columns; each terminal has a metal2 stub running east
# to its net's metal3 track beside the column, and tracks shared between
# columns rise to metal4 bus lines above them.

load palna_bias
snap internal
drc off

set OFFSET 1000.0

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------
proc g {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc bx {x1 y1 x2 y2} {
    global OFFSET
    box values [g [expr {$x1 + $OFFSET}]]um [g [expr {$y1 + $OFFSET}]]um \
        [g [expr {$x2 + $OFFSET}]]um [g [expr {$y2 + $OFFSET}]]um
}

proc rect {layer x1 y1 x2 y2} {
    bx [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 {h 0.26}} {
    rect $layer $x1 [expr {$y - $h / 2}] $x2 [expr {$y + $h / 2}]
}

proc vwire {layer x y1 y2 {w 0.38}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

proc via1 {x y} {
    bx [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    bx [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    bx [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

proc mcon {x y} {
    bx [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    sky130::mcon_draw
}

# Draw with a generator at the origin, then move it to (x, y). Returns the
# bounding box of the drawing in um, relative to its centre.
proc place {drawproc params x y} {
    global OFFSET
    box values 0 0 0 0
    $drawproc $params
    box values -400um -400um 400um 400um
    select area
    set bb {}
    foreach v [select bbox] {lappend bb [magic::i2u $v]}
    set dx [g [expr {$x + $OFFSET}]]
    set dy [g [expr {$y + $OFFSET}]]
    move e ${dx}um
    move n ${dy}um
    select clear
    return $bb
}

proc label_port {name layer x y index} {
    bx [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$index > 0} {port make $index}
}

# ----------------------------------------------------------------------------
# Columns and tracks
# ----------------------------------------------------------------------------
# A column keeps its device east edge, a cursor that stacks devices upward,
# and its channel of tracks, 0.8 um apart, starting 1.8 um east of the edge.
array set column {}
array set span {}

proc column {name kind east y0 nets} {
    global column
    set column($name,kind) $kind
    set column($name,east) $east
    set column($name,y0) $y0
    set column($name,cursor) $y0
    set column($name,west) $east
    set column($name,nets) $nets
}

proc trackx {c net} {
    global column
    set i [lsearch -exact $column($c,nets) $net]
    if {$i < 0} {error "net $net has no track in column $c"}
    return [expr {$column($c,east) + 1.8 + 0.8 * $i}]
}

# Records the track's reach and lands a metal2 stub on it.
proc stub {c net x y} {
    global span
    set xt [trackx $c $net]
    hwire metal2 $y $x $xt
    via2 $xt $y
    lappend span($c,$net) $y
}

# ----------------------------------------------------------------------------
# MOS devices
# ----------------------------------------------------------------------------
# Strips are numbered west to east. Even strips carry the first net and odd
# strips the second; a gate is contacted at its top pad, or, for interleaved
# fingers, by metal1 bars across the top and the bottom pads.
proc strip_pitch {l nf} {
    if {$nf == 1} {return [expr {$l + 0.29}]}
    set he [expr {max($l, 0.185) / 2.0}]
    return [expr {ceil(100.0 * (2.0 * $he + 0.58) - 0.001) / 100.0 - 0.29}]
}

proc mos {c model wf l nf even odd gate {guard 0}} {
    global column
    set p [strip_pitch $l $nf]
    set half [expr {$nf * $p / 2.0}]
    set xc [expr {$column($c,east) - $half - 0.15}]
    if {$model eq "pfet"} {set g2pc 0.32} else {set g2pc 0.275}
    set hh [expr {$wf / 2.0 + $g2pc + 0.25}]
    if {$guard} {set hh [expr {$hh + 1.0}]}
    set yc [expr {$column($c,cursor) + $hh}]
    set column($c,cursor) [expr {$yc + $hh + 0.7}]
    set column($c,west) [expr {min($column($c,west), $xc - $half - 0.4)}]

    set params [sky130::sky130_fd_pr__${model}_01v8_defaults]
    dict set params w $wf
    dict set params l $l
    dict set params nf $nf
    dict set params guard $guard
    set bb [place sky130::sky130_fd_pr__${model}_01v8_draw $params $xc $yc]

    if {$wf <= 2.0} {set dy 0.26} else {set dy [expr {min($wf / 4.0, 2.0)}]}
    for {set k 0} {$k <= $nf} {incr k 2} {
        via1 [expr {$xc - $half + $k * $p}] [expr {$yc - $dy}]
    }
    stub $c $even [expr {$xc - $half}] [expr {$yc - $dy}]
    for {set k 1} {$k <= $nf} {incr k 2} {
        via1 [expr {$xc - $half + $k * $p}] [expr {$yc + $dy}]
    }
    stub $c $odd [expr {$xc - $half + $p}] [expr {$yc + $dy}]

    set ytop [expr {$yc + $wf / 2.0 + $g2pc}]
    set ybot [expr {$yc - $wf / 2.0 - $g2pc}]
    if {$nf == 1} {
        via1 $xc $ytop
        stub $c $gate $xc $ytop
        # the unused bottom pad alone is under the metal1 area rule
        rect metal1 [expr {$xc - 0.18}] [expr {$ybot - 0.13}] [expr {$xc + 0.18}] [expr {$ybot + 0.13}]
    } else {
        set xfirst [expr {$xc - $half + $p / 2.0}]
        set xlast [expr {$xc + $half - $p / 2.0}]
        rect metal1 [expr {$xfirst + $p - 0.145}] [expr {$ytop - 0.13}] [expr {$xlast + 0.145}] [expr {$ytop + 0.13}]
        rect metal1 [expr {$xfirst - 0.145}] [expr {$ybot - 0.13}] [expr {$xlast - $p + 0.145}] [expr {$ybot + 0.13}]
        via1 $xlast $ytop
        stub $c $gate $xlast $ytop
        via1 [expr {$xlast - $p}] $ybot
        stub $c $gate [expr {$xlast - $p}] $ybot
    }
    return [list $xc $yc $bb]
}

# The pull-down is only 0.5 um wide, too short for two stubs on one level,
# so its west strip reaches the channel above the device.
proc mos_long {c model wf l even odd gate} {
    global column
    set sx [expr {$l / 2.0 + 0.145}]
    set xc [expr {$column($c,east) - $sx - 0.15}]
    set yc [expr {$column($c,cursor) + $wf / 2.0 + 0.6}]
    set column($c,cursor) [expr {$yc + $wf / 2.0 + 2.2}]
    set column($c,west) [expr {min($column($c,west), $xc - $sx - 0.4)}]
    set params [sky130::sky130_fd_pr__${model}_01v8_defaults]
    dict set params w $wf
    dict set params l $l
    dict set params guard 0
    place sky130::sky130_fd_pr__${model}_01v8_draw $params $xc $yc

    set xw [expr {$xc - $sx}]
    set xe [expr {$xc + $sx}]
    via1 $xw $yc
    vwire metal2 $xw $yc [expr {$yc + 1.5}] 0.26
    stub $c $even $xw [expr {$yc + 1.5}]
    via1 $xe $yc
    stub $c $odd $xe $yc
    set ytop [expr {$yc + $wf / 2.0 + 0.275}]
    via1 $xc $ytop
    stub $c $gate $xc $ytop
}

# Substrate or well taps along the east edge of a column, and along its west
# edge too where the column is wider than the latch-up distance allows
proc taps {c {west 0}} {
    global column
    set xs [list [expr {$column($c,east) + 0.7}]]
    if {$west} {lappend xs [expr {$column($c,west) - 0.4}]}
    set y1 [expr {$column($c,y0) - 0.6}]
    set y2 [expr {$column($c,cursor) - 0.4}]
    if {$column($c,kind) eq "n"} {
        set ctype psc; set dtype psd; set net VSS
    } else {
        set ctype nsc; set dtype nsd; set net VDD
        if {[info exists column($c,well)]} {set net $column($c,well)}
        set xw [expr {min($column($c,west) - 0.3, [lindex $xs end] - 0.5)}]
        rect nwell $xw [expr {$y1 - 0.6}] [expr {[lindex $xs 0] + 0.5}] [expr {$y2 + 0.6}]
    }
    foreach x $xs {
        rect $ctype [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        rect locali [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
        rect $dtype [expr {$x - 0.21}] [expr {$y1 - 0.13}] [expr {$x + 0.21}] [expr {$y2 + 0.13}]
        bx [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        sky130::mcon_draw
        via1 $x [expr {$y1 + 0.2}]
        stub $c $net $x [expr {$y1 + 0.2}]
    }
}

# ----------------------------------------------------------------------------
# Isolated p-well switches
# ----------------------------------------------------------------------------
# The switch and its p-tap ring sit in a deep n-well whose n-well ring goes to
# VDD. The ring is the switch's body; both rings are tapped on their east side.
proc iso_mos {c wf l nf even odd gate body} {
    global column
    set column($c,cursor) [expr {$column($c,cursor) + 2.6}]
    lassign [mos $c nfet $wf $l $nf $even $odd $gate 1] xc yc bb
    lassign $bb bx1 by1 bx2 by2
    set xring [expr {$xc + $bx2 - 0.265}]
    mcon $xring $yc
    via1 $xring $yc
    stub $c $body $xring $yc

    set x1 [expr {$xc + $bx1 - 2.0}]
    set x2 [expr {$xc + $bx2 + 2.0}]
    set y1 [expr {$yc + $by1 - 2.0}]
    set y2 [expr {$yc + $by2 + 2.0}]
    bx $x1 $y1 $x2 $y2
    sky130::deep_nwell_draw
    set xn [expr {$x2 + 0.03}]
    set yn [expr {$yc - 1.0}]
    mcon $xn $yn
    via1 $xn $yn
    stub $c VDD $xn $yn
    set column($c,cursor) [expr {$y2 + 7.2}]
    set column($c,west) [expr {min($column($c,west), $x1 - 1.5)}]
}

# ----------------------------------------------------------------------------
# Tracks and bus
# ----------------------------------------------------------------------------
proc draw_tracks {busnets busy0} {
    global span column busx
    foreach key [array names span] {
        lassign [split $key ,] c net
        set ys $span($key)
        set ylo [expr {[tcl::mathfunc::min {*}$ys] - 0.19}]
        set yhi [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
        set xt [trackx $c $net]
        set i [lsearch -exact $busnets $net]
        if {$i >= 0} {
            set yb [expr {$busy0 + 0.8 * $i}]
            set yhi [expr {$yb + 0.21}]
            via3 $xt $yb
            lappend busx($net) $xt
        }
        vwire metal3 $xt $ylo $yhi
    }
}

proc draw_bus {busnets busy0} {
    global busx
    set i 0
    foreach net $busnets {
        set yb [expr {$busy0 + 0.8 * $i}]
        if {[info exists busx($net)]} {
            set xs $busx($net)
            hwire metal4 $yb [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.4
        }
        incr i
    }
}

# A metal3 riser from (x, y) up to a bus line, for parts outside the columns
proc riser {net x y busnets busy0} {
    global busx
    set i [lsearch -exact $busnets $net]
    set yb [expr {$busy0 + 0.8 * $i}]
    vwire metal3 $x [expr {$y - 0.19}] [expr {$yb + 0.21}]
    via3 $x $yb
    lappend busx($net) $x
}

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# A resistor stands with its length vertical; its bottom end goes to the
# first net and its top end to the second.
proc res {c model w l bottom top} {
    global column
    if {$model eq "res_generic_po"} {set off 1.0775} else {set off 0.9975}
    set xc [expr {$column($c,east) - $w / 2.0 - 0.3}]
    set hh [expr {$l / 2.0 + $off + 1.2}]
    set yc [expr {$column($c,cursor) + $hh}]
    set column($c,cursor) [expr {$yc + $hh + 2.0}]
    set column($c,west) [expr {min($column($c,west), $xc - $w / 2.0 - 0.6)}]
    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params guard 0
    place sky130::sky130_fd_pr__${model}_draw $params $xc $yc
    set yb [expr {$yc - $l / 2.0 - $off}]
    set yt [expr {$yc + $l / 2.0 + $off}]
    via1 $xc $yb
    stub $c $bottom $xc $yb
    via1 $xc $yt
    stub $c $top $xc $yt
}

# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
# A single column of units: the top plates meet on the centre strip, the
# bottom plates on the east strip. Both leave upward on metal4 and drop to
# metal3 risers above the array.
proc mim_column {w l ny x y top bottom busnets busy0} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    dict set params ny $ny
    lassign [place sky130::sky130_fd_pr__cap_mim_m3_1_draw $params $x $y] bx1 by1 bx2 by2
    set ytop [expr {$y + $by2}]
    set xt [expr {$x - 8.0}]
    set xb [expr {$x + $w / 2.0 + 0.67}]
    set yu [expr {$ytop - 1.2}]
    rect metal4 [expr {$xt - 0.3}] $yu [expr {$xt + 0.3}] [expr {$ytop + 2.0}]
    rect metal4 [expr {$xb - 0.24}] $yu [expr {$xb + 0.24}] [expr {$ytop + 2.0}]
    via3 $xt [expr {$ytop + 1.7}]
    via3 $xb [expr {$ytop + 1.7}]
    riser $top $xt [expr {$ytop + 1.7}] $busnets $busy0
    riser $bottom $xb [expr {$ytop + 1.7}] $busnets $busy0
}

# ----------------------------------------------------------------------------
# Logic, first half: mode input, transmit delay, enables, pull window
# ----------------------------------------------------------------------------
column N1 n 22.0 2.0 {MODE VDD VSS mode_bar tx_fast ramp_src ramp delay
    tx_enable_bar tx_stack tx_enable rx_enable rx_enable_bar sense_on
    hold_end sense_src window_bar window_stack hold_bar window window_late_bar
    tx_late}
mos_long N1 nfet 0.5 20 MODE VSS VDD
mos N1 nfet 2 0.15 1 mode_bar VSS MODE
mos N1 nfet 4 0.15 1 tx_fast VSS mode_bar
mos N1 nfet 4 0.15 1 ramp_src VSS tx_fast
mos N1 nfet 4 0.15 2 delay VSS ramp
mos N1 nfet 4 0.15 2 tx_enable_bar tx_stack tx_fast
mos N1 nfet 4 0.15 2 tx_stack VSS delay
mos N1 nfet 4 0.15 1 tx_enable VSS tx_enable_bar
mos N1 nfet 2 0.15 1 rx_enable VSS tx_fast
mos N1 nfet 2 0.15 1 rx_enable VSS tx_late
mos N1 nfet 4 0.15 1 rx_enable_bar VSS rx_enable
mos N1 nfet 2 0.15 1 sense_on VSS mode_bar
mos N1 nfet 2 0.15 1 sense_on VSS hold_end
mos N1 nfet 8 0.15 1 sense_src VSS sense_on
mos N1 nfet 4 0.15 1 window_bar window_stack tx_fast
mos N1 nfet 4 0.15 1 window_stack VSS hold_bar
mos N1 nfet 12 0.15 2 window VSS window_bar
mos N1 nfet 6 0.15 2 window_late_bar VSS window
taps N1 1

column P1 p 42.0 2.0 {MODE mode_bar VDD tx_fast ramp delay tx_enable_bar
    tx_enable rx_stack rx_enable rx_enable_bar sense_stack sense_on hold_end
    window_bar hold_bar window window_late_bar tx_late}
mos P1 pfet 4 0.15 1 mode_bar VDD MODE
mos P1 pfet 4 0.15 2 tx_fast VDD mode_bar
mos P1 pfet 4 0.15 1 ramp VDD tx_fast
mos P1 pfet 2 0.15 1 delay VDD ramp
mos P1 pfet 4 0.15 1 tx_enable_bar VDD tx_fast
mos P1 pfet 4 0.15 1 tx_enable_bar VDD delay
mos P1 pfet 4 0.15 2 tx_enable VDD tx_enable_bar
mos P1 pfet 4 0.15 2 rx_stack VDD tx_fast
mos P1 pfet 4 0.15 2 rx_enable rx_stack tx_late
mos P1 pfet 4 0.15 2 rx_enable_bar VDD rx_enable
mos P1 pfet 4 0.15 1 sense_stack VDD mode_bar
mos P1 pfet 4 0.15 1 sense_on sense_stack hold_end
mos P1 pfet 4 0.15 1 window_bar VDD tx_fast
mos P1 pfet 4 0.15 1 window_bar VDD hold_bar
mos P1 pfet 12 0.15 2 window VDD window_bar
mos P1 pfet 12 0.15 2 window_late_bar VDD window
taps P1

# ----------------------------------------------------------------------------
# Logic, second half: hold window, boost and pass decode; line pull-downs
# ----------------------------------------------------------------------------
column N2 n 75.0 2.0 {hold tx_enable_bar VSS trigger_low hold_bar VDD hold_late
    hold_bar_late hold_end boost_bar boost_stack tx_enable boost pass_pa ramp
    VB_PA VB_LNA rx_enable_bar VCAS_PA weak_leg}
mos N2 nfet 1 0.15 1 hold VSS tx_enable_bar
mos N2 nfet 2 0.15 1 trigger_low VSS hold
mos N2 nfet 2 0.15 1 hold_bar trigger_low hold
mos N2 nfet 2 0.5 1 VDD trigger_low hold_bar
mos N2 nfet 2 0.15 1 hold_late VSS hold_bar
mos N2 nfet 2 0.15 1 hold_bar_late VSS hold_late
mos N2 nfet 2 0.15 1 hold_end VSS hold_bar_late
mos N2 nfet 4 0.15 1 boost_bar boost_stack tx_enable
mos N2 nfet 4 0.15 1 boost_stack VSS hold_bar_late
mos N2 nfet 4 0.15 1 boost VSS boost_bar
mos N2 nfet 2 0.15 1 pass_pa VSS tx_enable_bar
mos N2 nfet 2 0.15 1 pass_pa VSS hold_bar
mos N2 nfet 16 14.2 1 VSS VSS ramp
mos N2 nfet 4 0.15 1 VB_PA VSS tx_enable_bar
mos N2 nfet 8 0.15 2 VB_LNA VSS rx_enable_bar
mos N2 nfet 8 0.15 2 VCAS_PA VSS tx_enable_bar
mos N2 nfet 4 0.15 1 weak_leg VSS rx_enable_bar
taps N2 1

column P2 p 95.0 2.0 {hold_drive tx_enable_bar VDD trigger_high hold hold_bar
    VSS hold_late hold_bar_late hold_end boost_bar tx_enable boost pass_stack
    pass_pa VCAS_LNA rx_enable_bar}
mos P2 pfet 2 0.15 1 hold_drive VDD tx_enable_bar
mos P2 pfet 4 0.15 1 trigger_high VDD hold
mos P2 pfet 4 0.15 1 hold_bar trigger_high hold
mos P2 pfet 2 0.5 1 VSS trigger_high hold_bar
mos P2 pfet 4 0.15 1 hold_late VDD hold_bar
mos P2 pfet 4 0.15 1 hold_bar_late VDD hold_late
mos P2 pfet 4 0.15 1 hold_end VDD hold_bar_late
mos P2 pfet 4 0.15 1 boost_bar VDD tx_enable
mos P2 pfet 4 0.15 1 boost_bar VDD hold_bar_late
mos P2 pfet 4 0.15 2 boost VDD boost_bar
mos P2 pfet 4 0.15 2 pass_stack VDD tx_enable_bar
mos P2 pfet 4 0.15 2 pass_pa pass_stack hold_bar
mos P2 pfet 5 0.15 4 VCAS_LNA VDD rx_enable_bar
taps P2

# ----------------------------------------------------------------------------
# Reference row and boost replica
# ----------------------------------------------------------------------------
# XMREF, XMREFPA and every copy of them are single 4 um fingers of one
# orientation in one row, between two dummies.
column N3 n 119.0 2.0 {VSS sense_gate sense_src IBIAS ref_pa ramp ramp_src
    VB_PA replica_src boost}
mos N3 nfet 4 0.15 1 VSS VSS VSS
mos N3 nfet 4 0.15 1 sense_gate sense_src IBIAS
mos N3 nfet 4 0.15 1 IBIAS VSS IBIAS
mos N3 nfet 4 0.15 1 ref_pa VSS IBIAS
mos N3 nfet 4 0.15 1 sense_gate sense_src IBIAS
mos N3 nfet 4 0.15 1 ramp ramp_src IBIAS
mos N3 nfet 4 0.15 1 VSS VSS VSS
mos N3 nfet 4 0.15 16 VB_PA replica_src VB_PA
mos N3 nfet 8 0.15 4 VSS replica_src boost
taps N3

# boost mirror
column P3 p 146.0 2.0 {sense_gate VDD boost_drain VB_PA boost_bar}
mos P3 pfet 8 0.25 4 sense_gate VDD sense_gate
mos P3 pfet 8 0.25 28 boost_drain VDD sense_gate
mos P3 pfet 8 0.25 28 boost_drain VDD sense_gate
mos P3 pfet 8 0.15 4 boost_drain VB_PA boost_bar
taps P3 1

# ----------------------------------------------------------------------------
# LNA cascode line drivers
# ----------------------------------------------------------------------------
column N4 n 154.5 2.0 {strong_up window VCAS_LNA strong_down window_late_bar VSS}
mos N4 nfet 12 0.15 4 strong_up VCAS_LNA window
mos N4 nfet 16 0.15 4 VCAS_LNA strong_down window
mos N4 nfet 14 0.15 4 VCAS_LNA VCAS_LNA window_late_bar
taps N4

# ----------------------------------------------------------------------------
# Pass switches in isolated p-wells
# ----------------------------------------------------------------------------
column D n 168.5 2.0 {IBIAS ref_pa tx_enable VB_LNA rx_enable VB_PA pass_pa VDD}
iso_mos D 8 0.15 2 IBIAS ref_pa tx_enable ref_pa
iso_mos D 12 0.15 4 IBIAS VB_LNA rx_enable VB_LNA
iso_mos D 12 0.15 4 IBIAS VB_PA pass_pa VB_PA

# PA cascode pull-up, in its own well on VDDPA
column P4 p 181.5 2.0 {VCAS_PA tx_enable_bar VDDPA}
set column(P4,well) VDDPA
mos P4 pfet 10 0.15 8 VCAS_PA VDDPA tx_enable_bar
taps P4

# ----------------------------------------------------------------------------
# Receive release delay
# ----------------------------------------------------------------------------
column N5 n 300.0 2.0 {mode_bar VSS release_leg release_rc release_bar tx_late}
mos N5 nfet 4 0.15 1 release_leg VSS mode_bar
mos N5 nfet 2 0.15 1 release_bar VSS release_rc
mos N5 nfet 2 0.15 1 tx_late VSS release_bar
taps N5

column P5 p 315.0 2.0 {mode_bar VDD release_rc release_bar tx_late}
mos P5 pfet 4 0.15 1 release_rc VDD mode_bar
mos P5 pfet 4 0.15 1 release_bar VDD release_rc
mos P5 pfet 4 0.15 1 tx_late VDD release_bar
taps P5

column R2 r 330.0 2.0 {release_leg release_rc}
res R2 res_high_po_0p35 0.35 11 release_leg release_rc

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
column R r 201.5 2.0 {VDD VCAS_LNA weak_leg hold_drive hold strong_up strong_down VSS}
res R res_high_po_0p35 0.35 22 VDD VCAS_LNA
res R res_high_po_0p35 0.35 1.75 weak_leg VCAS_LNA
res R res_high_po_0p35 0.35 11 hold_drive hold
res R res_generic_po 2.6 17.7 VDD strong_up
res R res_generic_po 11 7.1 VSS strong_down

# ----------------------------------------------------------------------------
# Bus
# ----------------------------------------------------------------------------
# VSS and VSSPA are the top lines, so the decoupling arrays above reach them
# directly. VSSPA runs only under the VDDPA array, east of every VSS strap.
set busnets {MODE IBIAS VB_LNA VCAS_LNA VB_PA VCAS_PA VDDPA VDD mode_bar
    tx_fast ramp_src ramp delay tx_enable_bar tx_enable rx_enable rx_enable_bar
    sense_on sense_src sense_gate hold_end window_bar window window_late_bar
    hold_bar hold hold_late hold_bar_late boost_bar boost pass_pa weak_leg
    hold_drive ref_pa strong_up strong_down release_leg release_rc release_bar
    tx_late VSS VSSPA}
set top 0.0
foreach c {N1 P1 N2 P2 N3 P3 N4 D P4 R N5 P5 R2} {
    set top [expr {max($top, $column($c,cursor))}]
}
set busy0 [expr {$top + 3.0}]

# small MIMs beside the columns
mim_column 30 16.5 4 227.5 38.5 VCAS_LNA VSS $busnets $busy0
mim_column 30 30 1 261.5 18.0 hold VSS $busnets $busy0
mim_column 30 8.5 1 365.5 18.0 release_rc VSS $busnets $busy0
mim_column 30 16.5 1 399.5 18.0 VCAS_LNA VSS $busnets $busy0

draw_tracks $busnets $busy0

# ----------------------------------------------------------------------------
# Supply decoupling
# ----------------------------------------------------------------------------
# Two 8 x 4 arrays of 30 x 30 um units, VDD to the west and VDDPA to the
# east. The east strip of each column carries the bottom plates down to the
# array's ground line (VSS or VSSPA); the centre strips carry the top plates
# up to a bar that meets the damping resistor beside the array.
set yvss [expr {$busy0 + 0.8 * [lsearch -exact $busnets VSS]}]
set yvsspa [expr {$busy0 + 0.8 * [lsearch -exact $busnets VSSPA]}]
set ya [expr {$yvsspa + 0.2 + 1.0 + 63.2}]
proc decap {xa ya yground ground} {
    global busx
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w 30
    dict set params l 30
    dict set params nx 8
    dict set params ny 4
    place sky130::sky130_fd_pr__cap_mim_m3_1_draw $params $xa $ya
    for {set j 0} {$j < 8} {incr j} {
        set xt [expr {$xa - 116.44 + 33.06 * $j}]
        set xb [expr {$xa - 100.04 + 33.06 * $j}]
        rect metal4 [expr {$xb - 0.26}] [expr {$yground - 0.2}] [expr {$xb + 0.26}] [expr {$ya - 63.0}]
        lappend busx($ground) $xb
        rect metal4 [expr {$xt - 0.26}] [expr {$ya + 63.0}] [expr {$xt + 0.26}] [expr {$ya + 64.8}]
    }
}

# damping resistor: its top end on the top-plate bar, its bottom end riding
# a metal3 riser down to the supply line
proc damper {xr ya ybar xbar net xriser busnets busy0} {
    global busx
    set params [sky130::sky130_fd_pr__res_generic_po_defaults]
    dict set params w 20
    dict set params l 1
    dict set params guard 0
    set yr [expr {$ybar - 1.5775}]
    place sky130::sky130_fd_pr__res_generic_po_draw $params $xr $yr
    hwire metal4 $ybar [expr {min($xr, $xbar)}] [expr {max($xr, $xbar)}] 0.6
    via1 $xr $ybar
    via2 $xr $ybar
    via3 $xr $ybar
    rect metal3 [expr {$xr - 0.35}] [expr {$ybar - 0.35}] [expr {$xr + 0.35}] [expr {$ybar + 0.35}]
    set yb [expr {$yr - 1.5775}]
    hwire metal1 $yb [expr {min($xr, $xriser)}] [expr {max($xr, $xriser)}] 0.4
    via1 $xriser $yb
    via2 $xriser $yb
    set i [lsearch -exact $busnets $net]
    set yl [expr {$busy0 + 0.8 * $i}]
    vwire metal3 $xriser [expr {$yl - 0.19}] [expr {$yb + 0.19}]
    via3 $xriser $yl
    lappend busx($net) $xriser
}

set xa 136.0
set xpa [expr {$xa + 263.3 + 3.0}]
decap $xa $ya $yvss VSS
decap $xpa $ya $yvsspa VSSPA
set ybar [expr {$ya + 64.5}]
damper [expr {$xa - 131.64 - 12.0}] $ya $ybar [expr {$xa - 116.44 + 33.06 * 7}] VDD \
    [expr {$xa - 131.64 - 24.0}] $busnets $busy0
damper [expr {$xpa + 131.64 + 12.0}] $ya $ybar [expr {$xpa - 116.44}] VDDPA \
    [expr {$xpa + 131.64 + 24.0}] $busnets $busy0

# VSSPA runs on to the east edge for its pin
lappend busx(VSSPA) [expr {$xpa + 131.64 + 24.0}]

draw_bus $busnets $busy0

# ----------------------------------------------------------------------------
# Ports and probed nets
# ----------------------------------------------------------------------------
set i 1
foreach net {MODE IBIAS VB_LNA VCAS_LNA VB_PA VCAS_PA VDD VDDPA VSS} {
    set yb [expr {$busy0 + 0.8 * [lsearch -exact $busnets $net]}]
    label_port $net metal4 [expr {[tcl::mathfunc::min {*}$busx($net)] + 0.1}] $yb $i
    incr i
}
label_port VSSPA metal4 [expr {[tcl::mathfunc::max {*}$busx(VSSPA)] + 0.1}] $yvsspa $i
foreach net {tx_enable hold ramp boost window} {
    set yb [expr {$busy0 + 0.8 * [lsearch -exact $busnets $net]}]
    label_port $net metal4 [expr {[tcl::mathfunc::min {*}$busx($net)] + 0.1}] $yb 0
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
box values -3000um -3000um 3000um 3000um
select area
move w ${OFFSET}um
move s ${OFFSET}um
select clear
save palna_bias
gds write palna_bias.gds
quit -noprompt
