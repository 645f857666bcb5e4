# run from the project root (make layout):
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/eucaph_core.tcl

source layout/shapes.tcl

# devices, drawn by the kit's generators in rows and wired on one metal2 track
# per net over each row, with metal3 trunks for the nets that leave a row
#
# w and l are the schematic's (w is the total width, w times m where the
# schematic gives m), nf the fingers, shared equally by the slots; a resistor's
# nf is its number of segments in series. the input cells' schematic states
# these fingers, because the input resistance hangs on ratios that move with
# the finger width under the kit's binned models.
# nets are d g s b (mos), both ends (res) and top then bottom plate (mim).
# dummies (d*) have every terminal on one rail, so LVS drops them.
# fingers are kept wide where the gain is at stake: under the kit's continuous
# models a narrower finger shifts the current ratios against the undrawn bias
# block, and the sources, sinks, mirrors, followers and cmfb cascodes below
# were widened until the drawn core met 75 dB at ss -40 C.
#   name        type  w      l     nf  row      slots           nets
set devices [table {
    # input sources, p cell against n cell: five units each, ABBA about the
    # centre with one AB pair in the middle, because an odd count has no
    # exact common centroid in one row
    {input/xmsp    pfet  125    4     5   sources  {13 16 17 19 22} {inp vbp vdd vdd}}
    {input/xmsn    pfet  125    4     5   sources  {14 15 18 20 21} {inn vbp vdd vdd}}
    {input/ds      pfet  50     4     2   sources  {12 23}         {vdd vdd vdd vdd}}
    # fold units
    {input/xmop    pfet  68.75  5.5   2   sources  {2 5}           {fdp vbp vdd vdd}}
    {input/xmon    pfet  68.75  5.5   2   sources  {3 4}           {fdn vbp vdd vdd}}
    {input/do      pfet  68.75  5.5   2   sources  {1 6}           {vdd vdd vdd vdd}}

    # sensing lines: every device on d1p or d1n stands in this row, so they
    # need no trunk. m1, its sink, the follower and the shunt stand side by
    # side, so x1p and x1n stay short too. the shunt, its conveying copies and
    # the feedback copy are 1.5 um units so that a = 1/4 is a count.
    {input/xmzp    nfet  54     4     36  sense    {2 5}           {x1p fdp vss vss}}
    {input/xmzn    nfet  54     4     36  sense    {3 4}           {x1n fdn vss vss}}
    {input/dz      nfet  3      4     2   sense    {1 6}           {vss vss vss vss}}
    {input/xm1p    plvt  107.5  1     20  sense    {8 11}          {x1p g1p inp inp}}
    {input/xm1n    plvt  107.5  1     20  sense    {9 10}          {x1n g1n inn inn}}
    {input/dm1     plvt  10.75  1     2   sense    {7 12}          {inp inp inp inp}}
    {input/xmvp    nfet  5.4    1     1   sense    {14}            {d1p vcn x1p vss}}
    {input/xmvn    nfet  5.4    1     1   sense    {15}            {d1n vcn x1n vss}}
    {input/dv      nfet  10.8   1     2   sense    {13 16}         {vss vss vss vss}}
    {input/xmdp    nfet  6      1.5   4   sense    {18 21}         {x1p d1p vss vss}}
    {input/xmdn    nfet  6      1.5   4   sense    {19 20}         {x1n d1n vss vss}}
    {input/xmc1p   nfet  6      1.5   4   sense    {22 25}         {c1p d1p vss vss}}
    {input/xmc1n   nfet  6      1.5   4   sense    {23 24}         {c1n d1n vss vss}}
    {input/xmc2p   nfet  6      1.5   4   sense    {26 29}         {c2p d1p vss vss}}
    {input/xmc2n   nfet  6      1.5   4   sense    {27 28}         {c2n d1n vss vss}}
    {input/xmfp    nfet  1.5    1.5   1   sense    {30}            {h3p d1p vss vss}}
    {input/xmfn    nfet  1.5    1.5   1   sense    {31}            {h3n d1n vss vss}}
    {input/dd      nfet  3      1.5   2   sense    {17 32}         {vss vss vss vss}}
    {input/xmtp    pfet  25     4     1   sense    {34}            {d1p vbp vdd vdd}}
    {input/xmtn    pfet  25     4     1   sense    {35}            {d1n vbp vdd vdd}}
    {input/dt      pfet  50     4     2   sense    {33 36}         {vdd vdd vdd vdd}}

    # m3, p cell against n cell, five fingers each as the sources
    {input/xm3p    plvt  26.875 1     5   pair     {2 5 6 8 11}    {g3p g3p vdd vdd}}
    {input/xm3n    plvt  26.875 1     5   pair     {3 4 7 9 10}    {g3n g3n vdd vdd}}
    {input/dm3     plvt  10.75  1     2   pair     {1 12}          {vdd vdd vdd vdd}}

    # conveying mirrors with their static sources and cascodes, both cells
    # about one centre, all on the e2 lines in this row alone; the cascode
    # gate replica stands beside them, so vcq stays local
    {input/xmk2p   nfet  8      1     1   convey   {1}             {e2p vcn c2p vss}}
    {input/xmk2n   nfet  8      1     1   convey   {2}             {e2n vcn c2n vss}}
    {input/xmsep   pfet  18     4     4   convey   {4 7}           {e2p vbp vdd vdd}}
    {input/xmsen   pfet  18     4     4   convey   {5 6}           {e2n vbp vdd vdd}}
    {input/dse     pfet  9      4     2   convey   {3 8}           {vdd vdd vdd vdd}}
    {input/xmedp   pfet  9      0.75  2   convey   {10 17}         {u2p e2p vdd vdd}}
    {input/xmpcp   pfet  9      0.75  2   convey   {11 16}         {f2p e2p vdd vdd}}
    {input/xmedn   pfet  9      0.75  2   convey   {12 15}         {u2n e2n vdd vdd}}
    {input/xmpcn   pfet  9      0.75  2   convey   {13 14}         {f2n e2n vdd vdd}}
    {input/de      pfet  9      0.75  2   convey   {9 18}          {vdd vdd vdd vdd}}
    {input/xmhdp   pfet  6      0.5   1   convey   {19}            {e2p vcq u2p vdd}}
    {input/xmhdn   pfet  6      0.5   1   convey   {20}            {e2n vcq u2n vdd}}
    {input/xmkcp   pfet  6      0.5   1   convey   {21}            {gn vcq f2p vdd}}
    {input/xmkcn   pfet  6      0.5   1   convey   {22}            {gp vcq f2n vdd}}
    {input/xmqd    pfet  1      2     1   convey   {23}            {vcq vcq vdd vdd}}
    {input/xmqs    nfet  5      4     1   convey   {24}            {vcq vbn vss vss}}

    # static shares, fold diodes, level-shift sinks and the cascodes of the
    # fold and of the feedback copy, p cell against n cell; the shares' seven
    # units follow the pattern of the sources
    {input/xmbp    nfet  10.5   4     7   sinks    {2 5 6 8 11 12 15} {h3p fdp vss vss}}
    {input/xmbn    nfet  10.5   4     7   sinks    {3 4 7 9 10 13 14} {h3n fdn vss vss}}
    {input/db      nfet  3      4     2   sinks    {1 16}          {vss vss vss vss}}
    {input/xmnp    nfet  24     4     16  sinks    {18 21}         {fsp fdp vss vss}}
    {input/xmnn    nfet  24     4     16  sinks    {19 20}         {fsn fdn vss vss}}
    {input/dn      nfet  3      4     2   sinks    {17 22}         {vss vss vss vss}}
    {input/xmcp    nfet  33.6   4     6   sinks    {24 27}         {g1p vbn vss vss}}
    {input/xmcn    nfet  33.6   4     6   sinks    {25 26}         {g1n vbn vss vss}}
    {input/dc      nfet  11.2   4     2   sinks    {23 28}         {vss vss vss vss}}
    {input/xmqp    nfet  5.4    1     1   sinks    {30}            {fdp vcn fsp vss}}
    {input/xmqn    nfet  5.4    1     1   sinks    {31}            {fdn vcn fsn vss}}
    {input/dq      nfet  10.8   1     2   sinks    {29 32}         {vss vss vss vss}}
    {input/xmhp    nfet  6.8    1     1   sinks    {34}            {g3p vcn h3p vss}}
    {input/xmhn    nfet  6.8    1     1   sinks    {35}            {g3n vcn h3n vss}}
    {input/dh      nfet  13.6   1     2   sinks    {33 36}         {vss vss vss vss}}

    # gain-node cascodes
    {input/xmk1p   nfet  8      1     1   diodes   {31}            {gp vcn c1p vss}}
    {input/xmk1n   nfet  8      1     1   diodes   {32}            {gn vcn c1n vss}}
    # level shifts, p cell against n cell, each in an isolated p-well on its source
    {input/xmlp    nfet  33.6   0.5   6   diodes   {47 50}         {vdd g3p g1p g1p}}
    {input/xmln    nfet  33.6   0.5   6   diodes   {48 49}         {vdd g3n g1n g1n}}
    {input/dl      nfet  11.2   0.5   2   diodes   {46 51}         {g1p g1p g1p g1p}}

    {input/xrcp    res   2      3     1   diodes   {53}            {gp gp_rc}}
    {input/xrcn    res   2      3     1   diodes   {54}            {gn gn_rc}}
    {input/xccp    mim   36     36    1   caps     {1}             {gp_rc vss}}
    {input/xccn    mim   36     36    1   caps     {2}             {gn_rc vss}}

    # output pmos lines: every device on pn or pp stands in this row, so they
    # need no trunk. outn half against outp half
    {output/xmpp   pfet  60     0.7   12  loop     {1}             {qp pp vdd vdd}}
    {output/xmdn   pfet  80     0.7   16  loop     {4 5}           {hn pn vdd vdd}}
    {output/xmdp   pfet  80     0.7   16  loop     {3 6}           {hp pp vdd vdd}}
    {output/dd     pfet  10     0.7   2   loop     {2 7}           {vdd vdd vdd vdd}}
    {output/xmgp   pfet  5      0.5   1   loop     {8}             {pp vcpo hp vdd}}
    {output/xmgn   pfet  5      0.5   1   loop     {9}             {pn vcpo hn vdd}}
    {output/xmsp   nfet  5      4     1   loop     {10}            {pp vbn vss vss}}
    {output/xmsn   nfet  5      4     1   loop     {11}            {pn vbn vss vss}}
    # outn and outc copies, pmos side
    {output/xmpn   pfet  60     0.7   12  loop     {13 16}         {qn pn vdd vdd}}
    {output/xmpc   pfet  60     0.7   12  loop     {14 15}         {qc pn vdd vdd}}
    {output/dp     pfet  10     0.7   2   loop     {12 17}         {vdd vdd vdd vdd}}
    {output/xmsk   pfet  10     4     2   loop     {18}            {vk vbp vdd vdd}}
    {output/xmrc   pfet  20     0.75  4   loop     {19}            {vcpo vcpo rtop vdd}}

    {output/xmkn   pfet  60     0.75  12  cascode  {1}             {outn vcpo qn vdd}}
    {output/xmkc   pfet  60     0.75  12  cascode  {2}             {outc vcpo qc vdd}}
    {output/xmkp   pfet  60     0.75  12  cascode  {3}             {outp vcpo qp vdd}}

    # followers, outn half against outp half
    {output/xmfn   nlvt  270    0.5   24  follow   {2 5}           {vdd gn sn vss}}
    {output/xmfp   nlvt  270    0.5   24  follow   {3 4}           {vdd gp sp vss}}
    {output/df     nlvt  22.5   0.5   2   follow   {1 6}           {vss vss vss vss}}
    # followers of the translinear devices, outn half against outp half
    {output/xmfxn  nlvt  180    0.5   32  convey   {32 35}         {vdd gn xn vss}}
    {output/xmfxp  nlvt  180    0.5   32  convey   {33 34}         {vdd gp xp vss}}
    {output/dfx    nlvt  11.25  0.5   2   convey   {31 36}         {vss vss vss vss}}
    {output/xmxn   nlvt  4      4     1   convey   {37}            {hn vk xn vss}}
    {output/xmxp   nlvt  4      4     1   convey   {38}            {hp vk xp vss}}
    {output/xmb    nlvt  1.33   4     1   follow   {9}             {vk vk vcmref vss}}
    {output/xma    nlvt  20     1     4   follow   {10}            {vcmref vcmref vss vss}}
    # outn and outc copies, nmos side
    {output/xmon   nlvt  60     1     12  follow   {12 15}         {dn sn vss vss}}
    {output/xmoc   nlvt  60     1     12  follow   {13 14}         {dc sn vss vss}}
    {output/do     nlvt  10     1     2   follow   {11 16}         {vss vss vss vss}}
    {output/xmop   nlvt  60     1     12  follow   {17}            {dp sp vss vss}}
    {output/xmcn   nfet  30     0.5   6   follow   {18}            {outn vcn dn vss}}
    {output/xmcc   nfet  30     0.5   6   follow   {19}            {outc vcn dc vss}}
    {output/xmcp   nfet  30     0.5   6   follow   {20}            {outp vcn dp vss}}

    {output/xmtn   nfet  60     4     6   sources  {7}             {sn vbn vss vss}}
    {output/xmtp   nfet  60     4     6   sources  {8}             {sp vbn vss vss}}
    {output/xmsc   nfet  5      4     1   sources  {9}             {vcpo vbn vss vss}}
    {output/xmtxn  nfet  33     4     3   sources  {10}            {xn vbn vss vss}}
    {output/xmtxp  nfet  33     4     3   sources  {11}            {xp vbn vss vss}}
    {output/xrc    res   1      128   1   rc       {1}             {vdd rtop}}

    # cmfb tails, a side against b side
    {cmfb/xmta     pfet  20     4     2   pair     {14 17}         {ta vbp vdd vdd}}
    {cmfb/xmtb     pfet  20     4     2   pair     {15 16}         {tb vbp vdd vdd}}
    {cmfb/dt       pfet  10     4     2   pair     {13 18}         {vdd vdd vdd vdd}}
    {cmfb/xmsp     pfet  28     4     4   pair     {20 23}         {cmfb_hp vbp vdd vdd}}
    {cmfb/xmsn     pfet  28     4     4   pair     {21 22}         {cmfb_hn vbp vdd vdd}}
    {cmfb/ds       pfet  14     4     2   pair     {19 24}         {vdd vdd vdd vdd}}

    # cmfb pairs, both about one centre
    {cmfb/xma1     plvt  24     1     4   cascode  {5 12}          {x1 sp ta vdd}}
    {cmfb/xma2     plvt  24     1     4   cascode  {7 10}          {cmd vcmref ta vdd}}
    {cmfb/xmb1     plvt  24     1     4   cascode  {6 11}          {x1 sn tb vdd}}
    {cmfb/xmb2     plvt  24     1     4   cascode  {8 9}           {cmd vcmref tb vdd}}
    {cmfb/da       plvt  12     1     2   cascode  {4 13}          {vdd vdd vdd vdd}}
    {cmfb/xmhp     plvt  48     3     2   sources  {30}            {gp vcp cmfb_hp vdd}}
    {cmfb/xmhn     plvt  48     3     2   sources  {31}            {gn vcp cmfb_hn vdd}}

    # cmfb diode units and their copies into the gain nodes
    {cmfb/xmqp     nfet  3      2     1   diodes   {21}            {rp cmg vss vss}}
    {cmfb/xmx2a    nfet  3      2     1   diodes   {22}            {r2 cmg vss vss}}
    {cmfb/xmx1     nfet  6      2     2   diodes   {23 24}         {x1 x1 vss vss}}
    {cmfb/xmx2b    nfet  3      2     1   diodes   {25}            {r2 cmg vss vss}}
    {cmfb/xmqn     nfet  3      2     1   diodes   {26}            {rn cmg vss vss}}
    {cmfb/dx       nfet  6      2     2   diodes   {20 27}         {vss vss vss vss}}
    {cmfb/xmkx     nfet  4      0.5   2   diodes   {28}            {cmg vcn r2 vss}}
    {cmfb/xmkp     nfet  4      1     2   diodes   {29}            {gp vcn rp vss}}
    {cmfb/xmkn     nfet  4      1     2   diodes   {30}            {gn vcn rn vss}}
}]

