set out build/layout/residue_path.gds
set folder [file dirname $out]
file mkdir $folder

load residue_path -silent
tech unlock *
snap internal

# DEVICE SIZES
# Kind, width over all fingers, length, fingers and copies (m) as the schematics give them, then
# the pieces that the layout splits them into (by default one a copy).
set sizes {
    inner_reset  {n  1    0.15 1}
    select       {n  1    0.15 1}
    bus_n        {nl 6    0.15 2  1  2}
    bus_p        {pl 24   0.35 4}
    tap_n        {nl 4    0.15 1}
    tap_p        {pl 12   0.35 2}
    nand_n       {n  0.84 0.15 1}
    nand_p       {p  0.84 0.15 1}
    sel_inv_n    {n  0.84 0.15 1}
    sel_inv_p    {p  1.68 0.15 1}
    tail         {p  4.8  0.5  1  32 1}
    input        {pl 64   0.5  8  1  4}
    sink         {n  4.8  2    1  21}
    ncas         {n  16   1    2  1  2}
    load_vbcm    {p  7.5  1    1  2}
    load_cmc     {p  7.5  1    1  3}
    pcas         {pl 24   1    4  1  2}
    aux          {nl 8    1    2  1  2}
    aux_load     {p  7.5  1    1  1}
    aux_sink     {n  4.8  2    1  2}
    cmfb_n       {nl 0.84 0.15 1}
    cmfb_p       {pl 1.68 0.35 1}
    sum_reset    {n  1    0.15 1}
    cf_vcm_n     {nl 1    0.15 1}
    cf_vcm_p     {pl 2    0.35 1}
    cf_out_n     {nl 4    0.15 1}
    cf_out_p     {pl 8    0.35 2}
    store_n      {nl 2    0.15 1}
    store_p      {pl 4    0.35 1}
    short_n      {nl 8    0.15 2  1  2}
    short_p      {pl 16   0.35 4  1  2}
    nor_n        {n  0.5  0.15 1}
    nor_p        {p  2    0.15 1}
    sh_inv_n     {n  1    0.15 1}
    sh_inv_p     {p  4    0.15 1}
}

# MIM units: width and height in um, and units a capacitor
set unit_size {4.9 4.9}
set cf_size {4.9 4.9}
set units {cs 4 hold 2 cmfb_out 1 cmfb_store 2}

# DRAWING HELPERS

proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# DEVICES
# The kit's generator draws each device; its contacts are read back from the saved cell.

set models {
    n   sky130_fd_pr__nfet_01v8
    nl  sky130_fd_pr__nfet_01v8_lvt
    p   sky130_fd_pr__pfet_01v8
    pl  sky130_fd_pr__pfet_01v8_lvt
}

# one piece of a sized device: kind, width of a finger, length, fingers
proc piece {name} {
    global sizes
    lassign [dict get $sizes $name] kind width length fingers copies pieces
    if {$copies eq ""} { set copies 1 }
    if {$pieces eq ""} { set pieces $copies }
    if {($fingers * $copies) % $pieces} { error "$name: $pieces pieces of [expr {$fingers * $copies}] fingers" }
    return [list $kind [expr {double($width) / $fingers}] $length [expr {$fingers * $copies / $pieces}]]
}

proc pieces {name} {
    global sizes
    lassign [dict get $sizes $name] - - - - copies pieces
    if {$pieces ne ""} { return $pieces }
    if {$copies ne ""} { return $copies }
    return 1
}

# stripe nets of a device from A to B: A B A ... for its fingers
proc stripes {a b fingers} {
    set out {}
    for {set i 0} {$i <= $fingers} {incr i} { lappend out [expr {$i % 2 ? $b : $a}] }
    return $out
}

# every piece of a device from A to B, the odd ones turned round
proc device {size gate a b} {
    set out {}
    set odd [expr {[lindex [piece $size] 3] % 2}]
    for {set i 0} {$i < [pieces $size]} {incr i} {
        lappend out [expr {$i % 2 && $odd ? [list mos $size $gate $b $a] : [list mos $size $gate $a $b]}]
    }
    return $out
}

proc device_cell {kind w l nf flip} {
    global models cells folder
    set key [list $kind $w $l $nf $flip]
    if {[info exists cells($key)]} { return $cells($key) }
    set topc [expr {$flip ? 0 : 1}]
    set name [magic::gencell_makecell sky130::[dict get $models $kind] w $w l $l nf $nf m 1 \
        guard 0 topc $topc botc [expr {1 - $topc}] full_metal 1 viasrc 100 viadrn 100 viagate 100]
    load $name
    set here [pwd]
    cd $folder
    save $name
    cd $here
    load residue_path
    set stripes {}
    set gates {}
    set vias {}
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    set gy1 1e9; set gy2 -1e9
    set layer ""
    set file [open $folder/$name.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} continue
        if {$layer eq "checkpaint"} continue
        lassign [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]] a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        if {$layer eq "viali"} { lappend vias [list $a $b $c $d] }
        if {[string match *mos* $layer]} {
            set gy1 [expr {min($gy1, $b)}]
            set gy2 [expr {max($gy2, $d)}]
        }
    }
    close $file
    foreach via $vias {
        lassign $via a b c d
        if {($b + $d) / 2.0 > $gy1 && ($b + $d) / 2.0 < $gy2} {
            lappend stripes [list [expr {($a + $c) / 2.0}] [expr {$b - 0.06}] [expr {$d + 0.06}]]
        } else {
            lappend gates [list [expr {$a - 0.06}] [expr {$b - 0.03}] [expr {$c + 0.06}] [expr {$d + 0.03}]]
        }
    }
    set stripes [lsort -real -index 0 $stripes]
    set gates [lsort -real -index 0 $gates]
    if {[llength [lsort -unique [lmap gate $gates {expr {[lindex $gate 1] > $gy2}}]]] > 1} {
        error "$name has gate contacts on both sides: draw it in pieces of one finger"
    }
    set cells($key) [list $name $stripes $gates [list $x1 $y1 $x2 $y2]]
    return $cells($key)
}

