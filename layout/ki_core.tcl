# ---------------------------------------------------------------------------
# ki_core.tcl : Ki integrator core layout
# ---------------------------------------------------------------------------
# Horizontal wires are metal3 and vertical wires metal4 throughout. Devices
# sit in two rows facing one channel, row A below it and row B above it, and
# the unit array sits above row B with its trunks down the left side.
set netdir  ../netlist
set outfile ki_core.gds

# ---- netlist reading ---------------------------------------------------------
proc read_subckts {path} {
    global subckt
    set text [read [set handle [open $path]]]
    close $handle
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
    return 1
}

foreach cell {amp sw swb ki_core} { read_subckts $netdir/$cell.spice }

# Leaf devices of ki_core, flattened, and the unit count of each array.
set devices {}
array set units {}
foreach words $subckt(ki_core,body) {
    set name [lindex $words 0]
    if {[string match -nocase c* $name]} continue
    if {[lsearch $words sky130_fd_pr__cap_mim_m3_1] > 0} {
        set pair [lrange $words 1 2]
        if {![info exists units($pair)]} { set units($pair) 0 }
        incr units($pair)
        continue
    }
    set cell [lindex $words end]
    set map {}
    foreach port $subckt($cell,ports) net [lrange $words 1 end-1] { lappend map $port $net }
    foreach leaf $subckt($cell,body) {
        set nets {}
        set model {}
        foreach word [lrange $leaf 1 end] {
            if {[string match sky130_* $word]} { set model $word; break }
            if {[dict exists $map $word]} { lappend nets [dict get $map $word] } else { lappend nets $name/$word }
        }
        lappend devices [list $name/[lindex $leaf 0] $model $nets \
            [param $leaf W] [param $leaf L] [param $leaf nf]]
    }
}

# ---- drawing helpers ---------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {round(min($x1,$x2) * 200)}] [expr {round(min($y1,$y2) * 200)}] \
        [expr {round(max($x1,$x2) * 200)}] [expr {round(max($y1,$y2) * 200)}]
    paint $layer
}

proc pad {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

proc ongrid {value} { return [expr {round($value * 200.0) / 200.0}] }

# Drop columns lie on a 1.4 um grid, row B's offset by half a pitch from row
# A's, so a drop from one row never meets a drop from the other.
set pitch 1.4
proc column {x row} {
    set offset [expr {$row eq "a" ? 0.0 : $::pitch / 2.0}]
    return [expr {$offset + ceil(($x - $offset) / $::pitch - 1e-6) * $::pitch}]
}

# Generated device with its centre moved to (x, y).
set serial 0
proc generate {kind params} {
    set name d[incr ::serial]
    box 0 0 0 0
    if {[llength [info commands sky130::${kind}_draw]] && [dict exists $params draw]} {
        cellname create $name
        pushstack $name
        sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] [dict remove $params draw]]
        popstack
        box 0 0 0 0
        getcell $name
        select clear
        set name ${name}_0
        select cell $name
    } else {
        magic::gencell sky130::$kind $name {*}$params
        select cell $name
    }
    set bbox [box values]
    select clear
    return [list $name [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
        [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}] \
        [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 400.0}] \
        [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 400.0}]]
}

proc shift {inst dx dy} {
    select cell $inst
    if {$dx != 0} { move e [ongrid $dx]um }
    if {$dy != 0} { move n [ongrid $dy]um }
    select clear
}

# ---- device terminals ------------------------------------------------------------
# A terminal is a net, the metal1 points of its via1s, the level of its metal2
# line and its drop column. The line runs from the points to the column, where
# via2, a short metal3 jog towards the channel and via3 lift it onto metal4.
# Terminals are listed nearest the channel first and take columns outward
# from the device, so no line passes under another terminal's vias.
proc terminal {net points level {along h}} { return [list m1 $net $points $level $along] }
proc plate {net x y jog} { return [list m4 $net $x $y $jog] }

proc mos_shape {dev bw} {
    lassign $dev name model nets w l nf
    set kind [expr {[string match *pfet* $model] ? "pfet" : "nfet"}]
    set wf [expr {$w / double($nf)}]
    set fp [expr {($bw - 1.67) / $nf}]
    set hx [expr {$nf * $fp / 2.0 + 0.655}]
    set hy [expr {$wf / 2.0 + ($kind eq "pfet" ? 0.915 : 0.87)}]
    set gy [expr {$wf / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275)}]
    return [list $kind $wf $fp $hx $hy $gy]
}