# rows from the bottom up; the MIM capacitors stand in a column of their own
set rows {rc sources follow loop cascode pair sense convey sinks diodes}

# loop lines: every device on one stands in one row, and the line takes that
# row's lowest tracks, each with a free track above it, and no trunk
set lines {d1p d1n e2p e2n pn pp}

# ports and probed nets, labelled on metal
set labels {inp inn outp outn outc vbp vbn vcn vcp vdd vss cmd cmg gp gn sp sn}

set cell eucaph_core
set out build/layout

set models {
    nfet sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    pfet sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
    res  sky130_fd_pr__res_high_po
    mim  sky130_fd_pr__cap_mim_m3_1
}

# rules of this script, in um
set unit_gap 0.8
set group_gap 1.8
set well_gap 3.4
set iso_margin 1.0
set iso_clear 4.0
set tap_height 0.41
set tap_to_diff 0.5
set track_pitch 0.56
set track_width 0.3
set trunk_pitch 0.9
set trunk_width 0.5
set rail_width 1.2
set row_space 1.0
set column_height 28.0
set column_gap 2.2

# one generated device cell, drawn once for each size; returns its geometry
proc unit_cell {type w l nf} {
    global models out geometry
    set name [string map {. p} "u_${type}_${w}_${l}_${nf}"]
    if {[info exists geometry($name)]} { return $name }
    set model [dict get $models $type]
    load $name -silent
    box values 0 0 0 0
    switch $type {
        res {
            set draw sky130::sky130_fd_pr__res_high_po_1p41
            set parameters [dict merge [${draw}_defaults] [list w $w l $l guard 0]]
        }
        mim {
            set draw sky130::${model}
            set parameters [dict merge [${draw}_defaults] [list w $w l $l bconnect 0 tconnect 0]]
        }
        default {
            set draw sky130::${model}
            set parameters [dict merge [${draw}_defaults] [list w $w l $l nf $nf guard 0 topc 1 botc 0 \
                viagate 0 viasrc 100 viadrn 100 full_metal 1]]
        }
    }
    ${draw}_draw $parameters

    # a long resistor lies along its row as one body, because every extra
    # segment would add its two heads to the model's resistance
    set turned [expr {$type eq "res" && $l > 20}]
    if {$turned} {
        box values -1000um -1000um 1000um 1000um
        select area
        clockwise 90
        select clear
    }
    save $out/cells/$name
    set rects [read_rects $out/cells/$name.mag]
    set all {}
    dict for {layer boxes} $rects {
        if {$layer ne "checkpaint"} { lappend all {*}$boxes }
    }
    set g [dict create box [bounds $all]]
    switch $type {
        res {
            set pads [lsort -real -index [expr {$turned ? 0 : 1}] [dict get $rects viali]]
            dict set g turned $turned
            dict set g bottom [lindex $pads 0]
            dict set g top [lindex $pads 1]
            dict set g base [lindex [bounds [dict get $rects xpolycontact]] 1]
        }
        mim {
            dict set g plate [bounds [dict get $rects metal3]]
            dict set g topplate [bounds [dict get $rects mimcapcontact]]
            dict set g base [lindex [bounds [dict get $rects metal3]] 1]
        }
        default {
            dict set g stripes [lsort -real -index 0 [dict get $rects viali]]
            dict set g gates [lsort -real -index 0 [dict get $rects polycont]]
            lassign [bounds [layers $rects {ndiff pdiff ndiffc pdiffc}]] - bottom - top
            dict set g base $bottom
            dict set g height [expr {$top - $bottom}]
        }
    }
    set geometry($name) $g
    return $name
}

