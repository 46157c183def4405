# ----------------------------------------------------------------------------
# palna_pa.tcl : Magic layout of the class-AB cascode PA core
# ----------------------------------------------------------------------------
# Coordinates are in um in the top cell. Each kit device is drawn by its own
# generator into a cell of its own, which is placed by its origin.

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------
# Any cell left over from an earlier run is removed first, because load would
# read it back and the generator would draw over it.
proc device {cell kind values} {
    file delete -force $cell.mag
    load $cell -force
    set p [sky130::${kind}_defaults]
    foreach {key value} $values {
        dict set p $key $value
    }
    box 0um 0um 0um 0um
    sky130::${kind}_draw $p
    save $cell
}

proc place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Stacked vias from metal1 up to the named metal. Every metal is drawn
# 0.1 um larger than the cuts, since the vias' own outlines leave no
# enclosure for the level above.
proc stack {top x1 y1 x2 y2} {
    set levels {metal2 via1 metal3 via2 metal4 via3 metal5 via4}
    rect metal1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    foreach {metal cut} $levels {
        rect $metal [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        if {$metal eq $top} {
            break
        }
    }
    foreach {metal cut} $levels {
        rect $cut $x1 $y1 $x2 $y2
        if {$metal eq $top} {
            return
        }
    }
}

# via1 on a 0.23 um source or drain strip, which is widened to the cut's
# enclosure
proc strip_via {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc pin {name index layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

proc tag {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Input row: 100 active fingers and one dummy finger at each end, one
# generator call so that the dummies share the end strips.
device palna_pa_m1  sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 102 guard 1}
# Cascode: two arrays of five rows of 25 fingers, the rows sharing their gate
# contact rows. Two arrays keep every finger within 15 um of a tap. Metal1
# covers the lower 45 % of the X strips and the upper 45 % of the DRN strips,
# so that no DRN metal faces X metal along the fingers.
device palna_pa_m2  sky130_fd_pr__nfet_g5v0d10v5 {w 10 l 0.5 nf 25 m 5 poverlap 1 guard 1 viadrn +45 viasrc -45}
device palna_pa_cc  sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 4 ny 3}
device palna_pa_cdc sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 2 ny 1}
device palna_pa_csh sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 1 ny 1}
device palna_pa_cvb sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 1 ny 1}
device palna_pa_rsh sky130_fd_pr__res_high_po_1p41 {l 3.97}
device palna_pa_rb  sky130_fd_pr__res_high_po_1p41 {l 8.9}
device palna_pa_rc  sky130_fd_pr__res_high_po_1p41 {l 1.15}
device palna_pa_cd  sky130_fd_pr__cap_mim_m3_1 {w 15 l 15}
device palna_pa_sw  sky130_fd_pr__nfet_g5v0d10v5 {w 10 l 0.5 nf 2 guard 1}
device palna_pa_stop  sky130_fd_pr__nfet_g5v0d10v5 {w 10 l 0.5 nf 32 guard 1}
device palna_pa_stopn sky130_fd_pr__nfet_g5v0d10v5 {w 10 l 0.5 nf 1 guard 1}
device palna_pa_reset sky130_fd_pr__nfet_g5v0d10v5 {w 10 l 0.5 nf 1 guard 1}
device palna_pa_stopp sky130_fd_pr__pfet_g5v0d10v5 {w 10 l 0.5 nf 10 guard 1 viagr 100}
device palna_pa_cstop sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 4 ny 1}
device palna_pa_rstop sky130_fd_pr__res_high_po_0p69 {l 6}
device palna_pa_ci  sky130_fd_pr__cap_mim_m3_1 {w 8 l 8}
device palna_pa_ri  sky130_fd_pr__res_high_po_5p73 {l 0.52}
device palna_pa_rcc sky130_fd_pr__res_generic_po {w 14 l 1 guard 0}
device palna_pa_rss sky130_fd_pr__res_generic_po {w 24 l 1 guard 0}

file delete -force palna_pa.mag
load palna_pa -force

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set x0   165.0                 ;# centre line of both transistor arrays
set y1   14.0                  ;# input row centre
set y2   45.08                 ;# cascode array centre, 1 um of tap to tap
set p1   0.48                  ;# input finger pitch
set p2   0.79                  ;# cascode finger pitch
set row  10.55                 ;# cascode row pitch