# CHANNELS
# A channel holds one metal2 track a net; rows reach it on metal1, the array on metal3 or
# metal4, and jumpers between channels on metal3.

# Nets joined by "+" share one track, end to end.
proc channel {name bottom nets {pitch 0.6}} {
    global channels shields
    set y [expr {$bottom + 0.5}]
    foreach net $nets {
        if {$net eq "."} { set y [expr {$y + $pitch}]; continue }
        if {$net eq "-"} { set net VSS@[incr shields] }
        foreach one [split $net +] { dict set channels $name $one [list $y 1e9 -1e9] }
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch + 0.5}]
}

proc track {name net x} {
    global channels
    if {![dict exists $channels $name $net]} { error "net $net has no track in channel $name" }
    lassign [dict get $channels $name $net] y lo hi
    dict set channels $name $net [list $y [expr {min($lo, $x - 0.3)}] [expr {max($hi, $x + 0.3)}]]
    return $y
}

# A shield track ("-" in a channel's list) runs the channel's length on VSS and meets the VSS
# spine at its left end.
proc tie_shields {x} {
    global channels
    dict for {name nets} $channels {
        set hi -1e9
        dict for {net span} $nets { set hi [expr {max($hi, [lindex $span 2])}] }
        dict for {net span} $nets {
            if {![string match VSS@* $net]} continue
            dict set channels $name $net [list [lindex $span 0] [expr {$x - 0.3}] $hi]
            via2 $x [lindex $span 0]
        }
    }
}

proc draw_tracks {} {
    global channels
    dict for {name nets} $channels {
        set drawn {}
        dict for {net span} $nets {
            lassign $span y lo hi
            if {$lo > $hi} continue
            foreach other $drawn {
                lassign $other onet oy olo ohi
                if {$oy == $y && $lo < $ohi + 0.3 && $hi > $olo - 0.3} { error "$net and $onet overlap on one track of $name" }
            }
            lappend drawn [list $net $y $lo $hi]
            rect metal2 $lo [expr {$y - 0.15}] $hi [expr {$y + 0.15}]
        }
    }
}

# metal1 from (x, y) to a channel track
proc drop {name net x y} {
    set ty [track $name $net $x]
    if {$ty < $y} {
        rect metal1 [expr {$x - 0.115}] [expr {$ty - 0.18}] [expr {$x + 0.115}] $y
    } else {
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$ty + 0.18}]
    }
    via1 $x $ty
}

# metal3 between the tracks of one net in several channels
set jumpers {}

proc clear {x names} {
    global jumpers channels
    set ys [lsort -real [lmap name $names {lindex [dict get $channels $name [lindex [dict keys [dict get $channels $name]] 0]] 0}]]
    foreach other $jumpers {
        lassign $other onet ox olo ohi
        if {abs($ox - $x) < 1.0 && $olo < [lindex $ys end] + 20 && $ohi > [lindex $ys 0] - 20} { return 0 }
    }
    return 1
}

# a jumper at the first free place from x in the given direction; one from the inner channel
# runs between two array columns, clear of their via stacks
proc jumper_from {net x names {direction 1}} {
    global left unit
    set step [expr {$direction * 1.0}]
    if {"i" in $names} {
        set step [expr {$direction * $unit}]
        set n [expr {($x - $left - $unit / 2.0) / $unit}]
        set n [expr {$direction > 0 ? ceil($n) : floor($n)}]
        set x [expr {$left + $unit / 2.0 + $n * $unit}]
    }
    while {![clear $x $names]} { set x [expr {$x + $step}] }
    jumper $net $x $names
    return $x
}

proc jumper {net x names} {
    global jumpers
    set ys {}
    foreach name $names {
        set y [track $name $net $x]
        lappend ys $y
    }
    set ys [lsort -real $ys]
    foreach other $jumpers {
        lassign $other onet ox olo ohi
        if {abs($ox - $x) < 1.0 && $olo < [lindex $ys end] + 0.5 && $ohi > [lindex $ys 0] - 0.5} {
            error "jumper $net at $x runs into $onet at $ox"
        }
    }
    foreach y $ys { via2 $x $y }
    lappend jumpers [list $net $x [lindex $ys 0] [lindex $ys end]]
    rect metal3 [expr {$x - 0.2}] [lindex $ys 0] [expr {$x + 0.2}] [lindex $ys end]
}

# ROWS
# An item is {mos SIZE GATE A B} (stripes A B A ...), {tap p|n NET}, {gap DX}, {well}, {endwell}.
# A plain row has its gates above and its sources and drains below; a flipped row the reverse.

proc row_height {items flip} {
    set above 0
    set below 0
    foreach item $items {
        if {[lindex $item 0] ne "mos"} continue
        lassign [piece [lindex $item 1]] kind w l nf
        lassign [device_cell $kind $w $l $nf $flip] name stripes gates box
        set edge [expr {$flip ? [lindex $stripes 0 2] : [lindex $stripes 0 1]}]
        set above [expr {max($above, [lindex $box 3] - $edge)}]
        set below [expr {max($below, $edge - [lindex $box 1])}]
    }
    return [list $above $below]
}