proc place {name x y} {
    global top
    load $top
    box values [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    getcell $name child 0 0
}

# units: one per slot, each with its share of the fingers
proc split_units {} {
    global devices rows
    set units [dict create]
    foreach row [concat $rows caps] { dict set units $row {} }
    foreach device $devices {
        lassign $device name type w l nf row slots nets
        set count [llength $slots]
        if {$type eq "res"} {
            set length [expr {double($l) / $nf}]
            set ends [list [lindex $nets 0]]
            for {set k 1} {$k < $nf} {incr k} { lappend ends "$name.$k" }
            lappend ends [lindex $nets 1]
            for {set k 0} {$k < $nf} {incr k} {
                set a [lindex $ends $k]
                set b [lindex $ends [expr {$k + 1}]]
                set terminals [expr {$k % 2 ? [list $b $a] : [list $a $b]}]
                dict lappend units $row [list [lindex $slots $k] $name $type $w $length 1 $terminals]
            }
            continue
        }
        if {$nf % $count} { error "$name: $nf fingers do not split into [llength $slots] slots" }
        set per [expr {$nf / $count}]
        set width [snap5 [expr {double($w) / $nf}]]
        foreach slot $slots {
            dict lappend units $row [list $slot $name $type $width $l $per $nets]
        }
    }
    dict for {row list} $units {
        set list [lsort -integer -index 0 $list]
        for {set k 1} {$k < [llength $list]} {incr k} {
            if {[lindex $list $k 0] == [lindex $list [expr {$k - 1}] 0]} {
                error "row $row: slot [lindex $list $k 0] is taken twice"
            }
        }
        dict set units $row $list
    }
    return $units
}

# the well that a unit sits in: n:net for a pfet, iso:net for an nfet off vss
proc well_of {unit} {
    lassign $unit slot name type w l nf nets
    switch $type {
        res { return res }
        mim { return mim }
        pfet - plvt { return "n:[lindex $nets 3]" }
        default {
            set body [lindex $nets 3]
            return [expr {$body eq "vss" ? "sub" : "iso:$body"}]
        }
    }
}

# diffusion too tall for the tap strips above and below it to reach its middle
proc needs_column {unit} {
    global geometry column_height
    lassign $unit slot name type w l nf
    if {$type in {res mim}} { return 0 }
    set g $geometry([unit_cell $type $w $l $nf])
    return [expr {[dict get $g height] > $column_height}]
}

proc gap_between {previous unit} {
    global unit_gap group_gap well_gap iso_margin iso_clear column_gap
    set a [well_of $previous]
    set b [well_of $unit]
    if {$a eq $b && ([needs_column $previous] || [needs_column $unit])} { return $column_gap }
    if {$a eq $b} { return $unit_gap }
    set ai [string match iso:* $a]
    set bi [string match iso:* $b]
    if {$ai && $bi} { return [expr {$well_gap + 1.0}] }
    if {$ai || $bi} { return [expr {$iso_margin + 1.43 + $iso_clear + $group_gap}] }
    if {[string match n:* $a] && [string match n:* $b]} { return $well_gap }
    if {$a eq "res" || $b eq "res"} { return [expr {$group_gap + 0.6}] }
    return $group_gap
}

# a terminal is strapped on metal1 from x y up to its net's track
proc add_terminal {net x y width} {
    global terminals
    lappend terminals [list $net $x $y $width]
}

proc tap_strip {body x1 x2 y ptype {along 1}} {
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
    if {$along} { strap_along $x1 $x2 $mid }
    add_terminal $body $strap $mid 0.23
}

# a tap between two tall units, joined to the strips at both ends
proc tap_column {x y1 y2 ptype} {
    if {$ptype} {
        set diff psd; set cont psc
    } else {
        set diff nsd; set cont nsc
    }
    rect $diff [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect locali [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
}

# length of a row, from its start to the end of its last unit
proc row_length {units} {
    global geometry group_gap
    set x 0
    set previous {}
    foreach unit $units {
        lassign $unit slot name type w l nf
        lassign [dict get $geometry([unit_cell $type $w $l $nf]) box] bx1 by1 bx2 by2
        if {$previous ne {}} {
            set x [expr {$x + [gap_between $previous $unit]}]
        } else {
            set x [expr {$group_gap + 2.43 * [string match iso:* [well_of $unit]]}]
        }
        set x [expr {$x + $bx2 - $bx1}]
        set previous $unit
    }
    return $x
}

# one row with its base at y, starting at start; returns its top and its right end
proc draw_row {units y start} {
    global geometry tap_height tap_to_diff iso_margin group_gap column_gap

    # units stand with their tops in line, so that every strap up to the
    # tracks is short whatever the unit's height
    set height 0
    foreach unit $units {
        lassign $unit slot name type w l nf
        set g $geometry([unit_cell $type $w $l $nf])
        set height [expr {max($height, [lindex [dict get $g box] 3] - [dict get $g base])}]
    }

    set x 0
    set previous {}
    set placed {}
    set columns {}
    foreach unit $units {
        lassign $unit slot name type w l nf nets
        set cellname [unit_cell $type $w $l $nf]
        set g $geometry($cellname)
        lassign [dict get $g box] bx1 by1 bx2 by2
        if {$previous ne {}} {
            set gap [gap_between $previous $unit]
            set x [expr {$x + $gap}]
            if {$gap == $column_gap} { lappend columns [expr {$x - $gap / 2}] }
        } else {
            set x [expr {$start + $group_gap + 2.43 * [string match iso:* [well_of $unit]]}]
        }
        set ox [snap5 [expr {$x - $bx1}]]
        set oy [snap5 [expr {$y + $tap_height + $tap_to_diff + $height - $by2}]]
        place $cellname $ox $oy
        lappend placed [list $unit $cellname $ox $oy]
        set x [expr {$x + $bx2 - $bx1}]
        set previous $unit
    }
    load $::top

    # groups of units in one well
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
        lassign [dict get $geometry($cellname) box] bx1 by1 bx2 by2
        set top_y [expr {max($top_y, $oy + $by2)}]
    }

    # taps and wells; a second tap strip over devices taller than the
    # latch-up reach of the one below them
    set tall [expr {$top_y - $y > 14.0}]
    if {$tall} { set top_y [expr {$top_y + 0.4 + $tap_height}] }
    foreach group $groups {
        lassign $group key items
        set first [lindex $items 0]
        set last [lindex $items end]
        lassign [dict get $geometry([lindex $first 1]) box] fx1
        lassign [dict get $geometry([lindex $last 1]) box] lx1 ly1 lx2
        set x1 [expr {[lindex $first 2] + $fx1}]
        set x2 [expr {[lindex $last 2] + $lx2}]
        if {$key eq "res" || $key eq "mim"} continue
        set bottom 1e9
        foreach item $items {
            set bottom [expr {min($bottom, [lindex $item 3] + [dict get $geometry([lindex $item 1]) base])}]
        }
        set tap_y [expr {$bottom - $tap_to_diff - $tap_height}]
        set body [lindex [lindex $first 0] 6 3]
        set ptype [expr {![string match n:* $key]}]
        tap_strip $body [expr {$x1 - 0.9}] [expr {$x2 + 0.3}] $tap_y $ptype
        if {$tall} {
            # the straps up to the tracks cross this strip, so it stays on li1
            tap_strip $body [expr {$x1 - 0.9}] [expr {$x2 + 0.3}] [expr {$top_y - $tap_height}] $ptype 0
            foreach column $columns {
                if {$column > $x1 && $column < $x2} { tap_column $column $tap_y $top_y $ptype }
            }
        }
        if {!$ptype} {
            rect nwell [expr {$x1 - 1.2}] [expr {$tap_y - 0.3}] [expr {$x2 + 0.6}] [expr {$top_y + 0.3}]
        }
    }

    # isolated p-wells: one deep n-well for each run of them, n-well between
    set runs {}
    set run {}
    foreach group $groups {
        if {[string match iso:* [lindex $group 0]]} {
            lappend run $group
        } elseif {$run ne {}} {
            lappend runs $run
            set run {}
        }
    }
    if {$run ne {}} { lappend runs $run }
    foreach run $runs {
        set edges {}
        foreach group $run {
            set items [lindex $group 1]
            set first [lindex $items 0]
            set last [lindex $items end]
            set x1 [expr {[lindex $first 2] + [lindex [dict get $geometry([lindex $first 1]) box] 0] - 0.9}]
            set x2 [expr {[lindex $last 2] + [lindex [dict get $geometry([lindex $last 1]) box] 2] + 0.3}]
            lappend edges [list $x1 $x2]
        }
        set rx1 [expr {[lindex $edges 0 0] - $iso_margin}]
        set rx2 [expr {[lindex $edges end 1] + $iso_margin}]
        set ry1 [expr {$y - $iso_margin}]
        set ry2 [expr {$top_y + $iso_margin}]
        box values [snap5 [expr {$rx1 - 1.03}]]um [snap5 [expr {$ry1 - 1.03}]]um [snap5 [expr {$rx2 + 1.03}]]um [snap5 [expr {$ry2 + 1.03}]]um
        sky130::deep_nwell_draw
        for {set k 1} {$k < [llength $edges]} {incr k} {
            set a [expr {[lindex $edges [expr {$k - 1}] 1] + $iso_margin}]
            set b [expr {[lindex $edges $k 0] - $iso_margin}]
            rect nwell $a [expr {$ry1 - 0.1}] $b [expr {$ry2 + 0.1}]
        }
        set ring_y [expr {$ry2 + 1.03 + 0.03}]
        set strap [expr {$rx1 + 0.5}]
        mcon $strap $ring_y
        add_terminal vdd $strap $ring_y 0.23
        set top_y [expr {$ry2 + 1.03 + 0.4}]
    }

    # device terminals
    foreach item $placed {
        lassign $item unit cellname ox oy
        lassign $unit slot name type w l nf nets
        set g $geometry($cellname)
        if {$type eq "res"} {
            lassign $nets upper lower
            if {[dict get $g turned]} {
                foreach end {bottom top} net [list $upper $lower] {
                    lassign [dict get $g $end] x1 y1 x2 y2
                    add_terminal $net [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + $y2}] 0.23
                }
                continue
            }
            lassign [dict get $g top] x1 y1 x2 y2
            if {![string match $name.* $upper]} {
                add_terminal $upper [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + $y2}] 0.23
            }
            lassign [dict get $g bottom] x1 y1 x2 y2
            lassign [dict get $g box] bx1
            if {![string match $name.* $lower]} {
                set strap [expr {$ox + $bx1 - 0.5}]
                rect metal1 [expr {$strap - 0.115}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y1 + 0.4}]
                add_terminal $lower $strap [expr {$oy + $y1}] 0.23
            }

            # segments in series are joined at their shared end
            if {[info exists joint] && [lindex $joint 0] eq $name} {
                lassign $joint - px pupper plower
                foreach {end net} [list top $upper bottom $lower] {
                    if {$net eq [expr {$end eq "top" ? $pupper : $plower}]} {
                        lassign [dict get $g $end] x1 y1 x2 y2
                        rect metal1 $px [expr {$oy + $y1}] [expr {$ox + $x1 + 0.01}] [expr {$oy + $y2}]
                    }
                }
            }
            lassign [dict get $g top] x1 y1 x2 y2
            set joint [list $name [expr {$ox + $x2 - 0.01}] $upper $lower]
            continue
        }
        lassign $nets d gate s body
        set k 0
        foreach stripe [dict get $g stripes] {
            lassign $stripe x1 y1 x2 y2
            set net [expr {$k % 2 ? $d : $s}]
            add_terminal $net [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + $y2 - 0.1}] 0.23
            incr k
        }
        set gates [dict get $g gates]
        lassign [lindex $gates 0] gx1 gy1
        lassign [lindex $gates end] a b gx2 gy2
        rect locali [expr {$ox + $gx1}] [expr {$oy + $gy1}] [expr {$ox + $gx2}] [expr {$oy + $gy2}]
        lassign [lindex $gates [expr {[llength $gates] / 2}]] gx1 gy1 gx2 gy2
        set gx [expr {$ox + ($gx1 + $gx2) / 2}]
        set gy [expr {$oy + ($gy1 + $gy2) / 2}]
        mcon $gx $gy
        add_terminal $gate $gx $gy 0.23
    }
    return [list $top_y $x]
}

