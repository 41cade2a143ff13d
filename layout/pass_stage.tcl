# pass_stage from the kit's device generators, run by make layout from the project root

drc off
load pass_stage

source layout/draw.tcl

# a grid of vias over a rectangle, at 0.8 um pitch
proc via_array {layer x1 y1 x2 y2} {
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.8}]} {
        for {set y [expr {$y1 + 0.4}]} {$y < $y2 - 0.3} {set y [expr {$y + 0.8}]} {
            via $layer $x $y
        }
    }
}

# TopVia1 from a metal4 line up to a TopMetal1 plate: the via is 0.62 um in Magic, 0.42 um in the GDS
proc top_via {x y} {
    via via4 $x $y
    rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}


# spine of metal5 lines, one a net, left of everything
set spine_nets {gnd bias_off vin comp out i_sink i_cascode bias_on_hv hold_hv}
set index 0
foreach net $spine_nets {
    set spine($net) [expr {0.5 + 0.6 * $index}]
    incr index
}
set left 6.5

# small devices

proc reach {table net x} {
    upvar $table reach
    if {![info exists reach($net)] || $x > $reach($net)} {set reach($net) $x}
}

# one row of devices: metal3 buses under the bodies, each stripe dropped to its bus on metal2, gates into metal4
# buses above; a stripe net "-" is left for wiring by hand. Each gate's via2 sits 0.35 um above its pad, clear of
# the stripes of a 0.45 um device.
# each entry: name generator w l nf x0 {stripe nets} {gate nets}
proc device_row {y_base devices buses gate_buses tie_kind tie_net} {
    global left
    set k 0
    foreach net $buses {
        set bus_y($net) [expr {$y_base + 1.2 + 0.6 * $k}]
        incr k
    }
    set ay0 [expr {$y_base + 1.2 + 0.6 * $k + 0.5}]
    lassign [place_row $devices $ay0 entries] x_end top
    set k 0
    foreach net $gate_buses {
        set gate_y($net) [expr {$top + 1.2 + 0.5 * $k}]
        incr k
    }

    foreach name [array names entries] {
        lassign $entries($name) w l nf x0 stripe_nets gate_nets
        set j 0
        foreach net $stripe_nets {
            if {$net ne "-"} {
                set x [stripe $x0 $l $j]
                rect metal2 [expr {$x - 0.1}] $bus_y($net) [expr {$x + 0.1}] [expr {$ay0 + 0.2}]
                via via2 $x $bus_y($net)
                reach stripe_reach $net $x
            }
            incr j
        }
        set i 0
        foreach net $gate_nets {
            set x [gate $x0 $l $i]
            set pad [expr {$ay0 + $w + 0.22}]
            rect metal2 [expr {$x - 0.145}] $pad [expr {$x + 0.145}] [expr {$pad + 0.35}]
            via via2 $x [expr {$pad + 0.35}]
            rect metal3 [expr {$x - 0.1}] [expr {$pad + 0.35}] [expr {$x + 0.1}] $gate_y($net)
            via via3 $x $gate_y($net)
            reach gate_reach $net $x
            incr i
        }
    }

    # each bus ends at its last device, which keeps the clamp's bias_off short beside the switching lines
    foreach net $buses {
        bus metal3 $net $bus_y($net) [expr {$stripe_reach($net) + 0.3}]
    }
    foreach net $gate_buses {
        bus metal4 $net $gate_y($net) [expr {$gate_reach($net) + 0.3}]
    }

    tie $tie_kind $tie_net $x_end [expr {$y_base + 0.5}]
    return [list $ay0 $top $x_end [expr {$top + 1.2 + 0.5 * [llength $gate_buses] + 0.3}]]
}

# buffer sink and its diode in one device: dummy S S D D S S dummy, the diode's pair at the centre
set y 0.0
set x [expr {$left + 1.0}]
set row [list [list msink sg13_hv_nmos 4.0 8.0 8 $x {gnd gnd comp gnd i_sink gnd comp gnd gnd} \
    {gnd i_sink i_sink i_sink i_sink i_sink i_sink gnd}]]
lassign [device_row $y $row {gnd comp i_sink} {i_sink gnd} p gnd] ay0 top x_end y