place palna_pa_m1  $x0 $y1
place palna_pa_m2  [expr {$x0 - 11.0}] $y2
place palna_pa_m2  [expr {$x0 + 11.0}] $y2
place palna_pa_cc  74.48 98.8
place palna_pa_cvb 17.93 18.2
place palna_pa_csh 51.43 18.2
place palna_pa_cdc 101.46 18.2
place palna_pa_rb  28.0 42.0
place palna_pa_rsh 62.0 40.0
place palna_pa_rc  152.0 90.0
place palna_pa_cd  185.0 89.0
place palna_pa_sw  185.0 105.0
place palna_pa_ci  106.0 43.0
place palna_pa_ri  90.0 43.0
place palna_pa_rcc 153.0 83.0
place palna_pa_rss 165.0 112.0
place palna_pa_stop  172.0 127.0
place palna_pa_stopn 160.0 141.0
place palna_pa_reset 146.0 164.0
place palna_pa_stopp 172.0 142.5
place palna_pa_cstop 74.48 162.0
place palna_pa_rstop 148.5 141.0

# ----------------------------------------------------------------------------
# Input row: X on the inner even strips, VSSPA on the rest
# ----------------------------------------------------------------------------
for {set j 0} {$j <= 102} {incr j} {
    set x [expr {$x0 + ($j - 51) * $p1}]
    if {$j % 2 == 0 && $j >= 2 && $j <= 100} {
        strip_via $x [expr {$y1 + 0.3}] [expr {$y1 + 1.7}]
    } else {
        strip_via $x [expr {$y1 - 1.7}] [expr {$y1 - 0.3}]
    }
}

# dummy gates tied to their outer strips in li
set xd0 [expr {$x0 - 50.5 * $p1}]
set xd1 [expr {$x0 + 50.5 * $p1}]
rect locali [expr {$xd0 - 0.325}] [expr {$y1 - 2.36}] [expr {$xd0 - 0.02}] [expr {$y1 - 1.95}]
rect locali [expr {$xd1 + 0.02}] [expr {$y1 + 1.95}] [expr {$xd1 + 0.325}] [expr {$y1 + 2.36}]

# The dummy contacts are alone on metal1, so they are grown to its minimum area.
rect metal1 [expr {$xd0 - 0.145}] [expr {$y1 - 2.6}] [expr {$xd0 + 0.145}] [expr {$y1 - 2.16}]
rect metal1 [expr {$xd1 - 0.145}] [expr {$y1 + 2.16}] [expr {$xd1 + 0.145}] [expr {$y1 + 2.6}]

# Poly ladder: the generator contacts odd fingers on top and even ones below.
# Poly bars between the contact heads join the open ends too, so that every
# active finger is fed from both ends. The bars stop 0.24 um short of the
# dummies.
proc xf {k} {
    return [expr {$::x0 + ($k - 50.5) * $::p1}]
}
for {set k 1} {$k <= 97} {incr k 2} {
    rect poly [expr {[xf $k] + 0.165}] [expr {$y1 + 2.11}] [expr {[xf [expr {$k + 2}]] - 0.165}] [expr {$y1 + 2.44}]
}
rect poly [expr {[xf 99] + 0.165}] [expr {$y1 + 2.11}] [expr {[xf 100] + 0.075}] [expr {$y1 + 2.44}]
rect poly [expr {[xf 1] - 0.075}] [expr {$y1 - 2.44}] [expr {[xf 2] - 0.165}] [expr {$y1 - 2.11}]
for {set k 2} {$k <= 98} {incr k 2} {
    rect poly [expr {[xf $k] + 0.165}] [expr {$y1 - 2.44}] [expr {[xf [expr {$k + 2}]] - 0.165}] [expr {$y1 - 2.11}]
}

# Gate bars on metal1 over the contact heads, closed into a loop by a rail at
# each end. Each bar steps out past the dummy contact at its far end.
set top_end [expr {[xf 99] + 0.145}]
set bottom_start [expr {[xf 2] - 0.145}]
rect metal1 138.0 [expr {$y1 + 2.16}] $top_end [expr {$y1 + 3.6}]
rect metal1 $top_end [expr {$y1 + 2.8}] 192.0 [expr {$y1 + 3.6}]
rect metal1 $bottom_start [expr {$y1 - 3.6}] 192.0 [expr {$y1 - 2.16}]
rect metal1 138.0 [expr {$y1 - 3.6}] $bottom_start [expr {$y1 - 2.8}]
rect metal1 138.0 [expr {$y1 - 3.6}] 139.0 [expr {$y1 + 3.6}]
rect metal1 191.0 [expr {$y1 - 3.6}] 192.0 [expr {$y1 + 3.6}]