# tracks over a row: one per net, each terminal strapped up to its own
proc draw_channel {y} {
    global terminals track_pitch lines
    set nets {}
    foreach net $lines {
        if {[lsearch -exact -index 0 $terminals $net] >= 0} { lappend nets $net }
    }
    foreach terminal $terminals {
        set net [lindex $terminal 0]
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    set tracks [dict create]
    set k 0
    foreach net $nets {
        dict set tracks $net [expr {$y + 0.4 + $k * $track_pitch}]
        incr k [expr {$net in $lines ? 2 : 1}]
    }
    foreach terminal $terminals {
        lassign $terminal net x y0 width
        set ty [dict get $tracks $net]
        set half [expr {$width / 2}]
        rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {$ty + 0.1}]
        via1 $x $ty
    }
    # close pads of one net are joined, because a gate strap between two
    # source or drain straps sits nearer than the metal1 space at l = 0.5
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
            if {$b - $a < 0.6} {
                rect metal1 $a [expr {$ty - 0.18}] $b [expr {$ty + 0.18}]
            }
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

# build
file delete -force $out/cells
file mkdir $out/cells
addpath $out/cells
set top ${cell}_rows
load $top -silent

set units [split_units]

# rows end in line at the trunks, so that every track that reaches a trunk is short
set width 0
foreach row $rows {
    set width [expr {max($width, [row_length [dict get $units $row]])}]
}
set y 1.0
set channels {}
set right 0
foreach row $rows {
    set terminals {}

    # a deep n-well keeps 4.5 um from every other n-well
    set isolated 0
    foreach unit [dict get $units $row] {
        if {[string match iso:* [well_of $unit]]} { set isolated 1 }
    }
    if {$isolated} { set y [expr {$y + 4.5 + $iso_margin + 1.43}] }

    set start [expr {floor($width - [row_length [dict get $units $row]])}]
    lassign [draw_row [dict get $units $row] $y $start] row_top row_right
    set right [expr {max($right, $row_right)}]
    lassign [draw_channel [expr {$row_top + 0.6}]] channel next
    lappend channels $channel
    puts [format "row %-8s %6.1f x %5.1f um, %2d tracks" $row [expr {$row_right - $start}] [expr {$next - $y}] [llength $channel]]
    set y [expr {$next + $row_space + 4.5 * $isolated}]
}

# trunks: every net on more than one channel, on a capacitor, or labelled
set caps [dict get $units caps]
set uses [dict create]
foreach channel $channels {
    foreach track $channel {
        dict incr uses [lindex $track 0]
    }
}
foreach unit $caps {
    foreach net [lindex $unit 6] { dict incr uses $net 2 }
}
set trunk_x [expr {$right + 3.0}]
set trunks [dict create]
dict for {net count} $uses {
    if {$count > 1 || [lsearch -exact $labels $net] >= 0} {
        if {$net in $lines} { error "loop line $net leaves its row" }
        set width [expr {$net in {vdd vss} ? $rail_width : $trunk_width}]
        dict set trunks $net [list [expr {$trunk_x + $width / 2}] $width]
        set trunk_x [expr {$trunk_x + $width + $trunk_pitch - $trunk_width}]
    }
}

set reach [dict create]
proc reach {net y} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] a b
        dict set reach $net [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
    } else {
        dict set reach $net [list $y $y]
    }
}

