# drawing primitives shared by the layout scripts, in um on a 5 nm grid

proc table {text} {
    set kept {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s*#} $line]} { lappend kept $line }
    }
    return [join $kept "\n"]
}

proc snap5 {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
}

# cuts with their metals, centred at x y
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

# rectangles of a saved cell, by layer, in um
proc read_rects {path} {
    set rects [dict create]
    set layer ""
    set scale 0.01
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $file
    return $rects
}

proc bounds {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach one $boxes {
        lassign $one left bottom right top
        set x1 [expr {min($x1, $left)}]; set y1 [expr {min($y1, $bottom)}]
        set x2 [expr {max($x2, $right)}]; set y2 [expr {max($y2, $top)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc layers {rects names} {
    set found {}
    foreach name $names {
        if {[dict exists $rects $name]} { lappend found {*}[dict get $rects $name] }
    }
    return $found
}

# a tap strip's local interconnect is strapped on metal1 along its whole
# length, because li1 alone would tie the far end of a long strip through kOhm
proc strap_along {x1 x2 mid} {
    rect mcon [expr {$x1 + 0.2}] [expr {$mid - 0.085}] [expr {$x2 - 0.2}] [expr {$mid + 0.085}]
    rect metal1 [expr {$x1 + 0.14}] [expr {$mid - 0.145}] [expr {$x2 - 0.14}] [expr {$mid + 0.145}]
}
