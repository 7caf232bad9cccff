# Residue path: subtractor bank, select drivers, bus short, OTA, CMFB and feedback as one cell.
#
# Matching:
# - MIM array. Units of 4.9 x 4.9 um sit on a 6.4 um pitch in columns of two. Each Cs and Cr
#   group (four units) is split into two columns mirrored about its side's Cf: P groups on even
#   columns about Cf_P (column 0), N groups on odd columns about Cf_N (column 1), with Cf at
#   mid-height between the two rows. Every group thus shares its Cf's centroid, so linear
#   gradients cancel in Cs/Cf and Cr/Cf. P and N columns interleave, so both halves see the same
#   array. The CMFB capacitors take two mirrored slots on each side of the Cf pair, and one dummy
#   column closes each end.
# - OTA. The input pair is four two-finger devices a side in ABBAABBA order, in its own well on
#   the tail. The folding current sources alternate finger by finger in ABBA order, as do the
#   NMOS and PMOS cascodes; the PMOS current sources interleave their ten fingers.
# - Differential nets. Twin P and N devices sit in mirrored places (the inner-node switch row
#   mirrors its left half into its right with P and N exchanged), and twin tracks get the same
#   neighbours in their channel.
# Inner (summing-side) plates are the MIM top plates, reached on metal4.

set out build/layout/residue_path.gds
set folder [file dirname $out]
file mkdir $folder

load residue_path -silent
tech unlock *
snap internal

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
    set cells($key) [list $name $stripes $gates [list $x1 $y1 $x2 $y2]]
    return $cells($key)
}

# CHANNELS
# A channel holds one metal2 track a net; rows reach it on metal1, the array on metal3 or
# metal4, and jumpers between channels on metal3.

