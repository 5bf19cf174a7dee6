# Pump core of TAIBS, drawn in Magic from the kit's device generators.

# ---- device sizes, w per finger as the generators take it ----
# taibs_core
array set size {
    sg          {w 5 l 0.5 nf 4}
    follower    {w 1 l 0.9}
    b1_p4       {w 8 l 0.15 nf 4}
    b1_n4       {w 4 l 0.15 nf 4}
    b1_p3       {w 1 l 0.5}
    b1_n3       {w 0.5 l 0.5}
    b1_p2       {w 2 l 0.15}
    b1_n2       {w 1 l 0.15}
    cap         {w 25 l 25 nx 2 ny 2}
}
# taibs_core_inv and taibs_nonoverlap_inv
array set size {
    inv_p       {w 2 l 0.15}
    inv_n       {w 1 l 0.15}
}
# taibs_nonoverlap
array set size {
    slow_p      {w 0.84 l 0.95}
    slow_n      {w 0.42 l 0.95}
    nor_p       {w 2 l 0.15}
    nor_n       {w 0.5 l 0.15}
    nand_p      {w 1 l 0.15}
    nand_n      {w 1 l 0.15}
}
# taibs_cvsl and taibs_cvsl_half (the h sizes), taibs_switch and taibs_wellsel
array set size {
    cvsl_p      {w 2 l 0.5}
    cvsl_c      {w 8 l 0.5}
    cvsl_n      {w 4 l 0.15}
    cvsl_ph     {w 1 l 0.5}
    cvsl_ch     {w 4 l 0.5}
    cvsl_nh     {w 2 l 0.15}
    switch      {w 5 l 0.5 nf 2}
    wellsel     {w 2 l 0.5}
}
# taibs_wellmax: the thin VDD side as two 2 um fingers, so that it keeps the
# height of the selector row
array set size {
    wellmax_a   {w 2 l 0.35 nf 2}
    wellmax_b   {w 6 l 0.5}
}

