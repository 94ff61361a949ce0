# ---------------------------------------------------------------------------
# ki_core.tcl : Ki integrator core layout
# ---------------------------------------------------------------------------
set netdir  ../netlist
set outfile ki_core.gds

# ---- netlist reading ---------------------------------------------------------
proc read_subckts {path} {
    global subckt
    set text [read [set fh [open $path]]]
    close $fh
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt { set name [lindex $words 1]; set subckt($name,ports) [lrange $words 2 end]; set subckt($name,body) {} }
            .ends   { }
            default { lappend subckt($name,body) $words }
        }
    }
}

proc param {words key} {
    foreach word $words {
        if {[regexp -nocase "^${key}=(\\S+)" $word -> value]} { return $value }
    }
    return {}
}

foreach cell {amp sw swb ki_core} { read_subckts $netdir/$cell.spice }

# Leaf devices of ki_core, flattened, and the unit counts of each array.
set devices {}
array set units {}
foreach words $subckt(ki_core,body) {
    set name [lindex $words 0]
    if {[string match -nocase c* $name]} continue
    set model [lindex $words end]
    if {[regexp {=} $model]} {
        foreach word $words { if {[string match sky130_* $word]} { set model $word } }
    }
    if {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
        set pair [lrange $words 1 2]
        if {![info exists units($pair)]} { set units($pair) 0 }
        incr units($pair)
        continue
    }
    set cell [lindex $words [llength $subckt($model,ports)]+1]
    set map {}
    foreach port $subckt($cell,ports) net [lrange $words 1 [llength $subckt($cell,ports)]] {
        lappend map $port $net
    }
    foreach leaf $subckt($cell,body) {
        set nets {}
        set leafmodel {}
        foreach word [lrange $leaf 1 end] {
            if {[string match sky130_* $word]} { set leafmodel $word; break }
            if {[dict exists $map $word]} { lappend nets [dict get $map $word] } else { lappend nets $name/$word }
        }
        lappend devices [list $name/[lindex $leaf 0] $leafmodel $nets \
            [param $leaf W] [param $leaf L] [param $leaf nf]]
    }
}

# ---- drawing helpers ---------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {round(min($x1,$x2) * 200)}] [expr {round(min($y1,$y2) * 200)}] \
        [expr {round(max($x1,$x2) * 200)}] [expr {round(max($y1,$y2) * 200)}]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

proc snapgrid {value} { return [expr {round($value * 200.0) / 200.0}] }

# Place a generated device with its origin at (x, y).  The generators draw
# devices centred on the cell origin, except the MiM end contact, so the
# instance is moved by the offset between its box and the wanted origin.
proc place {gencell name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$args
    select cell $name
    set bbox [box values]
    return $bbox
}

proc place_at {name dx dy} {
    select cell $name
    move e ${dx}um
    move n ${dy}um
    select clear
}

# ---- terminal drops --------------------------------------------------------
# Every terminal leaves its device as a vertical metal3 drop that ends on the
# metal4 track of its net in the channel between the device rows.
set drops {}
proc drop {net x y} { lappend ::drops [list $net $x $y $::inrowb] }

proc jog {layer net px py x} {
    switch $layer {
        m1 {
            square via1 $px $py 0.3
            rect m2 $px [expr {$py-0.15}] $x [expr {$py+0.15}]
            square via2 $x $py 0.4
        }
        m2 {
            rect m2 $px [expr {$py-0.15}] $x [expr {$py+0.15}]
            square via2 $x $py 0.4
        }
        m4 {
            rect m4 $px [expr {$py-0.2}] $x [expr {$py+0.2}]
            square via3 $x $py 0.4
        }
    }
    drop $net $x $py
}