# Source strap on metal2, then a metal3 sheet (VSSPA) down to the cell's
# bottom edge. Metal3 over the gate bar adds a quarter of metal2's coupling.
rect metal2 139.6 [expr {$y1 - 1.75}] 189.7 [expr {$y1 - 0.25}]
rect via2 140.5 [expr {$y1 - 1.65}] 189.5 [expr {$y1 - 0.35}]
rect metal3 134.5 0.0 195.0 [expr {$y1 - 0.25}]

# The tap ring is VSS alone and leaves by its east side on metal2. Joined to
# the sources, Magic would merge VSS and VSSPA through the substrate.
set xt [expr {$x0 + 25.05}]
# The strip stays under 3 um tall, clear of the wide-metal spacing rule.
rect mcon [expr {$xt - 0.085}] [expr {$y1 - 1.3}] [expr {$xt + 0.085}] [expr {$y1 + 1.3}]
rect metal1 [expr {$xt - 0.15}] [expr {$y1 - 1.4}] [expr {$xt + 0.15}] [expr {$y1 + 1.4}]
rect via1 [expr {$xt - 0.13}] [expr {$y1 - 1.2}] [expr {$xt + 0.13}] [expr {$y1 + 1.2}]
rect metal2 [expr {$xt - 0.15}] [expr {$y1 - 1.4}] 196.0 [expr {$y1 + 1.4}]

# X strap on metal2, under the cascode's X columns
set c0 [expr {$y2 - 2 * $row}]
set c4 [expr {$y2 + 2 * $row}]
rect metal2 [expr {$x0 - 23.7}] [expr {$y1 + 0.25}] [expr {$x0 + 23.7}] [expr {$y1 + 1.75}]

# ----------------------------------------------------------------------------
# Cascode strips: X on even strips, DRN on odd ones
# ----------------------------------------------------------------------------
# Each row has an X strap over its lower half and a DRN strap over its upper
# half, where only that net's strips carry metal1. Metal4 columns join the
# straps: X columns drop onto the input row's X strap, DRN columns rise into
# the drain strap. DRN to X coupling stays near the diffusion contacts' own;
# more of it turns the drain conductance negative above 4 GHz.
set x_columns   {-16.5 -5.5 5.5 16.5}
set drn_columns {-11.0 0.0 11.0}
for {set r 0} {$r < 5} {incr r} {
    set c [expr {$y2 + ($r - 2) * $row}]
    rect metal2 [expr {$x0 - 21.3}] [expr {$c - 4.85}] [expr {$x0 + 20.4}] [expr {$c - 0.45}]
    rect metal2 [expr {$x0 - 20.4}] [expr {$c + 0.45}] [expr {$x0 + 21.3}] [expr {$c + 4.85}]
    foreach xa [list [expr {$x0 - 11.0}] [expr {$x0 + 11.0}]] {
        for {set j 0} {$j <= 25} {incr j} {
            set x [expr {$xa + ($j - 12.5) * $p2}]
            if {$j % 2 == 0} {
                strip_via $x [expr {$c - 4.8}] [expr {$c - 0.5}]
            } else {
                strip_via $x [expr {$c + 0.5}] [expr {$c + 4.8}]
            }
        }
    }
    foreach dx $x_columns {
        set x [expr {$x0 + $dx}]
        rect metal3 [expr {$x - 1.1}] [expr {$c - 4.75}] [expr {$x + 1.1}] [expr {$c - 0.55}]
        rect via2 [expr {$x - 1.0}] [expr {$c - 4.65}] [expr {$x + 1.0}] [expr {$c - 0.65}]
        rect via3 [expr {$x - 1.0}] [expr {$c - 4.65}] [expr {$x + 1.0}] [expr {$c - 0.65}]
    }
    foreach dx $drn_columns {
        set x [expr {$x0 + $dx}]
        rect metal3 [expr {$x - 1.1}] [expr {$c + 0.55}] [expr {$x + 1.1}] [expr {$c + 4.75}]
        rect via2 [expr {$x - 1.0}] [expr {$c + 0.65}] [expr {$x + 1.0}] [expr {$c + 4.65}]
        rect via3 [expr {$x - 1.0}] [expr {$c + 0.65}] [expr {$x + 1.0}] [expr {$c + 4.65}]
    }
}
foreach dx $x_columns {
    set x [expr {$x0 + $dx}]
    rect metal4 [expr {$x - 1.2}] [expr {$y1 + 0.25}] [expr {$x + 1.2}] [expr {$c4 - 0.45}]
    rect metal3 [expr {$x - 1.1}] [expr {$y1 + 0.25}] [expr {$x + 1.1}] [expr {$y1 + 1.75}]
    rect via2 [expr {$x - 1.0}] [expr {$y1 + 0.35}] [expr {$x + 1.0}] [expr {$y1 + 1.65}]
    rect via3 [expr {$x - 1.0}] [expr {$y1 + 0.35}] [expr {$x + 1.0}] [expr {$y1 + 1.65}]
}
foreach dx $drn_columns {
    set x [expr {$x0 + $dx}]
    rect metal4 [expr {$x - 1.2}] [expr {$c0 + 0.45}] [expr {$x + 1.2}] 79.0
}