# clamp, output switch, buffer gate diode and buffer
set x [expr {$left + 1.0}]
set row {}
lappend row [list mclamp_n sg13_hv_nmos 0.5 0.45 1 $x {bias_off gnd} {bias_on_hv}]
set x [expr {$x + 2.5}]
lappend row [list mclamp sg13_hv_nmos 1.0 0.45 1 $x {comp gnd} {bias_off}]
set x [expr {$x + 3.0}]
set switch_x $x
lappend row [list msw_out sg13_hv_nmos 2.0 0.45 1 $x {- gnd} {hold_hv}]
set x [expr {$x + 3.0}]
lappend row [list mcascode_diode sg13_hv_nmos 1.0 10.0 1 $x {i_cascode gnd} {i_cascode}]
set x [expr {$x + 12.0}]
lappend row [list mcg sg13_hv_nmos 10.0 1.0 10 $x {out comp out comp out comp out comp out comp out} \
    {i_cascode i_cascode i_cascode i_cascode i_cascode i_cascode i_cascode i_cascode i_cascode i_cascode}]
lassign [device_row $y $row {bias_off gnd comp out i_cascode} {bias_off hold_hv bias_on_hv i_cascode} p gnd] \
    ay0 top x_end y
set switch_drain [list [stripe $switch_x 0.45 0] [expr {$ay0 + 1.0}]]

# clamp inverter's pmos in its own well
set pmos_base $y
set row [list [list mclamp_p sg13_hv_pmos 1.0 0.45 1 [expr {$left + 1.62}] {bias_off vin} {bias_on_hv}]]
lassign [device_row $y $row {vin bias_off} {bias_on_hv} n vin] ay0 top x_end y
rect nwell [expr {$left + 0.1}] [expr {$pmos_base - 0.1}] [expr {$x_end + 0.6}] [expr {$top + 0.62}]

# pass device

# six groups of ten 10 um fingers in one well
# Each group has a vout comb bar over its lower half and a vin comb bar over its upper half, joined to the straps on
# either side, and its gates on a metal1 bar along its top.
set strap_width 6.0
set base [expr {$y + 3.0}]
set vout_x [expr {[lindex $switch_drain 0] - 0.5}]
set pass_x [expr {$vout_x + $strap_width + 0.3}]
set pass_right [expr {$pass_x + 9.1}]
set vin_x [expr {$pass_right + 0.8}]
set riser_x [expr {$pass_right + 1.2}]
set groups 6
set group_pitch 12.0
set first [expr {$base + $strap_width + 1.5}]
for {set g 0} {$g < $groups} {incr g} {
    set ay [expr {$first + $g * $group_pitch}]
    device mp$g sg13_hv_pmos {w 10.0 l 0.5 nf 10 topc 1 botc 0 viagate 0} [expr {$pass_x - 0.62}] [expr {$ay - 0.62}]
    rect metal3 [expr {$vout_x + $strap_width}] [expr {$ay + 0.4}] [expr {$pass_right + 0.1}] [expr {$ay + 4.6}]
    rect metal3 [expr {$pass_x + 0.8}] [expr {$ay + 5.2}] $vin_x [expr {$ay + 9.4}]
    for {set j 0} {$j <= 10} {incr j} {
        set x [stripe $pass_x 0.5 $j]
        if {$j % 2 == 0} {set y0 [expr {$ay + 0.8}]} else {set y0 [expr {$ay + 5.6}]}
        for {set k 0} {$k < 5} {incr k} {
            via via2 $x [expr {$y0 + 0.8 * $k}]
        }
    }
    rect metal1 [expr {[gate $pass_x 0.5 0] - 0.215}] [expr {$ay + 10.115}] [expr {$riser_x + 0.15}] [expr {$ay + 10.325}]
}
set last_bar [expr {$first + ($groups - 1) * $group_pitch + 9.4}]
set gate_y [expr {$last_bar + 2.0}]
rect metal1 [expr {$riser_x - 0.15}] [expr {$first + 10.115}] [expr {$riser_x + 0.15}] [expr {$gate_y + 0.3}]
via {via1 via2 via3} $riser_x $gate_y

# well tie under the vin strap
set tie_x [expr {$vin_x + 3.0}]
rect nsubdiff [expr {$tie_x - 0.4}] [expr {$first - 0.5}] [expr {$tie_x + 0.4}] $last_bar
rect nsubdiffcont [expr {$tie_x - 0.3}] [expr {$first - 0.4}] [expr {$tie_x + 0.3}] [expr {$last_bar - 0.1}]
rect metal1 [expr {$tie_x - 0.4}] [expr {$first - 0.5}] [expr {$tie_x + 0.4}] $last_bar
for {set ty [expr {$first + 0.5}]} {$ty < $last_bar} {set ty [expr {$ty + 4.0}]} {
    via {via1 via2} $tie_x $ty
}
rect nwell [expr {$pass_x - 0.62}] [expr {$first - 1.2}] [expr {$tie_x + 1.0}] [expr {$last_bar + 1.3}]