# ---- output ----
file mkdir build/layout
foreach old [glob -nocomplain build/layout/*.mag build/layout/*.gds] { file delete $old }
cd build/layout
drc off
units internal
snap internal
load taibs_core -silent

# ---- painting ----
proc snapped {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

proc pad {layer x y dx dy} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Vias carry their landing pads, stretched along the wire (v or h).
proc via1 {x y {dir v}} {
    if {$dir eq "v"} { set dx 0.13; set dy 0.16 } else { set dx 0.16; set dy 0.13 }
    pad metal1 $x $y $dx $dy
    pad metal2 $x $y $dx $dy
    pad via1 $x $y 0.13 0.13
}
proc via2 {x y {dir v}} {
    if {$dir eq "v"} { set dx 0.14; set dy 0.185 } else { set dx 0.185; set dy 0.14 }
    pad metal2 $x $y $dx $dy
    pad metal3 $x $y 0.17 0.17
    pad via2 $x $y 0.14 0.14
}
proc via3 {x y {dir v}} {
    if {$dir eq "v"} { set dx 0.16; set dy 0.19 } else { set dx 0.19; set dy 0.16 }
    pad metal3 $x $y $dx $dy
    pad metal4 $x $y 0.165 0.165
    pad via3 $x $y 0.16 0.16
}
proc via12 {x y {dir v}} { via1 $x $y $dir; via2 $x $y $dir }

# ---- generated devices ----
# Each parameter set is generated once and written out, and its contacts are
# read back from the file, so wires follow the devices when a size changes.
set generated [dict create]

proc read_device {def} {
    set file [open $def.mag]
    set layer ""
    set viali {}
    set well {}
    set fixed {}
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set r [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
            if {$layer eq "viali"} { lappend viali $r }
            if {$layer in {nwell pwell}} { set well $r }
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set fixed [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $file
    lassign $fixed fx1 fy1 fx2 fy2

    # ring contacts sit on the fixed box, strips are tall, gate contacts are not
    set strips {}
    set gates {}
    foreach r $viali {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        set yc [expr {($y1 + $y2) / 2.0}]
        if {abs($yc - $fy1) < 0.1 || abs($yc - $fy2) < 0.1 || abs($xc - $fx1) < 0.1 || abs($xc - $fx2) < 0.1} {
            continue
        }
        if {$y2 - $y1 > 1.2 * ($x2 - $x1)} {
            lappend strips [list $xc [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
        } else {
            lappend gates [list $xc $yc]
        }
    }
    set strips [lsort -real -index 0 $strips]
    set middle 0.0
    foreach s $strips { set middle [expr {$middle + ([lindex $s 1] + [lindex $s 2]) / 2.0 / [llength $strips]}] }
    set top {}
    set bottom {}
    foreach g [lsort -real -index 0 $gates] {
        if {[lindex $g 1] > $middle} { lappend top $g } else { lappend bottom $g }
    }
    return [dict create box $fixed well $well sd $strips top $top bottom $bottom]
}

proc moved {geometry x y} {
    set out [dict create x $x y $y]
    foreach key {box well} {
        lassign [dict get $geometry $key] x1 y1 x2 y2
        dict set out $key [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }
    set strips {}
    foreach s [dict get $geometry sd] {
        lassign $s xs y1 y2
        lappend strips [list [expr {$xs + $x}] [expr {$y1 + $y}] [expr {$y2 + $y}]]
    }
    dict set out sd $strips
    foreach side {top bottom} {
        set gates {}
        foreach g [dict get $geometry $side] {
            lappend gates [list [expr {[lindex $g 0] + $x}] [expr {[lindex $g 1] + $y}]]
        }
        dict set out $side $gates
    }
    return $out
}

proc generate {type parameters} {
    global generated
    set key [list $type {*}$parameters]
    if {![dict exists $generated $key]} {
        box -1000um -1000um -1000um -1000um
        magic::gencell sky130::sky130_fd_pr__$type generator_scratch {*}$parameters
        set def [instance list celldef generator_scratch]
        select cell generator_scratch
        delete
        select clear
        writeall force $def
        dict set generated $key [list $def [read_device $def]]
    }
    return [dict get $generated $key]
}

proc outline {type parameters} { return [lindex [generate $type $parameters] 1] }

# A device is placed by its origin, the centre of its guard ring.
proc place {name type x y parameters} {
    lassign [generate $type $parameters] def geometry
    set x [snapped $x]
    set y [snapped $y]
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
    return [moved $geometry $x $y]
}

proc strip {device i} { return [lindex [dict get $device sd] $i] }
proc stripx {device i} { return [lindex [dict get $device sd] $i 0] }
proc stripy {device i} { lassign [strip $device $i] x y1 y2; return [expr {($y1 + $y2) / 2.0}] }
proc gate {device side} { return [lindex [dict get $device $side] 0] }
proc edge {geometry side} {
    lassign [dict get $geometry box] x1 y1 x2 y2
    return [dict get [dict create left $x1 bottom $y1 right $x2 top $y2] $side]
}
proc height {geometry} { return [expr {[edge $geometry top] - [edge $geometry bottom]}] }
proc width {geometry} { return [expr {[edge $geometry right] - [edge $geometry left]}] }

# metal1 from a source strip sideways to a ring side with its own contacts;
# returns the bottom and the middle of the bar
proc tie {device i x {span 0.5}} {
    lassign [strip $device $i] xs y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set h [expr {min($span, ($y2 - $y1) / 2.0)}]
    rect metal1 $xs [expr {$y - $h}] $x [expr {$y + $h}]
    return [list [expr {$y - $h}] $y]
}

# ---- logic row ----
# P devices hang from the vdd rail and N devices stand on the vss rail. The
# channel between them has metal2 running up and down, and metal1 jogs and
# metal3 tracks running across.
array set logic {
    gap     0.5
    stub    0.44
    pitch   0.7
    tracks  5
    margin  0.6
    popts   {topc 0 botc 1 viagt 100}
    nopts   {topc 1 botc 0 viagb 100}
    pairs   {{inv_p inv_n} {slow_p slow_n} {nor_p nor_n} {nand_p nand_n} {b1_p2 b1_n2} {b1_p3 b1_n3}}
}
set pins [dict create]

proc pin {net kind x} {
    global pins
    dict lappend pins $net [list $kind $x]
}

proc logic_rows {bottom} {
    global logic size
    set nreach 0
    set preach 0
    set ptall 0
    foreach pair $logic(pairs) {
        lassign $pair pkey nkey
        set gp [outline pfet_01v8 [concat $size($pkey) $logic(popts)]]
        set gn [outline nfet_01v8 [concat $size($nkey) $logic(nopts)]]
        set preach [expr {max($preach, [edge $gp top] - [lindex [gate $gp bottom] 1])}]
        set nreach [expr {max($nreach, [lindex [gate $gn top] 1] - [edge $gn bottom])}]
        set ptall [expr {max($ptall, [height $gp])}]
    }
    set logic(bottom) $bottom
    set logic(low) [expr {$bottom + $nreach + $logic(margin)}]
    set logic(lane) [expr {$logic(low) + $logic(tracks) * $logic(pitch)}]
    set logic(high) [expr {$logic(lane) + $logic(margin)}]
    set logic(top) [expr {$logic(high) + $preach}]
    set logic(well) [expr {$logic(top) - $ptall - 0.265}]
}

proc column {name pkey nkey} {
    global logic size
    set pp [concat $size($pkey) $logic(popts)]
    set np [concat $size($nkey) $logic(nopts)]
    set gp [outline pfet_01v8 $pp]
    set gn [outline nfet_01v8 $np]
    set w [expr {max([width $gp], [width $gn])}]
    set x [expr {$logic(cursor) + $w / 2.0}]
    set p [place ${name}_p pfet_01v8 $x [expr {$logic(top) - [height $gp] / 2.0}] $pp]
    set n [place ${name}_n nfet_01v8 $x [expr {$logic(bottom) + [height $gn] / 2.0}] $np]
    set logic(cursor) [expr {$logic(cursor) + $w + $logic(gap)}]
    return [dict create p $p n $n x $x]
}

# both gates of a column onto one metal2 line beside the gate centre
proc stub {column side net} {
    set x [expr {[dict get $column x] + $side * $::logic(stub)}]
    lassign [gate [dict get $column p] bottom] xg yp
    lassign [gate [dict get $column n] top] xg yn
    rect metal1 $xg [expr {$yp - 0.13}] $x [expr {$yp + 0.13}]
    rect metal1 $xg [expr {$yn - 0.13}] $x [expr {$yn + 0.13}]
    via1 $x $yp h
    via1 $x $yn h
    vwire metal2 $x $yp $yn 0.2
    pin $net in $x
}

# a shared drain: P and N strips joined by metal2 across the channel
proc drain {column i net} {
    set p [dict get $column p]
    set n [dict get $column n]
    set x [stripx $p $i]
    via1 $x [stripy $p $i]
    via1 $x [stripy $n $i]
    vwire metal2 $x [stripy $p $i] [stripy $n $i] 0.2
    pin $net out $x
}

proc rail {device i y} {
    lassign [strip $device $i] x y1 y2
    rect metal1 [expr {$x - 0.115}] [expr {($y1 + $y2) / 2.0}] [expr {$x + 0.115}] $y
}

# Lines come down from the groups to the channel at these places, and an
# output that rises to the channel is moved along the row to clear them.
set falls {}

proc inverter {name pkey nkey a y} {
    global logic size channel_nets falls
    if {$y in $channel_nets} {
        set gp [outline pfet_01v8 [concat $size($pkey) $logic(popts)]]
        set offset [expr {[width $gp] / 2.0 + [stripx $gp 1]}]
        set x [expr {$logic(cursor) + $offset}]
        foreach f [lsort -real -index 1 $falls] {
            lassign $f net xf
            if {$net ne $y && abs($x - $xf) < 0.75} { set x [expr {$xf + 0.75}] }
        }
        set logic(cursor) [expr {$x - $offset}]
    }
    set c [column $name $pkey $nkey]
    rail [dict get $c p] 0 $logic(top)
    rail [dict get $c n] 0 $logic(bottom)
    stub $c -1 $a
    drain $c 1 $y
}

proc nand {name a b y} {
    global logic
    set ca [column ${name}_a nand_p nand_n]
    set cb [column ${name}_b nand_p nand_n]
    set pa [dict get $ca p]
    set pb [dict get $cb p]
    set na [dict get $ca n]
    set nb [dict get $cb n]
    rail $pa 1 $logic(top)
    rail $pb 0 $logic(top)
    rail $nb 1 $logic(bottom)
    set yn [stripy $na 1]
    rect metal1 [stripx $na 1] [expr {$yn - 0.115}] [stripx $nb 0] [expr {$yn + 0.115}]
    set yp [stripy $pa 0]
    via1 [stripx $pa 0] $yp
    via1 [stripx $na 0] [stripy $na 0]
    via1 [stripx $pb 1] $yp
    vwire metal2 [stripx $pa 0] $yp [stripy $na 0] 0.2
    hwire metal2 $yp [stripx $pa 0] [stripx $pb 1] 0.2
    vwire metal2 [stripx $pb 1] $yp $logic(low) 0.2
    pin $y out [stripx $pb 1]
    stub $ca 1 $a
    stub $cb -1 $b
}

proc nor {name a b y} {
    global logic
    set ca [column ${name}_a nor_p nor_n]
    set cb [column ${name}_b nor_p nor_n]
    set pa [dict get $ca p]
    set pb [dict get $cb p]
    set na [dict get $ca n]
    set nb [dict get $cb n]
    rail $pa 0 $logic(top)
    rail $na 1 $logic(bottom)
    rail $nb 0 $logic(bottom)
    set yp [stripy $pa 1]
    rect metal1 [stripx $pa 1] [expr {$yp - 0.115}] [stripx $pb 0] [expr {$yp + 0.115}]
    drain $cb 1 $y
    set yn [stripy $na 0]
    via1 [stripx $na 0] $yn
    hwire metal2 $yn [stripx $na 0] [stripx $nb 1] 0.2
    stub $ca 1 $a
    stub $cb -1 $b
}

proc pins_of {net} {
    global pins
    if {![dict exists $pins $net]} { error "no pins on $net" }
    return [dict get $pins $net]
}

# two neighbouring pins joined by a metal1 jog on the lane
proc lane {net} {
    global logic
    set xs {}
    foreach p [pins_of $net] { lappend xs [lindex $p 1] }
    if {[llength $xs] != 2} { error "$net is no neighbour link" }
    set y $logic(lane)
    foreach x $xs { via1 $x $y h }
    hwire metal1 $y {*}$xs 0.23
}

# every pin of a net onto a metal3 track
proc track {net k} {
    global logic
    set y [expr {$logic(low) + $k * $logic(pitch)}]
    set xs {}
    foreach p [pins_of $net] {
        set x [lindex $p 1]
        via2 $x $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    hwire metal3 $y [lindex $xs 0] [lindex $xs end] 0.3
}

# an output carried up over its P device to a height above the row
proc rise {net y} {
    foreach p [pins_of $net] {
        lassign $p kind x
        if {$kind eq "out"} { vwire metal2 $x $::logic(low) $y 0.2; return $x }
    }
    error "$net has no output"
}

# ---- switch groups ----
# Each group is a column: shifter input pairs, cascodes and loads, then the
# well selector and the switch units. The slots from the left are the native
# follower, the gate shifter and the well shifter, and a group without one of
# them leaves its slot empty, so that the four groups line up.
# The two shifters may run from different rails, and a thin-oxide selector
# needs its own n-well, so the n-wells of neighbouring parts stand 2 um apart:
# 2.95 um between the two shifters' loads and under the switch units.
array set group {
    pair    0.6
    lv_hv   0.8
    n_p     1.1
    wells   2.95
    stack   2.95
    input   {topc 0 botc 1 viagl 100 viagr 100}
    cascode {topc 1 botc 1}
    load    {topc 1 botc 1 viagt 100}
    selecta {topc 1 botc 1 viagt 100}
    selectb {topc 1 botc 1 viagt 100}
    maxa    {topc 0 botc 1 viagt 100}
    maxb    {topc 0 botc 1 viagt 100}
    unit    {topc 0 botc 1}
    follow  {topc 0 botc 1}
}

proc group_outline {y0} {
    global group size
    # a half-size shifter's rows are drawn with the full-size rows' options
    foreach row {input cascode load} {
        set group(${row}h) $group($row)
    }
    foreach {key type name} {
        input nfet_01v8 cvsl_n  cascode nfet_g5v0d10v5 cvsl_c  load pfet_g5v0d10v5 cvsl_p
        inputh nfet_01v8 cvsl_nh  cascodeh nfet_g5v0d10v5 cvsl_ch  loadh pfet_g5v0d10v5 cvsl_ph
        selecta pfet_g5v0d10v5 wellsel  selectb pfet_g5v0d10v5 wellsel
        maxa pfet_01v8_lvt wellmax_a  maxb pfet_g5v0d10v5 wellmax_b
        unit pfet_g5v0d10v5 switch  follow nfet_05v0_nvt follower
    } {
        set group(type,$key) $type
        set group(size,$key) [concat $size($name) $group($key)]
        set group(geo,$key) [outline $type $group(size,$key)]
    }
    set wide [width $group(geo,cascode)]
    set step [expr {$wide + $group(pair)}]
    set group(x,follow) [expr {[width $group(geo,follow)] / 2.0}]
    set group(x,g1) [expr {2.0 * $group(x,follow) + $group(pair) + $wide / 2.0}]
    set group(x,g2) [expr {$group(x,g1) + $step}]
    set group(x,w1) [expr {$group(x,g2) + $wide + $group(wells)}]
    set group(x,w2) [expr {$group(x,w1) + $step}]
    set group(x,sw1) $group(x,w1)
    set group(x,sw2) $group(x,w2)
    set group(x,sg1) [expr {$group(x,g1) + 0.6}]
    set group(x,sg2) [expr {$group(x,g2) + 0.6}]
    set group(width) [expr {$group(x,w2) + $wide / 2.0}]
    set group(x,railw) [expr {$group(width) + 0.6}]
    set group(x,railg) -1.35
    set group(rail,g) 0.8
    set group(rail,w) 1.7
    set group(type,select) $group(type,selecta)
    set group(x,vdd) -0.6

    set group(y,input) [expr {[height $group(geo,input)] / 2.0}]
    set top [expr {2.0 * $group(y,input)}]
    set group(y,cascode) [expr {$top + $group(lv_hv) + [height $group(geo,cascode)] / 2.0}]
    set top [expr {$group(y,cascode) + [height $group(geo,cascode)] / 2.0}]
    set group(y,follow) [expr {$top - [height $group(geo,follow)] / 2.0}]
    set group(y,load) [expr {$top + $group(n_p) + [height $group(geo,load)] / 2.0}]
    set top [expr {$group(y,load) + [height $group(geo,load)] / 2.0}]
    set group(y,loadtop) $top
    # A half-size shifter's inputs and cascodes share the bottom edges of the
    # full-size ones, so that the cascode gates meet the same vdd bar; its
    # loads share their centre line, and their sources are carried up to the top.
    foreach row {input cascode} {
        set group(y,${row}h) [expr {$group(y,$row) - ([height $group(geo,$row)] - [height $group(geo,${row}h)]) / 2.0}]
    }
    set group(y,loadh) $group(y,load)
    set group(y,select) [expr {$top + $group(wells) + [height $group(geo,selecta)] / 2.0}]
    set top [expr {$group(y,select) + [height $group(geo,selecta)] / 2.0}]
    set group(y,selecttop) $top
    set group(y,unit) [expr {$top + $group(stack) + [height $group(geo,unit)] / 2.0}]
    set group(y,unitbottom) [expr {$group(y,unit) - [height $group(geo,unit)] / 2.0}]
    set group(height) [expr {$group(y,unit) + [height $group(geo,unit)] / 2.0}]

    # buses over the switch units, in the order every group needs: a below b
    lassign [lindex [dict get $group(geo,unit) sd] 0] x y1 y2
    set middle [expr {$y0 + $group(y,unit) + ($y1 + $y2) / 2.0}]
    set k -2
    foreach net {vdd t1 b2 t2 vboost} {
        set group(bus,$net) [expr {$middle + $k * 1.1}]
        incr k
    }
}

proc group_place {name slot row x0 y0} {
    global group
    return [place ${name}_$slot $group(type,$row) [expr {$x0 + $group(x,$slot)}] [expr {$y0 + $group(y,$row)}] $group(size,$row)]
}

# one shifter in slot g or w, full size or, with size h, half size; returns
# its output verticals and its rail
proc shifter {name slot x0 y0 in inb out outb {size ""}} {
    global group
    set n1 [group_place ${name}_mn1 ${slot}1 input$size $x0 $y0]
    set n2 [group_place ${name}_mn2 ${slot}2 input$size $x0 $y0]
    set c1 [group_place ${name}_mc1 ${slot}1 cascode$size $x0 $y0]
    set c2 [group_place ${name}_mc2 ${slot}2 cascode$size $x0 $y0]
    set p1 [group_place ${name}_mp1 ${slot}1 load$size $x0 $y0]
    set p2 [group_place ${name}_mp2 ${slot}2 load$size $x0 $y0]

    # sources to the rings, and the rings down to vss in the channel
    set ties [list [tie $n1 0 [edge $n1 left]] [tie $n2 1 [edge $n2 right]]]
    foreach n [list $n1 $n2] side {left right} bar $ties {
        set x [edge $n $side]
        set y [expr {[lindex [strip $n 0] 1] + 0.3}]
        via1 $x $y
        # on a half-size input the tie comes down near the via: join them
        lassign $bar bottom middle
        if {$bottom - ($y + 0.16) < 0.14} {
            rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $middle
        }
        vwire metal2 $x $y $y0 0.2
        group_pin vss $x
    }
    set y [stripy $p1 1]
    set xgap [expr {([edge $p1 right] + [edge $p2 left]) / 2.0}]
    rect metal1 [stripx $p1 1] [expr {$y - 0.3}] [stripx $p2 0] [expr {$y + 0.3}]
    rect metal1 [expr {$xgap - 0.3}] $y [expr {$xgap + 0.3}] [expr {$y0 + $group(y,loadtop)}]
    hwire metal1 [edge $p1 top] [expr {[edge $p1 left] - 0.2}] [expr {[edge $p2 right] + 0.2}] 0.3

    # inputs down to the channel below the group
    foreach device [list $n1 $n2] net [list $in $inb] {
        lassign [gate $device bottom] x y
        via1 $x $y h
        vwire metal2 $x $y $y0 0.2
        group_pin $net $x
    }

    # input drains up to the cascode sources
    set yjog [expr {[edge $n1 top] + $group(lv_hv) / 2.0}]
    foreach n [list $n1 $n2] c [list $c1 $c2] i {1 0} {
        lassign [strip $n $i] xn ny1 ny2
        lassign [strip $c $i] xc cy1 cy2
        via1 $xn [expr {$ny2 - 0.3}]
        via1 $xc [expr {$cy1 + 0.3}]
        vwire metal2 $xn [expr {$ny2 - 0.3}] $yjog 0.2
        hwire metal2 $yjog $xn $xc 0.2
        vwire metal2 $xc $yjog [expr {$cy1 + 0.3}] 0.2
    }

    # cascode drains up to the loads; outb goes on up to the switch or selector
    foreach c [list $c1 $c2] p [list $p1 $p2] i {0 1} {
        set x [stripx $c $i]
        via1 $x [expr {[lindex [strip $c $i] 2] - 0.3}]
        via1 $x [stripy $p $i]
        vwire metal2 $x [expr {[lindex [strip $c $i] 2] - 0.3}] [stripy $p $i] 0.2
    }

    # cross-coupled load gates: out to the top contact of mp1, outb to the bottom one of mp2
    lassign [gate $p1 top] x y
    via1 $x $y
    hwire metal2 $y $x [stripx $p2 1] 0.2
    vwire metal2 [stripx $p2 1] [stripy $p2 1] $y 0.2
    lassign [gate $p2 bottom] x y
    via1 $x $y
    hwire metal2 $y $x [stripx $p1 0] 0.2

    return [list [stripx $p1 0] [stripx $p2 1] $c1 $c2 $p1 $p2 $xgap]
}

# ports of a group on the channel below it, as net and x
set group_pins {}

proc group_pin {net x} {
    global group_pins
    lappend group_pins [list $net $x]
}

# Shifter rails leave the loads on metal3 across the gap over them, the gate
# shifter's to a line left of the group and the well shifter's to one right
# of it. A rail goes up from there to its bus or to the well of the group.
proc shifter_rail {net slot xgap x0 y0} {
    global group
    if {![info exists group(bus,$net)] && $net ne $group(well)} {
        error "$net is neither a bus nor the well of its group"
    }
    set ybar [expr {$y0 + $group(y,loadtop)}]
    set y [expr {$ybar + $group(rail,$slot)}]
    set x [expr {$x0 + $group(x,rail$slot)}]
    via12 $xgap $ybar
    vwire metal3 $xgap $ybar $y 0.3
    hwire metal3 $y $xgap $x 0.3
    via2 $x $y
    if {[info exists group(bus,$net)]} {
        vwire metal2 $x $y $group(bus,$net) 0.3
        via2 $x $group(bus,$net)
    }
    if {$net eq $group(well)} {
        vwire metal2 $x $y $group(slab) 0.3
        via1 $x $group(slab)
    }
}

# S1's well selector, split by oxide. The thin VDD side sits over the gate
# shifter in its own n-well, its gate on the shifter's output line and VDD on
# its middle strip, taken left to the group's vdd line on metal3. The thick t1
# side hangs from the selector row in slot w, over the empty well shifter
# slot, and its n-well reaches up into the units' one. Both rings touch the
# lower well bar, so the outer strips of each only need metal1 up to it.
proc wellmax_pair {name x0 y0 b gb xgate xvdd} {
    global group
    set ybar [expr {$y0 + $group(y,selecttop)}]
    set thin [place ${name}_maxa $group(type,maxa) [expr {$x0 + $group(x,sg1)}] \
        [expr {$ybar - [height $group(geo,maxa)] / 2.0}] $group(size,maxa)]
    set thick [place ${name}_maxb $group(type,maxb) [expr {$x0 + $group(x,sw2)}] \
        [expr {$ybar - [height $group(geo,maxb)] / 2.0}] $group(size,maxb)]

    # thin side: outer strips to the well bar, middle strip to vdd, gate to the switch's gate
    foreach i {0 2} {
        lassign [strip $thin $i] x sy1 sy2
        rect metal1 [expr {$x - 0.15}] [expr {$sy2 - 0.3}] [expr {$x + 0.15}] $ybar
    }
    lassign [strip $thin 1] x sy1 sy2
    set y [expr {$sy2 - 0.3}]
    via12 $x $y
    hwire metal3 $y $xvdd $x 0.3
    via2 $xvdd $y
    set xs [list $xgate]
    foreach g [dict get $thin bottom] { lappend xs [lindex $g 0]; set yg [lindex $g 1] }
    rect metal1 [tcl::mathfunc::min {*}$xs] [expr {$yg - 0.13}] [tcl::mathfunc::max {*}$xs] [expr {$yg + 0.13}]
    via1 $xgate $yg h

    # thick side: strip 0 to the well bar, strip 1 to its bus, gate to vdd's bus
    lassign [strip $thick 0] x sy1 sy2
    rect metal1 [expr {$x - 0.15}] [expr {$sy2 - 0.3}] [expr {$x + 0.15}] $ybar
    lassign [strip $thick 1] x sy1 sy2
    via1 $x [expr {$sy2 - 0.3}]
    vwire metal2 $x [expr {$sy2 - 0.3}] $group(bus,$b) 0.2
    via2 $x $group(bus,$b)
    lassign [gate $thick bottom] xg yg
    set x [stripx $thick 0]
    rect metal1 $xg [expr {$yg - 0.13}] $x [expr {$yg + 0.13}]
    via1 $x $yg h
    vwire metal2 $x $yg $group(bus,$gb) 0.2
    via2 $x $group(bus,$gb)
    lassign [dict get $thick well] wx1 wy1 wx2 wy2
    rect nwell $wx1 $wy1 $wx2 [expr {$y0 + $group(y,unit)}]
}

proc switch_group {name x0 y0 units a b well gate shifter selector follower} {
    global group
    set group(well) $well
    set group(slab) [expr {$y0 + ($group(y,selecttop) + $group(y,unitbottom)) / 2.0}]
    set xleft [expr {$x0 + $group(x,railg)}]
    set xright [expr {$x0 + $group(x,railw)}]

    # shifters, and their cascode gates on a vdd bar from the vdd line at the left
    lassign [shifter ${name}_gate g $x0 $y0 {*}[lrange $gate 0 3]] xgs xgsn c1 c2 p1 p2 xgap
    shifter_rail [lindex $gate 4] g $xgap $x0 $y0
    set cascodes [list $c1 $c2]
    if {$shifter ne ""} {
        lassign [shifter ${name}_well w $x0 $y0 {*}[lrange $shifter 0 3] {*}[lrange $shifter 5 5]] \
            xws1 xws2 c3 c4 p3 p4 xgap
        shifter_rail [lindex $shifter 4] w $xgap $x0 $y0
        lappend cascodes $c3 $c4
    }
    set xvdd [expr {$x0 + $group(x,vdd)}]
    set ybar [lindex [gate $c1 bottom] 1]
    set xend [lindex [gate [lindex $cascodes end] bottom] 0]
    hwire metal1 $ybar $xvdd $xend 0.23
    via1 $xvdd $ybar
    vwire metal2 $xvdd $y0 $group(bus,vdd) 0.3
    via2 $xvdd $group(bus,vdd)
    group_pin vdd $xvdd

    # Native follower beside the gate shifter output. Its drain is VDD, or
    # the gate shifter's rail taken from the rail's line left of the group.
    lassign [concat $follower vdd] follower drain
    set f [group_place ${name}_follower follow follow $x0 $y0]
    set y [stripy $f 0]
    if {$drain eq "vdd"} {
        rect metal1 $xvdd [expr {$y - 0.15}] [stripx $f 0] [expr {$y + 0.15}]
        via1 $xvdd $y
    } elseif {$drain eq [lindex $gate 4]} {
        set x [expr {$x0 + $group(x,railg)}]
        rect metal1 $x [expr {$y - 0.15}] [stripx $f 0] [expr {$y + 0.15}]
        via1 $x $y
        vwire metal2 $x $y [expr {$y0 + $group(y,loadtop) + $group(rail,g)}] 0.3
    } else {
        error "$name: the follower's drain must be vdd or the gate shifter's rail"
    }
    rect metal1 [stripx $f 1] [expr {$y - 0.15}] [stripx $c1 0] [expr {$y + 0.15}]
    lassign [gate $f bottom] x yg
    via1 $x $yg h
    vwire metal2 $x $yg $y0 0.2
    group_pin $follower $x

    # Well selectors, a PMOS from each terminal with the sources on the well.
    # A gate on a bus net goes up beside the inner strip, one on a well
    # shifter output comes up its output line. Pairs sit in slot w, or over
    # the gate shifter clear of its output line.
    set yslab1 [expr {$y0 + $group(y,selecttop) - 0.15}]
    set yslab2 [expr {$y0 + $group(y,unitbottom) + 0.15}]
    foreach pair $selector {
        lassign $pair kind slot ga gb
        if {$kind eq "wellmax"} {
            if {$ga ne [lindex $gate 3] || $a ne "vdd"} {
                error "$name: the thin side's gate must be the switch's gate and its terminal vdd"
            }
            wellmax_pair $name $x0 $y0 $b $gb $xgs $xvdd
            continue
        }
        set row select
        set y [expr {$y0 + $group(y,selecttop) - [height $group(geo,${row}a)] / 2.0}]
        set s1 [place ${name}_${slot}sela $group(type,$row) [expr {$x0 + $group(x,s${slot}1)}] $y $group(size,${row}a)]
        set s2 [place ${name}_${slot}selb $group(type,$row) [expr {$x0 + $group(x,s${slot}2)}] $y $group(size,${row}b)]
        set y [stripy $s1 1]
        set xgap [expr {([edge $s1 right] + [edge $s2 left]) / 2.0}]
        rect metal1 [stripx $s1 1] [expr {$y - 0.2}] [stripx $s2 0] [expr {$y + 0.2}]
        rect metal1 [expr {$xgap - 0.3}] $y [expr {$xgap + 0.3}] $yslab1
        foreach s [list $s1 $s2] i {0 1} net [list $a $b] g [list $ga $gb] inner {1 0} {
            lassign [strip $s $i] x sy1 sy2
            via1 $x [expr {$sy2 - 0.3}]
            vwire metal2 $x [expr {$sy2 - 0.3}] $group(bus,$net) 0.2
            via2 $x $group(bus,$net)
            lassign [gate $s bottom] xg yg
            if {[info exists group(bus,$g)]} {
                set x [stripx $s $inner]
                vwire metal2 $x $yg $group(bus,$g) 0.2
                via2 $x $group(bus,$g)
            } elseif {$slot eq "w" && $shifter ne "" && $g eq [lindex $shifter [expr {3 - $i}]]} {
                set x [lindex [list $xws1 $xws2] $i]
                vwire metal2 $x [stripy [lindex [list $p3 $p4] $i] $i] $yg 0.2
            } else {
                error "$name: no way to the selector gate $g"
            }
            rect metal1 $xg [expr {$yg - 0.13}] $x [expr {$yg + 0.13}]
            via1 $x $yg h
        }
        rect nwell [expr {$x0 - 0.475}] [expr {$y0 + $group(y,select) - [height $group(geo,selecta)] / 2.0 - 0.475}] \
            [expr {$x0 + $group(width) + 0.475}] [expr {$y0 + $group(y,unit)}]
    }

    # switch units abutted from the left edge, gates on a bar to the shifter output
    set xs {}
    set pitch [width $group(geo,unit)]
    for {set i 0} {$i < $units} {incr i} {
        set u [place ${name}_unit$i $group(type,unit) \
            [expr {$x0 + ($i + 0.5) * $pitch}] [expr {$y0 + $group(y,unit)}] $group(size,unit)]
        foreach g [dict get $u bottom] { lappend xs [lindex $g 0] }
        set ygate [lindex [gate $u bottom] 1]
        set n [llength [dict get $u sd]]
        for {set k 0} {$k < $n} {incr k} {
            set net [expr {$k % 2 == 0 ? $a : $b}]
            via12 [stripx $u $k] $group(bus,$net)
        }
        # ring contacts for the slab, clear of the corners the units share
        set ybottom [edge $u bottom]
        foreach dx {-0.7 0.0 0.7} {
            set x [expr {[dict get $u x] + $dx}]
            rect viali [expr {$x - 0.085}] [expr {$ybottom - 0.085}] [expr {$x + 0.085}] [expr {$ybottom + 0.085}]
        }
        set unitright [edge $u right]
    }
    lappend xs $xgs
    hwire metal1 $ygate [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.23
    via1 $xgs $ygate
    vwire metal2 $xgs [expr {$y0 + $group(y,load)}] $ygate 0.2
    rect nwell [expr {$x0 - 0.475}] [expr {$y0 + $group(y,unit) - [height $group(geo,unit)] / 2.0 - 0.475}] \
        [expr {$unitright + 0.475}] [expr {$y0 + $group(height) + 0.475}]

    # Bars on the selector and unit rings, joined at their ends, carry the
    # well; a solid slab would be wide metal, with its wider spacing. They reach
    # the left rail line only where the gate shifter runs from the well.
    set left [expr {[lindex $gate 4] eq $well ? $xleft - 0.15 : $x0}]
    hwire metal1 [expr {$yslab1 + 0.15}] $left [expr {$xright + 0.2}] 0.3
    hwire metal1 [expr {$yslab2 - 0.15}] $left [expr {$xright + 0.2}] 0.3
    rect metal1 $left $yslab1 [expr {$x0 + 1.0}] $yslab2
    rect metal1 [expr {$xright - 0.5}] $yslab1 [expr {$xright + 0.2}] $yslab2

    set result [dict create gs $xgs gsn $xgsn slab [expr {$yslab2 - 0.15}] rail $xright well $well x $x0]
    if {$shifter ne ""} { dict set result well1 $xws1; dict set result well2 $xws2 }
    return $result
}

# ---- flying capacitors ----
# The generator joins the unit plates within each column of its 2 x 2 array.
# The top plates are joined over the array on metal4, and the bottom plates
# across the middle gap on metal3.
proc capacitor_outline {} {
    global size
    lassign [generate cap_mim_m3_1 $size(cap)] def
    set file [open $def.mag]
    set layer ""
    set m3 {}
    set m4 {}
    set v3 {}
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set r [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
            switch -- $layer {
                metal3 { lappend m3 $r }
                metal4 { lappend m4 $r }
                via3   { lappend v3 $r }
            }
        }
    }
    close $file

    # top-plate stubs reach past the array and stand clear of the via3 columns
    set reach [tcl::mathfunc::max {*}[lmap r $m4 {lindex $r 3}]]
    set stubs {}
    foreach r $m4 {
        lassign $r x1 y1 x2 y2
        if {$y2 < $reach - 0.001} { continue }
        set clear 1
        foreach v $v3 {
            if {[lindex $v 0] < $x2 && [lindex $v 2] > $x1} { set clear 0 }
        }
        if {$clear} { lappend stubs [list $x1 $x2] }
    }
    return [dict create def $def stubs $stubs reach $reach \
        left [tcl::mathfunc::min {*}[lmap r $m3 {lindex $r 0}]] \
        right [tcl::mathfunc::max {*}[lmap r $m3 {lindex $r 2}]] \
        bottom [tcl::mathfunc::min {*}[lmap r $m3 {lindex $r 1}]] \
        top [tcl::mathfunc::max {*}[lmap r $m3 {lindex $r 3}]]]
}

# an array placed by the lower left corner of its bottom plate
proc capacitor {name left bottom} {
    set c [capacitor_outline]
    set x [snapped [expr {$left - [dict get $c left]}]]
    set y [snapped [expr {$bottom - [dict get $c bottom]}]]
    getcell [dict get $c def] child 0 0 parent ${x}um ${y}um
    identify $name
    select clear

    set reach [expr {[dict get $c reach] + $y}]
    set ybar [expr {$reach + 0.4}]
    set xs {}
    foreach s [dict get $c stubs] {
        lassign $s x1 x2
        set x1 [expr {$x1 + $x}]
        set x2 [expr {$x2 + $x}]
        rect metal4 $x1 [expr {$reach - 0.1}] $x2 [expr {$ybar + 0.6}]
        lappend xs $x1 $x2
    }
    set barleft [tcl::mathfunc::min {*}$xs]
    set barright [tcl::mathfunc::max {*}$xs]
    rect metal4 $barleft $ybar $barright [expr {$ybar + 0.6}]

    set left [expr {[dict get $c left] + $x}]
    set right [expr {[dict get $c right] + $x}]
    set middle [expr {($left + $right) / 2.0}]
    rect metal3 [expr {$middle - 0.6}] [expr {[dict get $c bottom] + $y}] [expr {$middle + 0.6}] [expr {[dict get $c top] + $y}]
    return [dict create left $left right $right barleft $barleft barright $barright bar [expr {$ybar + 0.3}]]
}

# ---- b1 driver output stage ----
# The drains of both four-finger devices go on metal3 straight into the C1
# bottom plate. The generator staggers the gate contacts of thin fingers, so
# bars over and under each device join them, with a link over the right ring
# sides.
proc b1_stage {left y} {
    global size
    set nsize [concat $size(b1_n4) {viagl 100}]
    set psize [concat $size(b1_p4) {viagl 100}]
    set gn [outline nfet_01v8 $nsize]
    set gp [outline pfet_01v8 $psize]
    set x [expr {$left + max([width $gn], [width $gp]) / 2.0}]
    set n [place b1_n4 nfet_01v8 $x [expr {$y + [height $gn] / 2.0}] $nsize]
    set p [place b1_p4 pfet_01v8 $x [expr {[edge $n top] + 1.0 + [height $gp] / 2.0}] $psize]
    set xlink [edge $n right]

    foreach d [list $n $p] {
        set strips [llength [dict get $d sd]]
        foreach side {top bottom} {
            set xs [lmap g [dict get $d $side] {lindex $g 0}]
            set yg [lindex [gate $d $side] 1]
            hwire metal1 $yg [tcl::mathfunc::min {*}$xs] $xlink 0.23
        }
        lassign [strip $d 0] x0 y1 y2
        set ysource [expr {$y1 + 0.4}]
        set ydrain [expr {$y2 - 0.4}]
        for {set k 0} {$k < $strips} {incr k} {
            if {$k % 2 == 0} {
                via1 [stripx $d $k] $ysource
            } else {
                via12 [stripx $d $k] $ydrain
            }
        }
        hwire metal2 $ysource [stripx $d 0] [stripx $d [expr {$strips - 1}]] 0.26
        tie $d 0 [edge $d left]
        dict set d drain $ydrain
        lappend devices $d
    }
    vwire metal1 $xlink [lindex [gate $n bottom] 1] [lindex [gate $p top] 1] 0.2
    return [dict create n $n p $p link $xlink gate [lindex [gate $n bottom] 1] \
        ndrain [dict get [lindex $devices 0] drain] pdrain [dict get [lindex $devices 1] drain]]
}

# ---- Sg ----
proc sg_switch {left y} {
    global size
    set parameters [concat $size(sg) {topc 1 botc 1 viagr 100}]
    set g [outline nfet_g5v0d10v5 $parameters]
    set d [place sg nfet_g5v0d10v5 [expr {$left + [width $g] / 2.0}] [expr {$y + [height $g] / 2.0}] $parameters]
    set strips [llength [dict get $d sd]]
    set xs [lmap g [dict get $d bottom] {lindex $g 0}]
    set yg [lindex [gate $d bottom] 1]
    hwire metal1 $yg [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.23
    lassign [strip $d 0] x0 y1 y2
    set ysource [expr {$y1 + 0.4}]
    set ydrain [expr {$y2 - 0.4}]
    for {set k 0} {$k < $strips} {incr k} {
        if {$k % 2 == 0} {
            via1 [stripx $d $k] $ysource
        } else {
            via12 [stripx $d $k] $ydrain
        }
    }
    hwire metal2 $ysource [stripx $d 0] [stripx $d [expr {$strips - 1}]] 0.26
    tie $d [expr {$strips - 1}] [edge $d right]
    return [dict create d $d gate [list [tcl::mathfunc::min {*}$xs] $yg] drain $ydrain right [edge $d right]]
}

# ---- labels ----
array set port_use {gclk signal vboost signal vdd power vss ground}
array set port_class {gclk input vboost output vdd inout vss inout}

proc tag {net x y layer {port ""}} {
    global port_use port_class
    box [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    label $net FreeSans 0.3um 0 0 0 c $layer
    if {$port ne ""} {
        port make $port
        port use $port_use($net)
        port class $port_class($net)
    }
}

# ---- floorplan ----
# From the bottom: the ring, the logic row, a channel of metal3 tracks up to
# the groups, then the b1 stage, C1, the four groups, C2 and Sg side by side.
set ring 0.6
set inside 2.5
set channel_nets {b1n3 s1on s1off sfon sfoff s12on s12off w12on w12off woon wooff soon sooff sgg vss}

logic_rows $inside
set channel(low) [expr {$logic(top) + 0.9}]
set yup [expr {$channel(low) + [llength $channel_nets] * 0.7 + 0.6}]
group_outline $yup

set stage [b1_stage [expr {$inside + 1.0}] $yup]
set c1 [capacitor c1 [expr {[dict get $stage link] + 2.0}] $yup]
set gx [expr {[dict get $c1 right] + 3.0}]
set pitch [expr {$group(width) + 3.6}]

# Each shifter is listed as in, inb, out, outb and its rail, then h for a
# half-size one, and each well selector pair as its kind, its slot and the
# gates of its a and b sides.
foreach {name units a b well gate shifter selector follower} {
    s1  3 vdd t1     ws1  {s1on s1off gs1n gs1 t1}       {}                              {{wellmax w gs1 vdd}}
        s1off
    sf  3 t1  b2     t1   {sfon sfoff gsfn gsf t1}       {}                              {}
        sfoff
    s12 1 t1  t2     ws12 {s12on s12off gs12n gs12 ws12} {w12on w12off w12t2 w12t1 ws12} {{wellsel w w12t1 w12t2}}
        s12off
    so  1 t2  vboost wso  {soon sooff gson gso vboost}   {woon wooff wovb wot2 vboost h} {{wellsel w wot2 t2} {wellsel g vboost t2}}
        {sooff vboost}
} {
    set groups($name) [switch_group $name $gx $yup $units $a $b $well $gate $shifter $selector $follower]
    set gx [expr {$gx + $pitch}]
}
set falls [concat $group_pins [list [list b1n3 [dict get $stage link]] [list vdd [edge [dict get $stage p] left]]]]
set busleft [expr {[dict get $c1 right] + 1.0}]
set busright [expr {$gx - $pitch + $group(width) + 1.5}]

# So's well clamp, a diode-connected native device right of the So group at
# the height of the well slab: its source on the slab's end, its drain and
# gate up to the t2 bus, which reaches over to it. It stands clear of the
# group's n-well by the spacing of a thick-oxide well.
set g $groups(so)
set y [expr {$yup + ($group(y,selecttop) + $group(y,unitbottom)) / 2.0}]
set clamp [place so_clamp nfet_05v0_nvt [expr {$busright + 1.3}] $y $group(size,follow)]
set y [stripy $clamp 0]
rect metal1 [dict get $g rail] [expr {$y - 0.15}] [stripx $clamp 0] [expr {$y + 0.15}]
lassign [gate $clamp bottom] xg yg
lassign [strip $clamp 1] x sy1 sy2
rect metal1 $xg [expr {$yg - 0.13}] $x [expr {$yg + 0.13}]
rect metal1 [expr {$x - 0.15}] [expr {$yg - 0.13}] [expr {$x + 0.15}] [expr {$sy1 + 0.3}]
via1 $x [expr {$sy2 - 0.3}]
vwire metal2 $x [expr {$sy2 - 0.3}] $group(bus,t2) 0.2
via2 $x $group(bus,t2)
hwire metal3 $group(bus,t2) $busright $x 0.6
set c2 [capacitor c2 [expr {$busright + 4.5}] $yup]
set sg [sg_switch [expr {[dict get $c2 right] + 2.0}] $yup]
lappend falls [list sgg [lindex [dict get $sg gate] 0]]
set right [expr {[dict get $sg right] + 1.5}]
set top [expr {max([dict get $c1 bar], [dict get $c2 bar]) + 2.0}]
set width [expr {$right + 1.0}]
set height [expr {$top + 1.0}]

# buses over the switch units, the capacitor plates at their ends
foreach net {vdd t1 t2 vboost} {
    hwire metal3 $group(bus,$net) $busleft $busright 0.6
}
hwire metal3 $group(bus,b2) [dict get $groups(sf) x] [expr {[dict get $c2 left] + 1.0}] 0.6
set xdrop [expr {$busleft + 0.5}]
hwire metal4 [dict get $c1 bar] [dict get $c1 barright] $xdrop 0.6
vwire metal4 $xdrop [dict get $c1 bar] $group(bus,t1) 0.6
via3 $xdrop $group(bus,t1)
set xdrop [expr {$busright - 0.5}]
hwire metal4 [dict get $c2 bar] [dict get $c2 barleft] $xdrop 0.6
vwire metal4 $xdrop [dict get $c2 bar] $group(bus,t2) 0.6
via3 $xdrop $group(bus,t2)
set xboost [expr {[dict get $groups(so) rail] + 0.9}]
via2 $xboost $group(bus,vboost)
vwire metal2 $xboost $group(bus,vboost) [expr {$top + 0.6}] 0.4

# b1 stage: drains into C1, sources to the rails
foreach side {n p} {
    set d [dict get $stage $side]
    set y [dict get $stage ${side}drain]
    hwire metal3 $y [stripx $d 1] [expr {[dict get $c1 left] + 0.5}] 0.6
}
set d [dict get $stage p]
set xvdd [edge $d left]
via1 $xvdd [stripy $d 0]
vwire metal2 $xvdd [stripy $d 0] $logic(top) 0.26
via1 $xvdd $logic(top)
set d [dict get $stage n]
rect metal1 [expr {$ring / 2.0}] [expr {[stripy $d 0] - 0.3}] [edge $d left] [expr {[stripy $d 0] + 0.3}]

# Sg: drains into C2
set sgdevice [dict get $sg d]
hwire metal3 [dict get $sg drain] [expr {[dict get $c2 right] - 0.5}] [stripx $sgdevice 3] 0.6

# ---- logic row ----
proc delay {first last} {
    for {set i $first} {$i <= $last} {incr i} {
        inverter d$i slow_p slow_n e[expr {$i - 1}] e$i
    }
}

# A window decoded as the AND of two delay points, with its two buffer
# inverters and the inverter that gives the shifter its complementary input
proc window {name a b} {
    nand ${name}nand $a $b o.${name}wn
    inverter ${name}inv inv_p inv_n o.${name}wn o.${name}w
    inverter b1$name inv_p inv_n o.${name}w o.${name}n
    inverter b2$name inv_p inv_n o.${name}n ${name}on
    inverter inv$name inv_p inv_n ${name}on ${name}off
}

set logic(cursor) $inside

# Nets inside the edge-order block carry an o. prefix here.
# Each window decoder sits right after the delay point it taps last, so that
# the slow delay stages drive short tap tracks. Only e0, from the input
# buffer, runs the length of the row.

# b1 path under the b1 stage
nor b1nor e4 e6 o.b1w
inverter b1b1 slow_p slow_n o.b1w o.b1n
inverter b2b1 inv_p inv_n o.b1n b1hi
inverter b1d1 inv_p inv_n b1hi b1n1
inverter b1d2 b1_p2 b1_n2 b1n1 b1n2
inverter b1d3 b1_p3 b1_n3 b1n2 b1n3

# Sg window and the Sg gate drivers
nor sgnor e0 e4 o.sgw
inverter b1sg inv_p inv_n o.sgw o.sgn
inverter b2sg inv_p inv_n o.sgn sgon
inverter sgd1 inv_p inv_n sgon sgn
inverter sgd2 inv_p inv_n sgn sgg

# input buffer and the delay line, with the windows between its points
inverter in1 inv_p inv_n gclk o.e0n
inverter in2 inv_p inv_n o.e0n e0
delay 1 7

# S12 well window
window w12 e1 e7

delay 8 8

# S1 and Sf windows
nand s1nand e0 e8 o.s1wn
inverter s1inv inv_p inv_n o.s1wn o.s1w
inverter b1s1 inv_p inv_n o.s1w o.s1n
inverter b2s1 inv_p inv_n o.s1n s1on
inverter invs1 inv_p inv_n s1on s1off
inverter b1sf inv_p inv_n o.s1w o.sfn
inverter b2sf inv_p inv_n o.sfn sfon
inverter invsf inv_p inv_n sfon sfoff

delay 9 9

# S12 window
window s12 e1 e9

delay 10 22

# So well window
window wo e0 e22

delay 23 26

# So window
window so e0 e26
set logic(end) [expr {$logic(cursor) - $logic(gap)}]

set lanes {o.b1w o.b1n b1hi b1n1 b1n2 o.sgw o.sgn sgon sgn o.e0n e2 e3 e5 e10 e11 e12
           e13 e14 e15 e16 e17 e18 e19 e20 e21 e23 e24 e25 o.w12wn o.w12w o.w12n w12on o.s1wn o.s1n s1on o.sfn sfon
           o.s12wn o.s12w o.s12n s12on o.wown o.wow o.won woon o.sown o.sow o.son soon}
foreach net $lanes { lane $net }
foreach {net k} {e0 0 e4 1 o.s1w 1 e6 2 e9 2 e1 3 e22 3 e26 3 e7 4 e8 4} { track $net $k }

hwire metal1 $logic(top) $inside $logic(end) 0.34
hwire metal1 $logic(bottom) [expr {$ring / 2.0}] [expr {$right + 1.0 - $ring / 2.0}] 0.34
rect nwell [expr {$inside - 0.3}] $logic(well) [expr {$logic(end) + 0.3}] [expr {$logic(top) + 0.265}]

# gclk comes in from the bottom edge
set xclock [lindex [lsearch -inline -index 0 [pins_of gclk] in] 1]
vwire metal2 $xclock $logic(low) 0.0 0.2

# ---- channel between the logic row and the groups ----
set k 0
foreach net $channel_nets {
    set channel($net) [expr {$channel(low) + $k * 0.7}]
    set reach($net) {}
    incr k
}

set verticals {}
proc channel_vertical {net x y1 y2} {
    global verticals
    vwire metal2 $x $y1 $y2 0.2
    lappend verticals [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}
foreach net $channel_nets {
    if {![dict exists $pins $net]} { continue }
    foreach p [pins_of $net] {
        lassign $p kind x
        if {$kind eq "out"} {
            rise $net $channel($net)
            lappend verticals [list $net $x $logic(low) $channel($net)]
            lappend reach($net) $x
        }
    }
}
foreach p $group_pins {
    lassign $p net x
    if {$net eq "vdd"} {
        channel_vertical vdd $x $yup $logic(top)
        via1 $x $logic(top)
        continue
    }
    channel_vertical $net $x $yup $channel($net)
    lappend reach($net) $x
}
set x [dict get $stage link]
via1 $x [dict get $stage gate] h
channel_vertical b1n3 $x [dict get $stage gate] $channel(b1n3)
lappend reach(b1n3) $x
lassign [dict get $sg gate] x y
via1 $x $y h
channel_vertical sgg $x $y $channel(sgg)
lappend reach(sgg) $x
lappend verticals [list vdd $xvdd $logic(top) $yup]

# vss reaches the ring at both ends
foreach x [list [expr {$ring / 2.0}] [expr {$width - $ring / 2.0}]] {
    via1 $x $channel(vss)
    lappend reach(vss) $x
}

# Two verticals of one net closer than a via pitch share the first one's via.
foreach net $channel_nets {
    set xs [lsort -real $reach($net)]
    set last -1000.0
    foreach x $xs {
        if {$x - $last < 0.7} {
            hwire metal2 $channel($net) $last $x 0.37
        } else {
            via2 $x $channel($net)
            set last $x
        }
    }
    hwire metal3 $channel($net) [lindex $xs 0] [lindex $xs end] 0.3
}

# Verticals of two nets must not share a place in the channel.
foreach a $verticals {
    foreach b $verticals {
        lassign $a net1 x1 lo1 hi1
        lassign $b net2 x2 lo2 hi2
        if {$net1 ne $net2 && abs($x1 - $x2) < 0.7 && $lo1 < $hi2 && $lo2 < $hi1} {
            error "channel: $net1 at $x1 meets $net2 at $x2"
        }
    }
}

# ---- outer ring ----
proc ring_side {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
proc ring_contact {x1 y1 x2 y2} {
    rect psubdiffcont $x1 $y1 $x2 $y2
    rect viali $x1 $y1 $x2 $y2
}
ring_side 0 0 $width $ring
ring_side 0 [expr {$height - $ring}] $width $height
ring_side 0 0 $ring $height
ring_side [expr {$width - $ring}] 0 $width $height
ring_contact 0.2 0.2 [expr {$width - 0.2}] 0.4
ring_contact 0.2 [expr {$height - 0.4}] [expr {$width - 0.2}] [expr {$height - 0.2}]
ring_contact 0.2 0.2 0.4 [expr {$height - 0.2}]
ring_contact [expr {$width - 0.4}] 0.2 [expr {$width - 0.2}] [expr {$height - 0.2}]

# Sg sources to the right side of the ring
set y [stripy $sgdevice 0]
rect metal1 [edge $sgdevice right] [expr {$y - 0.3}] [expr {$width - $ring / 2.0}] [expr {$y + 0.3}]

# ---- labels ----
tag gclk $xclock 1.2 metal2 1
tag vdd [expr {$inside + 0.5}] $logic(top) metal1 2
tag vss [expr {$width / 2.0}] [expr {$ring - 0.1}] metal1 3
tag vboost $xboost $top metal2 4

foreach net {t1 t2} {
    tag $net [expr {[dict get $groups(s1) x] + 1.0}] $group(bus,$net) metal3
}
tag b2 [expr {[dict get $groups(sf) x] + 1.0}] $group(bus,b2) metal3
tag b1 [expr {[dict get $stage link] + 1.0}] [dict get $stage ndrain] metal3
foreach {name well gs gsn} {s1 ws1 gs1 gs1n  sf {} gsf gsfn  s12 ws12 gs12 gs12n  so wso gso gson} {
    set g $groups($name)
    set x0 [dict get $g x]
    if {$well ne ""} { tag $well [expr {$x0 + 1.0}] [dict get $g slab] metal1 }
    tag $gs [dict get $g gs] [expr {$yup + $group(y,loadtop) + 0.5}] metal2
    tag $gsn [dict get $g gsn] [expr {$yup + $group(y,load) + 0.6}] metal2
}
foreach {name outb out} {s12 w12t1 w12t2  so wot2 wovb} {
    set g $groups($name)
    tag $outb [dict get $g well1] [expr {$yup + $group(y,load) - 0.6}] metal2
    tag $out [dict get $g well2] [expr {$yup + $group(y,load) + 0.6}] metal2
}
foreach net $channel_nets {
    lassign [lsort -real $reach($net)] x1 x2
    tag $net [expr {($x1 + $x2) / 2.0}] $channel($net) metal3
}
foreach net {b1hi b1n1 b1n2 sgon sgn} {
    set xs [lmap p [pins_of $net] {lindex $p 1}]
    tag $net [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}] $logic(lane) metal1
}

# ---- write ----
select top cell
save taibs_core
gds write taibs_core
puts "taibs_core: [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