proc channel {name bottom nets {pitch 0.6}} {
    global channels shields
    set y [expr {$bottom + 0.8}]
    foreach net $nets {
        if {$net eq "."} { set y [expr {$y + $pitch}]; continue }
        if {$net eq "-"} { set net VSS@[incr shields] }
        dict set channels $name $net [list $y 1e9 -1e9]
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch + 0.8}]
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
        dict for {net span} $nets {
            lassign $span y lo hi
            if {$lo > $hi} continue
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

# a jumper at the first free place right of x; one from the inner channel runs between two
# array columns, clear of their via stacks
proc jumper_from {net x names} {
    global left unit
    set step 1.0
    if {"i" in $names} {
        set step $unit
        set x [expr {$left + $unit / 2.0 + ceil(($x - $left - $unit / 2.0) / $unit) * $unit}]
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
# An item is {mos KIND W L NF GATE {STRIPE NETS}}, {tap p|n NET}, {gap DX}, {well}, {endwell}.
# A plain row has its gates above and its sources and drains below; a flipped row the reverse.

proc row_height {items flip} {
    set above 0
    set below 0
    foreach item $items {
        if {[lindex $item 0] ne "mos"} continue
        lassign $item - kind w l nf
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
                lassign $item - kind w l nf
                set box [lindex [device_cell $kind $w $l $nf 0] 3]
                set x [expr {$x + [lindex $box 2] - [lindex $box 0] + 0.7}]
            }
        }
    }
    return $x
}

proc row {x y flip sdchannel gatechannel items} {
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
                lassign $item - kind w l nf gate nets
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

# MIM ARRAY

set unit 6.4

proc mim {cx cy} {
    rect metal3 [expr {$cx - 2.59}] [expr {$cy - 2.59}] [expr {$cx + 2.59}] [expr {$cy + 2.59}]
    rect mimcap [expr {$cx - 2.45}] [expr {$cy - 2.45}] [expr {$cx + 2.45}] [expr {$cy + 2.45}]
    rect mimcc [expr {$cx - 2.25}] [expr {$cy - 2.25}] [expr {$cx + 2.25}] [expr {$cy + 2.25}]
    rect metal4 [expr {$cx - 2.255}] [expr {$cy - 2.255}] [expr {$cx + 2.255}] [expr {$cy + 2.255}]
}

# A column of two units (or one at mid-height) with its top plate on the inner channel and its
# bottom plate on the bus channel, or beside the top plate on the inner channel ("up"); with no
# top net both plates are tied and the column has no exit.
proc column {cx ya count top bottom {up 0}} {
    global inner bus
    if {$count == 1} {
        mim $cx $ya
        set low [expr {$ya - 2.59}]
    } else {
        mim $cx [expr {$ya - 2.9}]
        mim $cx [expr {$ya + 2.9}]
        rect metal3 [expr {$cx - 2.59}] [expr {$ya - 5.49}] [expr {$cx + 2.59}] [expr {$ya + 5.49}]
        rect metal4 [expr {$cx - 0.6}] [expr {$ya - 2.9}] [expr {$cx + 0.6}] [expr {$ya + 2.9}]
        set low [expr {$ya - 5.49}]
    }
    if {$top eq ""} {
        via3 $cx $ya
        return
    }
    set ty [track $inner $top $cx]
    rect metal4 [expr {$cx - 0.6}] $ya [expr {$cx + 0.6}] [expr {$ty + 0.25}]
    via3 $cx $ty
    via2 $cx $ty
    if {$up} {
        set bx [expr {$cx + 2.05}]
        set by [track $inner $bottom $bx]
        rect metal3 [expr {$bx - 0.4}] [expr {2 * $ya - $low - 0.1}] [expr {$bx + 0.4}] [expr {$by + 0.25}]
        via2 $bx $by
        return
    }
    set by [track $bus $bottom $cx]
    rect metal3 [expr {$cx - 0.5}] [expr {$by - 0.25}] [expr {$cx + 0.5}] $low
    via2 $cx $by
}

# PORT LABELS

proc pin {net layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
    port make
}

# NETS OF EACH CHANNEL
# Every inner node runs between shield tracks ("-"), since an unselected subtractor's inner node
# moves when AMP shorts its plates and would couple into the selected one. The RA outputs and
# the folding nodes keep two empty tracks (".") from their twins and other nets instead, which
# loads them less than a shield. The summing nodes take the tracks nearest their switches.

set innerp {}
set innern {}
set refs {}
set taps {}
set sels {}
for {set j 0} {$j < 8} {incr j} {
    lappend innerp INNERP$j
    lappend innern INNERN$j
    lappend refs REFP$j REFN$j
    lappend taps T[expr {2 + 4 * $j}] T[expr {30 - 4 * $j}]
    lappend sels SEL$j
}
set taps [lsort -unique -dictionary $taps]

set nets(b_g) {PH1 PH1B AMPS AMPSB AMPR AMPRB}
set nets(b) [concat {VDD VSS} $taps $refs {BUSP BUSN}]
set nets(i) {}
foreach net $innerp { lappend nets(i) $net - }
lappend nets(i) VSS VDD . RESP . . RESN . VCM RP1 RN1 VBCM CMC RP2 RN2 -
foreach net $innern { lappend nets(i) $net - }
lappend nets(i) SUMP VCMI SUMN -
set nets(t_g) [concat {PH1E} $sels {AMPR AMPRB}]
set nets(on_sd) {VSS FN . . FP . . RESN . . RESP}
set nets(on_g) {VBN_OTA VCN}
set nets(op2_sd) {TAIL FN . . FP}
set nets(op2_g) {- SUMN - SUMP -}
set nets(op1_sd) {VDD TAIL XN . XP . . RESN . . RESP}
set nets(op1_g) {VBP VBCM CMC VCP}
set nets(sn_sd) VSS
set nets(sn_g) AMPS
set nets(sp_sd) VDD
set nets(sp_g) AMPS
for {set j 0} {$j < 8} {incr j} {
    lappend nets(sn_sd) SEL$j SELB$j N${j}_x
    lappend nets(sn_g) SELIN$j SELB$j
    lappend nets(sp_sd) SEL$j SELB$j
    lappend nets(sp_g) SELIN$j SELB$j
}
set inner i
set bus b

# ROWS OF DEVICES

# OTA
set rows(on) {{tap p VSS}}
for {set i 0} {$i < 42} {incr i} {
    set drain [expr {($i % 4 == 0 || $i % 4 == 3) ? "FN" : "FP"}]
    lappend rows(on) [list mos n 4.8 2 1 VBN_OTA [list VSS $drain]]
    if {$i % 6 == 5} { lappend rows(on) {tap p VSS} }
}
foreach device {A B B A} {
    set side [expr {$device eq "A" ? {FN RESN} : {FP RESP}}]
    lappend rows(on) [list mos n 8 1 1 VCN $side]
}
lappend rows(on) {tap p VSS}

set rows(op2) {well {tap n TAIL}}
foreach device {A B B A A B B A} {
    if {$device eq "A"} { set gate SUMN; set drain FN } else { set gate SUMP; set drain FP }
    lappend rows(op2) [list mos pl 8 0.5 2 $gate [list TAIL $drain TAIL]]
}
lappend rows(op2) {tap n TAIL} endwell

set tail {}
for {set i 0} {$i <= 32} {incr i} { lappend tail [expr {$i % 2 ? "TAIL" : "VDD"}] }
set rows(op1) [list well {tap n VDD} [list mos p 4.8 0.5 32 VBP $tail] {tap n VDD}]
foreach device {9 10 7 8 9 10 8 7 10 9} {
    set gate [expr {$device in {7 8} ? "VBCM" : "CMC"}]
    set drain [expr {$device in {7 9} ? "XN" : "XP"}]
    lappend rows(op1) [list mos p 7.5 1 1 $gate [list VDD $drain]]
}
lappend rows(op1) {tap n VDD}
foreach device {A B B A} {
    set side [expr {$device eq "A" ? {XN RESN XN} : {XP RESP XP}}]
    lappend rows(op1) [list mos pl 6 1 2 VCP $side]
}
lappend rows(op1) {tap n VDD} endwell

# reference switches and bus short, below the array
set rows(b) {}
for {set j 0} {$j < 8} {incr j} {
    set tapp T[expr {2 + 4 * $j}]
    set tapn T[expr {30 - 4 * $j}]
    lappend rows(b) [list mos nl 2 0.15 1 PH1 [list $tapn REFP$j]] \
        [list mos nl 2 0.15 1 AMPS [list REFP$j REFN$j]] \
        [list mos nl 2 0.15 1 PH1 [list REFN$j $tapp]] {tap p VSS} well \
        [list mos pl 4 0.35 1 PH1B [list $tapn REFP$j]] \
        [list mos pl 4 0.35 1 AMPSB [list REFP$j REFN$j]] \
        [list mos pl 4 0.35 1 PH1B [list REFN$j $tapp]] {tap n VDD} endwell {gap 12}
    if {$j == 3} {
        lappend rows(b) {mos nl 4 0.15 1 AMPS {BUSP BUSN}} {mos nl 4 0.15 1 AMPS {BUSP BUSN}} {tap p VSS} \
            well {mos pl 4 0.35 4 AMPSB {BUSP BUSN BUSP BUSN BUSP}} {tap n VDD} endwell {gap 12}
    }
}

# inner-node switches and the RA reset above the array: the select switches gather at the centre
# so that the summing nodes stay short, and the right half mirrors the left with P and N
# exchanged, so clock lines couple alike into both summing nodes
set rows(tl) {}
set rows(tr) {}
set rows(sl) {}
set rows(sr) {}
for {set j 0} {$j < 4} {incr j} {
    set k [expr {$j + 4}]
    lappend rows(tl) [list mos n 1 0.15 1 PH1E [list INNERP$j VCMI]] \
        [list mos n 1 0.15 1 PH1E [list VCMI INNERN$j]] {tap p VSS}
    lappend rows(tr) {tap p VSS} [list mos n 1 0.15 1 PH1E [list INNERP$k VCMI]] \
        [list mos n 1 0.15 1 PH1E [list VCMI INNERN$k]]
    lappend rows(sl) [list mos n 1 0.15 1 SEL$j [list INNERP$j SUMP]] \
        [list mos n 1 0.15 1 SEL$j [list SUMN INNERN$j]] {tap p SHIELD}
    lappend rows(sr) {tap p SHIELD} [list mos n 1 0.15 1 SEL$k [list INNERP$k SUMP]] \
        [list mos n 1 0.15 1 SEL$k [list SUMN INNERN$k]]
}

# centre of that row: the RA reset and the CMFB's switches, the N half mirroring the P half
proc mirror {items} {
    set swap {RESP RESN RESN RESP RP1 RN1 RN1 RP1 RP2 RN2 RN2 RP2 SUMP SUMN SUMN SUMP}
    set out {}
    foreach item [lreverse $items] {
        switch [lindex $item 0] {
            well { lappend out endwell }
            endwell { lappend out well }
            mos { lappend out [lreplace $item 6 6 [lmap net [lreverse [lindex $item 6]] {string map $swap $net}]] }
            default { lappend out $item }
        }
    }
    return $out
}
set half {well {tap n VDD} {mos pl 1.68 0.35 1 AMPR {VCM RP1}} {mos pl 1.68 0.35 1 AMPRB {RESP RP1}} \
    {mos pl 1.68 0.35 1 AMPR {VBCM RP2}} {mos pl 1.68 0.35 1 AMPRB {CMC RP2}} \
    {mos pl 2 0.35 1 AMPR {VCM RESP}} {mos pl 2 0.35 1 AMPR {RESP RESN}} endwell {tap p VSS} \
    {mos nl 0.84 0.15 1 AMPRB {VCM RP1}} {mos nl 0.84 0.15 1 AMPR {RESP RP1}} \
    {mos nl 0.84 0.15 1 AMPRB {VBCM RP2}} {mos nl 0.84 0.15 1 AMPR {CMC RP2}} \
    {mos nl 1 0.15 1 AMPRB {VCM RESP}} {mos n 1 0.15 1 AMPRB {VCMI SUMP}}}
set rows(tf) [concat $half {{gap 1.3}} $rows(sl) {{mos nl 2 0.15 1 AMPRB {RESP RESN}} {tap p SHIELD}} $rows(sr) \
    [mirror [concat {{gap 1.3}} $half]]]

# select drivers, one group a subtractor
set sn_items {}
set sp_items {}
for {set j 0} {$j < 8} {incr j} {
    set rows(sn$j) [list [list mos n 0.84 0.15 1 SELIN$j [list SELB$j N${j}_x]] \
        [list mos n 0.84 0.15 1 AMPS [list N${j}_x VSS]] \
        [list mos n 0.84 0.15 1 SELB$j [list SEL$j VSS]] {tap p VSS}]
    set rows(sp$j) [list well [list mos p 0.84 0.15 1 SELIN$j [list SELB$j VDD]] \
        [list mos p 0.84 0.15 1 AMPS [list VDD SELB$j]] \
        [list mos p 1.68 0.15 1 SELB$j [list SEL$j VDD]] {tap n VDD} endwell]
    lappend sn_items {*}$rows(sn$j)
    lappend sp_items {*}$rows(sp$j)
}

# FLOORPLAN
# Bottom to top: reference switches, MIM array, inner-node switches, OTA (input pair first),
# select drivers.

proc plain {name rowitems y} {
    global level
    lassign [row_height $rowitems 0] above below
    set level($name) [expr {$y + $below + 0.3}]
    return [expr {$level($name) + $above + 0.3}]
}

proc flipped {name rowitems y} {
    global level
    lassign [row_height $rowitems 1] above below
    set level($name) [expr {$y + $below + 0.3}]
    return [expr {$level($name) + $above + 0.3}]
}

set y [channel b_g 0 $nets(b_g)]
set y [flipped b $rows(b) $y]
set y [channel b $y $nets(b) 1.0]
set array_middle [expr {$y + 0.8 + 5.49}]
set y [expr {$array_middle + 5.49 + 0.8}]
set y [channel i $y $nets(i) 0.9]

# taps between the select switches reach the lowest shield, so they screen the inner nodes'
# stubs for their whole length
set lowest 1e9
dict for {net span} [dict get $channels i] {
    if {[string match VSS@* $net] && [lindex $span 0] < $lowest} { set lowest [lindex $span 0]; set shield $net }
}
set rows(tf) [string map [list SHIELD $shield] $rows(tf)]
set y [plain t [concat $rows(tl) $rows(tf) $rows(tr)] $y]
set y [channel t_g $y $nets(t_g)]
set y [channel op2_g $y $nets(op2_g) 0.9]
set y [flipped op2 $rows(op2) $y]
set y [channel op2_sd $y $nets(op2_sd)]
set y [channel on_sd $y $nets(on_sd)]
set y [plain on $rows(on) $y]
set y [channel on_g $y $nets(on_g)]
set y [channel op1_sd $y $nets(op1_sd)]
set y [plain op1 $rows(op1) $y]
set y [channel op1_g $y $nets(op1_g)]
set y [channel sn_sd $y $nets(sn_sd)]
set y [plain sn $sn_items $y]
set y [channel sn_g $y $nets(sn_g)]
set y [channel sp_sd $y $nets(sp_sd)]
set y [plain sp $sp_items $y]
set y [channel sp_g $y $nets(sp_g)]

set start 14.0
set left [expr {$start + 3.0}]
# two slots on each side of the Cf pair hold the CMFB capacitors
proc column_x {k} {
    global left unit
    set slot [expr {$k < 0 ? $k + 33 : ($k < 2 ? $k + 35 : $k + 37)}]
    return [expr {$left + $slot * $unit}]
}
set middle [expr {([column_x 0] + [column_x 1]) / 2.0}]

# MIM array: k = 0 is Cf_P and k = 1 is Cf_N
# dummies on VSS, so that no plate floats in the extraction
column [column_x -33] $array_middle 2 VSS VSS
column [column_x 34] $array_middle 2 VSS VSS
column [column_x 0] $array_middle 1 SUMP RESP 1
column [column_x 1] $array_middle 1 SUMN RESN 1
for {set j 0} {$j < 8} {incr j} {
    foreach {m plate} [list [expr {2 * $j + 1}] BUS [expr {2 * $j + 2}] REF] {
        set bottom_p [expr {$plate eq "BUS" ? "BUSP" : "REFP$j"}]
        set bottom_n [expr {$plate eq "BUS" ? "BUSN" : "REFN$j"}]
        foreach k [list [expr {-2 * $m}] [expr {2 * $m}]] {
            column [column_x $k] $array_middle 2 INNERP$j $bottom_p
            column [column_x [expr {$k + 1}]] $array_middle 2 INNERN$j $bottom_n
        }
    }
}

# CMFB capacitors beside the Cf pair, in mirrored slots
column [expr {[column_x 0] - 2 * $unit}] $array_middle 2 RP2 RP1 1
column [expr {[column_x 0] - $unit}] $array_middle 1 CMC RESP 1
column [expr {[column_x 1] + $unit}] $array_middle 1 CMC RESN 1
column [expr {[column_x 1] + 2 * $unit}] $array_middle 2 RN2 RN1 1

# switch rows
row $start $level(b) 1 b b_g $rows(b)
set width [expr {[row_width $rows(tf)] - 0.7}]
set x [expr {$middle - $width / 2.0}]
row $x $level(t) 0 i t_g $rows(tf)
set sump_x [expr {$x + [row_width $half] + 0.3}]
set sumn_x [expr {2 * $middle - $sump_x}]
row [expr {$x - 1.5 - [row_width $rows(tl)]}] $level(t) 0 i t_g $rows(tl)
row [expr {$x + $width + 1.5}] $level(t) 0 i t_g $rows(tr)
set x [jumper_from CMC [expr {$middle + 40.0}] {i op1_g}]
jumper_from VBCM [expr {$x + 1.0}] {i op1_g}

# select drivers
for {set j 0} {$j < 8} {incr j} {
    set x [expr {$j < 4 ? $start + 10.0 + 20.0 * $j : [column_x 22] + 20.0 * ($j - 4)}]
    set x1 [row $x $level(sn) 0 sn_sd sn_g $rows(sn$j)]
    set x2 [row $x $level(sp) 0 sp_sd sp_g $rows(sp$j)]
    set x [expr {max($x1, $x2) + 0.5}]
    jumper SEL$j $x {t_g sn_sd sp_sd}
    jumper SELB$j [expr {$x + 1.0}] {sn_sd sn_g sp_sd sp_g}
    jumper SELIN$j [expr {$x + 2.0}] {sn_g sp_g}
}

# OTA, centred over the summing nodes
foreach name {on op2 op1} {
    set ends($name) [row [expr {$middle - [row_width $rows($name)] / 2.0}] $level($name) [expr {$name eq "op2"}] \
        ${name}_sd ${name}_g $rows($name)]
}
jumper SUMP $sump_x {i op2_g}
jumper SUMN $sumn_x {i op2_g}
set x [expr {max($ends(on), $ends(op2), $ends(op1)) + 1.0}]
set x [jumper_from FN $x {on_sd op2_sd}]
set x [jumper_from FP [expr {$x + 1.0}] {on_sd op2_sd}]
set x [jumper_from TAIL [expr {$x + 1.0}] {op2_sd op1_sd}]
set x [jumper_from RESN [expr {$x + 1.0}] {i on_sd op1_sd}]
jumper_from RESP [expr {$x + 1.5}] {i on_sd op1_sd}

# spines between the regions, left of everything
set x 1.0
foreach {net names} {
    VSS {b i on_sd sn_sd}
    VDD {b i op1_sd sp_sd}
    AMPR {b_g t_g}
    AMPRB {b_g t_g}
    AMPS {b_g sn_g sp_g}
} {
    jumper $net $x $names
    set x [expr {$x + 1.5}]
}


tie_shields 1.0
draw_tracks

# PORTS
# Each port is labelled at the left end of a track that carries it.

set ports {BUSP BUSN T2 T6 T10 T14 T18 T22 T26 T30 VCMI VCM PH1E PH1 PH1B AMPR AMPRB AMPS AMPSB
    SELIN0 SELIN1 SELIN2 SELIN3 SELIN4 SELIN5 SELIN6 SELIN7 RESP RESN VBP VCP VCN VBN_OTA VBCM VDD VSS}
foreach net $ports {
    set found 0
    dict for {name tracks} $channels {
        if {[dict exists $tracks $net]} {
            lassign [dict get $tracks $net] ty lo hi
            if {$lo > $hi} continue
            pin $net metal2 [expr {$lo + 0.15}] $ty
            set found 1
            break
        }
    }
    if {!$found} { error "port $net has no track" }
}

# PH1EB reaches no device in this cell
rect metal2 0.5 -2.0 2.0 -1.7
pin PH1EB metal2 1.25 -1.85

# OUTPUT
select top cell
gds write $out
cd $folder
save residue_path
puts "residue_path: [box values]"
quit -noprompt