# straps
# Each strap is 6 um of Metal3, good for 12 mA at the 2 mA/um that the SG13G2 Process Specification (section 2.15,
# Maximum Current Densities) allows on Metal2 to Metal5 for 11 years at 105 C. The pass device draws 10 mA, and each
# comb bar carries a sixth of it.
rect metal3 $vout_x $base [expr {$vout_x + $strap_width}] $last_bar
rect metal3 $vin_x $base [expr {$vin_x + $strap_width}] $last_bar

# compensation capacitors right of the vin strap, bottom plates on vout, the larger one at the bottom
set cap_x [expr {$vin_x + $strap_width + 1.0}]
device xcc cap_cmim {w 52.9 l 52.9 lmax 60.0 wmax 60.0} $cap_x $base
device xcm cap_cmim {w 28.3 l 28.3} $cap_x [expr {$base + 54.4}]
rect metal5 $cap_x [expr {$base + 54.0}] [expr {$cap_x + 29.5}] [expr {$base + 54.5}]
set right [expr {$cap_x + 54.1}]

# load strap, metal4 from the foot of the drain strap to the right edge under xcc's bottom plate
# The vout label is placed on the drain strap just above this junction, so the feedback taken there carries no load
# current and sees none of the load strap's drop. The 49 via3 of the junction pass 19.6 mA at 0.4 mA each.
rect metal4 $vout_x $base $right [expr {$base + $strap_width}]
via_array via3 $vout_x $base [expr {$vout_x + $strap_width}] [expr {$base + $strap_width}]
via_array via4 [expr {$cap_x + 1.0}] $base [expr {$cap_x + 12.0}] [expr {$base + $strap_width}]

# output switch drain up to the load strap on metal5
lassign $switch_drain switch_x switch_y
via {via2 via3 via4} $switch_x $switch_y
rect metal5 [expr {$switch_x - 0.5}] [expr {$switch_y - 0.145}] [expr {$switch_x + 0.5}] [expr {$base + 1.0}]
via via4 $switch_x [expr {$base + 0.6}]

# top plates: metal4 lines to TopVia1 stacks over the vin strap, TopMetal1 tabs from there onto the plates
set stack_x [expr {$vin_x + 3.0}]
set comp_y [expr {$base + 30.0}]
bus metal4 comp $comp_y $stack_x
top_via $stack_x $comp_y
rect metal6 [expr {$stack_x - 1.0}] [expr {$comp_y - 1.0}] [expr {$cap_x + 2.0}] [expr {$comp_y + 1.0}]
rect metal4 $riser_x [expr {$gate_y - 0.1}] $stack_x [expr {$gate_y + 0.1}]
top_via $stack_x $gate_y
rect metal6 [expr {$stack_x - 1.0}] [expr {$gate_y - 1.0}] [expr {$cap_x + 2.0}] [expr {$gate_y + 1.0}]

# vin spine line to the strap
set vin_y [expr {$base + 20.0}]
bus metal4 vin $vin_y [expr {$vin_x + 1.0}]
via via3 [expr {$vin_x + 0.7}] $vin_y

# spine lines from their lowest to their highest branch, and ports
foreach net $spine_nets {
    set ends [lsort -real $spine_ends($net)]
    set spine_top($net) [expr {[lindex $ends end] + 1.0}]
    rect metal5 [expr {$spine($net) - 0.15}] [expr {[lindex $ends 0] - 0.3}] [expr {$spine($net) + 0.15}] $spine_top($net)
}
foreach net {gnd out i_sink i_cascode bias_on_hv hold_hv} {
    box [um [expr {$spine($net) - 0.15}]] [um [expr {$spine_top($net) - 0.6}]] [um [expr {$spine($net) + 0.15}]] [um $spine_top($net)]
    label $net c metal5
}
box [um [expr {$vin_x + 1.0}]] [um [expr {$last_bar - 1.0}]] [um [expr {$vin_x + 5.0}]] [um $last_bar]
label vin c metal3
box [um [expr {$vout_x + 1.0}]] [um [expr {$base + $strap_width + 0.2}]] [um [expr {$vout_x + 5.0}]] [um [expr {$base + $strap_width + 1.0}]]
label vout c metal3
box [um [expr {$riser_x + 1.0}]] [um [expr {$gate_y - 0.1}]] [um [expr {$riser_x + 1.5}]] [um [expr {$gate_y + 0.1}]]
label gate c metal4

select top cell
puts "pass_stage bbox [box values]"
file mkdir build/gds
gds write build/gds/pass_stage.gds
quit -noprompt