# ---- MOS devices -------------------------------------------------------------
proc mos {dev x0 y0} {
    lassign $dev name model nets w l nf
    lassign $nets d g s b
    set kind [expr {[string match *pfet* $model] ? "pfet" : "nfet"}]
    set wf [expr {$w / double($nf)}]
    set dx [expr {$l + 0.29}]
    set gx [expr {$nf * $dx + 0.98}]
    set gy [expr {$wf + 1.57}]
    set isolated [expr {$kind eq "nfet" && $b ne "vss"}]
    set margin [expr {$isolated ? 6.0 : 1.0}]

    # slot: device and six drops
    set ndrops 6
    set width [expr {max($gx + 0.6, $ndrops * 1.0 + 0.4) + 2 * $margin}]
    set cx [snapgrid [expr {$x0 + $width / 2.0}]]
    set cy [snapgrid [expr {$y0 + $margin + $gy / 2.0 + 0.4}]]

    set inst [string map {/ _} $name]
    place sky130_fd_pr__${kind}_01v8 $inst 0 0 w $wf l $l nf $nf guard 1 viagt 100
    set bbox [box values]
    set ox [expr {($cx) - ([lindex $bbox 0] + [lindex $bbox 2]) / 400.0}]
    set oy [expr {($cy) - ([lindex $bbox 1] + [lindex $bbox 3]) / 400.0}]
    place_at $inst [snapgrid $ox] [snapgrid $oy]

    set intc [expr {$nf > 1 && $l < 0.26}]
    set xl [expr {$x0 + $margin + 0.7}]
    set k 0
    foreach net {d s g b gb t} { set dropx($net) [expr {$xl + $k * 1.0}]; incr k }

    # source and drain buses
    set yd [expr {$cy + $wf / 4.0}]
    set ys [expr {$cy - $wf / 4.0}]
    set first(d) {}; set first(s) {}
    for {set j 0} {$j <= $nf} {incr j} {
        set xj [expr {$cx + ($j - $nf / 2.0) * $dx}]
        set side [expr {$j % 2 ? "s" : "d"}]
        set yj [expr {$side eq "d" ? $yd : $ys}]
        square via1 $xj $yj 0.3
        if {$first($side) eq {}} { set first($side) $xj }
        set last($side) $xj
    }
    foreach side {d s} yb [list $yd $ys] {
        rect m2 [expr {min($first($side), $dropx($side))}] [expr {$yb-0.15}] \
            [expr {max($last($side), $dropx($side))}] [expr {$yb+0.15}]
        square via2 $dropx($side) $yb 0.4
        drop [set $side] $dropx($side) $yb
    }

    # gate straps
    set x1 [expr {$cx - ($nf / 2.0 - 0.5) * $dx - 0.12}]
    set x2 [expr {$cx + ($nf / 2.0 - 0.5) * $dx + 0.12}]
    set ygt [expr {$cy + $wf / 2.0 + 0.275}]
    rect m1 $x1 [expr {$ygt-0.115}] $x2 [expr {$ygt+0.115}]
    jog m1 $g $x1 $ygt $dropx(g)
    if {$intc} {
        set ygb [expr {$cy - $wf / 2.0 - 0.275}]
        rect m1 $x1 [expr {$ygb-0.115}] $x2 [expr {$ygb+0.115}]
        jog m1 $g $x1 $ygb $dropx(gb)
    }

    # body from the top of the guard ring
    set yb [expr {$cy + $gy / 2.0}]
    jog m1 $b [expr {$cx + $gx / 2.0 - 0.4}] $yb $dropx(b)

    # isolated p-well in deep n-well, ring tied to vdd
    if {$isolated} {
        set hx [expr {$gx / 2.0 + 2.2}]
        set hy [expr {$gy / 2.0 + 2.2}]
        rect dnwell [expr {$cx-$hx}] [expr {$cy-$hy}] [expr {$cx+$hx}] [expr {$cy+$hy}]
        set o 0.4; set i 1.03
        rect nwell [expr {$cx-$hx-$o}] [expr {$cy+$hy-$i}] [expr {$cx+$hx+$o}] [expr {$cy+$hy+$o}]
        rect nwell [expr {$cx-$hx-$o}] [expr {$cy-$hy-$o}] [expr {$cx+$hx+$o}] [expr {$cy-$hy+$i}]
        rect nwell [expr {$cx-$hx-$o}] [expr {$cy-$hy-$o}] [expr {$cx-$hx+$i}] [expr {$cy+$hy+$o}]
        rect nwell [expr {$cx+$hx-$i}] [expr {$cy-$hy-$o}] [expr {$cx+$hx+$o}] [expr {$cy+$hy+$o}]
        set yt [expr {$cy + $hy - 0.3}]
        rect nsd [expr {$cx-$hx+0.3}] [expr {$yt-0.25}] [expr {$cx+$hx-0.3}] [expr {$yt+0.25}]
        rect nsc [expr {$cx-$hx+0.5}] [expr {$yt-0.085}] [expr {$cx+$hx-0.5}] [expr {$yt+0.085}]
        rect li [expr {$cx-$hx+0.4}] [expr {$yt-0.085}] [expr {$cx+$hx-0.4}] [expr {$yt+0.085}]
        rect mcon [expr {$cx-$hx+0.5}] [expr {$yt-0.085}] [expr {$cx+$hx-0.5}] [expr {$yt+0.085}]
        rect m1 [expr {$cx-$hx+0.45}] [expr {$yt-0.15}] [expr {$cx+$hx-0.45}] [expr {$yt+0.15}]
        jog m1 vdd [expr {$cx-$hx+1.0}] $yt $dropx(t)
    }
    set ::top [expr {$cy + $gy / 2.0 + ($isolated ? 3.0 : 0.6)}]
    return [expr {$x0 + $width}]
}

