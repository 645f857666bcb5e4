# run from the project root (make layout):
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/eucaph_bias.tcl

source layout/shapes.tcl

# devices in two rows, each wired on one metal2 track per net above it, with a
# metal3 trunk per net at the right that runs the cell's full height, so every
# port reaches the top and bottom edges
#
# w is the finger width and nf the fingers of one slot; slots count from the
# left. the l = 4 mirror and the pfet diode with its copy stand about one
# centre between dummies (d*), whose terminals are all on one rail.
#   name    type  w    l    nf  row   slots        nets
set devices [table {
    # vbn diode and its copies, 5/4 units: 2 + 2 + 1
    {xmn0   nfet  5    4    1   n     {2 6}        {vbn vbn vss vss}}
    {xmn1   nfet  5    4    1   n     {3 5}        {vbp vbn vss vss}}
    {xmn3   nfet  5    4    1   n     {4}          {vcp vbn vss vss}}
    {dn     nfet  5    4    1   n     {1 7}        {vss vss vss vss}}
    # the dac reference has its own l, so it stands next to the group
    {xmn4   nfet  5    9.68 1   n     {8}          {iref vbn vss vss}}
    {xmn2   nfet  1    7    1   n     {9}          {vcn vcn vss vss}}

    # vbp diode and its copy, 10/4 units: 2 + 1
    {xmp0   pfet  10   4    1   p     {2 4}        {vbp vbp vdd vdd}}
    {xmp1   pfet  10   4    1   p     {3}          {vcn vbp vdd vdd}}
    {dp     pfet  10   4    1   p     {1 5}        {vdd vdd vdd vdd}}
    {xmp2   plvt  1    2.5  1   p     {6}          {vcp vcp vdd vdd}}
}]

set rows {n p}
set matched {xmn0 xmn1 xmn3 dn xmp0 xmp1 dp}
set nets {vss vbn vbp vcn vcp iref vdd}

set cell eucaph_bias
set out build/layout

set models {
    nfet sky130_fd_pr__nfet_01v8
    pfet sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
}

# rules of this script, in um
set unit_gap 0.8
set group_gap 1.8
set tap_height 0.41
set tap_to_diff 0.5
set track_pitch 0.56
set track_width 0.3
set trunk_width 0.8
set rail_width 2.0
set trunk_space 0.6

# one generated device cell for each size; returns its geometry
proc unit_cell {type w l nf} {
    global models out geometry
    set name [string map {. p} "bias_${type}_${w}_${l}_${nf}"]
    if {[info exists geometry($name)]} { return $name }
    set draw sky130::[dict get $models $type]
    load $name -silent
    box values 0 0 0 0
    ${draw}_draw [dict merge [${draw}_defaults] [list w $w l $l nf $nf guard 0 topc 1 botc 0 \
        viagate 0 viasrc 100 viadrn 100 full_metal 1]]
    save $out/${::cell}_cells/$name
    set rects [read_rects $out/${::cell}_cells/$name.mag]
    set all {}
    dict for {layer boxes} $rects {
        if {$layer ne "checkpaint"} { lappend all {*}$boxes }
    }
    lassign [bounds [layers $rects {ndiff pdiff ndiffc pdiffc}]] - bottom
    set geometry($name) [dict create box [bounds $all] base $bottom \
        stripes [lsort -real -index 0 [dict get $rects viali]] \
        gates [lsort -real -index 0 [dict get $rects polycont]]]
    return $name
}