proc row_width {items} {
    set x 0.0
    foreach item $items {
        switch [lindex $item 0] {
            gap { set x [expr {$x + [lindex $item 1]}] }
            well { set x [expr {$x + 0.9}] }
            endwell { set x [expr {$x + 0.9}] }
            tap { set x [expr {$x + 1.11}] }
            mos {
                lassign [piece [lindex $item 1]] kind w l nf
                set box [lindex [device_cell $kind $w $l $nf 0] 3]
                set x [expr {$x + [lindex $box 2] - [lindex $box 0] + 0.7}]
            }
        }
    }
    return $x
}

proc row {x y flip sdchannel gatechannel items} {
    global tap_x
    set welled 0
    set well {}
    foreach item $items {
        switch [lindex $item 0] {
            gap { set x [expr {$x + [lindex $item 1]}] }
            well { set x [expr {$x + 0.9}]; set welled 1; set well [list $x 1e9 -1e9] }
            endwell {
                lassign $well wx wy1 wy2
                rect nwell [expr {$wx - 0.5}] [expr {$wy1 - 0.3}] [expr {$x - 0.2}] [expr {$wy2 + 0.3}]
                set welled 0
                set x [expr {$x + 0.9}]
            }
            tap {
                lassign $item - type net
                set tx [expr {$x + 0.205}]
                lappend tap_x($net) $tx
                if {$flip} { set ty1 [expr {$y - 1.0}]; set ty2 $y } else { set ty1 $y; set ty2 [expr {$y + 1.0}] }
                set diff [expr {$type eq "p" ? "psd" : "nsd"}]
                set cont [expr {$type eq "p" ? "psc" : "nsc"}]
                rect $diff [expr {$tx - 0.205}] $ty1 [expr {$tx + 0.205}] $ty2
                rect $cont [expr {$tx - 0.085}] [expr {$ty1 + 0.12}] [expr {$tx + 0.085}] [expr {$ty2 - 0.12}]
                rect locali [expr {$tx - 0.085}] [expr {$ty1 + 0.04}] [expr {$tx + 0.085}] [expr {$ty2 - 0.04}]
                rect mcon [expr {$tx - 0.085}] [expr {$ty1 + 0.2}] [expr {$tx + 0.085}] [expr {$ty2 - 0.2}]
                rect metal1 [expr {$tx - 0.115}] [expr {$ty1 + 0.14}] [expr {$tx + 0.115}] [expr {$ty2 - 0.14}]
                if {$flip} { drop $sdchannel $net $tx [expr {$ty2 - 0.14}] } else { drop $sdchannel $net $tx [expr {$ty1 + 0.14}] }
                if {$welled} {
                    lset well 1 [expr {min([lindex $well 1], $ty1)}]
                    lset well 2 [expr {max([lindex $well 2], $ty2)}]
                }
                set x [expr {$x + 0.41 + 0.7}]
            }
            mos {
                lassign $item - size gate a b
                lassign [piece $size] kind w l nf
                set nets [stripes $a $b $nf]
                lassign [device_cell $kind $w $l $nf $flip] name stripes gates box
                if {[llength $nets] != [llength $stripes]} { error "$item: [llength $stripes] stripes" }
                set edge [expr {$flip ? [lindex $stripes 0 2] : [lindex $stripes 0 1]}]
                set ox [expr {$x - [lindex $box 0]}]
                set oy [expr {$y - $edge}]
                box values 0 0 0 0
                getcell $name child 0 0 parent [grid $ox]um [grid $oy]um
                foreach stripe $stripes net $nets {
                    lassign $stripe sx sy1 sy2
                    set sx [expr {$ox + $sx}]
                    drop $sdchannel $net $sx [expr {$oy + ($flip ? $sy2 : $sy1) + ($flip ? -0.01 : 0.01)}]
                }
                set first [lindex $gates 0]
                set last [lindex $gates end]
                set gy1 [expr {$oy + [lindex $first 1]}]
                set gy2 [expr {$oy + [lindex $first 3]}]
                rect metal1 [expr {$ox + [lindex $first 0]}] $gy1 [expr {$ox + [lindex $last 2]}] $gy2
                set gx [expr {$ox + ([lindex $first 0] + [lindex $first 2]) / 2.0}]
                drop $gatechannel $gate $gx [expr {$flip ? $gy2 : $gy1}]
                if {$welled} {
                    lset well 1 [expr {min([lindex $well 1], $oy + [lindex $box 1])}]
                    lset well 2 [expr {max([lindex $well 2], $oy + [lindex $box 3])}]
                }
                set x [expr {$x + [lindex $box 2] - [lindex $box 0] + 0.7}]
            }
        }
    }
    return $x
}

# The same items in mirror order, each net exchanged for its twin in swap (a dict).
proc mirror {items swap} {
    set out {}
    foreach item [lreverse $items] {
        switch [lindex $item 0] {
            well { lappend out endwell }
            endwell { lappend out well }
            mos {
                lassign $item - size gate a b
                if {[lindex [piece $size] 3] % 2} { lassign [list $b $a] a b }
                set nets [lmap net [list $gate $a $b] {expr {[dict exists $swap $net] ? [dict get $swap $net] : $net}}]
                lappend out [list mos $size {*}$nets]
            }
            default { lappend out $item }
        }
    }
    return $out
}

# Pieces of a differential pair in common-centroid order: the groups take turns, and each group
# alternates between AB and BA, with A (branch 0) the N branch and B (branch 1) the P branch.
# Returns {SIZE BRANCH} pairs.
proc interleave {groups} {
    set left {}
    set turn {}
    foreach {size count} $groups { dict set left $size $count; dict set turn $size 0 }
    set out {}
    while {1} {
        set placed 0
        foreach {size count} $groups {
            if {[dict get $left $size] == 0} continue
            dict incr left $size -1
            dict incr turn $size
            if {[dict get $turn $size] % 2} {
                lappend out [list $size 0] [list $size 1]
            } else {
                lappend out [list $size 1] [list $size 0]
            }
            set placed 1
        }
        if {!$placed} break
    }
    return $out
}

