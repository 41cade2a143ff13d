# comparator from the kit's device generators, run by make layout from the project root

drc off
load comparator

source layout/draw.tcl

proc active_width {l nf} { return [expr {$nf * ($l + 0.38) + 0.3}] }

# metal5 spines: the pairs mirrored about the axis at x = 0 and 1.5 um apart, then vin and gnd on both sides,
# then every other net on the right beside the sr latch, with gnd between set_b and reset_b
set core_half 6.5
set index 0
foreach {left right} {x1 x2 o1 o2 inp inn} {
    set spine($left) [expr {-$core_half - 1.5 * $index}]
    set spine($right) [expr {$core_half + 1.5 * $index}]
    incr index
}
set x [expr {$core_half + 1.5 * $index + 0.5}]
foreach net {vin set_b gnd reset_b tail strobe_b strobe_hv hold_b decision_hv} {
    if {$net in {vin gnd}} {set spine($net) [list [expr {-$x}] $x]} else {set spine($net) $x}
    set x [expr {$x + 0.6}]
}
set latch_left $x

# a horizontal line over a net's connections in a row and its spine, joined to the spine; this bus and the tie
# below take the place of those in layout/draw.tcl
proc bus {layer net y points} {
    global spine spine_y
    lappend spine_y($net) $y
    set x1 [expr {min([tcl::mathfunc::min {*}$points] - 0.2, [tcl::mathfunc::min {*}$spine($net)] - 0.145)}]
    set x2 [expr {max([tcl::mathfunc::max {*}$points] + 0.2, [tcl::mathfunc::max {*}$spine($net)] + 0.145)}]
    rect $layer $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    foreach x $spine($net) {
        if {$layer eq "metal3"} {via {via3 via4} $x $y} else {via via4 $x $y}
    }
}

# substrate or well tie strip under a row, joined on metal1 to its spines
proc tie {kind net x1 x2 y} {
    global spine spine_y
    lappend spine_y($net) $y
    if {$kind eq "p"} {set diff psubdiff; set contact psubdiffcont} else {set diff nsubdiff; set contact nsubdiffcont}
    rect $diff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    set left [expr {min($x1, [tcl::mathfunc::min {*}$spine($net)] - 0.145)}]
    set right [expr {max($x2, [tcl::mathfunc::max {*}$spine($net)] + 0.145)}]
    rect metal1 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    foreach x $spine($net) {via {via1 via2 via3 via4} $x $y}
}

# x0 of each device in a row starting at x, 0.6 um between active areas
proc place {x devices} {
    set row {}
    foreach entry $devices {
        lassign $entry name generator w l nf stripe_nets gate_nets
        lappend row [list $name $generator $w $l $nf $x $stripe_nets $gate_nets]
        set x [expr {$x + [active_width $l $nf] + 0.6}]
    }
    return $row
}

proc centred {devices} {
    set width -0.6
    foreach entry $devices {
        lassign $entry name generator w l nf
        set width [expr {$width + [active_width $l $nf] + 0.6}]
    }
    return [place [expr {-$width / 2.0}] $devices]
}

# tracks of a row in this order, so that each net of a pair has a like neighbour and set_b is kept from reset_b,
# whose rising edge otherwise lifted set_b above vin
set track_order {reset_b x1 o1 tail gnd inp vin inn o2 x2 strobe_b strobe_hv decision_hv hold_b set_b}
proc by_track {first second} {
    global order
    return [expr {[lsearch $order $first] - [lsearch $order $second]}]
}

