# ----------------------------------------------------------------------------
# palna_net.tcl : MIM arrays of the shared network
# ----------------------------------------------------------------------------
# The values come from cells/palna_net.spice, which the optimiser writes, so
# the drawing follows every re-optimisation. Each MIM is one column of unit
# plates. The generator joins a column's top plates on one metal4 strip and
# its bottom plates on another; both strips end at the top of the column,
# where metal4 pads and metal5 bars take them to the ports on the top edge.
# A lone plate has no strips, so a strip is painted from the middle of every
# column up to its pad.

set root [file dirname [file dirname [file normalize [info script]]]]

# ----------------------------------------------------------------------------
# Values from the netlist
# ----------------------------------------------------------------------------
set handle [open $root/cells/palna_net.spice]
set text [read $handle]
close $handle
set mims {}
foreach line [split $text "\n"] {
    if {[regexp {^(X\w+)\s+(\w+)\s+(\w+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)\s+m=(\d+)} \
             $line -> name top bottom width length count]} {
        lappend mims [list $name $top $bottom $width $length $count]
    }
}
if {[llength $mims] == 0} {
    error "no MIM in cells/palna_net.spice"
}

# ----------------------------------------------------------------------------
# Drawing procedures, all in um
# ----------------------------------------------------------------------------
proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# metal4 pad over a strip end, with a via4 to metal5. Magic's contact area
# holds the cut and its metal4 enclosure, so it is drawn 1.18 um square.
proc via_pad {x y} {
    paint_box metal4 [expr {$x - 0.75}] $y [expr {$x + 0.75}] [expr {$y + 1.5}]
    paint_box via4   [expr {$x - 0.59}] [expr {$y + 0.16}] [expr {$x + 0.59}] [expr {$y + 1.34}]
}

proc pin {name x1 y1 x2 y2} {
    paint_box metal5 $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal5
    port make
}

# The generator draws at the origin of the edit cell, so each column is a
# cell of its own, placed by its lower-left corner. In the column's own
# coordinates the plates are centred 0.73 um left of the origin, the pitch is
# l + 1.6 um, and the bottom-plate strip runs w/2 + 1.4 um right of the plates.
set centre_shift -0.73
set strip_shift 1.4
set unit_space 1.6

proc um {internal} {
    return [expr {round($internal * [cif scale out] * 1000.0) / 1000.0}]
}

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------
# A MIM of more than ten plates is split into columns side by side. Their
# bottom-plate strips are joined by a metal5 bar under the columns, and only
# the first of them goes on to the pad row.
set most_plates 10
set x 0.0
set tallest 0.0
set ends {}
foreach mim $mims {
    lassign $mim name top bottom width length count
    set columns [expr {($count + $most_plates - 1) / $most_plates}]
    set joined {}
    for {set index 0} {$index < $columns} {incr index} {
        set plates [expr {($count + $index) / $columns}]
        set column palna_net_[string tolower [string range $name 1 end]]_$index
        load $column -silent
        set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        dict set parameters w $width
        dict set parameters l $length
        dict set parameters nx 1
        dict set parameters ny $plates
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
        select top cell
        lassign [box values] left lower right upper
        save $column

        load palna_net -silent
        box 0 0 0 0
        getcell $column
        move to ${x}um 0um
        set origin_x [expr {$x - [um $left]}]
        set origin_y [expr {-[um $lower]}]
        set tallest [expr {max($tallest, [um $upper] - [um $lower])}]
        set centre [expr {$origin_x + $centre_shift}]
        set strip_x [expr {$centre + $width / 2.0 + $strip_shift}]
        lappend ends [list $top $centre $origin_y]
        if {$index == 0} {
            lappend ends [list $bottom $strip_x $origin_y]
        }
        lappend joined $strip_x
        set x [expr {$x + [um $right] - [um $left] + 3.0}]
    }
    if {$columns > 1} {
        foreach strip_x $joined {
            paint_box metal4 [expr {$strip_x - 0.26}] -2.0 [expr {$strip_x + 0.26}] 0.5
            via_pad $strip_x -3.5
        }
        paint_box metal5 [expr {[lindex $joined 0] - 0.8}] -3.5 [expr {[lindex $joined end] + 0.8}] -1.9
    }
}

# ----------------------------------------------------------------------------
# Pads and pins
# ----------------------------------------------------------------------------
# Every strip runs up to the pad row above the tallest column; a net with two
# strips (A) is joined by one metal5 bar above the pins of the others.
set pad_y [expr {$tallest + 2.0}]
array set strips {}
# Pads keep 3.4 um apart, for the metal5 spacing of their pins, so a pad
# that would come too close to the one on its left moves right on a metal4
# jog (a small MIM's two strips are only w + 1.4 um apart).
set last -1e9
foreach end [lsort -real -index 1 $ends] {
    lassign $end net strip_x strip_y
    set pad_x [expr {max($strip_x, $last + 3.4)}]
    paint_box metal4 [expr {$strip_x - 0.26}] $strip_y [expr {$strip_x + 0.26}] [expr {$pad_y + 0.6}]
    paint_box metal4 [expr {$strip_x - 0.26}] $pad_y [expr {$pad_x + 0.26}] [expr {$pad_y + 0.6}]
    via_pad $pad_x $pad_y
    lappend strips($net) $pad_x
    set last $pad_x
}
set pin_y $pad_y
set bar_y [expr {$pad_y + 5.0}]
foreach net [lsort [array names strips]] {
    set places [lsort -real $strips($net)]
    set left [expr {[lindex $places 0] - 0.8}]
    set right [expr {[lindex $places end] + 0.8}]
    if {[llength $places] == 1} {
        pin $net $left $pin_y $right [expr {$pin_y + 2.6}]
    } else {
        foreach place $places {
            paint_box metal5 [expr {$place - 0.8}] $pin_y [expr {$place + 0.8}] [expr {$bar_y + 1.6}]
        }
        pin $net $left $bar_y $right [expr {$bar_y + 1.6}]
    }
}

save palna_net
gds write palna_net.gds
quit -noprompt