# where to cut an interleaved list so that both ends hold as many A as B pieces
proc middle_cut {order} {
    for {set cut [expr {[llength $order] / 2}]} {$cut > 0} {incr cut -1} {
        set branches [lmap entry [lrange $order $cut end] {lindex $entry 1}]
        if {[llength [lsearch -all $branches 0]] == [llength [lsearch -all $branches 1]]} { return $cut }
    }
    return [expr {[llength $order] / 2}]
}

# MIM ARRAY

set unit 6.4

proc mim {cx cy {size ""}} {
    global unit_size
    if {$size eq ""} { set size $unit_size }
    lassign $size width height
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    rect metal3 [expr {$cx - $w - 0.14}] [expr {$cy - $h - 0.14}] [expr {$cx + $w + 0.14}] [expr {$cy + $h + 0.14}]
    rect mimcap [expr {$cx - $w}] [expr {$cy - $h}] [expr {$cx + $w}] [expr {$cy + $h}]
    rect mimcc [expr {$cx - $w + 0.2}] [expr {$cy - $h + 0.2}] [expr {$cx + $w - 0.2}] [expr {$cy + $h - 0.2}]
    rect metal4 [expr {$cx - $w + 0.195}] [expr {$cy - $h + 0.195}] [expr {$cx + $w - 0.195}] [expr {$cy + $h - 0.195}]
}

# The bottom exit of an up column rises between the select switches' inner-node drops, and in
# AMP whatever an output plate couples into the selected inner node adds to Cf. The exit is
# 0.4 um wide and runs over one of the VSS taps between the select switches, about 1 um from
# the nearest drop, or at the plate's edge where no tap is in reach.
proc exit_x {cx side} {
    global tap_x shield
    set target [expr {$cx + 2.05 * $side}]
    set best $target
    foreach x $tap_x($shield) {
        set reach [expr {($x - $cx) * $side}]
        if {$reach < 0.4 || $reach > 2.2} continue
        if {$best == $target || abs($x - $target) < abs($best - $target)} { set best $x }
    }
    return $best
}

# A column of two units (or one at mid-height) with its top plate on the inner channel and its
# bottom plate on the bus channel, or beside the top plate on the inner channel (up = 1 with
# the top plate's exit on the right, -1 on the left). The two exits of an up column run at
# opposite sides of the plate, since what couples them adds to the capacitor (Cf above all).
# With no top net both plates are tied and the column has no exit.
proc column {cx ya count top bottom {up 0} {size ""}} {
    global inner bus unit_size
    if {$size eq ""} { set size $unit_size }
    lassign $size width height
    set pitch [expr {[lindex $unit_size 1] / 2.0 + 0.45}]
    set half [expr {$width / 2.0 + 0.14}]
    if {$count == 1} {
        mim $cx $ya $size
        set low [expr {$ya - $height / 2.0 - 0.14}]
    } elseif {$count == 2} {
        mim $cx [expr {$ya - $pitch}]
        mim $cx [expr {$ya + $pitch}]
        set low [expr {$ya - $pitch - $height / 2.0 - 0.14}]
        rect metal3 [expr {$cx - $half}] $low [expr {$cx + $half}] [expr {2 * $ya - $low}]
        rect metal4 [expr {$cx - 0.6}] [expr {$ya - $pitch}] [expr {$cx + 0.6}] [expr {$ya + $pitch}]
    } else {
        error "a column holds one or two units, not $count"
    }
    if {$top eq ""} {
        via3 $cx $ya
        return
    }
    set tx [expr {$cx + 1.8 * $up}]
    set ty [track $inner $top $tx]
    rect metal4 [expr {$tx - 0.4}] $ya [expr {$tx + 0.4}] [expr {$ty + 0.25}]
    via3 $tx $ty
    via2 $tx $ty
    if {$up} {
        set bx [exit_x $cx [expr {-$up}]]
        set by [track $inner $bottom $bx]
        rect metal3 [expr {$bx - 0.2}] [expr {2 * $ya - $low - 0.1}] [expr {$bx + 0.2}] [expr {$by + 0.25}]
        via2 $bx $by
        return
    }
    set by [track $bus $bottom $cx]
    rect metal3 [expr {$cx - 0.5}] [expr {$by - 0.25}] [expr {$cx + 0.5}] $low
    via2 $cx $by
}

# LABELS

proc pin {net layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
    port make
}

proc name_net {net layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
}

# the left end of the first track that carries a net
proc track_end {net} {
    global channels
    dict for {name tracks} $channels {
        if {![dict exists $tracks $net]} continue
        lassign [dict get $tracks $net] ty lo hi
        if {$lo <= $hi} { return [list [expr {$lo + 0.15}] $ty] }
    }
    error "net $net has no track"
}

# NETS OF EACH CHANNEL
# Every inner node runs between shield tracks ("-"), since an unselected subtractor's inner node
# floats and moves with its outer plate, and would couple into the selected one. The RA outputs,
# the Cf output plates and the folding nodes keep two empty tracks (".") from their twins and
# other nets instead, which loads them less than a shield. The summing nodes take the tracks
# nearest their switches, under the aux inputs. The aux inputs share the track nearest the row,
# one on each side: whatever couples an output into its aux input in AMP is feedback through
# the aux pair (1 fF gives about 0.5 % of residue gain), and that track keeps the store gate's
# two stripes side by side for the shortest run.