# one row: tie, metal3 buses under the devices for the stripes, metal4 buses over them for the gates; flipped swaps
# the tracks of x1 and x2 and of o1 and o2
# each entry: name generator w l nf x0 {stripe nets, - for none, tie for the tie strip} {gate nets}; returns the row's top
proc row {y_base devices tie_kind tie_net {flipped 0}} {
    global spine track_order order
    set order $track_order
    if {$flipped} {set order [string map {x1 x2 x2 x1 o1 o2 o2 o1} $track_order]}
    set stripe_buses {}
    set gate_buses {}
    set width 0
    foreach entry $devices {
        lassign $entry name generator w l nf x0 stripe_nets gate_nets
        foreach net $stripe_nets {
            if {$net ni {- tie} && $net ni $stripe_buses} {lappend stripe_buses $net}
        }
        foreach net $gate_nets {
            if {$net ni $gate_buses} {lappend gate_buses $net}
        }
        if {$w > $width} {set width $w}
    }
    set stripe_buses [lsort -command by_track $stripe_buses]
    set gate_buses [lsort -command by_track $gate_buses]
    set k 0
    foreach net $stripe_buses {
        set bus_y($net) [expr {$y_base + 1.3 + 0.5 * $k}]
        incr k
    }
    set ay0 [expr {$y_base + 1.7 + 0.5 * [llength $stripe_buses]}]
    set k 0
    foreach net $gate_buses {
        set gate_y($net) [expr {$ay0 + $width + 0.9 + 0.5 * $k}]
        incr k
    }

    foreach entry $devices {
        lassign $entry name generator w l nf x0 stripe_nets gate_nets
        if {[string match *pmos $generator]} {set margin 0.62; set bottom 0.62} else {set margin 0.0; set bottom 0.18}
        device $name $generator [list w $w l $l nf $nf topc 1 botc 0] [expr {$x0 - $margin}] [expr {$ay0 - $bottom}]
        set j 0
        foreach net $stripe_nets {
            set x [stripe $x0 $l $j]
            if {$net eq "tie"} {
                rect metal1 [expr {$x - 0.1}] [expr {$y_base + 0.5}] [expr {$x + 0.1}] [expr {$ay0 + 0.1}]
            } elseif {$net ne "-"} {
                rect metal2 [expr {$x - 0.1}] $bus_y($net) [expr {$x + 0.1}] [expr {$ay0 + 0.1}]
                via via2 $x $bus_y($net)
                lappend reach($net) $x
            }
            incr j
        }
        set i 0
        foreach net $gate_nets {
            set x [gate $x0 $l $i]
            # for l under 1 um the via over the generator's gate pad comes too near the stripes' corners (M2.b),
            # so it sits higher on a pad of its own, which also meets M2.d
            set pad [expr {$ay0 + $w + 0.45}]
            rect metal2 [expr {$x - 0.145}] [expr {$ay0 + $w + 0.2}] [expr {$x + 0.145}] [expr {$ay0 + $w + 0.75}]
            via via2 $x $pad
            rect metal3 [expr {$x - 0.145}] $pad [expr {$x + 0.145}] $gate_y($net)
            via via3 $x $gate_y($net)
            lappend reach(g_$net) $x
            incr i
        }
    }

    # each line of a pair also covers the mirror of its partner's connections, so that the two are mirror images
    foreach {first second} {x1 x2 o1 o2 inp inn} {
        foreach key [list $first g_$first] other [list $second g_$second] {
            if {[info exists reach($key)] && [info exists reach($other)]} {
                set mirrored_first [lmap x $reach($key) {expr {-$x}}]
                lappend reach($key) {*}[lmap x $reach($other) {expr {-$x}}]
                lappend reach($other) {*}$mirrored_first
            }
        }
    }

    # tail crosses both halves from its spine on the right, so it reaches as far to the left
    if {[info exists reach(tail)]} {lappend reach(tail) [expr {-$spine(tail)}]}

    foreach net $stripe_buses {
        bus metal3 $net $bus_y($net) $reach($net)
    }
    foreach net $gate_buses {
        bus metal4 $net $gate_y($net) $reach(g_$net)
    }

    set first [lindex $devices 0]
    set last [lindex $devices end]
    set x1 [expr {[lindex $first 5] - 0.3}]
    set x2 [expr {[lindex $last 5] + [active_width [lindex $last 3] [lindex $last 4]] + 0.3}]
    tie $tie_kind $tie_net $x1 $x2 [expr {$y_base + 0.5}]
    return [expr {$ay0 + $width + 0.9 + 0.5 * [llength $gate_buses] + 0.3}]
}

# core mirrored about x = 0, the sr latch and the strobe inverter beside it on the latch rows