foreach channel $channels {
    foreach track $channel {
        lassign $track net ty x1 x2
        if {[dict exists $trunks $net]} {
            lassign [dict get $trunks $net] tx
            set x2 $tx
            via2 $tx $ty
            reach $net $ty
        }
        rect metal2 [expr {$x1 - 0.2}] [expr {$ty - $track_width / 2}] [expr {$x2 + 0.2}] [expr {$ty + $track_width / 2}]
    }
}

# capacitors beside the trunks, both plates brought out on metal4
set cap_x [expr {$trunk_x + 3.0}]
set cap_y 3.0
foreach unit $caps {
    lassign $unit slot name type w l nf nets
    lassign $nets upper lower
    set cellname [unit_cell $type $w $l 1]
    set g $geometry($cellname)
    lassign [dict get $g box] bx1 by1 bx2 by2
    set ox [snap5 [expr {$cap_x - $bx1}]]
    set oy [snap5 [expr {$cap_y - $by1}]]
    place $cellname $ox $oy
    load $top
    lassign [dict get $g topplate] px1 py1 px2 py2
    set y [expr {$oy + ($py1 + $py2) / 2}]
    lassign [dict get $trunks $upper] tx
    rect metal4 [expr {$tx - 0.5}] [expr {$y - 0.5}] [expr {$ox + $px1 + 1.0}] [expr {$y + 0.5}]
    via3 $tx $y
    reach $upper $y
    lassign [dict get $g plate] mx1 my1 mx2 my2
    set y [expr {$oy + $my1 - 1.0}]
    rect metal3 [expr {$ox + $mx1}] [expr {$y - 1.0}] [expr {$ox + $mx1 + 2.0}] [expr {$oy + $my1 + 0.1}]
    via3 [expr {$ox + $mx1 + 1.0}] $y
    lassign [dict get $trunks $lower] tx
    rect metal4 [expr {$tx - 0.3}] [expr {$y - 0.3}] [expr {$ox + $mx1 + 1.3}] [expr {$y + 0.3}]
    via3 $tx $y
    reach $lower $y
    set cap_y [expr {$cap_y + $by2 - $by1 + 4.0}]
}

dict for {net span} $reach {
    lassign [dict get $trunks $net] tx width
    lassign $span a b
    rect metal3 [expr {$tx - $width / 2}] [expr {$a - 0.6}] [expr {$tx + $width / 2}] [expr {$b + 0.3}]
}

# flatten, label, write
flatten $cell
load $cell
foreach net $labels {
    if {[dict exists $reach $net]} {
        lassign [dict get $trunks $net] tx
        lassign [dict get $reach $net] a b
        box values [snap5 $tx]um [snap5 [expr {$a - 0.45}]]um [snap5 $tx]um [snap5 [expr {$a - 0.45}]]um
        label $net c metal3
    } else {
        error "$net is labelled but drawn nowhere"
    }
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