proc mos_terminals {dev bw dnw} {
    lassign $dev name model nets w l nf
    lassign $nets d g s b
    lassign [mos_shape $dev $bw] kind wf fp hx hy gy
    set yd [expr {$wf / 4.0}]
    set drains {}
    set sources {}
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {($j - $nf / 2.0) * $fp}]
        if {$j % 2} { lappend sources $x } else { lappend drains $x }
    }
    set gate [expr {(0.5 - $nf / 2.0) * $fp}]
    set list {}
    if {$dnw} { lappend list [terminal vdd [list [expr {-$hx - 0.8}]] [expr {$hy + 1.95}]] }
    lappend list [terminal $b [list [expr {-$hx + 0.32}]] [expr {$hy - 0.085}]]
    lappend list [terminal $g [list $gate] $gy]
    lappend list [terminal $d $drains $yd v]
    lappend list [terminal $s $sources [expr {-$yd}] v]
    if {$nf > 1} { lappend list [terminal $g [list $gate] [expr {-$gy}]] }
    return $list
}

proc mos_metal {dev bw dnw cx cy} {
    lassign $dev name model nets w l nf
    lassign [mos_shape $dev $bw] kind wf fp hx hy gy
    # gate straps, long enough for metal1's minimum area (met1.6)
    set x1 [expr {$cx + (0.5 - $nf / 2.0) * $fp - 0.2}]
    set x2 [expr {$cx + ($nf / 2.0 - 0.5) * $fp + 0.2}]
    foreach y [list [expr {$cy + $gy}] [expr {$cy - $gy}]] {
        rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    }
    if {$dnw} {
        # isolated p-well: deep n-well with an n-well ring tied to vdd
        set ex [expr {$hx + 2.0}]
        set ey [expr {$hy + 2.0}]
        rect dnwell [expr {$cx-$ex}] [expr {$cy-$ey}] [expr {$cx+$ex}] [expr {$cy+$ey}]
        set o 0.4
        set i 1.03
        rect nwell [expr {$cx-$ex-$o}] [expr {$cy+$ey-$i}] [expr {$cx+$ex+$o}] [expr {$cy+$ey+$o}]
        rect nwell [expr {$cx-$ex-$o}] [expr {$cy-$ey-$o}] [expr {$cx+$ex+$o}] [expr {$cy-$ey+$i}]
        rect nwell [expr {$cx-$ex-$o}] [expr {$cy-$ey-$o}] [expr {$cx-$ex+$i}] [expr {$cy+$ey+$o}]
        rect nwell [expr {$cx+$ex-$i}] [expr {$cy-$ey-$o}] [expr {$cx+$ex+$o}] [expr {$cy+$ey+$o}]
        set yt [expr {$cy + $ey - 0.05}]
        set x1 [expr {$cx - $ex - 0.2}]
        set x2 [expr {$cx + $ex + 0.2}]
        rect nsd $x1 [expr {$yt-0.25}] $x2 [expr {$yt+0.25}]
        rect nsc [expr {$x1+0.2}] [expr {$yt-0.085}] [expr {$x2-0.2}] [expr {$yt+0.085}]
        rect li [expr {$x1+0.1}] [expr {$yt-0.085}] [expr {$x2-0.1}] [expr {$yt+0.085}]
        rect mcon [expr {$x1+0.2}] [expr {$yt-0.085}] [expr {$x2-0.2}] [expr {$yt+0.085}]
        rect m1 [expr {$x1+0.15}] [expr {$yt-0.145}] [expr {$x2-0.15}] [expr {$yt+0.145}]
    }
}

proc res_terminals {dev} {
    lassign $dev name model nets w l
    lassign $nets a b
    set y [expr {$l / 2.0 + 1.0}]
    return [list [terminal $a {0} $y v] [terminal $b {0} [expr {-$y}] v]]
}

proc cap_terminals {dev} {
    lassign $dev name model nets w l
    lassign $nets top bottom
    set strip [expr {$w / 2.0 + 0.67}]
    return [list [plate $top [expr {-$w / 2.0}] 0 0] \
        [plate $bottom $strip [expr {$l / 2.0 - 0.5}] 1]]
}

# ---- placement -------------------------------------------------------------------
cellname rename (UNNAMED) ki_core
load ki_core
snap internal