set innerp {}
set innern {}
set outers {}
set taps {}
set sels {}
for {set j 0} {$j < 8} {incr j} {
    lappend innerp INNERP$j
    lappend innern INNERN$j
    lappend outers OUTERP$j OUTERN$j
    lappend taps T[expr {2 + 4 * $j}] T[expr {30 - 4 * $j}]
    lappend sels SEL$j
}
set taps [lsort -unique -dictionary $taps]

set nets(b_g) {PH1 PH1B PH2 PH2B}
set nets(b) [concat {VDD VSS BUSP BUSN} $taps $outers]
set nets(i) {}
foreach p $innerp n $innern { lappend nets(i) $p - $n - }
lappend nets(i) VSS VDD VCM VBCM RP1 RN1 RP2 RN2 CMC . CFP . . CFN . RESP . . RESN - SUMP VCMI SUMN - AUXP+AUXN
set nets(t_g) [concat {PH1E PH1EB} $sels {AMPR AMPRB AMPS AMPSB VSS VDD}]
set nets(op2_g) {- SUMN - SUMP -}
set nets(op2_sd) {TAIL FN . . FP}
set nets(on_sd) {VSS ATAIL FN . . FP . . XN . . XP . . RESN . . RESP}
set nets(on_g) {VBN_OTA VCN . SH - AUXN - AUXP -}
set nets(op1_sd) {VDD TAIL XN . XP . . RESN . . RESP}
set nets(op1_g) {VBP VBCM CMC VCP . SHB}
# each select driver's nets stay within its group, so the groups share their tracks
proc shared {pattern} { return [join [lmap j {0 1 2 3 4 5 6 7} {string map [list @ $j] $pattern}] +] }
set nets(sn_sd) [list VSS SH SHB [shared SEL@] [shared SELB@] [shared N@_x]]
set nets(sn_g) [list AMPS PH1E SH [shared SELIN@] [shared SELB@]]
set nets(sp_sd) [list VDD SH SHB SHM [shared SEL@] [shared SELB@]]
set nets(sp_g) [list AMPS PH1E SH [shared SELIN@] [shared SELB@]]
set inner i
set bus b

# SWITCH ROWS

# Outer-plate switches below the array, a group a subtractor. Each group is mirrored about its
# centre with the P and N halves exchanged, so phase lines couple alike into both outer plates.
set rows(b) {}
for {set j 0} {$j < 8} {incr j} {
    set tapp T[expr {2 + 4 * $j}]
    set tapn T[expr {30 - 4 * $j}]
    set swap [dict create OUTERP$j OUTERN$j BUSP BUSN $tapp $tapn]
    set nhalf [concat [device tap_n PH2 $tapp OUTERP$j] [device bus_n PH1 BUSP OUTERP$j]]
    set phalf [concat [device tap_p PH2B $tapp OUTERP$j] [device bus_p PH1B BUSP OUTERP$j]]
    if {$j > 0} { lappend rows(b) {gap 1.5} }
    lappend rows(b) {tap p VSS} {*}$nhalf {*}[mirror $nhalf $swap] {tap p VSS} \
        well {tap n VDD} {*}$phalf {*}[mirror $phalf $swap] {tap n VDD} endwell
}

# Inner-node switches, feedback, CMFB and offset store above the array. The right half of the
# row mirrors the left with P and N exchanged, so clock lines couple alike into both sides, and
# no P inner node runs beside its N twin: charge between them at PH2 counts against Cs. The
# select switches gather at the centre so that the summing nodes stay short.
set rows(resets) {}
set rows(sel) {}
for {set j 0} {$j < 8} {incr j} {
    lappend rows(resets) {*}[device inner_reset PH1E INNERP$j VCMI] {tap p VSS}
    lappend rows(sel) {*}[device select SEL$j INNERP$j SUMP] {tap p SHIELD}
}

# The two store gates sit together between taps, beside their hold capacitor's slot, so the aux
# track is short and crosses no output drop but their own. Each store gate has an off copy
# (gate on VSS or VDD) from the other output to the same aux input, laid as its mirror image
# about the aux stripes. The copy couples the twin output into the aux input as the store gate
# couples its own output, and the two cancel differentially. The summing node's reset comes
# last, beside the select switches.
set half [concat {well {tap n VDD}} \
    [device cmfb_p AMPR VCM RP1] [device cmfb_p AMPRB RESP RP1] [device cmfb_p AMPR VBCM RP2] [device cmfb_p AMPRB CMC RP2] \
    [device cf_vcm_p AMPR VCM CFP] [device cf_out_p AMPSB RESP CFP] {{tap n VDD} endwell {tap p VSS}} \
    [device cmfb_n AMPRB VCM RP1] [device cmfb_n AMPR RESP RP1] [device cmfb_n AMPRB VBCM RP2] [device cmfb_n AMPR CMC RP2] \
    [device cf_vcm_n AMPRB VCM CFP] [device cf_out_n AMPS RESP CFP] {{tap p VSS}} [device store_n PH1E RESP AUXP] \
    [device store_n VSS AUXP RESN] {{tap p VSS} well {tap n VDD}} [device store_p PH1EB RESP AUXP] \
    [device store_p VDD AUXP RESN] {{tap n VDD} endwell {tap p VSS}} \
    [device sum_reset AMPRB VCMI SUMP] {{gap 1.3}}]
set twins [dict create RESP RESN RESN RESP RP1 RN1 RN1 RP1 RP2 RN2 RN2 RP2 SUMP SUMN SUMN SUMP CFP CFN CFN CFP AUXP AUXN AUXN AUXP]
for {set j 0} {$j < 8} {incr j} { dict set twins INNERP$j INNERN$j }
set rows(tl) [concat $rows(resets) $half $rows(sel)]
set rows(t) [concat $rows(tl) {{gap 1.3}} [mirror $rows(tl) $twins]]