# ---- resistors and capacitors of the leaves ------------------------------------
proc res {dev x0 y0} {
    lassign $dev name model nets w l
    lassign $nets a b body
    set inst [string map {/ _} $name]
    place sky130_fd_pr__res_high_po_0p35 $inst 0 0 w $w l $l guard 1 viagt 100
    set bbox [box values]
    set bw [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
    set bh [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
    set cx [snapgrid [expr {$x0 + 1.0 + 3.0}]]
    set cy [snapgrid [expr {$y0 + 1.0 + $bh / 2.0}]]
    place_at $inst [snapgrid [expr {$cx - ([lindex $bbox 0] + [lindex $bbox 2]) / 400.0}]] \
        [snapgrid [expr {$cy - ([lindex $bbox 1] + [lindex $bbox 3]) / 400.0}]]
    set yend [expr {$l / 2.0 + 1.0}]
    jog m1 $a $cx [expr {$cy + $yend}] [expr {$cx - 2.5}]
    jog m1 $b $cx [expr {$cy - $yend}] [expr {$cx + 2.5}]
    jog m1 $body [expr {$cx - $bw / 2.0 + 0.4}] [expr {$cy + $bh / 2.0 - 0.27}] [expr {$cx - 3.5}]
    set ::top [expr {$cy + $bh / 2.0 + 0.5}]
    return [expr {$x0 + 8.0 + $bw}]
}

proc cap {dev x0 y0} {
    lassign $dev name model nets w l
    lassign $nets top bottom
    set inst [string map {/ _} $name]
    place sky130_fd_pr__cap_mim_m3_1 $inst 0 0 w $w l $l
    set bbox [box values]
    set cx [snapgrid [expr {$x0 + 1.0 + $w / 2.0 + 0.2}]]
    set cy [snapgrid [expr {$y0 + 1.0 + $l / 2.0 + 0.2}]]
    place_at $inst [snapgrid [expr {$cx - $w / 2.0 - 0.2 - [lindex $bbox 0] / 200.0}]] \
        [snapgrid [expr {$cy - ([lindex $bbox 1] + [lindex $bbox 3]) / 400.0}]]
    set yp [expr {$cy + $::side * ($l / 2.0 + 1.0)}]
    set ::top [expr {$cy + $l / 2.0 + 1.5}]
    rect m4 [expr {$cx-0.3}] $cy [expr {$cx+0.3}] $yp
    square via3 $cx $yp 0.4
    drop $top $cx $yp
    set xb [expr {$cx - $w / 2.0 + 0.5}]
    drop $bottom $xb $cy
    return [expr {$x0 + $w + 4.0}]
}

# ---- device rows -----------------------------------------------------------------
# Row A sits below the channel and row B above it, and every drop runs into
# the channel from its own side.  Row B is its own cell, placed once the
# channel height is known.
cellname rename (UNNAMED) ki_core
load rowb
load ki_core
snap internal

set ::inrowb 0
set groups {}
foreach dev $devices {
    set group [lindex [split [lindex $dev 0] /] 0]
    if {[lsearch $groups $group] < 0} { lappend groups $group }
    lappend members($group) $dev
}
set rowx(a) 0.0
set rowx(b) 0.0
set rowtop 0.0
set rowbtop 0.0
foreach group $groups {
    set row [expr {$rowx(a) <= $rowx(b) ? "a" : "b"}]
    set ::side [expr {$row eq "a" ? 1 : -1}]
    set ::inrowb [expr {$row eq "b"}]
    load [expr {$::inrowb ? "rowb" : "ki_core"}]
    set y0 0.0
    foreach dev $members($group) {
        set model [lindex $dev 1]
        set ::top 0.0
        if {[string match *fet* $model]}     { set rowx($row) [mos $dev $rowx($row) $y0] } \
        elseif {[string match *res* $model]} { set rowx($row) [res $dev $rowx($row) $y0] } \
        else                                 { set rowx($row) [cap $dev $rowx($row) $y0] }
        if {$row eq "a"} { set rowtop [expr {max($rowtop, $::top)}] } \
        else             { set rowbtop [expr {max($rowbtop, $::top)}] }
    }
}
set rowright [expr {max($rowx(a), $rowx(b))}]
load rowb
select top cell
set rowbbox [box values]
load ki_core

# ---- channel ---------------------------------------------------------------------
# Summing nodes run next to row A, which holds the amplifier, and the clocks
# next to row B, with the supplies and the other nets between them.  Nets
# whose spans do not meet share a track.
set clocks  {p1 p1b p2 p2b p2d p2db p1d_run p1d_runb p1d_rst p1d_rstb}
set summing {n2 s2 d2 at h2 cct}
set arraynets [lsort [array names units]]
set arraynets [lsort -unique [concat {*}$arraynets vss]]

set nets {}
foreach d $drops { lappend nets [lindex $d 0] }
set nets [lsort -unique [concat $nets $arraynets]]
set xt -4.0
foreach n $arraynets { set trunkx($n) $xt; set xt [expr {$xt - 3.4}] }
foreach n $nets { set lo($n) 1e9; set hi($n) -1e9 }
foreach d $drops {
    lassign $d n x
    set lo($n) [expr {min($lo($n), $x)}]
    set hi($n) [expr {max($hi($n), $x)}]
}
foreach n $arraynets {
    set lo($n) [expr {min($lo($n), $trunkx($n))}]
    set hi($n) [expr {max($hi($n), $trunkx($n))}]
}

set middle {vdd vss}
foreach n $nets {
    if {[lsearch $clocks $n] < 0 && [lsearch $summing $n] < 0 && [lsearch $middle $n] < 0} { lappend middle $n }
}
set tracks {}
foreach group [list $summing $middle $clocks] {
    set first [llength $tracks]
    set ordered {}
    foreach n $group { if {[lsearch $nets $n] >= 0} { lappend ordered [list $n $lo($n)] } }
    if {$group ne $middle} { set ordered [lsort -real -index 1 $ordered] }
    foreach item $ordered {
        set n [lindex $item 0]
        set wide [expr {[lsearch $arraynets $n] >= 0}]
        set found -1
        for {set t $first} {$t < [llength $tracks]} {incr t} {
            lassign [lindex $tracks $t] end twide
            if {$end + 3.0 < $lo($n) && [lsearch {vdd vss} $n] < 0} { set found $t; break }
        }
        if {$found < 0} {
            lappend tracks [list $hi($n) $wide]
            set found [expr {[llength $tracks] - 1}]
        } else {
            lset tracks $found [list $hi($n) [expr {$wide || [lindex $tracks $found 1]}]]
        }
        set trackof($n) $found
    }
}
set y [expr {$rowtop + 3.0}]
set t 0
foreach track $tracks {
    set half [expr {[lindex $track 1] ? 0.8 : 0.3}]
    set y [expr {$y + $half}]
    set tracky($t) $y
    set trackhalf($t) $half
    set y [expr {$y + $half + 0.4}]
    incr t
}
set chantop $y

# row B above the channel
box values 0 [expr {round(($chantop + 3.0) * 200)}] 0 [expr {round(($chantop + 3.0) * 200)}]
getcell rowb
select cell rowb_0
set placed [box values]
select clear
set shiftx [expr {([lindex $placed 0] - [lindex $rowbbox 0]) / 200.0}]
set shifty [expr {([lindex $placed 1] - [lindex $rowbbox 1]) / 200.0}]
set rowbtop [expr {$rowbtop + $shifty}]
set moved {}
foreach d $drops {
    lassign $d n x yd inb
    if {$inb} { set x [expr {$x + $shiftx}]; set yd [expr {$yd + $shifty}] }
    lappend moved [list $n $x $yd]
}
set drops $moved

# ---- unit array ------------------------------------------------------------------
# Slots are paired through the array centre, nearest pairs first, and each
# pair goes to the array whose share is furthest behind, so every array has
# its centroid at the centre.  A pair split between two arrays carries the odd
# unit of each.
set arrays {}
foreach pair [lsort [array names units]] { lappend arrays $pair $units($pair) }
set total 0
foreach {pair count} $arrays { incr total $count }
set cols [expr {int(ceil(sqrt($total * 2.5)))}]
if {$cols % 2 == 0} { incr cols }
set rows [expr {int(ceil(double($total) / $cols))}]
if {$rows % 2 == 1} { incr rows }

set slots {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        set dx [expr {$c - ($cols - 1) / 2.0}]
        set dy [expr {($r - ($rows - 1) / 2.0) * 2.5}]
        lappend slots [list [expr {$dx*$dx + $dy*$dy}] $r $c]
    }
}
set pairs {}
foreach slot [lsort -real -index 0 $slots] {
    lassign $slot d r c
    if {$r * $cols + $c >= ($rows * $cols) / 2} continue
    lappend pairs [list $r $c [expr {$rows - 1 - $r}] [expr {$cols - 1 - $c}]]
}

array set left {}
foreach {pair count} $arrays { set left($pair) $count }
set singles {}
foreach {pair count} $arrays { if {$count % 2} { lappend singles $pair } }
set placed 0
foreach p $pairs {
    if {[llength $singles] >= 2} {
        set one [lindex $singles 0]; set two [lindex $singles 1]
        set singles [lrange $singles 2 end]
    } elseif {[llength $singles] == 1} {
        set one [lindex $singles 0]; set two {vss vss}
        set singles {}
    } else {
        set best {}; set lag -1e9
        foreach {pair count} $arrays {
            if {$left($pair) < 2} continue
            set behind [expr {double($count - $left($pair)) / $count}]
            if {$best eq {} || $behind < $lag} { set best $pair; set lag $behind }
        }
        if {$best eq {}} { set best {vss vss} }
        set one $best; set two $best
    }
    foreach pair [list $one $two] { if {[info exists left($pair)]} { incr left($pair) -1 } }
    set slotnet([lindex $p 0],[lindex $p 1]) $one
    set slotnet([lindex $p 2],[lindex $p 3]) $two
}

# dummy ring
set rows [expr {$rows + 2}]
set cols [expr {$cols + 2}]
for {set r [expr {$rows-1}]} {$r >= 1} {incr r -1} {
    for {set c [expr {$cols-1}]} {$c >= 1} {incr c -1} {
        if {[info exists slotnet([expr {$r-1}],[expr {$c-1}])]} {
            set slotnet($r,$c) $slotnet([expr {$r-1}],[expr {$c-1}])
        } else {
            unset -nocomplain slotnet($r,$c)
        }
    }
}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        if {$r == 0 || $c == 0 || $r == $rows-1 || $c == $cols-1} { set slotnet($r,$c) {vss vss} }
    }
}