set groups {}
foreach dev $devices {
    set group [lindex [split [lindex $dev 0] /] 0]
    if {[lsearch $groups $group] < 0} { lappend groups $group }
    lappend members($group) $dev
}

# Every device is generated at the origin, then moved along its row. Row B
# is moved up once the channel height is known.
set placed {}
set rowx(a) 0.0
set rowx(b) 0.0
foreach group $groups {
    set row [expr {$group eq "xamp" || $rowx(a) + 1 < $rowx(b) ? "a" : "b"}]
    set side [expr {$row eq "a" ? 1 : -1}]
    foreach dev $members($group) {
        lassign $dev name model nets w l nf
        set dnw 0
        if {[string match *fet* $model]} {
            set dnw [expr {[string match *nfet* $model] && [lindex $nets 3] ne "vss"}]
            set kind $model
            lassign [generate $kind [list w [expr {$w / double($nf)}] l $l nf $nf guard 1 viagt 100]] inst bw bh ox oy
            set terms [mos_terminals $dev $bw $dnw]
            set ext [expr {$dnw ? [lindex [mos_shape $dev $bw] 3] + 2.4 : $bw / 2.0}]
            set exty [expr {$dnw ? [lindex [mos_shape $dev $bw] 4] + 2.4 : $bh / 2.0}]
            set margin [expr {$dnw ? 5.0 : 1.0}]
        } elseif {[string match *res* $model]} {
            lassign [generate sky130_fd_pr__res_high_po_0p35 [list w $w l $l draw 1]] inst bw bh ox oy
            set terms [res_terminals $dev]
            set ext [expr {$bw / 2.0}]
            set exty [expr {$bh / 2.0}]
            set margin 1.0
        } else {
            lassign [generate sky130_fd_pr__cap_mim_m3_1 [list w $w l $l draw 1]] inst bw bh ox oy
            set terms [cap_terminals $dev]
            set ext [expr {$bw / 2.0}]
            set exty [expr {$bh / 2.0}]
            set margin 2.0
        }
        # columns right of the device, nearest the channel first
        if {$row eq "b"} { set terms [lreverse $terms] }
        set cx [ongrid [expr {$rowx($row) + $margin + $ext}]]
        set x [expr {$cx + $ext + 0.5}]
        set columns {}
        foreach term $terms {
            if {[lindex $term 0] eq "m4" && ![lindex $term 4]} {
                set column [column [expr {$cx + [lindex $term 2]}] $row]
            } else {
                set column [column $x $row]
                set x [expr {$column + $pitch}]
            }
            lappend columns $column
        }
        set right [expr {max($cx + $ext, $x - $pitch + 0.5) + $margin}]
        shift $inst [expr {$cx - $ox}] [expr {-$oy}]
        lappend placed [list $row $inst $dev $dnw $bw $cx $exty $terms $columns $side]
        set rowx($row) $right
    }
}

# ---- channel ---------------------------------------------------------------------
# The summing-side nets run next to row A, which holds the amplifier, then
# vss, the signal nets and vdd, and the clocks and boosted gates run next to
# row B. The supplies shield each group from the next. Nets whose spans do
# not meet share a track.
set clocks  {p1 p1b p2 p2b p2d p2db p1d_run p1d_runb p1d_rst p1d_rstb}
set summing {n2 s2 d2 at h2 cct}