# Drain strap: metal3 and metal4 stacked, 4 um wide, to the right edge
rect metal3 [expr {$x0 - 21.2}] 75.0 196.0 79.0
rect metal4 [expr {$x0 - 21.2}] 75.0 196.0 79.0
rect via3 [expr {$x0 - 21.0}] 75.2 195.8 78.8

# Cascode gate: six contact rows joined by rails on both sides
for {set r 0} {$r <= 5} {incr r} {
    set y [expr {$y2 + ($r - 2.5) * $row}]
    rect metal1 141.6 [expr {$y - 0.115}] 188.4 [expr {$y + 0.115}]
}
set cg_low [expr {$y2 - 2.5 * $row - 0.115}]
set cg_high [expr {$y2 + 2.5 * $row + 0.115}]
rect metal1 141.6 $cg_low 143.0 89.3
rect metal1 187.0 $cg_low 188.4 $cg_high

# ----------------------------------------------------------------------------
# Cascode gate bypass
# ----------------------------------------------------------------------------
# Bottom plates are VSSPA and are merged into one metal3 sheet. The top plate
# columns are joined on metal5 between the first two rows of plates, where
# no MIM contact lies under the via, and carried past the left gate rail to
# XRCC, whose far end joins the rail on metal1.
rect metal3 8.96 52.0 140.0 145.6
rect metal5 9.0 82.0 143.1 84.0
for {set k 0} {$k < 4} {incr k} {
    set left [expr {8.96 + 33.06 * $k}]
    rect via4 [expr {$left + 1.0}] 82.41 [expr {$left + 29.4}] 83.59
}
rect metal5 143.0 82.0 150.6 85.6
stack metal5 146.6 83.9 150.2 85.3
rect metal1 142.9 80.6 146.2 82.2

# VSSPA from the sheet down to the source sheet
rect metal3 134.5 2.0 137.0 52.0

# Cascode gate resistor: CG below, VCAS above to the top edge
rect metal1 141.6 87.6 152.655 89.3
rect metal1 151.5 90.52 152.5 148.0

# ----------------------------------------------------------------------------
# Drain damping above the drain strap
# ----------------------------------------------------------------------------
# XCD's top plate drops onto the strap. Its bottom plate (DD) rises on
# metal3 to a metal2 bar across the lower end of XSW, which takes the middle
# strip. A bar across the upper end takes the outer strips to the VSSPA bar
# of the bypass sheet, and the joined gate contacts run left on metal2 to
# the CG riser of the fast stop.
rect metal4 177.5 79.0 190.5 83.0
set xs 185.0
proc xw {j} {
    return [expr {$::xs + ($j - 1) * 0.79}]
}
strip_via [xw 1] 101.1 101.9
foreach j {0 2} {
    strip_via [xw $j] 107.6 108.4
}
rect metal2 183.5 100.9 186.5 102.1
rect metal2 183.5 107.4 186.5 108.6
rect via2 183.7 101.0 186.3 102.0
rect via2 183.7 107.5 186.3 108.5
rect metal3 183.5 95.5 186.5 102.1
rect metal3 183.5 104.0 186.5 108.6
rect metal3 139.0 104.0 192.0 107.0
rect metal1 184.375 110.16 185.625 110.39
rect metal1 184.8 110.16 185.2 116.6
rect via1 184.87 115.67 185.13 116.33
rect metal2 145.5 115.6 185.3 116.4

