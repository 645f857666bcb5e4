# run from the project root (make layout):
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/eucaph_trimdac.tcl

source layout/shapes.tcl

# unit array: the 32 reference units (r) and the 31 sources of bits 4 to 0
# in 9 rows of 7, with a ring of dummies (d). bit 0 takes the centre and
# every other unit is paired with its mirror through the centre, so each
# group's centroid is the array's centre and a linear gradient moves no
# group. the pairs were dealt so that bit 4 and bits 3 to 0 together see
# the same mean square distance from the centre in x and in y, because the
# major carry (15 to 16) is the step that a bowed gradient would close first.
# the reference units are spread over the whole array in the same way.
# rows from the top
set pattern {
    {d d d d d d d d d}
    {d 4 4 r 2 r 3 r d}
    {d r 4 r 3 4 r r d}
    {d r 3 r r r 1 4 d}
    {d 2 4 r 4 r r 3 d}
    {d r r 4 0 4 r r d}
    {d 3 r r 4 r 4 2 d}
    {d 4 1 r r r 3 r d}
    {d r r 4 3 r 4 r d}
    {d r 3 r 2 r 4 4 d}
    {d d d d d d d d d}
}
set array_unit {pfet 1.2 20}
set drains {r iref 4 bit4 3 bit3 2 bit2 1 bit1 0 bit0}
set counts {r 32 4 16 3 8 2 4 1 2 0 1}

# switches, code drivers and the dump load in one row below the array:
# the vdd well first, then the nfets, then the dump load in its own well
#   name     type  w     l     nets (d g s b)
set periphery [table {
    {xms4    plvt  0.84  0.35  {sum trim4_inv bit4 vdd}}
    {xmd4    plvt  0.84  0.35  {dump trim4_buf bit4 vdd}}
    {xms3    plvt  0.84  0.35  {sum trim3_inv bit3 vdd}}
    {xmd3    plvt  0.84  0.35  {dump trim3_buf bit3 vdd}}
    {xms2    plvt  0.84  0.35  {sum trim2_inv bit2 vdd}}
    {xmd2    plvt  0.84  0.35  {dump trim2_buf bit2 vdd}}
    {xms1    plvt  0.84  0.35  {sum trim1_inv bit1 vdd}}
    {xmd1    plvt  0.84  0.35  {dump trim1_buf bit1 vdd}}
    {xms0    plvt  0.84  0.35  {sum trim0_inv bit0 vdd}}
    {xmd0    plvt  0.84  0.35  {dump trim0_buf bit0 vdd}}
    {xmsn    plvt  0.84  0.35  {outn trim5_buf sum vdd}}
    {xmsp    plvt  0.84  0.35  {outp trim5_inv sum vdd}}
    {xmp5a   pfet  0.84  0.15  {trim5_inv trim5 vdd vdd}}
    {xmp5b   pfet  0.84  0.15  {trim5_buf trim5_inv vdd vdd}}
    {xmp4a   pfet  0.84  0.15  {trim4_inv trim4 vdd vdd}}
    {xmp4b   pfet  0.84  0.15  {trim4_buf trim4_inv vdd vdd}}
    {xmp3a   pfet  0.84  0.15  {trim3_inv trim3 vdd vdd}}
    {xmp3b   pfet  0.84  0.15  {trim3_buf trim3_inv vdd vdd}}
    {xmp2a   pfet  0.84  0.15  {trim2_inv trim2 vdd vdd}}
    {xmp2b   pfet  0.84  0.15  {trim2_buf trim2_inv vdd vdd}}
    {xmp1a   pfet  0.84  0.15  {trim1_inv trim1 vdd vdd}}
    {xmp1b   pfet  0.84  0.15  {trim1_buf trim1_inv vdd vdd}}
    {xmp0a   pfet  0.84  0.15  {trim0_inv trim0 vdd vdd}}
    {xmp0b   pfet  0.84  0.15  {trim0_buf trim0_inv vdd vdd}}
    {xmn5a   nfet  0.42  0.15  {trim5_inv trim5 vss vss}}
    {xmn5b   nfet  0.42  0.15  {trim5_buf trim5_inv vss vss}}
    {xmn4a   nfet  0.42  0.15  {trim4_inv trim4 vss vss}}
    {xmn4b   nfet  0.42  0.15  {trim4_buf trim4_inv vss vss}}
    {xmn3a   nfet  0.42  0.15  {trim3_inv trim3 vss vss}}
    {xmn3b   nfet  0.42  0.15  {trim3_buf trim3_inv vss vss}}
    {xmn2a   nfet  0.42  0.15  {trim2_inv trim2 vss vss}}
    {xmn2b   nfet  0.42  0.15  {trim2_buf trim2_inv vss vss}}
    {xmn1a   nfet  0.42  0.15  {trim1_inv trim1 vss vss}}
    {xmn1b   nfet  0.42  0.15  {trim1_buf trim1_inv vss vss}}
    {xmn0a   nfet  0.42  0.15  {trim0_inv trim0 vss vss}}
    {xmn0b   nfet  0.42  0.15  {trim0_buf trim0_inv vss vss}}
    {xmdump  pfet  8     1     {vss vss dump dump}}
}]