# Select drivers, one group a subtractor, and the gate that makes the output short's phase.
for {set j 0} {$j < 8} {incr j} {
    set rows(sn$j) [concat [device nand_n SELIN$j SELB$j N${j}_x] [device nand_n AMPS N${j}_x VSS] \
        [device sel_inv_n SELB$j SEL$j VSS] {{tap p VSS}}]
    set rows(sp$j) [concat well [device nand_p SELIN$j SELB$j VDD] [device nand_p AMPS VDD SELB$j] \
        [device sel_inv_p SELB$j SEL$j VDD] {{tap n VDD} endwell}]
}
set rows(snor) [concat [device nor_n AMPS SH VSS] [device nor_n PH1E VSS SH] [device sh_inv_n SH SHB VSS] {{tap p VSS}}]
set rows(spnor) [concat well [device nor_p AMPS VDD SHM] [device nor_p PH1E SHM SH] [device sh_inv_p SH SHB VDD] {{tap n VDD} endwell}]

# OTA ROWS
# Each differential device is cut into pieces laid in common-centroid order (interleave). The
# input pair has a well of its own on the tail. The output devices (NMOS and PMOS cascodes, the
# aux pair and the output short) sit at the centre of their rows, over the summing nodes.

proc ota_piece {size branch {reverse 0}} {
    set nets [dict get {
        input   {{SUMN TAIL FN} {SUMP TAIL FP}}
        sink    {{VBN_OTA VSS FN} {VBN_OTA VSS FP}}
        ncas    {{VCN FN RESN} {VCN FP RESP}}
        pcas    {{VCP XN RESN} {VCP XP RESP}}
        aux     {{AUXN ATAIL XN} {AUXP ATAIL XP}}
        load_cmc  {{CMC VDD XN} {CMC VDD XP}}
        load_vbcm {{VBCM VDD XN} {VBCM VDD XP}}
        aux_load  {{VBCM VDD XN} {VBCM VDD XP}}
    } $size]
    lassign [lindex $nets $branch] gate a b
    if {$reverse && [lindex [piece $size] 3] % 2} { lassign [list $b $a] a b }
    return [list mos $size $gate $a $b]
}

proc ota_pieces {order {reverse 0}} {
    return [lmap entry $order {ota_piece {*}$entry $reverse}]
}

# the two halves of a pair's order, the second laid in mirror
proc halves {size} {
    set order [interleave [list $size [pieces $size]]]
    set cut [expr {[llength $order] / 2}]
    return [list [ota_pieces [lrange $order 0 $cut-1]] [ota_pieces [lrange $order $cut end] 1]]
}

set rows(op2) {well {tap n TAIL}}
lappend rows(op2) {*}[ota_pieces [interleave [list input [pieces input]]]] {tap n TAIL} endwell

# NMOS row: sinks either side of the cascodes, the aux pair with its tail and the output short
set order [interleave [list sink [pieces sink]]]
set cut [middle_cut $order]
set sinks_left {{tap p VSS}}
set sinks_right {}
set count 0
foreach entry $order {
    set side [expr {$count < $cut ? "sinks_left" : "sinks_right"}]
    lappend $side [ota_piece {*}$entry]
    if {[incr count] % 6 == 0 || $count == $cut} { lappend $side {tap p VSS} }
}
lappend sinks_right {tap p VSS}
lassign [halves ncas] ncas_left ncas_right
lassign [halves aux] aux_left aux_right
set aux_sinks [pieces aux_sink]
set rows(on_left) $sinks_left
for {set i 0} {$i < ($aux_sinks + 1) / 2} {incr i} { lappend rows(on_left) {mos aux_sink VBN_OTA VSS ATAIL} }
set rows(on_centre) [concat $ncas_left {{tap p VSS}} $aux_left {{tap p VSS}} [device short_n SH RESP RESN] {{tap p VSS}} \
    $aux_right {{tap p VSS}} $ncas_right]
set rows(on_right) {}
for {set i 0} {$i < $aux_sinks / 2} {incr i} { lappend rows(on_right) {mos aux_sink VBN_OTA VSS ATAIL} }
lappend rows(on_right) {*}$sinks_right

# PMOS row: tail source, the cascodes round the output short, then the loads
set rows(op1_left) [concat {well {tap n VDD}} [device tail VBP VDD TAIL] {{tap n VDD}}]
lassign [halves pcas] pcas_left pcas_right
set rows(op1_centre) [concat $pcas_left [device short_p SHB RESP RESN] $pcas_right]
set rows(op1_right) [list {tap n VDD}]
set loads [interleave [list load_cmc [pieces load_cmc] load_vbcm [pieces load_vbcm] aux_load [pieces aux_load]]]
set count 0
foreach entry $loads {
    lappend rows(op1_right) [ota_piece {*}$entry]
    if {[incr count] % 6 == 0} { lappend rows(op1_right) {tap n VDD} }
}
if {$count % 6} { lappend rows(op1_right) {tap n VDD} }
lappend rows(op1_right) endwell

# FLOORPLAN
# Bottom to top: outer-plate switches, MIM array, inner-node switches, OTA (input pair first),
# select drivers.

proc placed {name rowitems y flip} {
    global level
    lassign [row_height $rowitems $flip] above below
    set level($name) [expr {$y + $below + 0.3}]
    return [expr {$level($name) + $above + 0.3}]
}

