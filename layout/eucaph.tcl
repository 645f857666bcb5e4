# run from the project root (make layout), after the blocks are drawn:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/eucaph.tcl

source layout/shapes.tcl

set cell eucaph
set out build/layout
set cells $out/eucaph_cells

# blocks, each read from its own gds and kept as a placed subcell; the room
# holds a block's place until its drawing exists. the dac stands upside down,
# so that its ports, which end on its bottom edge, face the channel
#   name            x      y      flip  room
set blocks [table {
    {eucaph_core    1.225  143.0  0     {583 243}}
    {eucaph_bias    100.0  89.0   0     {60 60}}
    {eucaph_trimdac 180.0  1.5    1     {250 80}}
}]

# block ports by their labels, and the net of the section on each
set block_nets {
    eucaph_core {inp p inn n outp op outn p outc iout vbp vbp vbn ibias vcn vcn vcp vcp
                 vdd vdd vss vss cmd cm cmg cm}
    eucaph_bias {vbn ibias vbp vbp vcn vcn vcp vcp iref iref vdd vdd vss vss}
    eucaph_trimdac {outn n outp p iref iref trim5 trim5 trim4 trim4 trim3 trim3
                    trim2 trim2 trim1 trim1 trim0 trim0 vdd vdd vss vss}
}

# pins in the order of the subcircuit
set pins {iin iout ibias trim5 trim4 trim3 trim2 trim1 trim0 vdd vss}

# channel under the core, from the bottom: one metal4 track per net, and the
# supply straps at the top, nearest the core's rail trunks
set tracks {iref vcp vcn ibias vbp op n p vdd vss}
set track_width 0.5
set track_pitch 1.0
set strap_width 4.0

# frame
set margin 1.5
set channel_bottom 124.5

# all-pass c, 3 x 3 units at 37.0 by 38.04 um, right edge on the core's;
# the top plates' bus runs in the middle of the 4.5 um gap above each row
set cap_pitch_x 37.0
set cap_pitch_y 38.04
set contact_length 2.0
set cap_y0 18.77

# all-pass r, one body a row between two dummies, 2.5 um apart
set res_pitch 2.5
set res_y0 117.0

# op termination: w is the finger, nf the fingers
#   name  type  w   l  nf  nets (d g s b)
set termination [table {
    {xmt  pfet  5   4  8   {op vbp vdd vdd}}
    {xmd  nfet  2   4  1   {op op vss vss}}
}]
set termination_x 415.0
set termination_y 3.0

# one generated device cell; returns its rectangles by layer
proc unit_cell {name draw parameters turned} {
    global cells
    load $name -silent
    box values 0 0 0 0
    sky130::${draw}_draw [dict merge [sky130::${draw}_defaults] $parameters]
    if {$turned} {
        box values -1000um -1000um 1000um 1000um
        select area
        clockwise 90
        select clear
    }
    save $cells/$name
    return [read_rects $cells/$name.mag]
}

proc extent {rects} {
    set all {}
    dict for {layer boxes} $rects {
        if {$layer ne "checkpaint"} { lappend all {*}$boxes }
    }
    return [bounds $all]
}

proc place {name x y} {
    global cell
    load $cell
    box values [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    getcell $name child 0 0
}

# labels of a saved cell: text layer x y, in um
proc read_labels {path} {
    set labels {}
    set scale 0.01
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 text]} {
            lappend labels [list $text $layer [expr {($x1 + $x2) * $scale / 2}] [expr {($y1 + $y2) * $scale / 2}]]
        }
    }
    close $file
    return $labels
}

# via stack from a metal up to metal3 or metal4 at x y
proc stack {x y from to} {
    set levels {metal1 metal2 metal3 metal4}
    set procs {via1 via2 via3}
    for {set k [lsearch $levels $from]} {$k < [lsearch $levels $to]} {incr k} {
        [lindex $procs $k] $x $y
    }
}

# a vertical metal3 wire from y1 to y2, ending in a via3 on its net's track
set risers {}
proc riser {net x y1 y2 width} {
    global risers
    rect metal3 [expr {$x - $width / 2}] [expr {min($y1, $y2) - 0.3}] [expr {$x + $width / 2}] [expr {max($y1, $y2) + 0.3}]
    lappend risers [list $net $x $width]
}