proc classify {net} {
    if {[lsearch $::summing $net] >= 0} { return 0 }
    if {$net eq "vss"} { return 1 }
    if {$net eq "vdd"} { return 3 }
    if {[lsearch $::clocks $net] >= 0 || [string match */* $net]} { return 4 }
    return 2
}
proc byclass {nets} {
    set list {}
    foreach net $nets { lappend list [list $net [classify $net]] }
    set sorted {}
    foreach item [lsort -integer -index 1 [lsort -index 0 $list]] { lappend sorted [lindex $item 0] }
    return $sorted
}

set arraynets {}
foreach pair [lsort [array names units]] { lappend arraynets {*}$pair }
set arraynets [byclass [lsort -unique [concat $arraynets vss]]]

set trunkx {}
set x -3.0
foreach net $arraynets { dict set trunkx $net $x; set x [expr {$x - 1.6}] }

set spans {}
foreach item $placed {
    lassign $item row inst dev dnw bw cx exty terms columns
    foreach term $terms column $columns {
        set net [lindex $term 1]
        if {![dict exists $spans $net]} { dict set spans $net [list $column $column] }
        lassign [dict get $spans $net] lo hi
        dict set spans $net [list [expr {min($lo, $column)}] [expr {max($hi, $column)}]]
    }
}
foreach net $arraynets {
    set hi [dict get $trunkx $net]
    if {[dict exists $spans $net]} { set hi [lindex [dict get $spans $net] 1] }
    dict set spans $net [list [dict get $trunkx $net] $hi]
}

set order {}
foreach net [dict keys $spans] {
    lappend order [list $net [classify $net] [lindex [dict get $spans $net] 0]]
}
set order [lsort -real -index 2 $order]
set order [lsort -integer -index 1 $order]

set tracks {}
set lastclass -1
foreach item $order {
    lassign $item net class
    lassign [dict get $spans $net] lo hi
    if {$class != $lastclass} { set first [llength $tracks]; set lastclass $class }
    set found -1
    for {set t $first} {$t < [llength $tracks]} {incr t} {
        if {[lindex $tracks $t] + 1.5 < $lo && $class % 2 == 0} { set found $t; break }
    }
    if {$found < 0} { lappend tracks $hi; set found [expr {[llength $tracks] - 1}] } \
    else            { lset tracks $found $hi }
    dict set trackof $net $found
}

set topa 0.0
foreach item $placed {
    lassign $item row inst dev dnw bw cx exty terms
    if {$row ne "a"} continue
    set topa [expr {max($topa, $exty)}]
    foreach term $terms { set topa [expr {max($topa, [lindex $term 3] + 0.9)}] }
}
set trackpitch 0.9
set chanbottom [expr {$topa + 1.5}]
proc tracky {t} { return [expr {$::chanbottom + $t * $::trackpitch}] }
set chantop [expr {[tracky [llength $tracks]] + 1.0}]

# row B hangs from the channel
set bottomb 0.0
foreach item $placed {
    lassign $item row inst dev dnw bw cx exty terms
    if {$row ne "b"} continue
    set bottomb [expr {min($bottomb, -$exty)}]
    foreach term $terms { set bottomb [expr {min($bottomb, -[lindex $term 3] - 0.9)}] }
}
set rowb [expr {$chantop + 1.0 - $bottomb}]
set topb $rowb
foreach item $placed {
    lassign $item row inst dev dnw bw cx exty
    if {$row ne "b"} continue
    shift $inst 0 $rowb
    set topb [expr {max($topb, $rowb + $exty)}]
}

# ---- device wiring ---------------------------------------------------------------
foreach item $placed {
    lassign $item row inst dev dnw bw cx exty terms columns side
    set cy [expr {$row eq "a" ? 0.0 : $rowb}]
    set model [lindex $dev 1]
    if {[string match *fet* $model]} { mos_metal $dev $bw $dnw $cx $cy }
    foreach term $terms column $columns {
        set net [lindex $term 1]
        set ty [tracky [dict get $trackof $net]]
        if {[lindex $term 0] eq "m1"} {
            lassign $term kind net points level along
            set y [expr {$cy + $level}]
            set x1 $column
            set x2 $column
            # metal1 reaches 0.03 um past each via1 along its wire (via.5a)
            set ex [expr {$along eq "h" ? 0.16 : 0.13}]
            set ey [expr {$along eq "h" ? 0.13 : 0.16}]
            foreach point $points {
                set x [expr {$cx + $point}]
                rect m1 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
                pad via1 $x $y 0.26
                set x1 [expr {min($x1, $x)}]
                set x2 [expr {max($x2, $x)}]
            }
            rect m2 [expr {$x1-0.2}] [expr {$y-0.13}] [expr {$x2+0.2}] [expr {$y+0.13}]
            pad via2 $column $y 0.4
            set yv [expr {$y + $side * 0.55}]
            rect m3 [expr {$column-0.2}] $y [expr {$column+0.2}] $yv
            pad via3 $column $yv 0.4
        } else {
            lassign $term kind net offset level jog
            set w [lindex $dev 3]
            set yv [expr {$cy + $side * $level}]
            if {$jog} {
                rect m4 [expr {$cx + $offset - 0.24}] [expr {$yv-0.2}] [expr {$column+0.15}] [expr {$yv+0.2}]
            }
        }
        rect m4 [expr {$column-0.15}] $yv [expr {$column+0.15}] $ty
        pad via3 $column $ty 0.4
    }
}

# ---- unit array ------------------------------------------------------------------
# Slots are paired through the array centre, nearest pairs first, and each
# pair goes to the array furthest behind its share, so every array has its
# centroid at the centre. The odd units take the centre slot and the nearest
# pair. Unused slots and a ring around the array are dummies, both plates on vss.
set arrays {}
foreach pair [lsort [array names units]] { lappend arrays $pair $units($pair) }
set total 0
foreach {pair count} $arrays { incr total $count }
set unitw 5.83
set unitpitch 9.0
set cols [expr {int(ceil(max($rowx(a), $rowx(b)) / $unitpitch)) - 2}]
if {$cols % 2 == 0} { incr cols -1 }
set rows [expr {int(ceil(double($total) / $cols))}]
if {$rows % 2 == 0} { incr rows }

set slots {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        set dx [expr {$c - ($cols - 1) / 2.0}]
        set dy [expr {($r - ($rows - 1) / 2.0) * 2.0}]
        lappend slots [list [expr {$dx*$dx + $dy*$dy}] $r $c]
    }
}
set centre [list [expr {($rows - 1) / 2}] [expr {($cols - 1) / 2}]]
set pairs {}
foreach slot [lsort -real -index 0 $slots] {
    lassign $slot distance r c
    if {$r * $cols + $c >= ($rows * $cols - 1) / 2} continue
    lappend pairs [list $r $c [expr {$rows - 1 - $r}] [expr {$cols - 1 - $c}]]
}

array set left {}
set singles {}
foreach {pair count} $arrays {
    set left($pair) $count
    if {$count % 2} { lappend singles $pair }
}
set dummy {vss vss}
set slotnet([join $centre ,]) [lindex $singles 0]
incr left([lindex $singles 0]) -1
set singles [lrange $singles 1 end]
foreach p $pairs {
    if {[llength $singles]} {
        set one [lindex $singles 0]
        set two [expr {[llength $singles] > 1 ? [lindex $singles 1] : $dummy}]
        set singles [lrange $singles 2 end]
    } else {
        set one $dummy
        set lag 2.0
        foreach {pair count} $arrays {
            if {$left($pair) < 2} continue
            set done [expr {double($count - $left($pair)) / $count}]
            if {$done < $lag} { set one $pair; set lag $done }
        }
        set two $one
    }
    foreach pair [list $one $two] { if {[info exists left($pair)]} { incr left($pair) -1 } }
    set slotnet([lindex $p 0],[lindex $p 1]) $one
    set slotnet([lindex $p 2],[lindex $p 3]) $two
}

# dummy ring
set rows [expr {$rows + 2}]
set cols [expr {$cols + 2}]
for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
    for {set c [expr {$cols - 1}]} {$c >= 0} {incr c -1} {
        if {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $cols - 1} {
            set grid($r,$c) $dummy
        } else {
            set grid($r,$c) $slotnet([expr {$r-1}],[expr {$c-1}])
        }
    }
}

# Unit rows face each other in pairs across a channel with one metal3 track
# for each net of the pair and a vss track on each side of it. Tracks keep
# 1.34 um from every MiM top plate (capm.11).
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit0 w $unitw l $unitw
select cell unit0
set ubox [box values]
set uox [expr {([lindex $ubox 0] + [lindex $ubox 2]) / 400.0}]
set uoy [expr {([lindex $ubox 1] + [lindex $ubox 3]) / 400.0}]
select clear
set plateclear [expr {$unitw / 2.0 + 1.34 + 0.2}]
set topstub [expr {-$unitw / 2.0 + 1.2}]
set bottomstub [expr {$unitw / 2.0 + 0.67}]

set arrayx 0.0
set y [expr {$topb + 3.0 + $unitw / 2.0 + 0.2}]
set rowtracks {}
for {set r 0} {$r < $rows} {incr r 2} {
    set pair [list $r]
    if {$r + 1 < $rows} { lappend pair [expr {$r + 1}] }
    set nets {}
    foreach row $pair {
        for {set c 0} {$c < $cols} {incr c} {
            foreach net $grid($row,$c) { if {[lsearch $nets $net] < 0} { lappend nets $net } }
        }
    }
    set nets [byclass $nets]
    # Plate tracks that ran side by side coupled 0.4 to 0.6 pF between the
    # plates of different capacitors over the array's width.
    set k 0
    set shields {}
    foreach net $nets {
        if {$net eq "vss"} continue
        lappend shields [expr {$y + $plateclear + $k * $trackpitch}]
        set rowy($net) [expr {$y + $plateclear + ($k + 1) * $trackpitch}]
        incr k 2
    }
    lappend shields [expr {$y + $plateclear + $k * $trackpitch}]
    incr k
    set rowy(vss) [lindex $shields 0]
    set centres [lrange [list $y [expr {$y + 2 * $plateclear + ($k - 1) * $trackpitch}]] 0 [llength $pair]-1]
    # The upper row is mirrored left to right, so its stubs fall between the
    # lower row's in the shared channel.
    foreach row $pair cy $centres side [lrange {1 -1} 0 [llength $pair]-1] {
        for {set c 0} {$c < $cols} {incr c} {
            set cx [expr {$arrayx + $c * $unitpitch + $bottomstub}]
            select cell unit0
            copy to [ongrid [expr {$cx - $uox + [lindex $ubox 0] / 200.0}]]um \
                [ongrid [expr {$cy - $uoy + [lindex $ubox 1] / 200.0}]]um
            if {$side < 0} { sideways }
            select clear
            lassign $grid($row,$c) top bottom
            foreach net [list $top $bottom] x [list [expr {$cx + $side * $topstub}] [expr {$cx + $side * $bottomstub}]] {
                rect m4 [expr {$x-0.2}] $rowy($net) [expr {$x+0.2}] $cy
                pad via3 $x $rowy($net) 0.4
                if {![info exists rowend($net)] || $rowend($net) < $x} { set rowend($net) $x }
            }
        }
    }
    set pairend 0.0
    foreach net $nets {
        if {[info exists rowend($net)]} { set pairend [expr {max($pairend, $rowend($net))}] }
    }
    foreach net $nets {
        if {$net ne "vss"} { lappend rowtracks $net $rowy($net) $rowend($net) }
    }
    foreach shield $shields { lappend rowtracks vss $shield $pairend }
    array unset rowend
    # rows back to back: metal3 plate to the next top plate 1.34 um (capm.11)
    set y [expr {[lindex $centres end] + $unitw + 0.4 + 1.34}]
}
set arrayright [expr {$arrayx + ($cols - 1) * $unitpitch + 2 * $bottomstub + 0.5}]
select cell unit0
delete

# ---- tracks and trunks -----------------------------------------------------------
foreach {net y end} $rowtracks {
    set x [dict get $trunkx $net]
    rect m3 [expr {$x-0.3}] [expr {$y-0.2}] [expr {$end+0.3}] [expr {$y+0.2}]
    rect m4 [expr {$x-0.3}] [expr {$y-0.2}] [expr {$x+0.3}] [expr {$y+0.2}]
    pad via3 $x $y 0.4
}
foreach net $arraynets {
    set x [dict get $trunkx $net]
    set top [tracky [dict get $trackof $net]]
    foreach {name y end} $rowtracks { if {$name eq $net} { set top [expr {max($top, $y)}] } }
    rect m4 [expr {$x-0.3}] [tracky [dict get $trackof $net]] [expr {$x+0.3}] $top
    pad via3 $x [tracky [dict get $trackof $net]] 0.4
}

set ports $subckt(ki_core,ports)
set probes {n2 d2 h2 at ab}
dict for {net span} $spans {
    lassign $span lo hi
    set y [tracky [dict get $trackof $net]]
    rect m3 [expr {$lo - 0.5}] [expr {$y-0.2}] [expr {$hi + 0.5}] [expr {$y+0.2}]
    if {[lsearch $ports $net] >= 0 || [lsearch $probes $net] >= 0 || [string match */gate $net]} {
        box values [expr {round(($lo - 0.5) * 200)}] [expr {round(($y-0.2) * 200)}] \
            [expr {round(($lo - 0.1) * 200)}] [expr {round(($y+0.2) * 200)}]
        label $net c metal3
        if {[lsearch $ports $net] >= 0} { port make }
    }
}

# ---- output ------------------------------------------------------------------
select top cell
set bbox [box values]
set width  [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
gds write $outfile
puts [format "ki_core: %d devices, %d units in %d x %d slots, %.1f x %.1f um" \
    [llength $devices] $total $rows $cols $width $height]
quit -noprompt