set labels {outn outp iref trim5 trim4 trim3 trim2 trim1 trim0 vdd vss}

set cell eucaph_trimdac
set out build/layout

set models {
    nfet sky130_fd_pr__nfet_01v8
    pfet sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
}

# rules of this script, in um
set unit_gap 0.8
set group_gap 1.8
set well_gap 3.4
set tap_height 0.41
set tap_to_diff 0.5
set track_pitch 0.56
set track_width 0.3
set trunk_pitch 1.2
set trunk_width 0.6
set rail_width 2.0
set row_space 1.0

# one generated device cell for each size; returns its name
proc unit_cell {type w l} {
    global models out geometry
    set name [string map {. p} "dac_${type}_${w}_${l}"]
    if {[info exists geometry($name)]} { return $name }
    set model [dict get $models $type]
    load $name -silent
    box values 0 0 0 0
    set draw sky130::${model}
    ${draw}_draw [dict merge [${draw}_defaults] [list w $w l $l nf 1 guard 0 topc 1 botc 0 \
        viagate 0 viasrc 100 viadrn 100 full_metal 1]]
    save $out/${::cell}_cells/$name
    set rects [read_rects $out/${::cell}_cells/$name.mag]
    set all {}
    dict for {layer boxes} $rects {
        if {$layer ne "checkpaint"} { lappend all {*}$boxes }
    }
    set g [dict create box [bounds $all]]
    dict set g stripes [lsort -real -index 0 [dict get $rects viali]]
    dict set g gate [bounds [dict get $rects polycont]]
    dict set g base [lindex [bounds [layers $rects {ndiff pdiff}]] 1]
    set geometry($name) $g
    return $name
}

