# ----------------------------------------------------------------------------
# palna_lna.tcl : Magic layout of the cascode LNA core
# ----------------------------------------------------------------------------
# The kit's generators draw each device at the origin of its own cell. Each
# device cell is finished here (gate bars, strip vias and straps) and placed
# by its centre in palna_lna, where straight wires join the cells.

snap internal

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------
proc u {x} { return [expr {round($x * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# Each cell starts empty: a copy from an earlier run is removed from disk
# before Magic can read it.
proc fresh {name} {
    file delete -force $name.mag
    load $name
}

proc device {name gen settings} {
    fresh $name
    set p [sky130::${gen}_defaults]
    foreach {key value} $settings { dict set p $key $value }
    box values 0 0 0 0
    sky130::${gen}_draw $p
}

proc place {name x y {orient ""}} {
    load palna_lna
    box values [u $x] [u $y] [u $x] [u $y]
    if {$orient eq ""} {
        getcell $name child 0 0
    } else {
        getcell $name child 0 0 $orient
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# via stacks from metal1 up to the named layer: metals over the whole box,
# vias inset by 0.1 um
proc stack {top x1 y1 x2 y2} {
    foreach layer {m1 via1 m2 via2 m3 via3 m4 via4 m5} {
        if {[string match via* $layer]} {
            rect $layer [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        } else {
            rect $layer $x1 $y1 $x2 $y2
        }
        if {$layer eq $top} { break }
    }
}

# strip k of an nf-finger array sits at (k - nf/2) * 0.48 um
proc strip {nf k} { return [expr {($k - $nf / 2.0) * 0.48}] }

# y range of the generator's partial strip vias (40 % of the strip unless
# the fraction is given)
proc stub {w side {fraction 0.4}} {
    set full [expr {$w - 0.12}]
    set hi [expr {($full - 0.17) / 2.0}]
    set lo [expr {$hi - $fraction * $full}]
    if {$side eq "top"} { return [list $lo $hi] }
    return [list [expr {-$hi}] [expr {-$lo}]]
}

# Gate bars: the kit's pads at both ends of every finger, joined in poly,
# li and metal1 so that each finger is contacted at both ends.
proc gate_bars {nf w} {
    set half [expr {($nf - 1) / 2.0 * 0.48 + 0.165}]
    foreach sign {1 -1} {
        set a [expr {$sign * ($w / 2.0 + 0.11)}]
        set b [expr {$sign * ($w / 2.0 + 0.44)}]
        rect poly -$half [expr {min($a, $b)}] $half [expr {max($a, $b)}]
        set a [expr {$sign * ($w / 2.0 + 0.19)}]
        set b [expr {$sign * ($w / 2.0 + 0.36)}]
        rect li -$half [expr {min($a, $b)}] $half [expr {max($a, $b)}]
        set a [expr {$sign * ($w / 2.0 + 0.16)}]
        set b [expr {$sign * ($w / 2.0 + 0.44)}]
        rect m1 -$half [expr {min($a, $b)}] $half [expr {max($a, $b)}]
    }
}

# Strip vias: metal1 widened over the generator's partial vias and a via1
# on each listed strip, under a metal2 strap across them.
proc strap {nf w side strips {fraction 0.4}} {
    lassign [stub $w $side $fraction] lo hi
    foreach k $strips {
        set x [strip $nf $k]
        rect m1 [expr {$x - 0.16}] [expr {$lo - 0.06}] [expr {$x + 0.16}] [expr {$hi + 0.06}]
        rect via1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
    }
    set x1 [expr {[strip $nf [lindex $strips 0]] - 0.16}]
    set x2 [expr {[strip $nf [lindex $strips end]] + 0.16}]
    rect m2 $x1 [expr {$lo - 0.06}] $x2 [expr {$hi + 0.06}]
}

# li-to-metal1 contact added on a strip that the generator left bare there
proc bare {nf w side k} {
    lassign [stub $w $side] lo hi
    set x [strip $nf $k]
    rect mcon [expr {$x - 0.085}] $lo [expr {$x + 0.085}] $hi
}

proc range {first last {step 2}} {
    set out {}
    for {set k $first} {$k <= $last} {incr k $step} { lappend out $k }
    return $out
}

# ----------------------------------------------------------------------------
# Input device: 24 fingers and a dummy at each end
# ----------------------------------------------------------------------------
# Odd strips are SRC, even strips 2 to 24 are MID. The dummies' outer strips
# 0 and 26 are SRC too, and their gates sit on the gate bars.
device lna_xm1 sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 26 min_allc 0 viasrc +40 viadrn -40}
gate_bars 26 4
bare 26 4 bottom 0
bare 26 4 bottom 26
strap 26 4 bottom [concat 0 [range 1 25] 26]
strap 26 4 top [range 2 24]
save lna_xm1

# ----------------------------------------------------------------------------
# Cascode: 64 fingers in an isolated p-well
# ----------------------------------------------------------------------------
# Odd strips are DRN, even strips are MID. DRN is strapped on metal3 at the
# top of the strips through metal2 pads, MID on metal2 at the bottom, so that
# the two nets' metal never runs side by side along the strips.
device lna_xm2 sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 64 min_allc 0 viasrc -40 viadrn +40}
gate_bars 64 4
strap 64 4 bottom [range 0 64]
lassign [stub 4 top] lo hi
foreach k [range 1 63] {
    set x [strip 64 $k]
    rect m1 [expr {$x - 0.16}] [expr {$lo - 0.06}] [expr {$x + 0.16}] [expr {$hi + 0.06}]
    rect m2 [expr {$x - 0.2}] [expr {$lo - 0.1}] [expr {$x + 0.2}] [expr {$hi + 0.1}]
    rect via1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
    rect via2 [expr {$x - 0.14}] $lo [expr {$x + 0.14}] $hi
}
rect m3 [expr {[strip 64 1] - 0.2}] [expr {$lo - 0.06}] [expr {[strip 64 63] + 0.2}] [expr {$hi + 0.06}]

# isolated p-well: deep n-well with an n-well ring and its n-tap at VDD
rect pwell -16.215 -3.07 16.215 3.07
rect dnwell -17.315 -4.17 17.315 4.17
rect nwell -17.815 3.07 17.815 4.67
rect nwell -17.815 -4.67 17.815 -3.07
rect nwell -17.815 -3.07 -16.215 3.07
rect nwell 16.215 -3.07 17.815 3.07
foreach {x1 y1 x2 y2} {-17.315 3.57 17.315 4.17  -17.315 -4.17 17.315 -3.57
                       -17.315 -3.57 -16.715 3.57  16.715 -3.57 17.315 3.57} {
    rect nsd $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} {-16.5 3.785 16.5 3.955  -16.5 -3.955 16.5 -3.785
                       -17.1 -3.3 -16.93 3.3  16.93 -3.3 17.1 3.3} {
    rect nsc $x1 $y1 $x2 $y2
}
rect li -17.1 3.785 17.1 3.955
rect li -17.1 -3.955 17.1 -3.785
rect li -17.1 -3.955 -16.93 3.955
rect li 16.93 -3.955 17.1 3.955
rect mcon -16.0 3.785 16.0 3.955
rect m1 -16.06 3.755 16.06 3.985
save lna_xm2

# ----------------------------------------------------------------------------
# Transmit hold switches, inverter and cascode-gate clamp
# ----------------------------------------------------------------------------
# Odd strips (drain) strapped at the top, even strips (source) at the bottom
proc split_switch {name w nf vias {fraction 0.4}} {
    device $name sky130_fd_pr__nfet_01v8 [list w $w l 0.15 nf $nf min_allc 0 viasrc -$vias viadrn +$vias]
    gate_bars $nf $w
    strap $nf $w top [range 1 [expr {$nf - 1}]] $fraction
    strap $nf $w bottom [range 0 $nf] $fraction
    save $name
}

# hold: SRC at the top, VSS at the bottom
split_switch lna_hold 5 64 40

# holdm: MID at the top, VSS at the bottom
split_switch lna_holdm 2 4 30 0.3

# clamp: drain at the top, source at the bottom
split_switch lna_clamp 4 8 40

# gate shunt switch: C_SW's plate at the top, SRC at the bottom
split_switch lna_sw 4 16 40

device lna_txn sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 viagb 100}
gate_bars 1 1
save lna_txn
device lna_txp sky130_fd_pr__pfet_01v8 {w 8 l 0.15 nf 1 viagb 100}
gate_bars 1 8
save lna_txp

# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
device lna_cb sky130_fd_pr__cap_mim_m3_1 {w 20 l 20 ny 3 tconnect 1 bconnect 1}
save lna_cb
device lna_csw sky130_fd_pr__cap_mim_m3_1 {w 20 l 20}
save lna_csw
device lna_ccas sky130_fd_pr__cap_mim_m3_1 {w 22.4 l 22.4 ny 2 tconnect 1 bconnect 1}
save lna_ccas
device lna_cld sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 ny 3 tconnect 1 bconnect 1}
save lna_cld
device lna_cout sky130_fd_pr__cap_mim_m3_1 {w 7.85 l 7.85}
save lna_cout

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
device lna_rb sky130_fd_pr__res_high_po_0p69 {l 12}
save lna_rb
device lna_rtxup sky130_fd_pr__res_high_po_0p69 {l 6}
save lna_rtxup
device lna_rtxdn sky130_fd_pr__res_high_po_0p69 {l 6 nx 8 snake 1}
save lna_rtxdn
device lna_rcas sky130_fd_pr__res_high_po_1p41 {l 20}
save lna_rcas
device lna_rshunt sky130_fd_pr__res_high_po_1p41 {l 1.8}
save lna_rshunt
device lna_rlift sky130_fd_pr__res_high_po_0p35 {l 45 nx 6 snake 1}
save lna_rlift
device lna_rwell sky130_fd_pr__res_generic_po {w 1 l 3}
save lna_rwell
device lna_rld sky130_fd_pr__res_generic_po {w 8 l 1.65}
save lna_rld

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
fresh palna_lna
place lna_cb      11.5  33.0
place lna_csw     36.5  31.0  h
place lna_sw      40.96 50.0
place lna_rb      47.0  10.0
place lna_rlift   52.0  45.0
place lna_clamp   64.0  36.0
place lna_clamp   64.0  44.0
place lna_txn     59.0  57.0
place lna_txp     59.0  67.0
place lna_rtxup   35.85 63.0
place lna_rtxdn   42.7  62.7
place lna_rcas    59.0  40.0
place lna_ccas    82.0  62.0  h
place lna_ccas   109.0  62.0
place lna_hold   100.0   4.5
place lna_xm1    100.0  13.0
place lna_xm2    100.0  27.0
place lna_holdm   88.5  19.0
place lna_rwell  111.0  19.0  90
place lna_cout   124.0  22.0
place lna_rshunt 124.0  34.0
place lna_cld    150.0  49.0
place lna_cld    186.0  49.0
place lna_rld    112.0  93.0

# ----------------------------------------------------------------------------
# Substrate taps under the MIM bottom plates
# ----------------------------------------------------------------------------
# A p-tap strip from diffusion up to metal3; yc is its centre line.
proc tap {x1 y1 x2 y2} {
    set yc [expr {($y1 + $y2) / 2.0}]
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    rect li [expr {$x1 + 0.1}] [expr {$yc - 0.085}] [expr {$x2 - 0.1}] [expr {$yc + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$yc - 0.085}] [expr {$x2 - 0.3}] [expr {$yc + 0.085}]
    rect m1 [expr {$x1 + 0.2}] [expr {$yc - 0.2}] [expr {$x2 - 0.2}] [expr {$yc + 0.2}]
    rect via1 [expr {$x1 + 0.3}] [expr {$yc - 0.13}] [expr {$x2 - 0.3}] [expr {$yc + 0.13}]
    rect m2 [expr {$x1 + 0.2}] [expr {$yc - 0.2}] [expr {$x2 - 0.2}] [expr {$yc + 0.2}]
    rect via2 [expr {$x1 + 0.3}] [expr {$yc - 0.14}] [expr {$x2 - 0.3}] [expr {$yc + 0.14}]
}

load palna_lna
tap 84.0 33.3 115.0 34.3
rect m3 84.0 33.3 115.0 38.9
tap 135.0 0.1 201.0 1.1
rect m3 134.5 0.1 201.5 2.6

# ----------------------------------------------------------------------------
# Input device
# ----------------------------------------------------------------------------
# gate bars joined on the left, GATE down to the bottom edge
rect m1 92.0 10.56 93.9 10.84
rect m1 92.0 15.16 93.9 15.44
rect m1 92.0 10.5 92.5 15.44
rect m1 80.5 10.5 92.5 10.9
rect m1 80.5 0.0 81.3 10.9

# SRC: one plate from the hold switch to the input device
rect m2 93.6 4.84 106.4 12.76
rect via2 94.0 8.5 95.8 9.2
rect via2 96.5 5.0 105.5 6.8
rect m3 95.0 0.0 106.0 9.3
rect m3 48.0 8.4 96.0 9.3

# MID: one plate from the input device to the cascode
rect m2 94.56 13.245 105.44 26.755

# ----------------------------------------------------------------------------
# Cascode
# ----------------------------------------------------------------------------
# gate bars joined on the left as CASG, down to the CASG line
rect m1 80.8 24.56 84.8 24.84
rect m1 80.8 29.16 84.8 29.44
rect m1 80.8 22.4 81.3 31.2
rect via1 80.9 22.5 81.2 22.9
stack m4 80.3 31.0 82.3 32.4
rect m4 80.3 31.0 83.0 40.0

# DRN: metal3 strap to metal4, onto C_OUT's top plate and down to its pin
rect via3 114.3 27.4 115.0 28.8
rect m4 114.2 27.2 121.5 29.0
rect m4 120.0 22.0 121.5 29.0
rect m4 121.0 0.0 123.0 22.5

# well tie through the well resistor to MID
rect m1 113.7 19.0 114.3 24.36
rect mcon 113.915 24.13 114.085 24.3
rect via1 107.6 18.8 108.2 19.2
rect m2 105.0 18.7 108.4 19.3

# n-well ring to VDD
rect m1 116.0 30.6 120.0 31.1
rect via1 119.6 30.7 119.9 31.0
rect m2 119.5 30.6 120.0 97.6
rect m1 115.9 90.5 120.1 91.8
rect via1 119.6 90.8 119.9 91.5
rect m2 57.5 87.5 120.0 88.1

# ----------------------------------------------------------------------------
# Transmit hold switches
# ----------------------------------------------------------------------------
# hold gate bars joined on the left, VSS tied to its ring on the right
rect m1 82.8 7.16 84.8 7.44
rect m1 82.8 1.56 84.8 1.84
rect m1 82.8 1.56 83.3 7.44
rect m2 115.4 2.3 116.6 3.9
rect m1 115.75 2.3 116.6 3.9
rect mcon 115.845 2.5 116.015 3.7
rect via1 116.22 2.5 116.5 3.7
rect m2 110.0 0.0 114.0 2.2
rect m2 110.0 0.0 135.5 0.6

# holdm gate bars joined on the left, MID to the plate, VSS to its ring
rect m1 85.5 20.16 87.7 20.44
rect m1 85.5 17.56 87.7 17.84
rect m1 85.5 17.56 85.9 20.44
rect m2 89.0 19.3 94.7 19.85
rect m2 89.6 18.1 90.9 18.75
rect m1 89.83 18.05 90.9 18.8
rect mcon 89.945 18.2 90.115 18.65
rect via1 90.5 18.2 90.8 18.65

# transmit: inverter output down to both hold gates
rect m2 58.55 56.6 58.93 59.6
rect m2 58.55 59.2 67.3 59.6
rect via2 66.95 59.25 67.25 59.55
rect m3 66.9 11.5 67.3 59.6
rect via2 66.95 11.55 67.25 11.95
rect m2 66.9 11.5 83.3 12.0
rect m2 82.8 6.9 83.3 12.0
rect via1 82.9 6.95 83.2 7.35
rect via2 66.95 17.75 67.25 18.15
rect m2 66.9 17.7 85.9 18.2
rect via1 85.55 17.8 85.85 18.1

# ----------------------------------------------------------------------------
# Inverter
# ----------------------------------------------------------------------------
# gates joined on the right as VCAS, up to the top edge and down to XRCAS
rect m1 59.1 57.66 61.0 57.94
rect m1 59.1 56.06 61.0 56.34
rect m1 59.1 71.16 61.0 71.44
rect m1 59.1 62.56 61.0 62.84
rect m1 60.6 51.0 61.0 97.6
rect m1 59.3 51.0 61.0 51.6
# txn drain onto transmit, txp drain up to the lift line on metal3
rect m1 58.58 56.56 58.895 57.44
rect via1 58.61 56.7 58.87 57.3
rect m1 58.58 63.06 58.895 70.94
rect via1 58.61 63.4 58.87 70.6
rect m2 58.55 63.3 58.93 73.1
rect m2 58.3 72.3 58.93 73.1
rect via2 58.45 72.55 58.75 72.85
# txn source to its ring
rect m1 59.105 56.56 59.42 57.44
rect via1 59.13 56.7 59.39 57.3
rect m2 59.1 55.3 59.45 57.35
rect m1 59.0 55.3 59.5 55.83
rect via1 59.12 55.4 59.38 55.7
# txp source to its ring, and the ring to VDD
rect m1 59.105 63.06 59.42 70.94
rect via1 59.13 63.4 59.39 70.6
rect m2 59.1 61.75 59.45 70.65
rect m1 59.0 61.75 59.5 62.285
rect via1 59.12 61.85 59.38 62.15
rect m1 57.4 61.9 58.3 62.285
rect via1 57.55 61.95 57.85 62.25
rect m2 57.5 60.9 57.9 88.1

# ----------------------------------------------------------------------------
# Transmit level divider
# ----------------------------------------------------------------------------
# lift from the txp drain over to the top of XRTXUP
rect m3 35.45 72.4 58.95 73.0
rect m1 35.555 67.9 36.145 73.0
stack m3 35.45 72.2 36.25 73.1
# XRTXUP foot onto the switch's gate line
rect m1 35.6 55.5 36.1 58.1
# XRTXDN: left end onto transmit, right end down to the VSS line
rect mcon 38.52 58.5 38.69 60.4
rect m1 38.4 54.8 38.8 60.5
stack m3 38.2 54.8 39.0 55.6
rect mcon 46.71 58.5 46.88 60.4
rect m1 46.6 48.6 47.0 60.5

# ----------------------------------------------------------------------------
# Cascode gate: CASG line, clamp, XRCAS, XRLIFT
# ----------------------------------------------------------------------------
rect m2 53.9 22.4 81.3 23.0
rect m2 58.8 22.4 59.3 29.5
rect via1 58.9 28.5 59.2 29.3
rect via2 65.25 22.45 65.75 22.95
rect m3 65.2 22.4 65.8 37.9
rect via2 65.25 36.4 65.55 37.7
# clamp node
rect m3 63.0 34.5 63.6 45.7
rect via2 63.05 34.6 63.55 35.6
rect via2 63.05 44.5 63.55 45.6
# diode connections
foreach y0 {36.0 44.0} {
    rect m1 62.2 [expr {$y0 + 2.16}] 62.9 [expr {$y0 + 2.8}]
    rect m2 62.35 [expr {$y0 + 1.85}] 62.95 [expr {$y0 + 2.85}]
    rect via1 62.42 [expr {$y0 + 2.3}] 62.72 [expr {$y0 + 2.7}]
}
# lower clamp source to its ring
rect m2 60.9 42.2 62.0 43.6
rect m1 60.9 42.15 61.6 43.65
rect mcon 61.335 42.4 61.505 43.4
rect via1 60.95 42.4 61.25 43.4
# XRLIFT terminals
rect mcon 49.84 22.7 50.01 24.45
rect m1 49.72 19.0 50.13 24.55
stack m4 49.6 19.0 50.4 19.8
rect mcon 53.99 22.7 54.16 24.45
rect m1 53.87 22.45 54.28 24.55
rect via1 53.95 22.55 54.21 22.85
# C_CAS: the two columns' top plates bridged
rect m4 93.0 50.0 98.0 54.0

# ----------------------------------------------------------------------------
# Gate bias node G
# ----------------------------------------------------------------------------
rect m4 3.0 63.5 9.0 68.0
rect via4 3.4 66.0 8.6 67.6
rect m5 3.0 9.0 9.0 68.0
rect m5 3.0 9.0 27.5 15.0
rect via4 25.4 9.5 27.0 14.5
rect m4 25.0 9.0 31.0 15.0
rect m4 30.0 14.0 31.0 20.0
rect m4 30.0 18.5 52.5 20.0
rect m4 51.0 0.0 52.5 20.0
rect m1 46.6 17.5 47.4 19.8
stack m4 46.6 18.8 47.4 19.6
rect m1 46.7 0.0 47.3 2.1

# ----------------------------------------------------------------------------
# Transmit gate shunt
# ----------------------------------------------------------------------------
# C_SW's top plate onto the G line, its bottom plate up to the switch's drain
# strap on metal3
rect m4 30.0 19.0 46.0 21.6
rect via2 37.5 50.4 42.5 51.75
rect m3 37.3 40.5 42.7 51.9

# source strap over to a metal2 drop onto the SRC line
rect m2 42.9 48.085 48.7 49.757
rect m2 48.3 8.4 48.7 49.757
rect via2 48.36 8.5 48.64 9.2

# gate bars joined on the left, up to transmit on metal3
rect m1 35.6 52.16 37.4 52.44
rect m1 35.6 47.56 37.4 47.84
rect m1 35.6 47.56 36.1 55.6
rect via1 35.72 55.0 35.98 55.4
rect m2 35.5 54.8 36.2 55.6
rect via2 35.65 54.95 36.05 55.45
rect m3 35.5 54.8 67.3 55.6

# ring to the VSS line of the clamp
rect mcon 45.285 48.1 45.455 49.6
rect m1 45.19 47.9 45.72 49.8
rect m1 45.19 48.6 61.6 49.0
rect via1 60.97 48.6 61.23 49.0

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
rect m3 123.5 20.0 124.5 32.5
stack m3 123.5 31.6 124.5 32.4
rect m1 123.7 36.4 124.3 37.7
rect mcon 123.915 37.46 124.085 37.63
rect m3 125.5 0.0 127.5 22.0

# ----------------------------------------------------------------------------
# Drain supply branch
# ----------------------------------------------------------------------------
rect m4 140.0 95.0 146.0 97.6
rect m4 176.0 95.0 182.0 97.6
rect m4 110.0 96.8 182.0 97.6
stack m4 110.0 94.2 114.0 95.6
rect m4 110.0 94.2 114.0 97.6

# ----------------------------------------------------------------------------
# VSS in metal
# ----------------------------------------------------------------------------
# hold ring to the input device's ring, and that ring to holdm's tie
rect m1 103.8 7.64 104.2 10.36
rect mcon 103.915 7.7 104.085 7.87
rect mcon 103.915 10.13 104.085 10.3
rect mcon 93.4 15.7 93.57 15.87
rect m1 93.3 15.65 93.8 18.4
rect m1 90.6 18.0 93.8 18.4
# right-hand VSS line: hold, C_CAS tap, the shunt resistor
rect m2 116.5 2.3 118.9 3.9
rect m2 118.4 2.3 118.9 37.2
rect m2 114.8 33.6 118.9 34.0
rect m1 118.4 36.5 124.3 37.2
rect via1 123.85 36.6 124.15 37.1
rect via1 118.45 36.6 118.85 37.1
# lower clamp and inverter to the C_CAS tap
rect m2 60.9 32.6 61.3 54.9
rect m2 60.9 32.6 85.0 33.0
rect m2 84.0 32.6 85.0 34.0
rect m2 59.1 54.5 61.3 54.9
rect m2 59.1 54.5 59.45 55.4

# ----------------------------------------------------------------------------
# Ports and probed nets
# ----------------------------------------------------------------------------
pin IN   m3   2.0   0.0   8.0   1.5
pin VB   m1  46.7   0.0  47.3   0.6
pin G    m4  51.0   0.0  52.5   0.6
pin GATE m1  80.5   0.0  81.3   0.6
pin SRC  m3  95.0   0.0 106.0   0.6
pin VSS  m2 110.0   0.0 114.0   0.6
pin DRN  m4 121.0   0.0 123.0   0.6
pin OUT  m3 125.5   0.0 127.5   0.6
pin MID  m2  98.0  20.0 102.0  22.0
pin VCAS m1  60.6  97.0  61.0  97.6
pin VDD  m2 119.5  97.0 120.0  97.6
pin LD   m4 150.0  96.8 156.0  97.6
rect m2 70.0 22.4 72.0 23.0
label CASG c m2
rect m3 63.0 39.0 63.6 41.0
label clamp c m3
rect m3 66.9 30.0 67.3 32.0
label transmit c m3
rect m3 44.0 72.4 46.0 73.0
label lift c m3

save palna_lna
gds write palna_lna.gds
quit -noprompt
