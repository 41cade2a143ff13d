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