proc place {name x y} {
    global top
    load $top
    box values [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    getcell $name child 0 0
}

proc well_of {unit} {
    lassign $unit name type w l nets
    if {$type eq "nfet"} { return sub }
    return "n:[lindex $nets 3]"
}

proc gap_between {previous unit} {
    global unit_gap group_gap well_gap
    set a [well_of $previous]
    set b [well_of $unit]
    if {$a eq $b} { return $unit_gap }
    if {[string match n:* $a] && [string match n:* $b]} { return $well_gap }
    return $group_gap
}

proc add_terminal {net x y width} {
    global terminals
    lappend terminals [list $net $x $y $width]
}

proc tap_strip {body x1 x2 y ptype} {
    global tap_height
    if {$ptype} {
        set diff psd; set cont psc
    } else {
        set diff nsd; set cont nsc
    }
    rect $diff $x1 $y $x2 [expr {$y + $tap_height}]
    set mid [expr {$y + $tap_height / 2}]
    rect $cont [expr {$x1 + 0.12}] [expr {$mid - 0.085}] [expr {$x2 - 0.12}] [expr {$mid + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$mid - 0.085}] [expr {$x2 - 0.04}] [expr {$mid + 0.085}]
    set strap [expr {$x1 + 0.3}]
    mcon $strap $mid
    strap_along $x1 $x2 $mid
    add_terminal $body $strap $mid 0.23
}

proc row_length {units} {
    global geometry group_gap
    set x $group_gap
    set previous {}
    foreach unit $units {
        lassign $unit name type w l
        lassign [dict get $geometry([unit_cell $type $w $l]) box] bx1 by1 bx2 by2
        if {$previous ne {}} { set x [expr {$x + [gap_between $previous $unit]}] }
        set x [expr {$x + $bx2 - $bx1}]
        set previous $unit
    }
    return $x
}

# one row with its base at y, starting at start; returns its top and its right end
proc draw_row {units y start} {
    global geometry tap_height tap_to_diff group_gap

    set height 0
    foreach unit $units {
        lassign $unit name type w l
        set g $geometry([unit_cell $type $w $l])
        set height [expr {max($height, [lindex [dict get $g box] 3] - [dict get $g base])}]
    }

    set x [expr {$start + $group_gap}]
    set previous {}
    set placed {}
    foreach unit $units {
        lassign $unit name type w l nets
        set cellname [unit_cell $type $w $l]
        lassign [dict get $geometry($cellname) box] bx1 by1 bx2 by2
        if {$previous ne {}} { set x [expr {$x + [gap_between $previous $unit]}] }
        set ox [snap5 [expr {$x - $bx1}]]
        set oy [snap5 [expr {$y + $tap_height + $tap_to_diff + $height - $by2}]]
        place $cellname $ox $oy
        lappend placed [list $unit $cellname $ox $oy]
        set x [expr {$x + $bx2 - $bx1}]
        set previous $unit
    }
    load $::top

    # runs of units in one well
    set groups {}
    set current {}
    foreach item $placed {
        set key [well_of [lindex $item 0]]
        if {$current ne {} && [lindex $current 0] ne $key} {
            lappend groups $current
            set current {}
        }
        if {$current eq {}} { set current [list $key {}] }
        lset current 1 [concat [lindex $current 1] [list $item]]
    }
    if {$current ne {}} { lappend groups $current }

    set top_y [expr {$y + $tap_height}]
    foreach item $placed {
        lassign $item unit cellname ox oy
        set top_y [expr {max($top_y, $oy + [lindex [dict get $geometry($cellname) box] 3])}]
    }

    # taps and wells
    foreach group $groups {
        lassign $group key items
        set first [lindex $items 0]
        set last [lindex $items end]
        set x1 [expr {[lindex $first 2] + [lindex [dict get $geometry([lindex $first 1]) box] 0]}]
        set x2 [expr {[lindex $last 2] + [lindex [dict get $geometry([lindex $last 1]) box] 2]}]
        set bottom 1e9
        foreach item $items {
            set bottom [expr {min($bottom, [lindex $item 3] + [dict get $geometry([lindex $item 1]) base])}]
        }
        set tap_y [expr {$bottom - $tap_to_diff - $tap_height}]
        set body [lindex [lindex $first 0] 4 3]
        set ptype [expr {$key eq "sub"}]
        tap_strip $body [expr {$x1 - 0.9}] [expr {$x2 + 0.3}] $tap_y $ptype
        if {!$ptype} {
            rect nwell [expr {$x1 - 1.2}] [expr {$tap_y - 0.3}] [expr {$x2 + 0.6}] [expr {$top_y + 0.3}]
        }
    }

    # device terminals; below l = 0.8 the gate strap would sit on the source
    # and drain straps, so the gate is brought out on li beside the drain
    foreach item $placed {
        lassign $item unit cellname ox oy
        lassign $unit name type w l nets
        lassign $nets d gate s body
        set g $geometry($cellname)
        set k 0
        foreach stripe [dict get $g stripes] {
            lassign $stripe x1 y1 x2 y2
            add_terminal [expr {$k ? $d : $s}] [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + $y2 - 0.1}] 0.23
            incr k
        }
        lassign [dict get $g gate] gx1 gy1 gx2 gy2
        set gx1 [expr {$ox + $gx1}]; set gx2 [expr {$ox + $gx2}]
        set gy1 [expr {$oy + $gy1}]; set gy2 [expr {$oy + $gy2}]
        rect locali [expr {$gx1 - 0.08}] $gy1 [expr {$gx2 + 0.08}] $gy2
        set gx [expr {($gx1 + $gx2) / 2}]
        if {$l < 0.8} {
            lassign [lindex [dict get $g stripes] end] x1 y1 x2
            set jog_x [expr {$ox + ($x1 + $x2) / 2 + 0.5}]
            set jog_y [expr {$gy2 + 0.25}]
            rect locali [expr {$gx - 0.085}] $gy1 [expr {$gx + 0.085}] [expr {$jog_y + 0.17}]
            rect locali [expr {$gx - 0.085}] $jog_y [expr {$jog_x + 0.085}] [expr {$jog_y + 0.17}]
            mcon $jog_x [expr {$jog_y + 0.085}]
            add_terminal $gate $jog_x [expr {$jog_y + 0.085}] 0.23
        } else {
            set gy [expr {($gy1 + $gy2) / 2}]
            mcon $gx $gy
            add_terminal $gate $gx $gy 0.23
        }
    }
    return [list [expr {$top_y + 0.5}] $x]
}