# ----------------------------------------------------------------------------
# Fast stop
# ----------------------------------------------------------------------------
# CG rises on metal2 from the bar under XRC to XMSTOP's drain bar, and
# XSW's gate bar joins it on the way.
rect metal2 145.5 87.8 147.5 131.5
rect via1 145.8 87.9 147.2 89.0
rect metal1 145.4 87.6 147.6 89.3

# XMSTOP: drains (odd strips) to CG on the upper bar, sources to VSSPA on the
# lower bar, which drops on metal3 to the VSSPA bar of the ground tie
set xm 172.0
set ym 127.0
for {set j 0} {$j <= 32} {incr j} {
    set x [expr {$xm + ($j - 16) * 0.79}]
    if {$j % 2} {
        strip_via $x [expr {$ym + 1.6}] [expr {$ym + 4.4}]
    } else {
        strip_via $x [expr {$ym - 4.4}] [expr {$ym - 1.6}]
    }
}
rect metal2 145.5 [expr {$ym + 1.5}] 185.0 [expr {$ym + 4.5}]
rect metal2 159.0 [expr {$ym - 4.5}] 185.0 [expr {$ym - 1.5}]
rect metal3 159.2 [expr {$ym - 4.5}] 182.0 [expr {$ym - 1.5}]
rect via2 159.4 [expr {$ym - 4.4}] 181.8 [expr {$ym - 1.6}]
rect metal3 162.0 104.0 182.0 [expr {$ym - 1.5}]

# gate contacts joined on metal1 and taken up on metal4 to stop_gate
rect metal1 156.4 [expr {$ym + 5.16}] 184.5 [expr {$ym + 5.7}]
stack metal4 156.6 [expr {$ym + 5.3}] 158.0 [expr {$ym + 6.6}]
rect metal4 156.5 [expr {$ym + 5.2}] 158.3 179.6

# XMSTOPN: drain to stop at the top, source to VSSPA at the bottom on metal3
strip_via 160.395 143.0 145.0
rect metal2 160.1 142.9 165.0 145.1
strip_via 159.605 137.0 139.0
rect metal2 159.25 136.9 159.95 139.1
rect via2 159.45 137.0 159.75 139.0
rect metal3 159.2 [expr {$ym - 4.5}] 160.0 139.1

# XMSTOPP: drains (odd strips) to stop at the bottom, sources and the well
# ring to VDDPA at the top
for {set j 0} {$j <= 10} {incr j} {
    set x [expr {172.0 + ($j - 5) * 0.79}]
    if {$j % 2} {
        strip_via $x 138.2 139.8
    } else {
        strip_via $x 145.2 146.8
    }
}
rect metal2 164.0 138.1 175.5 139.9
rect metal2 164.0 138.1 165.0 150.5
rect metal2 167.7 145.1 179.0 146.9
rect metal1 176.4 145.1 177.2 146.9
rect via1 176.67 145.3 176.93 146.7
rect metal2 177.2 145.1 179.0 181.0

# VCAS from its column to both inverter gates on metal1
rect metal1 151.5 147.66 175.8 148.0
rect metal1 159.77 146.16 160.23 148.0
rect metal1 151.5 148.0 152.5 181.0

# XCSTOP above the bypass: its bottom plates (stop) on one metal3 sheet fed
# from the inverter, its top plates joined on metal5 past their upper edge,
# where no MIM contact lies under the vias
set yc 162.0
rect metal3 8.96 [expr {$yc - 15.2}] 140.0 [expr {$yc + 15.2}]
rect metal3 140.0 149.2 165.0 150.5
rect via2 164.2 149.3 164.8 150.3
for {set k 0} {$k < 4} {incr k} {
    set left [expr {8.96 + 33.06 * $k}]
    rect metal4 [expr {$left + 5.0}] [expr {$yc + 14.0}] [expr {$left + 25.0}] [expr {$yc + 17.6}]
    rect via4 [expr {$left + 5.3}] [expr {$yc + 16.0}] [expr {$left + 24.7}] [expr {$yc + 17.3}]
}
rect metal5 9.0 [expr {$yc + 15.7}] 158.3 [expr {$yc + 17.6}]
rect via4 156.7 [expr {$yc + 16.0}] 158.1 [expr {$yc + 17.3}]

# XRSTOP: stop_gate at the top on metal4, VSSPA at the bottom into the
# bypass sheet on metal3
stack metal4 148.0 144.2 149.0 145.8
rect metal4 147.9 144.1 158.3 145.9
stack metal3 148.0 136.2 149.0 137.8
rect metal3 139.5 136.1 149.1 137.9