# unit cell: MiM unit with metal5 landings on both plates
set unitw 5.83
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit0 w $unitw l $unitw
set ux0 [expr {-$unitw / 2.0 - 0.2}]
set uy0 $ux0
set plate_bottom [expr {$unitw / 2.0 + 0.2 + 1.2 + 0.16}]

set pitchx 8.6
set trackpitch 1.9
set arrayx 0.0
set y [expr {$rowbtop + 12.0}]
set trunks {}
for {set r 0} {$r < $rows} {incr r} {
    set rownets {}
    for {set c 0} {$c < $cols} {incr c} {
        foreach n $slotnet($r,$c) { if {[lsearch $rownets $n] < 0} { lappend rownets $n } }
    }
    set rownets [lsort $rownets]
    set ntracks [llength $rownets]
    set chtop [expr {$y + 1.0}]
    set cy [expr {$chtop + 0.3 + 0.8 + ($ntracks - 1) * $trackpitch + 0.8 + 4.0}]
    for {set c 0} {$c < $cols} {incr c} {
        set cx [expr {$arrayx + $c * $pitchx}]
        select cell unit0
        copy to [snapgrid [expr {$cx + $ux0}]]um [snapgrid [expr {$cy + $uy0}]]um
        lassign $slotnet($r,$c) top bottom
        foreach n [list $top $bottom] px [list $cx [expr {$cx + $plate_bottom}]] {
            set k [lsearch $rownets $n]
            set ty [expr {$chtop + 0.3 + 0.8 + $k * $trackpitch}]
            if {$n eq $bottom} { rect m4 [expr {$px-0.8}] [expr {$cy-0.8}] [expr {$px+0.8}] [expr {$cy+0.8}] }
            square via4 $px $cy 1.6
            rect m5 [expr {$px-0.8}] $ty [expr {$px+0.8}] $cy
            square via4 $px $ty 1.6
        }
    }
    set k 0
    foreach n $rownets {
        lappend trunks $n [expr {$chtop + 0.3 + 0.8 + $k * $trackpitch}]
        incr k
    }
    set y [expr {$cy + 4.0}]
}