# a tap strip on metal1, with contacts all along it
proc tap_strip {x1 x2 y ptype} {
    if {$ptype} {
        set diff psd; set cont psc
    } else {
        set diff nsd; set cont nsc
    }
    rect $diff $x1 $y $x2 [expr {$y + 0.41}]
    set mid [expr {$y + 0.205}]
    rect $cont [expr {$x1 + 0.12}] [expr {$mid - 0.085}] [expr {$x2 - 0.12}] [expr {$mid + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$mid - 0.085}] [expr {$x2 - 0.04}] [expr {$mid + 0.085}]
    strap_along $x1 $x2 $mid
}

# build
file delete -force $cells
file mkdir $cells
addpath $cells

# blocks and their ports
set ports {}
set placed_blocks {}
foreach block $blocks {
    lassign $block name bx by flip room
    if {![file exists $out/$name.gds]} {
        puts "block $name not drawn yet, room [lindex $room 0] x [lindex $room 1] um kept"
        continue
    }
    gds read $out/$name.gds
    load $name
    save $cells/$name
    select top cell
    lassign [box values] x1 y1 x2 y2
    set x1 [expr {$x1 * 0.005}]; set y1 [expr {$y1 * 0.005}]
    set x2 [expr {$x2 * 0.005}]; set y2 [expr {$y2 * 0.005}]
    puts [format "area %s %.1f x %.1f um" $name [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    lappend placed_blocks [list $name $bx $by $x1 $y1 $x2 $y2 $flip]
    set nets [dict get $block_nets $name]
    foreach label [read_labels $cells/$name.mag] {
        lassign $label text layer lx ly
        if {![dict exists $nets $text]} continue
        if {$flip} { set ly [expr {$y1 + $y2 - $ly}] }
        lappend ports [list $name $text [dict get $nets $text] $layer [expr {$bx + $lx}] [expr {$by + $ly}]]
    }
}

load $cell -silent
foreach block $placed_blocks {
    lassign $block name bx by - - - - flip
    place $name $bx $by
    if {$flip} { upsidedown }
}
load $cell

proc port_of {block text} {
    global ports
    foreach port $ports {
        if {[lindex $port 0] eq $block && [lindex $port 1] eq $text} { return $port }
    }
    error "$block has no port $text"
}

# frame: the core sets the top and the right edge
lassign [lindex $placed_blocks 0] - core_x core_y - y1 x2 y2
set core_right [expr {$core_x + $x2}]
set core_bottom [expr {$core_y + $y1}]
set width [expr {$core_right + $margin}]
set height [expr {$core_y + $y2 + $margin}]

# channel tracks
set track_y [dict create]
set y $channel_bottom
foreach net $tracks {
    set w [expr {$net in {vdd vss} ? $strap_width : $track_width}]
    dict set track_y $net [list [expr {$y + $w / 2}] $w]
    set y [expr {$y + $w + $track_pitch - $track_width}]
}
if {$y > $core_bottom - 0.3} { error "channel reaches the core" }
proc track {net} {
    global track_y
    return [lindex [dict get $track_y $net] 0]
}

# all-pass c: bottom plates joined on metal3 (p), top plates on metal4 (iin).
# the top plate is contacted only over its last 2 um, because the extraction
# counts metal4 over the plate as coupling to the bottom plate (0.88 pF on iin
# with the kit's full contact), where the plate itself shields it
set c_rects [unit_cell eucaph_c sky130_fd_pr__cap_mim_m3_1 {w 33.14 l 33.14 bconnect 0 tconnect 0 ccov -2} 0]
lassign [bounds [dict get $c_rects metal3]] px1 py1 px2 py2
lassign [bounds [dict get $c_rects mimcapcontact]] tx1 ty1 tx2 ty2
load eucaph_c
box values [snap5 [expr {$tx1 - 0.01}]]um [snap5 [expr {$ty1 - 0.01}]]um [snap5 [expr {$tx2 + 0.01}]]um [snap5 [expr {$ty2 - $contact_length}]]um
erase mimcapcontact
erase metal4
box values [snap5 $tx1]um [snap5 $ty1]um [snap5 $tx2]um [snap5 [expr {$ty2 - $contact_length}]]um
paint mimcap
save
set cap_x0 [expr {$core_right - $px2 - 2 * $cap_pitch_x}]
set bus_x [expr {$cap_x0 + $px1 - 1.5}]
for {set row 0} {$row < 3} {incr row} {
    set uy [expr {$cap_y0 + $row * $cap_pitch_y}]
    set bus_y [expr {$uy + $py2 + 2.25}]
    for {set column 0} {$column < 3} {incr column} {
        set ux [expr {$cap_x0 + $column * $cap_pitch_x}]
        place eucaph_c $ux $uy
        load $cell
        if {$column < 2} {
            rect metal3 [expr {$ux + $px2 - 0.1}] [expr {$uy - 3.0}] [expr {$ux + $cap_pitch_x + $px1 + 0.1}] [expr {$uy + 3.0}]
        }
        if {$row < 2} {
            rect metal3 [expr {$ux + 4.0}] [expr {$uy + $py2 - 0.1}] [expr {$ux + 6.0}] [expr {$uy + $cap_pitch_y + $py1 + 0.1}]
        }
        rect metal4 [expr {$ux + $tx1}] [expr {$uy + $ty2 - $contact_length + 0.1}] [expr {$ux + $tx2}] [expr {$bus_y + 0.15}]
    }
    rect metal4 [expr {$bus_x - 0.15}] [expr {$bus_y - 0.15}] [expr {$ux + $tx2}] [expr {$bus_y + 0.15}]
}
set top_row [expr {$cap_y0 + 2 * $cap_pitch_y}]
rect metal4 [expr {$bus_x - 0.15}] [expr {$cap_y0 + $py2 + 2.0}] [expr {$bus_x + 0.15}] [expr {$bus_y + 0.15}]
set cap_left [expr {$cap_x0 + $px1}]
set cap_top [expr {$top_row + $py2}]

# all-pass r between its dummies, heads on metal1; the iin head stands over
# the top right capacitor
set r_rects [unit_cell eucaph_r sky130_fd_pr__res_high_po_1p41 {w 1 l 152.7 guard 0} 1]
set heads [lsort -real -index 0 [dict get $r_rects viali]]
lassign [lindex $heads 0] hx1 hy1 hx2 hy2
set r_left [expr {($hx1 + $hx2) / 2}]
set r_mid [expr {($hy1 + $hy2) / 2}]
lassign [lindex $heads 1] hx1 hy1 hx2 hy2
set r_right [expr {($hx1 + $hx2) / 2}]
lassign [extent $r_rects] rx1 ry1 rx2 ry2
set res_x [snap5 [expr {$cap_x0 + 2 * $cap_pitch_x + ($tx1 + $tx2) / 2 - $r_right}]]
set iin_x [snap5 [expr {$res_x + $r_right}]]
for {set k 0} {$k < 3} {incr k} {
    set y [expr {$res_y0 + $k * $res_pitch}]
    place eucaph_r $res_x [expr {$y - $r_mid}]
}
load $cell
set n_x [snap5 [expr {$res_x + $r_left}]]
set strip_left [expr {$n_x - 3.0}]
set strip_right [expr {$iin_x + 2.5}]
set strip_bottom [expr {$res_y0 - 1.4 - 0.41}]
set strip_top [expr {$res_y0 + 2 * $res_pitch + 1.4}]
tap_strip $strip_left $strip_right $strip_bottom 1
tap_strip $strip_left $strip_right $strip_top 1
rect metal1 $strip_left $strip_bottom [expr {$strip_left + 0.6}] [expr {$strip_top + 0.41}]
foreach x [list $n_x $iin_x] {
    rect metal1 [expr {$x - 0.3}] [expr {$strip_bottom + 0.2}] [expr {$x + 0.3}] [expr {$res_y0 + 0.3}]
    rect metal1 [expr {$x - 0.3}] [expr {$res_y0 + 2 * $res_pitch - 0.3}] [expr {$x + 0.3}] [expr {$strip_top + 0.2}]
}
set r_y [expr {$res_y0 + $res_pitch}]
stack $n_x $r_y metal1 metal3
riser n $n_x $r_y [track n] 0.5
stack $iin_x $r_y metal1 metal4
rect metal3 [expr {$iin_x - 0.3}] [expr {$r_y - 0.3}] [expr {$iin_x + 0.3}] [expr {$r_y + 0.3}]
rect metal4 [expr {$iin_x - 0.33}] [expr {$bus_y - 0.25}] [expr {$iin_x + 0.33}] [expr {$r_y + 0.3}]
set vss_x [expr {$strip_right - 0.5}]
stack $vss_x [expr {$strip_top + 0.205}] metal1 metal3
riser vss $vss_x [expr {$strip_top + 0.205}] [track vss] 0.8

# iin pin on the right edge, beside the r head
rect metal4 [expr {$iin_x - 0.3}] [expr {$r_y - 0.3}] $width [expr {$r_y + 0.3}]
set pin_at(iin) [list metal4 [expr {$width - 0.3}] [expr {$r_y - 0.3}] $width [expr {$r_y + 0.3}]]

# p from the core's input trunk straight down onto the top row of plates
set inp [port_of eucaph_core inp]
set p_x [lindex $inp 4]
rect metal3 [expr {$p_x - 2.0}] [expr {$cap_top - 2.0}] [expr {$p_x + 2.0}] [expr {$cap_top - 0.5}]
rect metal3 [expr {$p_x - 0.25}] [expr {$cap_top - 1.0}] [expr {$p_x + 0.25}] [expr {[track p] + 0.3}]

# op termination, tracks above the devices as in the core
set terminals {}
set x $termination_x
set bottom 1e9
set placed {}
foreach device $termination {
    lassign $device name type w l nf nets
    set model [dict get {pfet sky130_fd_pr__pfet_01v8 nfet sky130_fd_pr__nfet_01v8} $type]
    set unit eucaph_$name
    set rects [unit_cell $unit $model [list w $w l $l nf $nf guard 0 topc 1 botc 0 \
        viagate 0 viasrc 100 viadrn 100 full_metal 1] 0]
    lassign [extent $rects] ux1 uy1 ux2 uy2
    lassign [bounds [layers $rects {ndiff pdiff ndiffc pdiffc}]] - dy1 - dy2
    set ox [expr {$x - $ux1}]
    set oy [expr {$termination_y + 0.91 - $dy1}]
    place $unit $ox $oy
    load $cell
    lappend placed [list $device $rects $ox $oy]
    set x [expr {$x + $ux2 - $ux1 + 2.6}]
}
set term_top 0
foreach item $placed {
    lassign $item device rects ox oy
    lassign $device name type w l nf nets
    lassign $nets d g s b
    lassign [extent $rects] ux1 uy1 ux2 uy2
    set term_top [expr {max($term_top, $oy + $uy2)}]
    set x1 [expr {$ox + $ux1}]
    set x2 [expr {$ox + $ux2}]
    tap_strip [expr {$x1 - 0.9}] [expr {$x2 + 0.3}] $termination_y [expr {$type eq "nfet"}]
    lappend terminals [list $b [expr {$x1 - 0.6}] [expr {$termination_y + 0.205}]]
    if {$type eq "pfet"} {
        rect nwell [expr {$x1 - 1.2}] [expr {$termination_y - 0.3}] [expr {$x2 + 0.6}] [expr {$oy + $uy2 + 0.3}]
    }
    set k 0
    foreach stripe [lsort -real -index 0 [dict get $rects viali]] {
        lassign $stripe sx1 sy1 sx2 sy2
        lappend terminals [list [expr {$k % 2 ? $d : $s}] [expr {$ox + ($sx1 + $sx2) / 2}] [expr {$oy + $sy2 - 0.1}]]
        incr k
    }
    set gates [lsort -real -index 0 [dict get $rects polycont]]
    lassign [lindex $gates 0] gx1 gy1
    lassign [lindex $gates end] - - gx2 gy2
    rect locali [expr {$ox + $gx1}] [expr {$oy + $gy1}] [expr {$ox + $gx2}] [expr {$oy + $gy2}]
    lassign [lindex $gates [expr {[llength $gates] / 2}]] gx1 gy1 gx2 gy2
    set gx [expr {$ox + ($gx1 + $gx2) / 2}]
    set gy [expr {$oy + ($gy1 + $gy2) / 2}]
    mcon $gx $gy
    lappend terminals [list $g $gx $gy]
}
set local {vdd vss op vbp}
set right 0
foreach terminal $terminals { set right [expr {max($right, [lindex $terminal 1])}] }
set k 0
foreach net $local {
    set ty [expr {$term_top + 1.0 + $k * 0.56}]
    set rx [expr {$right + 1.5 + $k * 1.3}]
    set left 1e9
    foreach terminal $terminals {
        lassign $terminal tnet tx y0
        if {$tnet ne $net} continue
        set left [expr {min($left, $tx)}]
        rect metal1 [expr {$tx - 0.115}] $y0 [expr {$tx + 0.115}] [expr {$ty + 0.1}]
        via1 $tx $ty
    }
    rect metal2 [expr {$left - 0.2}] [expr {$ty - 0.15}] [expr {$rx + 0.2}] [expr {$ty + 0.15}]
    via2 $rx $ty
    riser $net $rx $ty [track $net] [expr {$net in {vdd vss} ? 0.8 : 0.5}]
    incr k
}

# core ports: every trunk runs on down to its track
foreach port $ports {
    lassign $port block text net layer x y
    if {$block ne "eucaph_core" || $net in {cm iout}} continue
    set w [expr {$net in {vdd vss} ? 1.2 : 0.5}]
    riser $net $x $y [track $net] $w
}

# cm: the cmfb diode's trunk runs down to the pairs' drain trunk, joined on metal4
lassign [port_of eucaph_core cmd] - - - - dx dy
lassign [port_of eucaph_core cmg] - - - - gx gy
set cm_y [expr {$dy + 0.3}]
rect metal3 [expr {$gx - 0.25}] [expr {$cm_y - 0.3}] [expr {$gx + 0.25}] [expr {$gy + 0.3}]
via3 $dx $cm_y
via3 $gx $cm_y
rect metal4 [expr {$dx - 0.3}] [expr {$cm_y - 0.3}] [expr {$gx + 0.3}] [expr {$cm_y + 0.3}]

# iout leaves the core's output trunk for the right edge above the capacitor
# column, so the output node stays short; the trunk is carried up past the
# column's metal4 where the capacitors stand higher than the trunk reaches
lassign [port_of eucaph_core outc] - - - - ox oy
set column_top 0
foreach one [dict get [read_rects $cells/eucaph_core.mag] metal4] {
    lassign $one - - mx2 my2
    if {$core_x + $mx2 > $ox} { set column_top [expr {max($column_top, $core_y + $my2)}] }
}
set iout_y [expr {max($oy + 15.0, $column_top + 1.5)}]
rect metal3 [expr {$ox - 0.25}] $oy [expr {$ox + 0.25}] [expr {$iout_y + 0.3}]
via3 $ox $iout_y
rect metal4 [expr {$ox - 0.3}] [expr {$iout_y - 0.3}] $width [expr {$iout_y + 0.3}]
set pin_at(iout) [list metal4 [expr {$width - 0.5}] [expr {$iout_y - 0.3}] $width [expr {$iout_y + 0.3}]]

# ports of the bias block and the dac, all on their top edges, rise to the
# channel. the dac's code inputs turn right on metal4 above the dac and go
# down beside it to the bottom edge
foreach block $placed_blocks {
    lassign $block name bx by x1 y1 x2 y2
    if {$name eq "eucaph_core"} continue
    set top [expr {$by + $y2}]
    set jog_y [expr {$top + 1.5}]
    set column [expr {$bx + $x2 + 1.5}]
    set seen {}
    foreach port [lsort -real -index 4 $ports] {
        lassign $port block text net layer x y
        if {$block ne $name || $text in $seen} continue
        lappend seen $text
        if {abs($y - $top) > 1.0} { error "$name: port $text is not on the top edge" }
        stack $x $y $layer metal3
        if {[string match trim* $net]} {
            rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$jog_y + 0.3}]
            via3 $x $jog_y
            rect metal4 [expr {$x - 0.25}] [expr {$jog_y - 0.25}] [expr {$column + 0.25}] [expr {$jog_y + 0.25}]
            via3 $column $jog_y
            rect metal3 [expr {$column - 0.25}] 0 [expr {$column + 0.25}] [expr {$jog_y + 0.3}]
            set pin_at($net) [list metal3 [expr {$column - 0.25}] 0 [expr {$column + 0.25}] 0.5]
            set jog_y [expr {$jog_y + 1.0}]
            set column [expr {$column + 1.0}]
            continue
        }
        riser $net $x $y [track $net] [expr {$net in {vdd vss} ? 1.0 : 0.5}]
    }
}

