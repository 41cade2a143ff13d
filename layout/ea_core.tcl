# ea_core from the kit's device generators, run by make layout from the project root
# Magic writes the rppd bodies without EXTBlock, so layout/add_extblock.py completes the GDS written here.

drc off
load ea_core

source layout/draw.tcl

# spine of metal5 lines, one a net, left of everything
set spine_nets {gnd vin i_dac src_diode src_out centre code0 code1 code2 code3 code4 code5 ref fb out diode i_tail tail}
set index 0
foreach net $spine_nets {
    set spine($net) [expr {0.5 + 0.6 * $index}]
    incr index
}
set left 12.0

# amplifier rows

# one row of devices with nf fingers each: M3 buses over the bodies, gates into M4 buses above
# each entry: name generator w l nf x0 {stripe nets} {gate nets}
proc device_row {y_base devices buses gate_buses tie_kind tie_net} {
    global left
    set ay0 [expr {$y_base + 1.8}]
    lassign [place_row $devices $ay0 entries] x_end top

    set k 0
    foreach net $buses {
        set bus_y($net) [expr {$ay0 + 1.0 + 1.2 * $k}]
        bus metal3 $net $bus_y($net) $x_end
        incr k
    }
    set k 0
    foreach net $gate_buses {
        set gate_y($net) [expr {$top + 0.9 + 0.5 * $k}]
        bus metal4 $net $gate_y($net) $x_end
        incr k
    }

    foreach name [array names entries] {
        lassign $entries($name) w l nf x0 stripe_nets gate_nets
        set j 0
        foreach net $stripe_nets {
            via via2 [stripe $x0 $l $j] $bus_y($net)
            incr j
        }
        set i 0
        foreach net $gate_nets {
            set x [gate $x0 $l $i]
            set pad [expr {$ay0 + $w + 0.22}]
            via via2 $x $pad
            rect metal3 [expr {$x - 0.1}] $pad [expr {$x + 0.1}] $gate_y($net)
            via via3 $x $gate_y($net)
            incr i
        }
    }

    tie $tie_kind $tie_net $x_end [expr {$y_base + 0.5}]
    return [list $ay0 $top $x_end [expr {$top + 0.9 + 0.5 * [llength $gate_buses] + 0.3}]]
}

# input pair and tail, lower row: dummy B A dummy, then dummy xmd xmt dummy
set y 0.0
set pitch_in 6.18
proc input_row {x pitch devices} {
    set row {}
    foreach {name nets} $devices {
        lassign $nets drain source gate
        lappend row [list $name sg13_hv_nmos 10.0 5.0 1 $x [list $drain $source] [list $gate]]
        set x [expr {$x + $pitch}]
    }
    return [list $row $x]
}
lassign [input_row [expr {$left + 1.0}] $pitch_in \
    {dq2 {gnd gnd gnd} m2b {out tail ref} m1b {diode tail fb} dq3 {gnd gnd gnd}}] row x
set x [expr {$x + 2.0}]
lappend row [list dt0 sg13_hv_nmos 8.0 1.0 1 $x {gnd gnd} {gnd}]
set x [expr {$x + 2.18}]
lappend row [list md sg13_hv_nmos 8.0 1.0 1 $x {i_tail gnd} {i_tail}]
set x [expr {$x + 2.18}]
lappend row [list mt sg13_hv_nmos 8.0 1.0 6 $x {tail gnd tail gnd tail gnd tail} {i_tail i_tail i_tail i_tail i_tail i_tail}]
set x [expr {$x + 6 * 1.38 + 0.3 + 0.5}]
lappend row [list dt1 sg13_hv_nmos 8.0 1.0 1 $x {gnd gnd} {gnd}]
lassign [device_row $y $row {tail diode out gnd i_tail} {fb ref gnd i_tail} p gnd] ay0 top x_end y

# input pair, upper row: dummy A B dummy
lassign [input_row [expr {$left + 1.0}] $pitch_in \
    {dq0 {gnd gnd gnd} m1a {diode tail fb} m2a {out tail ref} dq1 {gnd gnd gnd}}] row x
lassign [device_row $y $row {tail diode out gnd} {fb ref gnd} p gnd] ay0 top x_end y

# load row: dummy A B B A A B B A dummy, in one well
set x [expr {$left + 1.62}]
set row {}
foreach {name side} {dp0 d m3a a m4a b m4b b m3b a m3c a m4c b m4d b m3d a dp1 d} {
    switch $side {
        a {set nets {diode src_diode}}
        b {set nets {out src_out}}
        d {set nets {vin vin}}
    }
    if {$side eq "d"} {set gate_net vin} else {set gate_net diode}
    lappend row [list $name sg13_hv_pmos 10.0 1.0 1 $x $nets [list $gate_net]]
    set x [expr {$x + 2.18}]
}
set pmos_base $y
lassign [device_row $y $row {vin src_diode src_out diode out} {diode vin} n vin] ay0 top x_end y
set well_right [expr {$x_end + 0.6}]
rect nwell [expr {$left + 0.1}] [expr {$pmos_base - 0.1}] $well_right [expr {$top + 0.62}]
set resistor_x [expr {$well_right + 3.0}]