# XMRESET: gate to VCAS, drain to stop_gate on metal4, source down on
# metal2 to the VSSPA bar of XRSTOP
rect metal1 145.77 169.16 152.5 169.7
strip_via 146.395 165.3 167.7
stack metal4 146.2 165.2 146.6 167.8
rect metal4 146.1 165.1 158.3 167.9
strip_via 145.605 159.4 161.6
rect metal2 141.0 159.3 145.8 161.7
rect metal2 141.0 136.1 142.0 161.7
rect via2 141.2 136.3 141.8 137.7

# ----------------------------------------------------------------------------
# Ground tie
# ----------------------------------------------------------------------------
# XRSS sits on the VSSPA bar. Its far end takes VSS on metal2 along the
# right edge from the tap ring.
rect metal3 154.0 106.0 176.0 111.3
stack metal3 154.5 109.7 175.5 111.1
stack metal2 154.5 112.8 175.5 114.3
rect metal2 175.5 112.7 196.0 114.4
rect metal2 194.4 [expr {$y1 - 1.4}] 196.0 114.4

# ----------------------------------------------------------------------------
# Input match and gate bias
# ----------------------------------------------------------------------------
# VSSPA plates of XCVB and XCSH joined and carried up to the bypass sheet
rect metal3 33.86 3.0 35.5 33.4
rect metal3 9.5 33.4 14.5 52.0

# XCDC: top plates on G, so that the bottom plates' substrate capacitance
# falls on IN rather than on the gate. Bottom plates (IN) joined and taken to
# the bottom edge; top plate columns (G) joined above the plates.
rect metal3 100.86 3.0 102.06 33.4
rect metal3 70.0 0.0 132.0 3.0
rect metal4 69.395 33.0 99.005 35.2
rect metal4 102.455 33.0 132.065 35.2
rect metal4 69.395 34.0 132.065 35.2

# G: XCDC top plates, XRB and XRSH on one metal4 bar
rect metal4 70.0 35.2 73.0 48.5
rect metal4 27.0 46.5 73.0 48.5
stack metal4 27.5 46.7 28.5 48.2
rect metal4 61.5 42.3 62.5 48.5
stack metal4 61.5 42.3 62.5 43.7

# VB: XRB into the XCVB top plate
rect metal4 26.0 32.5 30.0 37.3
stack metal4 27.5 35.8 28.5 37.3

# SH: XRSH into the XCSH top plate
rect metal4 60.0 32.5 64.0 37.7
stack metal4 61.5 36.3 62.5 37.7

# Input load above XCDC: XCI's bottom plate joins IN on metal3, its top
# plate reaches XRI on metal4, and XRI's far end rises to the bypass sheet.
rect metal3 100.86 33.0 102.06 39.0
rect metal4 92.0 41.0 102.0 42.6
stack metal4 87.5 41.0 92.5 42.5
stack metal3 87.5 43.5 92.5 45.0
rect metal3 87.4 43.4 92.6 52.5

# ----------------------------------------------------------------------------
# Ports and probed nets
# ----------------------------------------------------------------------------
pin IN    1 metal3 75.0 0.0 80.0 2.0
pin G     2 metal4 30.0 46.5 35.0 48.5
pin GATE  3 metal1 138.0 11.0 139.0 16.0
pin DRN   4 metal4 194.0 75.0 196.0 79.0
pin VB    5 metal4 26.0 34.0 30.0 35.0
pin VCAS  6 metal1 151.5 179.0 152.5 181.0
pin VDDPA 7 metal2 177.2 179.0 179.0 181.0
pin VSS   8 metal2 194.0 [expr {$y1 - 1.4}] 196.0 [expr {$y1 + 1.4}]
pin VSSPA 9 metal3 150.0 0.0 180.0 2.0
tag X    metal2 [expr {$x0 - 10.0}] 14.5 [expr {$x0 + 10.0}] 15.5
tag CG   metal1 141.6 78.0 143.0 80.0
tag SH   metal4 60.0 34.0 64.0 35.0
tag DD   metal3 184.0 92.0 188.0 93.0
tag CT   metal5 143.5 82.2 145.5 83.8
tag XI   metal4 94.0 41.0 96.0 42.6
tag stop metal2 164.0 140.5 165.0 142.0
tag stop_gate metal4 156.5 160.0 158.3 162.0

save palna_pa
gds write palna_pa.gds
quit -noprompt