# resets, with the pairs' tracks swapped as in the input row: the lower track of a pair picks up capacitance from
# the tie, and the swaps even x1 and x2 over the rows
set y 0.0
set y [row $y [centred {
    {xmr1 sg13_hv_nmos 0.5 0.45 1 {x1 gnd} {strobe_b}}
    {xmr3 sg13_hv_nmos 0.5 0.45 1 {gnd o1} {strobe_b}}
    {xmr4 sg13_hv_nmos 0.5 0.45 1 {o2 gnd} {strobe_b}}
    {xmr2 sg13_hv_nmos 0.5 0.45 1 {gnd x2} {strobe_b}}
}] p gnd 1]

# latch nmos with the output inverters' pull-downs
set y [row $y [concat [centred {
    {xmi2n sg13_hv_nmos 0.5 1.0 1 {gnd reset_b} {o1}}
    {xm5 sg13_hv_nmos 1.0 0.45 1 {gnd o1} {o2}}
    {xm6 sg13_hv_nmos 1.0 0.45 1 {o2 gnd} {o1}}
    {xmi1n sg13_hv_nmos 0.5 1.0 1 {set_b gnd} {o2}}
}] [place $latch_left {
    {xms_n sg13_hv_nmos 1.0 0.45 1 {strobe_b gnd} {strobe_hv}}
    {xml12n sg13_hv_nmos 1.0 0.45 2 {decision_hv - gnd} {set_b hold_b}}
    {xml34n sg13_hv_nmos 1.0 0.45 2 {hold_b - gnd} {reset_b decision_hv}}
}]] p gnd]

# pmos rows in one well: latch with the output inverters' pull-ups, input pair ABBA between dummies, tail switch
# the well reaches as far left of the axis as right of it over the spines, so that each pair's spines see alike
set y [expr {$y + 0.6}]
set well_bottom [expr {$y - 0.1}]
set devices [concat [centred {
    {xmi2p sg13_hv_pmos 2.0 0.45 1 {vin reset_b} {o1}}
    {xm3 sg13_hv_pmos 2.0 0.45 1 {x1 o1} {o2}}
    {xm4 sg13_hv_pmos 2.0 0.45 1 {o2 x2} {o1}}
    {xmi1p sg13_hv_pmos 2.0 0.45 1 {set_b vin} {o2}}
}] [place $latch_left {
    {xms_p sg13_hv_pmos 2.0 0.45 1 {strobe_b vin} {strobe_hv}}
    {xml12p sg13_hv_pmos 1.0 0.45 2 {vin decision_hv vin} {set_b hold_b}}
    {xml34p sg13_hv_pmos 1.0 0.45 2 {vin hold_b vin} {reset_b decision_hv}}
}]]
set well_right [expr {[lindex $devices end 5] + [active_width 0.45 2] + 1.0}]
set y [row $y $devices n vin]
set y [row $y [centred {
    {xmd1 sg13_hv_pmos 2.0 0.5 1 {tie tie} {vin}}
    {xm1a sg13_hv_pmos 2.0 0.5 1 {tail x1} {inp}}
    {xm2a sg13_hv_pmos 2.0 0.5 1 {x2 tail} {inn}}
    {xm2b sg13_hv_pmos 2.0 0.5 1 {tail x2} {inn}}
    {xm1b sg13_hv_pmos 2.0 0.5 1 {x1 tail} {inp}}
    {xmd2 sg13_hv_pmos 2.0 0.5 1 {tie tie} {vin}}
}] n vin 1]
set y [row $y [centred {
    {xmt sg13_hv_pmos 2.0 0.45 2 {vin tail vin} {strobe_b strobe_b}}
}] n vin]
rect nwell [expr {-[lindex $spine(gnd) end] - 0.5}] $well_bottom $well_right $y
set top_y $y

# spines and ports; each spine ends at its last row, to keep the inputs clear of o1, o2 and tail
set ports {vin gnd strobe_hv inp inn decision_hv}
foreach net [array names spine] {
    set y1 [expr {[tcl::mathfunc::min {*}$spine_y($net)] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$spine_y($net)] + 0.3}]
    if {$net in $ports} {set y2 $top_y}
    foreach x $spine($net) {rect metal5 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}
}
foreach net $ports {
    set x [lindex $spine($net) end]
    box [um [expr {$x - 0.15}]] [um [expr {$top_y - 1.0}]] [um [expr {$x + 0.15}]] [um $top_y]
    label $net c metal5
}

select top cell
puts "comparator bbox [box values]"
file mkdir build/gds
gds write build/gds/comparator.gds
quit -noprompt