set rows(on) [concat $rows(on_left) $rows(on_centre) $rows(on_right)]
set rows(op1) [concat $rows(op1_left) $rows(op1_centre) $rows(op1_right)]
set rows(sn) [concat {*}[lmap j {0 1 2 3 4 5 6 7} {set rows(sn$j)}] $rows(snor)]
set rows(sp) [concat {*}[lmap j {0 1 2 3 4 5 6 7} {set rows(sp$j)}] $rows(spnor)]

set y [channel b_g 0 $nets(b_g)]
set y [placed b $rows(b) $y 1]
set y [channel b $y $nets(b) 1.0]
set column_half [expr {[lindex $unit_size 1] + 0.59}]
set array_middle [expr {$y + 1.1 + $column_half}]
set y [expr {$array_middle + $column_half + 1.1}]
set y [channel i $y $nets(i) 0.9]

# taps between the select switches reach the lowest shield, so they screen the inner nodes'
# stubs for their whole length
set lowest 1e9
dict for {net span} [dict get $channels i] {
    if {[string match VSS@* $net] && [lindex $span 0] < $lowest} { set lowest [lindex $span 0]; set shield $net }
}
set rows(t) [string map [list SHIELD $shield] $rows(t)]
set y [placed t $rows(t) $y 0]
set y [channel t_g $y $nets(t_g)]
set y [channel op2_g $y $nets(op2_g) 0.9]
set y [placed op2 $rows(op2) $y 1]
set y [channel op2_sd $y $nets(op2_sd)]
set y [channel on_sd $y $nets(on_sd)]
set y [placed on $rows(on) $y 0]
set y [channel on_g $y $nets(on_g)]
set y [channel op1_sd $y $nets(op1_sd)]
set y [placed op1 $rows(op1) $y 0]
set y [channel op1_g $y $nets(op1_g)]
set y [channel sn_sd $y $nets(sn_sd)]
set y [placed sn $rows(sn) $y 0]
set y [channel sn_g $y $nets(sn_g)]
set y [channel sp_sd $y $nets(sp_sd)]
set y [placed sp $rows(sp) $y 0]
set y [channel sp_g $y $nets(sp_g)]

# array slots
set start 14.0
set left [expr {$start + 3.0}]
set wing 16
set extra 3
proc slot_x {slot} {
    global left unit
    return [expr {$left + $slot * $unit}]
}
proc column_x {k} {
    global wing extra
    if {$k < 0} { return [slot_x [expr {$k + $wing + 1}]] }
    if {$k < 2} { return [slot_x [expr {$k + $wing + 1 + $extra}]] }
    return [slot_x [expr {$k + $wing + 1 + 2 * $extra}]]
}
set middle [expr {([column_x 0] + [column_x 1]) / 2.0}]
set right_end [slot_x [expr {2 * $wing + 2 * $extra + 3}]]

# outer-plate switches, centred under the array
set width [expr {[row_width $rows(b)] - 0.7}]
row [expr {$middle - $width / 2.0}] $level(b) 1 b b_g $rows(b)

# inner-node switches, with the summing nodes' jumpers in the gap between the half and the
# select switches
set width [expr {[row_width $rows(t)] - 0.7}]
set x [expr {$middle - $width / 2.0}]
row $x $level(t) 0 i t_g $rows(t)
set sump_x [expr {$x + [row_width $rows(resets)] + [row_width $half] - 1.0}]
set sumn_x [expr {2 * $middle - $sump_x}]
set store_x [expr {$x + [row_width $rows(resets)] + [row_width [lrange $half 0 [lsearch $half {mos store_n *}]]]}]
set x [jumper_from CMC [expr {$middle + 40.0}] {i op1_g}]
jumper_from VBCM [expr {$x + 1.0}] {i op1_g}

# MIM array, drawn after the inner-node switches since its exits look for their taps. Cs of
# subtractor j is split into two columns mirrored about its side's Cf, P groups on even columns
# about Cf_P (k = 0) and N groups on odd columns about Cf_N (k = 1), so linear gradients cancel
# in Cs/Cf and the P and N columns interleave. Between the wings, three slots on each side of
# the Cf pair hold the CMFB capacitors and the hold capacitors, mirrored. A dummy column on VSS
# closes each end, so that no plate floats in the extraction. Each Cf has its output plate's exit
# towards the centre of the array, where the select row has a gap.
set cs_count [expr {[dict get $units cs] / 2}]
column [slot_x 0] $array_middle 2 VSS VSS
column [slot_x [expr {2 * $wing + 2 * $extra + 3}]] $array_middle 2 VSS VSS
column [column_x 0] $array_middle 1 SUMP CFP -1 $cf_size
column [column_x 1] $array_middle 1 SUMN CFN 1 $cf_size
for {set j 0} {$j < 8} {incr j} {
    set m [expr {$j + 1}]
    foreach k [list [expr {-2 * $m}] [expr {2 * $m}]] {
        column [column_x $k] $array_middle $cs_count INNERP$j OUTERP$j
        column [column_x [expr {$k + 1}]] $array_middle $cs_count INNERN$j OUTERN$j
    }
}
set first [expr {$wing + 1}]
set last [expr {$wing + 2 * $extra + 2}]
column [slot_x $first] $array_middle [dict get $units hold] AUXP VSS
column [slot_x $last] $array_middle [dict get $units hold] AUXN VSS
column [slot_x [expr {$first + 1}]] $array_middle [dict get $units cmfb_store] RP2 RP1 1
column [slot_x [expr {$first + 2}]] $array_middle [dict get $units cmfb_out] CMC RESP 1
column [slot_x [expr {$last - 2}]] $array_middle [dict get $units cmfb_out] CMC RESN -1
column [slot_x [expr {$last - 1}]] $array_middle [dict get $units cmfb_store] RN2 RN1 -1