proc place {name x y} {
    global top
    load $top
    box values [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    getcell $name child 0 0
}

proc matched {name} {
    return [expr {$name in $::matched}]
}

proc add_terminal {net x y} {
    global terminals
    lappend terminals [list $net $x $y]
}

# one row with its base at y, taps below it; returns its top
proc draw_row {row y} {
    global devices geometry tap_height tap_to_diff unit_gap group_gap top

    set units {}
    foreach device $devices {
        lassign $device name type w l nf place slots nets
        if {$place ne $row} continue
        foreach slot $slots { lappend units [list $slot $name $type $w $l $nf $nets] }
    }
    set units [lsort -integer -index 0 $units]

    # units stand with their tops in line
    set height 0
    foreach unit $units {
        lassign $unit slot name type w l nf
        set g $geometry([unit_cell $type $w $l $nf])
        set height [expr {max($height, [lindex [dict get $g box] 3] - [dict get $g base])}]
    }
    # the tap and the well start 1.2 um to the left, at the cell's edge x = 0
    set x 1.2
    set previous {}
    set placed {}
    foreach unit $units {
        lassign $unit slot name type w l nf nets
        set cellname [unit_cell $type $w $l $nf]
        lassign [dict get $geometry($cellname) box] bx1 by1 bx2 by2
        if {$previous ne {}} {
            set x [expr {$x + ([matched $previous] && [matched $name] ? $unit_gap : $group_gap)}]
        }
        set ox [snap5 [expr {$x - $bx1}]]
        set oy [snap5 [expr {$y + $tap_height + $tap_to_diff + $height - $by2}]]
        place $cellname $ox $oy
        lappend placed [list $unit $cellname $ox $oy]
        set x [expr {$x + $bx2 - $bx1}]
        set previous $name
    }
    load $top

    # tap strip under the row
    set first [lindex $placed 0]
    set x1 [expr {[lindex $first 2] + [lindex [dict get $geometry([lindex $first 1]) box] 0] - 0.9}]
    set x2 [expr {$x + 0.3}]
    set ptype [expr {$row eq "n"}]
    set diff [expr {$ptype ? "psd" : "nsd"}]
    set cont [expr {$ptype ? "psc" : "nsc"}]
    set body [expr {$ptype ? "vss" : "vdd"}]
    rect $diff $x1 $y $x2 [expr {$y + $tap_height}]
    set mid [expr {$y + $tap_height / 2}]
    rect $cont [expr {$x1 + 0.12}] [expr {$mid - 0.085}] [expr {$x2 - 0.12}] [expr {$mid + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$mid - 0.085}] [expr {$x2 - 0.04}] [expr {$mid + 0.085}]
    mcon [expr {$x1 + 0.3}] $mid
    strap_along $x1 $x2 $mid
    add_terminal $body [expr {$x1 + 0.3}] $mid

    set top_y $y
    foreach item $placed {
        lassign $item unit cellname ox oy
        set top_y [expr {max($top_y, $oy + [lindex [dict get $geometry($cellname) box] 3])}]
    }
    if {!$ptype} {
        rect nwell [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.6}] [expr {$top_y + 0.3}]
    }

    # sources and drains alternate along the stripes; every gate of a unit
    # is joined on local interconnect and strapped at its middle
    foreach item $placed {
        lassign $item unit cellname ox oy
        lassign $unit slot name type w l nf nets
        lassign $nets d gate s
        set g $geometry($cellname)
        set k 0
        foreach stripe [dict get $g stripes] {
            lassign $stripe sx1 sy1 sx2 sy2
            add_terminal [expr {$k % 2 ? $d : $s}] [expr {$ox + ($sx1 + $sx2) / 2}] [expr {$oy + $sy2 - 0.1}]
            incr k
        }
        set gates [dict get $g gates]
        lassign [lindex $gates 0] gx1 gy1
        lassign [lindex $gates end] - - gx2 gy2
        rect locali [expr {$ox + $gx1}] [expr {$oy + $gy1}] [expr {$ox + $gx2}] [expr {$oy + $gy2}]
        lassign [lindex $gates [expr {[llength $gates] / 2}]] gx1 gy1 gx2 gy2
        set gx [expr {$ox + ($gx1 + $gx2) / 2}]
        set gy [expr {$oy + ($gy1 + $gy2) / 2}]
        mcon $gx $gy
        add_terminal $gate $gx $gy
    }
    return [list $top_y $x2]
}

# tracks over a row in the order of nets, each terminal strapped up to its own
proc draw_channel {y} {
    global terminals track_pitch nets
    set tracks [dict create]
    set k 0
    foreach net $nets {
        if {[lsearch -exact -index 0 $terminals $net] < 0} continue
        dict set tracks $net [expr {$y + 0.4 + $k * $track_pitch}]
        incr k
    }
    set spans [dict create]
    foreach terminal $terminals {
        lassign $terminal net x y0
        set ty [dict get $tracks $net]
        rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] [expr {$ty + 0.1}]
        via1 $x $ty
        if {[dict exists $spans $net]} {
            dict set spans $net [expr {min([dict get $spans $net], $x)}]
        } else {
            dict set spans $net $x
        }
    }
    set channel {}
    dict for {net ty} $tracks {
        lappend channel [list $net $ty [dict get $spans $net]]
    }
    return [list $channel [expr {$y + 0.4 + $k * $track_pitch}]]
}

# build
file delete -force $out/${cell}_cells
file mkdir $out/${cell}_cells
addpath $out/${cell}_cells
set top ${cell}_rows
load $top -silent

set y 1.0
set channels {}
set right 0
foreach row $rows {
    set terminals {}
    lassign [draw_row $row $y] row_top row_right
    set right [expr {max($right, $row_right)}]
    lassign [draw_channel [expr {$row_top + 0.6}]] channel next
    lappend channels $channel
    set y [expr {$next + 1.5}]
}
set height [expr {$y - 0.5}]

# trunks, full height, vss at the left and vdd at the right
set trunk_x [expr {$right + 2.0}]
set trunks [dict create]
foreach net $nets {
    set width [expr {$net in {vdd vss} ? $rail_width : $trunk_width}]
    dict set trunks $net [expr {$trunk_x + $width / 2}]
    rect metal3 $trunk_x 0 [expr {$trunk_x + $width}] $height
    set trunk_x [expr {$trunk_x + $width + $trunk_space}]
}
foreach channel $channels {
    foreach track $channel {
        lassign $track net ty x1
        set tx [dict get $trunks $net]
        rect metal2 [expr {$x1 - 0.2}] [expr {$ty - $track_width / 2}] [expr {$tx + 0.2}] [expr {$ty + $track_width / 2}]
        via2 $tx $ty
    }
}

# flatten, label at the top edge, write
flatten $cell
load $cell
foreach net $nets {
    set tx [dict get $trunks $net]
    box values [snap5 $tx]um [snap5 [expr {$height - 0.3}]]um [snap5 $tx]um [snap5 [expr {$height - 0.3}]]um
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