# degeneration resistors beside the loads: dummy A B B A dummy, each half of xr3 or xr4
# tops reach the load row's buses, bottoms pair up below
set bus_y(vin) [expr {$ay0 + 1.0}]
set bus_y(src_diode) [expr {$ay0 + 2.2}]
set bus_y(src_out) [expr {$ay0 + 3.4}]
set top_pad [expr {$ay0 + 9.5}]
set resistor_y [expr {$top_pad - 9.74 - 9.93}]
set bottom_pad [expr {$resistor_y + 0.19}]
set i 0
foreach {name top_net} {rd0 vin r3a vin r4a vin r4b src_out r3b src_diode rd1 vin} {
    set xr [expr {$resistor_x + 2.0 * $i}]
    device $name rppd {w 0.5 l 19.0 bar 0 guard 0} [expr {$xr - 0.25}] $resistor_y
    set center($name) $xr
    rect metal2 [expr {$xr - 0.1}] $bus_y($top_net) [expr {$xr + 0.1}] $top_pad
    via via2 $xr $bus_y($top_net)
    incr i
}
foreach name {rd0 rd1} {
    rect metal1 [expr {$center($name) - 0.15}] $bottom_pad [expr {$center($name) + 0.15}] $top_pad
    rect metal2 [expr {$center($name) - 0.18}] [expr {$bottom_pad - 0.3}] [expr {$center($name) + 0.18}] [expr {$bottom_pad + 0.18}]
}
rect metal2 $center(r4a) [expr {$bottom_pad - 0.15}] $center(r4b) [expr {$bottom_pad + 0.15}]
rect metal2 [expr {$center(r3a) - 0.15}] [expr {$bottom_pad - 1.2}] [expr {$center(r3a) + 0.15}] $bottom_pad
rect metal2 [expr {$center(r3b) - 0.15}] [expr {$bottom_pad - 1.2}] [expr {$center(r3b) + 0.15}] $bottom_pad
rect metal2 [expr {$center(r3a) - 0.15}] [expr {$bottom_pad - 1.5}] [expr {$center(r3b) + 0.15}] [expr {$bottom_pad - 1.2}]
foreach net {vin src_diode src_out} {
    rect metal3 $x_end [expr {$bus_y($net) - 0.1}] [expr {$center(rd1) + 0.3}] [expr {$bus_y($net) + 0.1}]
}

# trim DAC array

# 13 by 10 units inside a ring of dummies; each slot is a unit with its switch to the right
set columns 15
set rows 12
set slot_width 9.2
set slot_height 9.2
set array_x [expr {$left + 1.0}]
set array_y [expr {$y + 1.0}]

# common-centroid assignment: every group but the centring one sits in pairs mirrored through the centre
set pairs {}
for {set ac 0} {$ac < 13} {incr ac} {
    for {set ar 0} {$ar < 5} {incr ar} {
        set distance [expr {hypot($ac - 6.0, $ar - 4.5)}]
        lappend pairs [list [format %08.4f $distance] $ar $ac]
    }
}
set pairs [lsort $pairs]
set targets {b1 1 b2 2 b3 4 b4 8 b5 16 h 16 d 16}
foreach {group count} $targets {set used($group) 0}
foreach pair $pairs {
    lassign $pair distance ar ac
    set partner_c [expr {12 - $ac}]
    set partner_r [expr {9 - $ar}]
    if {$ac == 6 && $ar == 4} {
        set kind($ac,$ar) c1
        set kind($partner_c,$partner_r) c2
        continue
    }
    if {$ac == 5 && $ar == 4} {
        set kind($ac,$ar) b0
        set kind($partner_c,$partner_r) c0
        continue
    }
    set best ""
    foreach {group count} $targets {
        if {$used($group) >= $count} continue
        set share [expr {double($used($group)) / $count}]
        if {$best eq "" || $share < $best_share} {set best $group; set best_share $share}
    }
    incr used($best)
    set kind($ac,$ar) $best
    set kind($partner_c,$partner_r) $best
}

# unit drain, M3 track; switch gate, M4 track
array set drain_net {d i_dac h src_diode b0 src_out b1 src_out b2 src_out b3 src_out b4 src_out b5 src_out c0 src_out c1 src_out c2 mc1}
array set switch_net {d i_dac h i_dac b0 code0 b1 code1 b2 code2 b3 code3 b4 code4 b5 code5 c0 centre c2 centre}
set m3_tracks {mc1 i_dac src_diode src_out}
set m4_tracks {i_dac centre code0 code1 code2 code3 code4 code5}