# tracks: each spans its risers; ibias runs on to the left edge and vdd and
# vss to the right edge, where their pins are
set spans [dict create]
foreach riser $risers {
    lassign $riser net x w
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] a b
        dict set spans $net [list [expr {min($a, $x - $w / 2)}] [expr {max($b, $x + $w / 2)}]]
    } else {
        dict set spans $net [list [expr {$x - $w / 2}] [expr {$x + $w / 2}]]
    }
    lassign [dict get $track_y $net] ty tw
    if {$net in {vdd vss}} {
        rect metal3 [expr {$x - $w / 2}] [expr {$ty - $tw / 2 + 0.1}] [expr {$x + $w / 2}] [expr {$ty + $tw / 2 - 0.1}]
        box values [snap5 [expr {$x - $w / 2 + 0.1}]]um [snap5 [expr {$ty - $tw / 2 + 0.2}]]um [snap5 [expr {$x + $w / 2 - 0.1}]]um [snap5 [expr {$ty + $tw / 2 - 0.2}]]um
        paint via3
    } else {
        via3 $x $ty
    }
}
dict set spans ibias [list 0 [lindex [dict get $spans ibias] 1]]
foreach net {vdd vss} {
    dict set spans $net [list [lindex [dict get $spans $net] 0] $width]
}
dict for {net span} $spans {
    lassign $span a b
    lassign [dict get $track_y $net] ty tw
    rect metal4 [expr {max($a - 0.3, 0)}] [expr {$ty - $tw / 2}] [expr {min($b + 0.3, $width)}] [expr {$ty + $tw / 2}]
}
foreach net {vdd vss} {
    lassign [dict get $track_y $net] ty tw
    set pin_at($net) [list metal4 [expr {$width - 0.5}] [expr {$ty - $tw / 2}] $width [expr {$ty + $tw / 2}]]
}
lassign [dict get $track_y ibias] ty tw
set pin_at(ibias) [list metal4 0 [expr {$ty - $tw / 2}] 0.5 [expr {$ty + $tw / 2}]]

# inner nets, labelled for the extraction and for probes
foreach {net x y layer} [list p $p_x [expr {$cap_top - 1.0}] metal3 n $n_x [expr {$r_y + 2.0}] metal3 \
        op [lindex [port_of eucaph_core outp] 4] [track op] metal3] {
    box values [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    label $net c $layer
}

# pins, made ports in the order of the subcircuit
set k 1
foreach net $pins {
    if {![info exists pin_at($net)]} {
        puts "pin $net has no place yet"
        incr k
        continue
    }
    lassign $pin_at($net) layer x1 y1 x2 y2
    box values [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    label $net c $layer
    port make $k
    if {$net eq "vdd"} { port use power; port class bidirectional }
    if {$net eq "vss"} { port use ground; port class bidirectional }
    incr k
}

# frame, areas, checks, output
property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
puts [format "area %s %.1f x %.1f um" $cell $width $height]
select top cell
drc check
drc catchup
drc count total
foreach {why boxes} [drc listall why] {
    foreach one [lrange $boxes 0 3] {
        puts "drc: $why at [lmap value $one {expr {$value * 0.005}}]"
    }
}
gds write $out/$cell.gds
lef write $out/$cell.lef -hide -pinonly
quit -noprompt