# tracks over a row: one per net, each terminal strapped up to its own
proc draw_channel {y} {
    global terminals track_pitch
    set nets {}
    foreach terminal $terminals {
        set net [lindex $terminal 0]
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    set tracks [dict create]
    set k 0
    foreach net $nets {
        dict set tracks $net [expr {$y + 0.4 + $k * $track_pitch}]
        incr k
    }
    foreach terminal $terminals {
        lassign $terminal net x y0 width
        set ty [dict get $tracks $net]
        set half [expr {$width / 2}]
        rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {$ty + 0.1}]
        via1 $x $ty
    }
    # close pads of one net are joined on metal1
    set xs [dict create]
    foreach terminal $terminals {
        dict lappend xs [lindex $terminal 0] [lindex $terminal 1]
    }
    dict for {net list} $xs {
        set ty [dict get $tracks $net]
        set list [lsort -real $list]
        for {set i 1} {$i < [llength $list]} {incr i} {
            set a [lindex $list [expr {$i - 1}]]
            set b [lindex $list $i]
            if {$b - $a < 0.6} { rect metal1 $a [expr {$ty - 0.18}] $b [expr {$ty + 0.18}] }
        }
    }

    set spans [dict create]
    foreach terminal $terminals {
        lassign $terminal net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set channel {}
    foreach net $nets {
        lappend channel [list $net [dict get $tracks $net] {*}[dict get $spans $net]]
    }
    return [list $channel [expr {$y + 0.4 + $k * $track_pitch}]]
}

# array units from the pattern, checked for count and centroid
set rows [list $periphery]
set sums [dict create]
set n_rows [llength $pattern]
set n_columns [llength [lindex $pattern 0]]
foreach line [lreverse $pattern] row_index [lreverse [lsearch -all $pattern *]] {
    set units {}
    foreach letter $line column [lsearch -all $line *] {
        lassign $array_unit type w l
        if {$letter eq "d"} {
            lappend units [list dummy $type $w $l {vdd vdd vdd vdd}]
            continue
        }
        lappend units [list $letter $type $w $l [list [dict get $drains $letter] iref vdd vdd]]
        dict lappend sums $letter [list $row_index $column]
    }
    lappend rows $units
}
dict for {letter places} $sums {
    if {[llength $places] != [dict get $counts $letter]} { error "pattern: [llength $places] units of $letter" }
    set rs 0; set cs 0
    foreach place $places { lassign $place r c; incr rs $r; incr cs $c }
    if {2 * $rs != ($n_rows - 1) * [llength $places] || 2 * $cs != ($n_columns - 1) * [llength $places]} {
        error "pattern: $letter is off the centre"
    }
}

# build
file delete -force $out/${cell}_cells
file mkdir $out/${cell}_cells
addpath $out/${cell}_cells
set top ${cell}_rows
load $top -silent

# rows end in line at the trunks
set width 0
foreach units $rows { set width [expr {max($width, [row_length $units])}] }
set y 1.0
set channels {}
set right 0
foreach units $rows {
    set terminals {}
    set start [expr {floor($width - [row_length $units])}]
    lassign [draw_row $units $y $start] row_top row_right
    set right [expr {max($right, $row_right)}]
    lassign [draw_channel [expr {$row_top + 0.1}]] channel next
    lappend channels $channel
    set y [expr {$next + $row_space}]
}

# trunks for every net on more than one channel or labelled; ports reach the bottom edge
set uses [dict create]
foreach channel $channels {
    foreach track $channel { dict incr uses [lindex $track 0] }
}
set trunk_x [expr {$right + 2.0}]
set trunks [dict create]
dict for {net count} $uses {
    if {$count > 1 || $net in $labels} {
        set w [expr {$net in {vdd vss} ? $rail_width : $trunk_width}]
        dict set trunks $net [list [expr {$trunk_x + $w / 2}] $w]
        set trunk_x [expr {$trunk_x + $w + $trunk_pitch - $trunk_width}]
    }
}
foreach net $labels {
    if {![dict exists $trunks $net]} { error "$net is labelled but drawn nowhere" }
}

set reach [dict create]
foreach channel $channels {
    foreach track $channel {
        lassign $track net ty x1 x2
        if {[dict exists $trunks $net]} {
            set x2 [lindex [dict get $trunks $net] 0]
            via2 $x2 $ty
            if {[dict exists $reach $net]} {
                lassign [dict get $reach $net] a b
                dict set reach $net [list [expr {min($a, $ty)}] [expr {max($b, $ty)}]]
            } else {
                dict set reach $net [list $ty $ty]
            }
        }
        rect metal2 [expr {$x1 - 0.2}] [expr {$ty - $track_width / 2}] [expr {$x2 + 0.2}] [expr {$ty + $track_width / 2}]
    }
}
dict for {net span} $reach {
    lassign [dict get $trunks $net] tx w
    lassign $span a b
    if {$net in $labels} { set a 0.6 }
    rect metal3 [expr {$tx - $w / 2}] [expr {$a - 0.6}] [expr {$tx + $w / 2}] [expr {$b + 0.3}]
}

# flatten, label, write
flatten $cell
load $cell
foreach net $labels {
    lassign [dict get $trunks $net] tx w
    box values [snap5 [expr {$tx - $w / 2}]]um 0um [snap5 [expr {$tx + $w / 2}]]um 0.6um
    label $net c metal3
}
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "area %.1f x %.1f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
for {set k 1} {$k <= [feedback count]} {incr k} {
    feedback find $k
    puts "feedback: [feedback why] at [box values]"
}
gds write $out/$cell.gds
quit -noprompt