set array_right [expr {$array_x + $columns * $slot_width}]
for {set r 0} {$r < $rows} {incr r} {
    set ry [expr {$array_y + $r * $slot_height}]
    set yu [expr {$ry + 6.4}]
    set ys [expr {$yu - 0.19}]
    set active_row [expr {$r > 0 && $r < $rows - 1}]
    array unset reach

    for {set c 0} {$c < $columns} {incr c} {
        set xu [expr {$array_x + $c * $slot_width + 0.4}]
        set xs [expr {$xu + 6.68 + 0.7}]
        if {$active_row && $c > 0 && $c < $columns - 1} {
            set unit $kind([expr {$c - 1}],[expr {$r - 1}])
        } else {
            set unit dummy
        }

        device u_${r}_$c sg13_hv_nmos {w 1.0 l 6.0 nf 1 topc 1 botc 0} $xu $yu
        if {$unit ne "c1"} {
            device s_${r}_$c sg13_lv_nmos {w 1.0 l 0.13 nf 1 topc 0 botc 1} $xs $ys
            rect metal1 [expr {$xu + 6.38}] [expr {$yu + 0.53}] [expr {$xs + 0.28}] [expr {$yu + 0.83}]
            rect metal1 [expr {$xs + 0.53}] [expr {$ys + 0.9}] [expr {$xs + 0.79}] [expr {$ry + 8.85}]
        }

        if {$unit eq "dummy"} {
            rect metal1 $xu [expr {$yu + 0.9}] [expr {$xu + 0.6}] [expr {$ry + 8.85}]
            rect metal1 [expr {$xs + 0.02}] [expr {$ys + 0.045}] [expr {$xs + 0.28}] [expr {$ys + 0.5}]
            rect metal1 [expr {$xs + 0.02}] [expr {$ys + 0.9}] [expr {$xs + 0.28}] [expr {$ry + 8.85}]
            rect metal2 [expr {$xs + 0.305}] [expr {$ys - 0.5}] [expr {$xs + 0.505}] [expr {$ys + 0.2}]
            continue
        }

        # drain down to its metal3 track
        set net $drain_net($unit)
        set track_y [expr {$ry + 0.3 + 0.5 * [lsearch $m3_tracks $net]}]
        rect metal2 [expr {$xu + 0.05}] $track_y [expr {$xu + 0.25}] [expr {$yu + 0.4}]
        via via2 [expr {$xu + 0.15}] $track_y
        if {$net ne "mc1"} {set reach($net) [expr {$xu + 0.5}]}

        # switch gate down to its metal4 track
        if {$unit ne "c1"} {
            set net $switch_net($unit)
            set track_y [expr {$ry + 2.3 + 0.5 * [lsearch $m4_tracks $net]}]
            rect metal2 [expr {$xs + 0.305}] $track_y [expr {$xs + 0.505}] [expr {$ys + 0.2}]
            via {via2 via3} [expr {$xs + 0.405}] $track_y
            set reach(m4_$net) [expr {$xs + 0.75}]
        } else {
            # the stacked unit's source rises on metal3 to the mc1 segment of the row above
            set x_source [expr {$xu + 6.53}]
            set mc1_y [expr {$ry + $slot_height + 0.3}]
            via via2 $x_source [expr {$yu + 0.68}]
            rect metal3 [expr {$x_source - 0.1}] [expr {$yu + 0.68}] [expr {$x_source + 0.1}] $mc1_y
            rect metal3 [expr {$xu + 0.005}] [expr {$mc1_y - 0.1}] [expr {$x_source + 0.1}] [expr {$mc1_y + 0.1}]
        }
    }

    # tracks up to their last unit, gate line and tie of the row
    foreach key [array names reach] {
        if {[string match m4_* $key]} {
            set net [string range $key 3 end]
            bus metal4 $net [expr {$ry + 2.3 + 0.5 * [lsearch $m4_tracks $net]}] $reach($key)
        } else {
            bus metal3 $key [expr {$ry + 0.3 + 0.5 * [lsearch $m3_tracks $key]}] $reach($key)
        }
    }
    if {$active_row} {
        set line_left [expr {$array_x + $slot_width + 0.85}]
        set line_right [expr {$array_x + ($columns - 2) * $slot_width + 0.4 + 6.23}]
        rect metal2 $line_left [expr {$yu + 1.37}] $line_right [expr {$yu + 1.6}]
        set line_y [expr {$yu + 1.485}]
        via via2 [expr {$line_left + 0.145}] $line_y
        bus metal3 i_dac $line_y [expr {$line_left + 0.29}]
    }
    tie p gnd [expr {$array_right - 0.4}] [expr {$ry + 8.55}]
}
set top_y [expr {$array_y + $rows * $slot_height}]

# spine lines and ports
foreach net $spine_nets {
    rect metal5 [expr {$spine($net) - 0.15}] -0.5 [expr {$spine($net) + 0.15}] $top_y
}
foreach net {vin gnd ref fb out diode i_tail i_dac centre code5 code4 code3 code2 code1 code0} {
    box [um [expr {$spine($net) - 0.15}]] [um [expr {$top_y - 1.0}]] [um [expr {$spine($net) + 0.15}]] [um $top_y]
    label $net c metal5
}

select top cell
puts "ea_core bbox [box values]"
file mkdir build/gds
gds write build/gds/ea_core.raw.gds
quit -noprompt
