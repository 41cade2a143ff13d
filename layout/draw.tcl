# drawing procedures shared by the block scripts, which source this file from the project root

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a via is a 0.29 um square, and in a stack the metals between vias get pads large enough for the minimum area rule
proc via {layers x y} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    if {[llength $layers] > 1} {
        foreach layer [lrange $layers 1 end] {
            rect [lindex [dict get $metals $layer] 0] [expr {$x - 0.26}] [expr {$y - 0.145}] [expr {$x + 0.26}] [expr {$y + 0.145}]
        }
    }
    foreach layer $layers {
        rect $layer [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    }
}

proc device {name generator params x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$generator $name {*}[dict merge [sg13g2::${generator}_defaults] $params]
}

# stripe j of a device whose active area starts at x0 (drains on even j, sources on odd j), and its gate i
proc stripe {x0 l j} { return [expr {$x0 + 0.15 + $j * ($l + 0.38)}] }
proc gate {x0 l i} { return [expr {$x0 + 0.34 + $l / 2.0 + $i * ($l + 0.38)}] }

# a row of devices with nf fingers each, from x0 and with their active areas at ay0, recorded in the caller's
# array; returns the row's right end and the top of its tallest device
proc place_row {devices ay0 entries_name} {
    global left
    upvar $entries_name entries
    set x_end $left
    set top 0
    foreach entry $devices {
        lassign $entry name generator w l nf x0 stripe_nets gate_nets
        if {[string match *pmos $generator]} {set margin 0.62} else {set margin 0.0}
        if {[string match *pmos $generator]} {set bottom 0.62} else {set bottom 0.18}
        device $name $generator [list w $w l $l nf $nf topc 1 botc 0] [expr {$x0 - $margin}] [expr {$ay0 - $bottom}]
        set x1 [expr {$x0 + $nf * ($l + 0.38) + 0.3}]
        if {$x1 + $margin > $x_end} {set x_end [expr {$x1 + $margin}]}
        if {$ay0 + $w > $top} {set top [expr {$ay0 + $w}]}
        set entries($name) [list $w $l $nf $x0 $stripe_nets $gate_nets]
    }
    return [list [expr {$x_end + 0.5}] $top]
}

# a horizontal metal3 or metal4 line from the spine at x = spine(net) to x_end, joined to its spine line; each
# bus and tie records its height in spine_ends, so that a script can end its spine lines at their last branch
proc bus {layer net y x_end} {
    global spine spine_ends
    lappend spine_ends($net) $y
    rect $layer [expr {$spine($net) - 0.145}] [expr {$y - 0.1}] $x_end [expr {$y + 0.1}]
    if {$layer eq "metal3"} {
        via {via3 via4} $spine($net) $y
    } else {
        via via4 $spine($net) $y
    }
}

# substrate or well tie strip from x = left + 0.5 to x_end, joined on metal1 to the gnd or vin spine line
proc tie {kind net x_end y} {
    global spine spine_ends left
    lappend spine_ends($net) $y
    if {$kind eq "p"} {set diff psubdiff; set contact psubdiffcont} else {set diff nsubdiff; set contact nsubdiffcont}
    rect $diff [expr {$left + 0.5}] [expr {$y - 0.2}] $x_end [expr {$y + 0.2}]
    rect $contact [expr {$left + 0.6}] [expr {$y - 0.15}] [expr {$x_end - 0.1}] [expr {$y + 0.15}]
    rect metal1 [expr {$spine($net) - 0.145}] [expr {$y - 0.25}] $x_end [expr {$y + 0.25}]
    via {via1 via2 via3 via4} $spine($net) $y
}