# Metal4 strips on VSS between the columns screen each top plate from its neighbours' plates.
# A floating inner node picks up charge from its neighbours when they step at PH2, and that
# charge reaches the summing node.
for {set slot 0} {$slot < 2 * $wing + 2 * $extra + 3} {incr slot} {
    set sx [expr {[slot_x $slot] + $unit / 2.0}]
    set shield_y [track i $shield $sx]
    rect metal4 [expr {$sx - 0.2}] [expr {$array_middle - $column_half}] [expr {$sx + 0.2}] [expr {$shield_y + 0.25}]
    via3 $sx $shield_y
    via2 $sx $shield_y
}

# OTA, with the centre of each row's output devices over the summing nodes
foreach name {on op1} {
    set offset [expr {[row_width $rows(${name}_left)] + ([row_width $rows(${name}_centre)] - 0.7) / 2.0}]
    set x0($name) [expr {$middle - $offset}]
    set ends($name) [row $x0($name) $level($name) 0 ${name}_sd ${name}_g $rows($name)]
}
set x0(op2) [expr {$middle - ([row_width $rows(op2)] - 0.7) / 2.0}]
set ends(op2) [row $x0(op2) $level(op2) 1 op2_sd op2_g $rows(op2)]
jumper SUMP $sump_x {i op2_g}
jumper SUMN $sumn_x {i op2_g}

# The outputs rise outside the spans of the summing and aux tracks, since a crossing adds to Cf
# or feeds back through the aux pair. The aux inputs rise beside their store gates.
set reach [expr {$ends(op2) - $middle + 1.0}]
set x [jumper_from AUXP [expr {$store_x - 1.0}] {i on_g}]
jumper_from AUXN [expr {2 * $middle - $x}] {i on_g}
set x [jumper_from RESP [expr {$x - 10.0}] {i on_sd op1_sd} -1]
jumper_from RESN [expr {2 * $middle - $x}] {i on_sd op1_sd}
set x [jumper_from FN [expr {$middle + $reach}] {on_sd op2_sd}]
jumper_from FP [expr {$x + 1.0}] {on_sd op2_sd}
jumper_from TAIL [expr {$middle - $reach - 1.0}] {op2_sd op1_sd} -1
set x [jumper_from XN [expr {$middle - 6.0}] {on_sd op1_sd}]
jumper_from XP [expr {2 * $middle - $x}] {on_sd op1_sd}

# select drivers at both ends, outside the OTA, and the short's gate over its centre
set pitch 0.0
for {set j 0} {$j < 8} {incr j} {
    set pitch [expr {max($pitch, [row_width $rows(sn$j)], [row_width $rows(sp$j)])}]
}
set pitch [expr {$pitch + 4.0}]
for {set j 0} {$j < 8} {incr j} {
    set x [expr {$j < 4 ? $left + $pitch * $j : $right_end - $pitch * (8 - $j)}]
    set x1 [row $x $level(sn) 0 sn_sd sn_g $rows(sn$j)]
    set x2 [row $x $level(sp) 0 sp_sd sp_g $rows(sp$j)]
    set x [expr {max($x1, $x2) + 0.5}]
    jumper SEL$j $x {t_g sn_sd sp_sd}
    jumper SELB$j [expr {$x + 1.0}] {sn_sd sn_g sp_sd sp_g}
    jumper SELIN$j [expr {$x + 2.0}] {sn_g sp_g}
}
set x [expr {$middle - 4.0}]
set x1 [row $x $level(sn) 0 sn_sd sn_g $rows(snor)]
set x2 [row $x $level(sp) 0 sp_sd sp_g $rows(spnor)]
set x [jumper_from SH [expr {max($x1, $x2) + 0.5}] {on_g sn_sd sn_g sp_sd sp_g}]
jumper_from SHB [expr {$x + 1.0}] {op1_g sn_sd sp_sd}

# spines between the regions, left of everything
set x 1.0
foreach {net names} {
    VSS {b i t_g on_sd sn_sd}
    VDD {b i t_g op1_sd sp_sd}
    AMPS {t_g sn_g sp_g}
    PH1E {t_g sn_g sp_g}
} {
    jumper $net $x $names
    set x [expr {$x + 1.5}]
}

# The tracks of the two Cf output plates span the same stretch of the inner channel, so that
# every inner-node drop or aux exit crossing one also crosses the other.
lassign [dict get $channels i CFP] py plo phi
lassign [dict get $channels i CFN] ny nlo nhi
dict set channels i CFP [list $py [expr {min($plo, $nlo)}] [expr {max($phi, $nhi)}]]
dict set channels i CFN [list $ny [expr {min($plo, $nlo)}] [expr {max($phi, $nhi)}]]

tie_shields 1.0
draw_tracks

# PORTS AND PROBED NETS
# Each is labelled at the left end of a track that carries it.

set ports {BUSP BUSN T2 T6 T10 T14 T18 T22 T26 T30 VCMI VCM PH1E PH1EB PH1 PH1B PH2 PH2B AMPR AMPRB
    AMPS AMPSB SELIN0 SELIN1 SELIN2 SELIN3 SELIN4 SELIN5 SELIN6 SELIN7 RESP RESN VBP VCP VCN VBN_OTA
    VBCM VDD VSS}
foreach net $ports { pin $net metal2 {*}[track_end $net] }
foreach net [concat {SUMP SUMN CMC AUXP AUXN} $innerp $innern] { name_net $net metal2 {*}[track_end $net] }

# OUTPUT
select top cell
gds write $out
cd $folder
save residue_path
puts "residue_path: [box values]"
quit -noprompt