# ---- tracks and trunks -----------------------------------------------------------
foreach d $drops {
    lassign $d n x yd
    set ty $tracky($trackof($n))
    rect m3 [expr {$x-0.15}] $yd [expr {$x+0.15}] $ty
    square via3 $x $ty 0.4
}

set arrayright [expr {$arrayx + ($cols - 1) * $pitchx + $plate_bottom + 0.8}]
foreach n $arraynets {
    set xt $trunkx($n)
    set ty0 $tracky($trackof($n))
    set top $ty0
    foreach {m ty} $trunks {
        if {$m ne $n} continue
        set top [expr {max($top, $ty)}]
        rect m4 [expr {$xt-0.8}] [expr {$ty-0.8}] $arrayright [expr {$ty+0.8}]
        square via4 $xt $ty 1.6
    }
    rect m5 [expr {$xt-0.8}] $ty0 [expr {$xt+0.8}] $top
    square via4 $xt $ty0 1.6
}

set ports $subckt(ki_core,ports)
foreach n $nets {
    set t $trackof($n)
    set h $trackhalf($t)
    set x1 [expr {$lo($n) - 1.0}]
    set x2 [expr {$hi($n) + 1.0}]
    rect m4 $x1 [expr {$tracky($t)-$h}] $x2 [expr {$tracky($t)+$h}]
    if {[lsearch $ports $n] >= 0 || [lsearch $summing $n] >= 0 || [lsearch {h2 ab} $n] >= 0} {
        box values [expr {round($x1 * 200)}] [expr {round(($tracky($t)-$h) * 200)}] \
            [expr {round(($x1 + 0.6) * 200)}] [expr {round(($tracky($t)+$h) * 200)}]
        label $n c m4
        if {[lsearch $ports $n] >= 0} { port make }
    }
}

# ---- output ------------------------------------------------------------------
select cell unit0
delete
select top cell
file mkdir [file dirname $outfile]
gds write $outfile
puts "ki_core: [expr {[llength $devices]}] devices, $total units in $rows x $cols slots"
quit -noprompt
