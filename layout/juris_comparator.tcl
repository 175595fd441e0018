set cell juris_comparator
set unit juris_trim_unit
set pitch 0.5                ;# channel track pitch
set column 3.3               ;# trim column pitch, set by the TopMetal1 spacing
set unitsize 1.61            ;# trim unit side

# TRIM UNIT
# Magic's cap_cmim stops at 2 um, so the unit comes from the kit's KLayout PCell.
exec klayout -zz -rd output=build/gds/$unit.gds -rd size=${unitsize}u -r layout/juris_comparator_unit.py
drc off
gds readonly true
gds read build/gds/$unit.gds
load $cell -silent
units microns

# HELPERS
proc f {value} {format %.3f $value}

proc rect {layer x1 y1 x2 y2} {
    box values [f [expr {min($x1, $x2)}]] [f [expr {min($y1, $y2)}]] \
        [f [expr {max($x1, $x2)}]] [f [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y1 y2 {half 0.1}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# A riser is a Metal3 strap from a device to its track, which is Metal4.
set risers {}
proc riser {chan net x y1 y2} {
    lappend ::risers [list $chan $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# TRANSISTORS
# Every device has its top gate contacts joined, one side of its stripes strapped on Metal3
# over the gate row and the other side under the diffusion. Stripe 0 is even. The gate
# leaves through a stack just past the last stripe. A flipped device turns its gate down.
proc fet {name type x0 base w l nf even odd gate {evendir up} {flip 0} {tie 0} {stack 0.5}} {
    global gatechan basechan
    if {$w < 0.3} {
        set pitch [expr {$l + 0.44}]
        set diffbot -0.285
        set stubbot -0.245
        set stubtop 0.045
        set yg [expr {$l > 1 ? 0.205 : 0.235}]
    } else {
        set pitch [expr {$l + 0.38}]
        set diffbot [expr {-0.095 - $w / 2.0}]
        set stubbot [expr {$diffbot + 0.03}]
        set stubtop [expr {-0.095 + $w / 2.0 - 0.03}]
        set yg [expr {-0.095 + $w / 2.0 + 0.22}]
    }
    set s [expr {$flip ? -1 : 1}]
    set ox [expr {$x0 + $nf * $pitch / 2.0}]
    set oy [expr {$base - $s * $diffbot}]

    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 topc 1 botc 0 \
        viagate 0 conn_gates 1
    set def [instance list celldef $name]
    delete
    # The generator runs a long narrow gate's contact over both stripes, closer than M1.b
    # allows, so the contact is cut back to 0.6 um in the middle.
    if {$l >= 1 && $w < 0.3} {
        load $def -silent
        box values [f [expr {0.05 - $l / 2.0}]] [f [expr {$yg - 0.08}]] [f [expr {$l / 2.0 - 0.05}]] [f [expr {$yg + 0.08}]]
        erase pc
        paint poly
        box values [f [expr {-0.4 - $l / 2.0}]] [f [expr {$yg - 0.08}]] [f [expr {$l / 2.0 + 0.4}]] [f [expr {$yg + 0.08}]]
        erase metal1
        box values -0.3 [f [expr {$yg - 0.08}]] 0.3 [f [expr {$yg + 0.08}]]
        paint pc
        load $::cell -silent
    }
    # Wide stripes keep Metal2 only at the end that is strapped, to cut drain to source coupling
    if {$w >= 4} {
        load $def -silent
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {($i - $nf / 2.0) * $pitch}]
            if {($i % 2 == 0) == ($evendir eq "up")} {
                set cut [list [expr {$stubbot - 0.05}] [expr {$stubtop - 0.5}]]
                set keep [list [expr {$stubbot + 0.04}] [expr {$stubtop - 0.5}]]
            } else {
                set cut [list [expr {$stubbot + 0.5}] [expr {$stubtop + 0.05}]]
                set keep [list [expr {$stubbot + 0.5}] [expr {$stubtop - 0.04}]]
            }
            box values [f [expr {$x - 0.1}]] [f [lindex $cut 0]] [f [expr {$x + 0.1}]] [f [lindex $cut 1]]
            erase via1
            erase metal2
            box values [f [expr {$x - 0.1}]] [f [lindex $keep 0]] [f [expr {$x + 0.1}]] [f [lindex $keep 1]]
            paint metal1
        }
        load $::cell -silent
    }
    if {$flip} {
        getcell $def v child 0 0 parent [f $ox]um [f $oy]um
    } else {
        getcell $def child 0 0 parent [f $ox]um [f $oy]um
    }

    set top1 [expr {$oy + $s * ($yg + 0.3)}]
    set top2 [expr {$oy + $s * ($yg + 0.5)}]
    set bot1 [expr {$oy + $s * ($diffbot - 0.45)}]
    set bot2 [expr {$oy + $s * ($diffbot - 0.65)}]
    set xlast [expr {$x0 + $nf * $pitch}]
    set xr [expr {$xlast + $stack}]

    # A long gate takes its stack on its own contact, clear of both stripes
    if {$l >= 1} { set xr [expr {$x0 + $pitch / 2.0}] }

    # STRIPES
    set upx {}
    set downx {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        if {$w < 0.45} {
            rect metal1 [expr {$x - 0.1}] [expr {$oy + $s * ($stubbot - 0.2)}] [expr {$x + 0.1}] [expr {$oy + $s * ($stubbot + 0.1)}]
        }
        set dir [expr {$i % 2 == 0 ? $evendir : ($evendir eq "up" ? "down" : "up")}]
        if {$dir eq "up"} {
            rect metal2 [expr {$x - 0.1}] [expr {$oy + $s * ($stubtop - 0.1)}] \
                [expr {$x + 0.1}] [expr {$oy + $s * ($yg + 0.55)}]
            via via2 $x $top1 $top2
            lappend upx $x
        } else {
            rect metal2 [expr {$x - 0.1}] [expr {$oy + $s * ($diffbot - 0.7)}] \
                [expr {$x + 0.1}] [expr {$oy + $s * ($stubbot + 0.1)}]
            via via2 $x $bot1 $bot2
            lappend downx $x
        }
    }
    set upnet [expr {$evendir eq "up" ? $even : $odd}]
    set downnet [expr {$evendir eq "up" ? $odd : $even}]
    set upend [expr {$tie ? $xr : [lindex $upx end]}]
    set downend [expr {$tie ? $xr : [lindex $downx end]}]
    rect metal3 [expr {[lindex $upx 0] - 0.15}] $top1 [expr {$upend + 0.15}] $top2
    rect metal3 [expr {[lindex $downx 0] - 0.15}] $bot1 [expr {$downend + 0.15}] $bot2

    # GATE
    set xg [expr {$nf == 1 ? $x0 + $pitch / 2.0 : $xlast}]
    if {$l < 1} {
        rect metal1 $xg [expr {$oy + $s * ($yg - 0.08)}] [expr {$xr + 0.15}] [expr {$oy + $s * ($yg + 0.11)}]
    }
    set g1 [expr {$oy + $s * ($yg - 0.1)}]
    set g2 [expr {$oy + $s * ($yg + 0.1)}]
    rect metal1 [expr {$xr - 0.15}] [expr {$oy + $s * ($yg - 0.13)}] [expr {$xr + 0.15}] [expr {$oy + $s * ($yg + 0.13)}]
    via via1 $xr $g1 $g2
    rect metal2 [expr {$xr - 0.15}] [expr {$oy + $s * ($yg - 0.25)}] [expr {$xr + 0.15}] [expr {$oy + $s * ($yg + 0.25)}]
    via via2 $xr $g1 $g2

    if {$tie} {
        rect metal3 [expr {$xr - 0.1}] $bot2 [expr {$xr + 0.1}] $top2
        riser $basechan $even $xr $bot1 $bot2
    } else {
        riser $gatechan $gate $xr $g1 $g2
        riser $gatechan $upnet [lindex $upx 0] $top1 $top2
        if {$basechan ne "-"} { riser $basechan $downnet [lindex $downx 0] $bot1 $bot2 }
    }
    return [expr {$xlast + 1.5}]
}

# Row of devices from a cursor. Each item: name type w l nf even odd gate evendir tie. The gate
# stack stands stack past the last stripe. With align set, every device is moved so that its
# channel edge lines up with that of a device this wide.
proc row {items x base flip {stack 0.5} {align ""}} {
    foreach item $items {
        lassign $item name type w l nf even odd gate evendir tie
        if {$name eq "gap"} {
            set x [expr {$x + $type}]
            continue
        }
        if {$evendir eq ""} { set evendir up }
        if {$tie eq ""} { set tie 0 }
        set ::placed($name) $x
        set b $base
        if {$align ne "" && $w >= 0.3} {
            set b [expr {$flip ? $base - $align + $w : $base + $align - $w}]
        }
        set x [fet $name $type $x $b $w $l $nf $even $odd $gate $evendir $flip $tie $stack]
    }
    return $x
}

proc rowwidth {items} {
    set x 0
    foreach item $items {
        lassign $item name type w l nf
        if {$name eq "gap"} {
            set x [expr {$x + $type}]
            continue
        }
        set pitch [expr {$w < 0.3 ? $l + 0.44 : $l + 0.38}]
        set x [expr {$x + $nf * $pitch + 1.5}]
    }
    return $x
}

# Substrate or well tap strip, strapped on Metal1 with stacks at the given places.
proc tap {kind x1 x2 y1 net chan places} {
    if {$kind eq "p"} {
        rect psd [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y1 + 0.4}]
        rect psc $x1 $y1 $x2 [expr {$y1 + 0.3}]
    } else {
        rect nsd [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y1 + 0.4}]
        rect nsc $x1 $y1 $x2 [expr {$y1 + 0.3}]
    }
    set v1 [expr {$y1 + 0.05}]
    set v2 [expr {$y1 + 0.25}]
    foreach x $places {
        via via1 $x $v1 $v2
        rect metal2 [expr {$x - 0.15}] [expr {$v1 - 0.15}] [expr {$x + 0.15}] [expr {$v2 + 0.15}]
        via via2 $x $v1 $v2
        riser $chan $net $x $v1 $v2
    }
}

# Straps that the rows placed since risers index first dropped on one net of one channel
proc strapped {first chan net} {
    set places {}
    foreach r [lrange $::risers $first end] {
        lassign $r c n x
        if {$c eq $chan && $n eq $net} { lappend places $x }
    }
    return $places
}

# CHANNELS
# Tracks are Metal4. A name after a colon is a second track of that net, and a slot that
# lists several names holds them side by side, each over its own stretch of the channel.
proc channel {name base nets} {
    set ::chanbase($name) $base
    set ::channets($name) $nets
}

proc slot {chan name} {
    set k 0
    foreach entry $::channets($chan) {
        if {[lsearch -exact $entry $name] >= 0} { return $k }
        incr k
    }
    error "no slot for $name in $chan"
}

proc track {chan net {near ""}} {
    set best ""
    set k 0
    foreach entry $::channets($chan) {
        foreach name $entry {
            if {$name eq $net || ([string first : $net] < 0 && [lindex [split $name :] 0] eq $net)} {
                set y [expr {$::chanbase($chan) + $k * $::pitch}]
                if {$best eq "" || ($near ne "" && abs($y - $near) < abs($best - $near))} {
                    set best $y
                    set ::lasttrack $name
                }
            }
        }
        incr k
    }
    if {$best eq ""} { error "no track for $net in $chan" }
    return $best
}

proc reach {chan name x} {
    lappend ::reach($chan,$name) $x
}

# Metal5 spine joining the tracks of one net in several channels.
proc spine {net x chans {ylow ""} {yhigh ""}} {
    set ys {}
    foreach chan $chans {
        lassign [split $chan :] chan alias
        set name [expr {$alias eq "" ? $net : "$net:$alias"}]
        set y [expr {$::chanbase($chan) + [slot $chan $name] * $::pitch}]
        via via4 $x $y [expr {$y + 0.2}]
        reach $chan $name $x
        lappend ys $y
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.05}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    if {$ylow ne ""} { set y1 [expr {min($y1, $ylow)}] }
    if {$yhigh ne ""} { set y2 [expr {max($y2, $yhigh)}] }
    via metal5 $x $y1 $y2
    lappend ::spines [list $net $x $y1 $y2]
}

# TopMetal2 strap dropping onto a track
proc drop {net x chan} {
    set y [track $chan $net]
    via via4 $x $y [expr {$y + 0.2}]
    rect via6 [expr {$x - 1.0}] [expr {$y - 0.9}] [expr {$x + 1.0}] [expr {$y + 1.1}]
    rect metal5 [expr {$x - 0.82}] [expr {$y - 0.72}] [expr {$x + 0.82}] [expr {$y + 0.92}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.21}] [expr {$x + 0.31}] [expr {$y + 0.41}]
    reach $chan $net $x
}

# Mirror the tracks of a matched pair of nets about the centre line, so that each runs as far
# as the other does on the far side.
proc mirror {chan netp netn} {
    foreach {a b} [list $netp $netn $netn $netp] {
        set xs {}
        foreach r $::risers {
            lassign $r c net x
            if {$c eq $chan && $net eq $a} { lappend xs $x }
        }
        if {[info exists ::reach($chan,$a)]} { lappend xs {*}$::reach($chan,$a) }
        lappend far($b) [expr {-[tcl::mathfunc::min {*}$xs]}] [expr {-[tcl::mathfunc::max {*}$xs]}]
    }
    foreach net [list $netp $netn] {
        foreach x $far($net) { reach $chan $net $x }
    }
}

# MIM capacitor centred at x y. The top plate leaves on a TopMetal1 tab past the left edge of
# the bottom plate and drops to a Metal5 pad, whose x is returned.
proc mim {name size x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent [f $x]um [f $y]um
    set h [expr {$size / 2.0}]
    set px [expr {$x - $h - 2.0}]
    rect metal6 [expr {$px - 0.82}] [expr {$y - 1.0}] [expr {$x - $h + 1.0}] [expr {$y + 1.0}]
    rect metal5 [expr {$px - 0.52}] [expr {$y - 0.52}] [expr {$px + 0.52}] [expr {$y + 0.52}]
    rect via5 [expr {$px - 0.31}] [expr {$y - 0.31}] [expr {$px + 0.31}] [expr {$y + 0.31}]
    return $px
}

proc route {} {
    set segments {}
    foreach r $::risers {
        lassign $r chan net x y1 y2
        set yt [track $chan $net [expr {($y1 + $y2) / 2.0}]]
        set name $::lasttrack
        set lo [expr {min($y1 - 0.05, $yt - 0.05)}]
        set hi [expr {max($y2 + 0.05, $yt + 0.25)}]
        via metal3 $x $lo $hi
        via via3 $x $yt [expr {$yt + 0.2}]
        reach $chan $name $x
        lappend segments [list $chan [lindex [split $net :] 0] $x $lo $hi]
    }
    foreach key [array names ::reach] {
        lassign [split $key ,] chan name
        set k [slot $chan $name]
        set y [expr {$::chanbase($chan) + $k * $::pitch}]
        set xs $::reach($key)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.8)}]
        rect metal4 $x1 $y $x2 [expr {$y + 0.2}]
        set ::trackx($chan,$name) $x1
        lappend stretches($chan,$k) [list $name $x1 $x2]
    }

    # Nets sharing a slot closer than Metal4 spacing
    foreach key [array names stretches] {
        set list $stretches($key)
        set n [llength $list]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] n1 a1 b1
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $list $j] n2 a2 b2
                if {$a1 < $b2 + 0.21 && $a2 < $b1 + 0.21} {
                    puts "CONFLICT track $key $n1 $n2"
                }
            }
        }
    }

    # Spines of different nets closer than Metal5 spacing
    set n [llength $::spines]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $::spines $i] n1 x1 a1 b1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $::spines $j] n2 x2 a2 b2
            if {$n1 ne $n2 && abs($x1 - $x2) < 0.41 && $a1 < $b2 + 0.21 && $a2 < $b1 + 0.21} {
                puts "CONFLICT spine $n1 $n2 at [f $x1]"
            }
        }
    }

    # Straps of different nets closer than Metal3 spacing
    set n [llength $segments]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $segments $i] c1 n1 x1 a1 b1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $segments $j] c2 n2 x2 a2 b2
            if {$n1 eq $n2 || abs($x1 - $x2) >= 0.41} continue
            if {$a1 < $b2 + 0.21 && $a2 < $b1 + 0.21} {
                puts "CONFLICT $c1 $n1 $n2 at [f $x1] [f $x2] y [f $a1]-[f $b1] [f $a2]-[f $b2]"
            }
        }
    }
}

# FLOORPLAN
set ybase(switch) 9.6
channel ch1 12.0 {VSS VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trimb0 trimb1 trimb2 trimb3 trimb4
    tailon1 stackp stackn readya readyb vref VSS:3 midp midn VSS:2}
set ybase(nlogic) 23.8
# The clock, trim and bias logic keeps a track on each side of the channel for every net its
# two rows share, joined by a spine. The latch block beside it has short rows close together
# and one track a net in the lower slots, where the integrating, latch and middle nodes lie
# between static tracks. The start-up devices right of the block reuse the lower slots, and
# their stretch of pbias (pbias:3) reaches ch4 by a spine of its own, apart from the logic's
# (pbias:1). A dash is an empty slot.
set shared {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trimb0 trimb1 trimb2 trimb3 trimb4 CLKC clkb clkd
    tailon tailonb}
set lower {VSS {intp undecidedm biasok TRIM0} {VSS:3 RDY TRIM1} {intn OUTP startkick TRIM2}
    {VSS:4 OUTN TRIM3} {latchs setp pbias:3 TRIM4} {VSS:5 undecided trimb0} {latp setn trimb1}
    {VSS:6 trimb2} {latn trimb3} {VSS:7 trimb4} midp {midn tailonb} {reset tailon} clkd decp decn
    CLKC clkb VSS:8 loop vref pbias:1}
set upper {tailon:2 tailonb:2 clkb:2 trimb4:2 CLKC:2 trimb3:2 trimb2:2 trimb1:2 trimb0:2 TRIM4:2
    TRIM3:2 TRIM2:2 clkd:2 TRIM1:2 TRIM0:2}
channel ch2 29.2 [concat $lower [lrepeat [expr {60 - [llength $lower] - [llength $upper]}] -] $upper]
set ybase(block) [expr {29.2 + [slot ch2 decn] * $pitch + 3.2}]
channel chv [expr {$ybase(block) + 2.4}] {VDD undecided}
set ybase(plogic) 64.7
channel ch3 67.1 {VDD spare srcp srcn VDD:2}
set ybase(analog) 71.2
channel ch4 82.6 {tailp tailn tailon tailonb INP INN VSS:3 intp VSS:4 intn VSS:5 loop pbias VDD vref
    VSS srcp srcn}
set ybase(long) [expr {82.6 + [llength $channets(ch4)] * $pitch + 1.5}]
channel ch5 [expr {$ybase(long) + 2.4}] {VDD vref VSS srcp srcn}
set ybase(top) [expr {$ybase(long) + 2.4 + [llength $channets(ch5)] * $pitch + 1.0}]

# TRIM ARRAY
# Columns alternate intp (even) and intn (odd) and mirror about the centre line, each
# column holding two units of one bit with a switch and plate of its own. The outer columns
# hold bit 0 over the dummy unit.
set bits {mixed 4 3 4 4 2 4 3 4 1 4 3 4 2 3 4}
# The bottom plates of the outer columns' two units are kept 0.27 um apart, over the Metal5
# spacing, and the intn bus sits above the intp columns' TopMetal1 by the TopMetal1 spacing.
set unitspace [expr {$unitsize + 1.47}]
set ptop [expr {$unitspace + $unitsize + 0.16}]
set nbus [expr {$ptop + 1.7}]
set ntop [expr {$nbus + 1.7}]
proc columnx {i} { expr {($i - 15.5) * $::column} }

set gatechan ch1
set basechan -
for {set i 0} {$i < 32} {incr i} {
    set x [columnx $i]
    set bit [lindex $bits [expr {$i < 16 ? $i : 31 - $i}]]
    set side [expr {$i % 2 == 0 ? "p" : "n"}]
    set node [expr {$side eq "p" ? "intp" : "intn"}]
    set half [expr {$unitsize / 2.0}]
    set top [expr {$unitspace + $unitsize + 0.6}]
    foreach j {0 1} {
        getcell $unit child 0 0 parent [f [expr {$x - $half}]]um [f [expr {$j * $unitspace}]]um
    }
    if {$bit eq "mixed"} {
        set bit 0
        set nf 2
        rect metal5 [expr {$x - $half - 0.6}] [expr {$unitspace - 0.6}] [expr {$x + $half + 0.6}] $top
        rect metal5 [expr {$x - $half - 0.6}] -0.6 [expr {$x + $half + 0.6}] [expr {$unitsize + 0.6}]
    } else {
        set nf 4
        rect metal5 [expr {$x - $half - 0.6}] -0.6 [expr {$x + $half + 0.6}] $top
    }
    set gate [expr {$side eq "p" ? "TRIM$bit" : "trimb$bit"}]
    set plate plate$side$bit
    if {$bit >= 2} {
        set plate ${plate}_[expr {[incr columns($side$bit)] - 1}]
    }
    set x0 [expr {$x - $nf * 0.285}]
    fet xtrims$side${bit}_$i sg13_lv_nmos $x0 $ybase(switch) 0.15 0.13 $nf $plate VSS $gate down
    set tapx($i) [expr {$x0 + 0.57}]
    set platex [expr {$x0 + 1.14}]
    set y [expr {$ybase(switch) - 0.65}]
    via via3 $platex $y [expr {$y + 0.2}]
    rect metal4 [expr {$platex - 0.15}] [expr {$y - 0.15}] [expr {$platex + 0.15}] [expr {$y + 0.35}]
    via via4 $platex $y [expr {$y + 0.2}]
    rect metal5 [expr {$platex - 0.3}] [expr {$top - 0.01}] [expr {$platex + 0.3}] [expr {$y + 0.25}]

    # Top plates: intp columns reach down to their bus, intn columns up to theirs
    if {$side eq "p"} {
        rect metal6 [expr {$x - 0.82}] -3.7 [expr {$x + 0.82}] $ptop
    } else {
        rect metal6 [expr {$x - 0.82}] -0.36 [expr {$x + 0.82}] $ntop
    }
}

# Dummy units: switches outside the array, plates brought out sideways on Metal5
foreach {name side x0 platex gate} {
    xdummysp p -55.02 -53.88 VSS
    xdummysn n 53.88 53.88 VDD
} {
    fet $name sg13_lv_nmos $x0 $ybase(switch) 0.15 0.13 2 dummy$side VSS $gate down
    set y [expr {$ybase(switch) - 0.65}]
    via via3 $platex $y [expr {$y + 0.2}]
    rect metal4 [expr {$platex - 0.15}] [expr {$y - 0.15}] [expr {$platex + 0.15}] [expr {$y + 0.35}]
    via via4 $platex $y [expr {$y + 0.2}]
    rect metal5 [expr {$platex - 0.15}] 0 [expr {$platex + 0.15}] [expr {$y + 0.25}]
    set tapx($name) [expr {$x0 + 0.57}]
}
rect metal5 -54.03 0 -52.0 0.6
rect metal5 52.0 0 54.03 0.6
tap p -55.6 55.6 [expr {$ybase(switch) + 1.6}] VSS ch1 [lmap key [array names tapx] {set tapx($key)}]

# Fixed capacitors and top-plate buses
foreach {name x} {xfixp -58.5 xfixn 58.5} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w 2 l 2
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent [f $x]um 1.5um
}
rect metal6 -59.5 -3.7 -57.5 2.5
rect metal6 -59.5 -3.7 48.67 -2.05
rect metal6 57.5 0.5 59.5 $ntop
rect metal6 -48.99 $nbus 59.5 $ntop

# CLOCK, TRIM AND BIAS LOGIC
set n sg13_lv_nmos
set p sg13_lv_pmos
set nmain {}
set pmain {}
foreach bit {4 3 2 1 0} {
    lappend nmain [list xtrimi${bit}n $n 0.3 0.13 1 trimb$bit VSS TRIM$bit]
    lappend pmain [list xtrimi${bit}p $p 0.6 0.13 1 trimb$bit VDD TRIM$bit]
}
lappend nmain \
    [list xb1 $n 0.3 2 1 loop VSS vref] \
    [list xb2 $n 2 0.5 1 pbias:1 vref loop] \
    [list xclk1n $n 1 0.13 1 clkb VSS CLKC] \
    [list xclk2n $n 2 0.13 1 clkd VSS clkb] \
    [list xtonn1 $n 2 0.13 2 tailon tailon1 CLKC] \
    [list xtonbn $n 1 0.13 1 tailonb VSS tailon]
lappend pmain \
    [list xclk1p $p 2 0.13 1 clkb VDD CLKC] \
    [list xclk2p $p 4 0.13 1 clkd VDD clkb] \
    [list xtonp1 $p 1.5 0.13 1 tailon VDD CLKC] \
    [list xtonbp $p 2 0.13 1 tailonb VDD tailon]

# LATCH BLOCK
# Each NMOS sits under the PMOS of its own gate, so the straps of the two rows that meet at
# one place belong to one net. The centre is mirror-symmetric about x = 0: both latch pairs
# are ABBA between dummies, with the buffers, resets and tail halves in mirrored slots.
set slotwidth 2.01            ;# one single-finger device and its spacing
set nlogic [list \
    [list xtonn2 $n 2 0.13 2 VSS tailon1 undecided] \
    [list xundn1 $n 0.5 0.13 1 undecided VSS decp] \
    [list xundn2 $n 0.5 0.13 1 undecided VSS decn] \
    [list xrdyn2 $n 1 0.13 1 readya VSS setn down] \
    [list xrdyn1 $n 1 0.13 1 RDY readya setp] \
    [list xrdyn3 $n 1 0.13 1 RDY readyb setn] \
    [list xrdyn4 $n 1 0.13 1 readyb VSS setp down] \
    [list xsrpn1 $n 1 0.13 1 OUTP stackp setp] \
    [list xsrpn2 $n 1 0.13 1 stackp VSS OUTN down] \
    [list xsrnn2 $n 1 0.13 1 stackn VSS OUTP down] \
    [list xsrnn1 $n 1 0.13 1 OUTN stackn setn] \
    [list xbuf2pn $n 0.8 0.13 1 setp VSS decp] \
    [list xbuf2nn $n 0.8 0.13 1 setn VSS decn]]
# The series PMOS of the NOR put undecidedm on the channel and undecided over the row
set plogic [list \
    [list xtonp2 $p 1.5 0.13 1 tailon VDD undecided] \
    [list gap 0.51] \
    [list xundp1 $p 1 0.13 1 undecided undecidedm decp down] \
    [list xundp2 $p 1 0.13 1 VDD undecidedm decn down] \
    [list xrdyp2 $p 1.2 0.13 1 RDY VDD setn] \
    [list xrdyp1 $p 1.2 0.13 1 RDY VDD setp] \
    [list gap $slotwidth] \
    [list gap $slotwidth] \
    [list xsrpp1 $p 0.6 0.13 1 OUTP VDD setp] \
    [list xsrpp2 $p 0.6 0.13 1 OUTP VDD OUTN] \
    [list xsrnp2 $p 0.6 0.13 1 OUTN VDD OUTP] \
    [list xsrnp1 $p 0.6 0.13 1 OUTN VDD setn] \
    [list xbuf2pp $p 1.6 0.13 1 setp VDD decp] \
    [list xbuf2np $p 1.6 0.13 1 setn VDD decn]]
set ncentre [list \
    [list xltail_a $n 4 0.13 1 VSS latchs clkd down] \
    [list xresetp $n 1 0.13 1 intp VSS reset] \
    [list xbuf1pn $n 0.4 0.13 1 decp VSS latp] \
    [list xldummy1 $n 2 0.13 1 VSS VSS VSS up 1] \
    [list xlinp_a $n 2 0.13 1 midp latchs intp down] \
    [list xlinn_a $n 2 0.13 1 midn latchs intn down] \
    [list xldummy2 $n 2 0.13 1 VSS VSS VSS up 1] \
    [list xlnp_a $n 1.5 0.13 1 midp latp latn down] \
    [list xlnn_a $n 1.5 0.13 1 midn latn latp down] \
    [list xlnn_b $n 1.5 0.13 1 midn latn latp down] \
    [list xlnp_b $n 1.5 0.13 1 midp latp latn down] \
    [list xldummy3 $n 2 0.13 1 VSS VSS VSS up 1] \
    [list xlinn_b $n 2 0.13 1 midn latchs intn down] \
    [list xlinp_b $n 2 0.13 1 midp latchs intp down] \
    [list xldummy4 $n 2 0.13 1 VSS VSS VSS up 1] \
    [list xbuf1nn $n 0.4 0.13 1 decn VSS latn] \
    [list xresetn $n 1 0.13 1 intn VSS reset] \
    [list xltail_b $n 4 0.13 1 VSS latchs clkd down] \
    [list xclk3n $n 0.5 0.13 1 reset VSS clkd]]
set pcentre [list \
    [list gap [expr {2 * $slotwidth}]] \
    [list xbuf1pp $p 0.8 0.13 1 decp VDD latp] \
    [list xlpdummy1 $p 0.3 0.13 1 VDD VDD VDD up 1] \
    [list xpremp $p 0.3 0.13 1 midp VDD clkd] \
    [list xprep $p 0.6 0.13 1 latp VDD clkd] \
    [list xlpdummy2 $p 0.75 0.13 1 VDD VDD VDD up 1] \
    [list xlpp_a $p 0.75 0.13 1 latp VDD latn] \
    [list xlpn_a $p 0.75 0.13 1 latn VDD latp] \
    [list xlpn_b $p 0.75 0.13 1 latn VDD latp] \
    [list xlpp_b $p 0.75 0.13 1 latp VDD latn] \
    [list xlpdummy3 $p 0.75 0.13 1 VDD VDD VDD up 1] \
    [list xpren $p 0.6 0.13 1 latn VDD clkd] \
    [list xpremn $p 0.3 0.13 1 midn VDD clkd] \
    [list xlpdummy4 $p 0.3 0.13 1 VDD VDD VDD up 1] \
    [list xbuf1np $p 0.8 0.13 1 decn VDD latn] \
    [list gap [expr {2 * $slotwidth}]] \
    [list xclk3p $p 1 0.13 1 reset VDD clkd]]

# START-UP
# The kick sits right of the block, under its capacitors, and keeps its nets off the logic rows
set nstartup [list \
    [list xsink $n 0.15 10 1 biasok VSS startkick] \
    [list xkickin $n 0.15 0.13 1 startkick VSS biasok] \
    [list xkick $n 0.3 1 1 pbias:3 VSS startkick]]
set pstartup [list \
    [list xsense $p 0.6 0.5 1 biasok VDD pbias:3] \
    [list gap [expr {[rowwidth [lrange $nstartup 0 0]] - [rowwidth [list [list xsense $p 0.6 0.5 1]]]}]] \
    [list xkickip $p 0.15 0.13 1 startkick VDD biasok]]

# Slot k of the centre has its diffusion centred on (k - 8.5) slot widths
set centrex [expr {-8.5 * $slotwidth - 0.255}]
set blockx [expr {$centrex - [rowwidth $nlogic]}]
set mainx [expr {$blockx - 2.0 - [rowwidth $nmain]}]

# NMOS ROW
set gatechan ch2
set basechan ch1
set first [llength $risers]
set nstart $mainx
row $nmain $mainx $ybase(nlogic) 0
# Inside the block the devices meet the channel at one height and the gate stacks stand
# clear of the drain straps, which cut latch wiring and its coupling.
set nend [row [concat $nlogic $ncentre] $blockx $ybase(nlogic) 0 0.7 4]
set startx [expr {$nend + 1.0}]
set nend [row $nstartup $startx $ybase(nlogic) 0]
set places [strapped $first ch1 VSS]
tap p [expr {$nstart - 0.5}] [expr {$nend - 0.5}] [expr {$ybase(nlogic) - 1.5}] VSS ch1 $places

# PMOS ROWS
set basechan ch3
set first [llength $risers]
set pstart [expr {$blockx - 2.0 - [rowwidth $pmain]}]
set pend [row $pmain $pstart $ybase(plogic) 1]
for {set k $first} {$k < [llength $risers]} {incr k} {
    lassign [lindex $risers $k] chan net
    if {$chan eq "ch2" && [lsearch -exact $shared $net] >= 0} {
        lset risers $k 1 $net:2
    }
}
set places [strapped $first ch3 VDD]
rect nwell [expr {$pstart - 1.2}] [expr {$ybase(plogic) - 5.6}] [expr {$pend + 0.2}] [expr {$ybase(plogic) + 1.9}]
tap n [expr {$pstart - 0.5}] [expr {$pend - 0.5}] [expr {$ybase(plogic) + 1.2}] VDD ch3 $places

set basechan chv
set first [llength $risers]
row [concat $plogic $pcentre] $blockx $ybase(block) 1 0.7 1.6
set bend [row $pstartup $startx $ybase(block) 1]
set places [strapped $first chv VDD]
rect nwell [expr {$blockx - 1.2}] [expr {$ybase(block) - 2.6}] [expr {$bend + 0.2}] [expr {$ybase(block) + 1.9}]
tap n [expr {$blockx - 0.5}] [expr {$bend - 0.5}] [expr {$ybase(block) + 1.2}] VDD chv $places

# ANALOG PMOS
# One VDD well, mirror-symmetric about x = 0: tails, switches, their dummies and the trickle
# devices on each side of the input pair, which is ABBA with a dummy finger at each end.
set analog [list \
    [list xb3 $p 1 0.25 1 pbias VDD pbias] \
    [list xtailp $p 10 0.25 12 VDD tailp pbias down] \
    [list xswp $p 5 0.13 4 tailp srcp tailon] \
    [list xdummyswp $p 5 0.13 2 srcp srcp tailonb] \
    [list xtrickp $p 0.3 0.25 1 srcp VDD pbias down] \
    [list xpdummy1 $p 8 0.13 1 VDD VDD VDD up 1] \
    [list xinp_a $p 8 0.13 8 srcp intn INP down] \
    [list xinn_a $p 8 0.13 8 srcn intp INN down] \
    [list xinn_b $p 8 0.13 8 srcn intp INN down] \
    [list xinp_b $p 8 0.13 8 srcp intn INP down] \
    [list xpdummy2 $p 8 0.13 1 VDD VDD VDD up 1] \
    [list xtrickn $p 0.3 0.25 1 srcn VDD pbias down] \
    [list xdummyswn $p 5 0.13 2 srcn srcn tailonb] \
    [list xswn $p 5 0.13 4 tailn srcn tailon] \
    [list xtailn $p 10 0.25 12 VDD tailn pbias down] \
    [list xb4 $p 0.5 0.25 1 loop VDD pbias]]
set gatechan ch4
set basechan ch3
set y $ybase(analog)
set first [llength $risers]
set start [expr {-([rowwidth $analog] - 1.5) / 2.0}]
set x [row $analog $start $y 0]
set places [strapped $first ch3 VDD]
rect nwell [expr {$start - 1.2}] [expr {$y - 1.9}] [expr {$x - 0.3}] [expr {$y + 10.9}]
tap n [expr {$start - 0.5}] [expr {$x - 0.75}] [expr {$y - 1.5}] VDD ch3 $places

# LONG DEVICES
# The start-up trickle and the supply compensation hang under ch5 with their gates and drains
# on ch4 and their sources on ch5.
set long [list \
    [list xsupply $p 0.15 36 1 vref VDD VSS] \
    [list xstart $p 0.15 80 1 loop VDD VSS]]
set basechan ch5
set first [llength $risers]
set start -61.0
set x [row $long $start $ybase(long) 1]
set places [strapped $first ch5 VDD]
rect nwell [expr {$start - 1.2}] [expr {$ybase(long) - 1.2}] [expr {$x - 0.3}] [expr {$ybase(long) + 1.9}]
tap n [expr {$start - 0.5}] [expr {$x - 0.75}] [expr {$ybase(long) + 1.2}] VDD ch5 $places

# RESISTORS
proc resistor {name type x centre w l {orient ""}} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l guard 0 bar 0
    set def [instance list celldef $name]
    delete
    getcell $def {*}$orient child 0 0 parent [f $x]um [f $centre]um
    return [list [expr {$centre - $l / 2.0 - 0.24}] [expr {$centre + $l / 2.0 + 0.24}]]
}

# The bias resistor is 28 bars of 25 um in series, joined on Metal2 at alternate ends, so that
# both ends sit at the bottom.
set bars 28
set centre [expr {$ybase(top) + 13.2}]
for {set k 0} {$k < $bars} {incr k} {
    set barx($k) [expr {-60.0 + 1.2 * $k}]
    lassign [resistor xrb_$k rppd $barx($k) $centre 0.5 25] bottom top
}
for {set k 0} {$k < $bars} {incr k} {
    foreach y [list $bottom $top] {
        rect metal2 [expr {$barx($k) - 0.2}] [expr {$y - 0.2}] [expr {$barx($k) + 0.2}] [expr {$y + 0.2}]
    }
}
for {set k 0} {$k < $bars - 1} {incr k} {
    set y [expr {$k % 2 == 0 ? $top : $bottom}]
    set next [expr {$k + 1}]
    rect metal2 [expr {$barx($k) - 0.18}] [expr {$y - 0.18}] [expr {$barx($next) + 0.18}] [expr {$y + 0.18}]
}
foreach {k net} [list 0 vref [expr {$bars - 1}] VSS] {
    via via2 $barx($k) [expr {$bottom - 0.1}] [expr {$bottom + 0.1}]
    riser ch5 $net $barx($k) [expr {$bottom - 0.1}] [expr {$bottom + 0.1}]
}

# Rdeg lies across the centre line with one end towards each source
set y [expr {$ybase(top) + 1.0}]
resistor xrdeg rhigh 0 $y 2 0.8 90
foreach {net x} {srcp -0.64 srcn 0.64} {
    via via2 $x [expr {$y - 0.1}] [expr {$y + 0.1}]
    riser ch5 $net $x [expr {$y - 0.1}] [expr {$y + 0.1}]
}

# CAPACITORS
set cx 30.0
set cy [expr {$ybase(top) + 13.0}]
set px [mim xcbias 24 $cx $cy]
spine pbias $px ch4 "" $cy
spine VDD $cx ch5 "" [expr {$cy - 8.0}]

# Start-up capacitors over the kick, each plate straight down to its track
set cy [expr {$ybase(block) + 2.4 + 2 * $pitch + 3.2}]
set px [mim xbiasokc 4 [expr {$startx + 5.0}] $cy]
spine biasok $px ch2 "" $cy
spine VSS [expr {$startx + 5.0}] ch2 "" $cy
set px [mim xstartkc 3 [expr {$startx + 13.0}] $cy]
spine startkick $px ch2 "" $cy
spine VDD [expr {$startx + 13.0}] chv "" $cy
spine pbias [expr {$startx + 18.5}] {ch2:3 ch4}

# SPINES
spine VSS -58.5 {ch1 ch1:2 ch2 ch4 ch5} 1.5
spine VSS 58.5 {ch1 ch1:2 ch2 ch4 ch5} 1.5
spine VDD -59.4 {ch1 ch3 ch3:2 ch4 ch5}
set x -60.0
foreach net {TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trimb4 trimb3 trimb2 trimb1 trimb0} {
    spine $net $x {ch1 ch2 ch2:2}
    set x [expr {$x - 0.6}]
}
# The bias nets keep a VSS spine between them and the trim lines, since 4.5 fF from trimb0 to
# vref moved the bias at every change of bit 0 and spread the trim steps.
spine VSS -66.0 {ch1 ch2 ch2:8 ch4 ch5}
reach ch2 VSS:8 -50.0
spine vref -66.6 {ch1 ch2 ch4 ch5}
spine loop -67.2 {ch2 ch4}
spine pbias -67.8 {ch2:1 ch4}
spine tailon -68.4 {ch2 ch4}
spine tailonb -69.0 {ch2 ch4}
spine srcp -1.6 {ch3 ch4 ch5}
spine srcn 1.6 {ch3 ch4 ch5}
spine midp -9.8 {ch1 ch2}
spine midn 9.8 {ch1 ch2}
spine undecided [f [expr {$blockx + 4.5}]] {ch2 chv}
# Shared logic nets: each spine sits over the middle of its straps in the left rows, 2 um
# from the next, since closer spines coupled neighbouring nets by up to 14 fF
set taken [lmap s $spines {lindex $s 1}]
foreach net [lrange $shared 10 end] {
    set xs {}
    foreach r $risers {
        lassign $r chan name rx
        if {$chan eq "ch2" && [lindex [split $name :] 0] eq $net && $rx < $blockx - 1.0} { lappend xs $rx }
    }
    set x [f [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 4.0) * 2.0}]]
    while {[llength [lmap t $taken {expr {abs($t - $x) < 0.5 ? 1 : [continue]}}]] > 0} {
        set x [f [expr {$x - 2.0}]]
    }
    lappend taken $x
    spine $net $x {ch2 ch2:2}
}

# Block supply and shields
foreach x [list [expr {$blockx + 0.3}] -12.5 [expr {$startx + 21.0}]] {
    spine VDD [f $x] {chv ch3}
}
spine VSS 0.0 {ch1:3 ch1:2}
reach ch1 VSS:3 -11.0
reach ch1 VSS:3 11.0
spine VSS 0.0 {ch2 ch2:3 ch2:4 ch2:5 ch2:6 ch2:7}
foreach alias {3 4 5 6 7} {
    reach ch2 VSS:$alias -16.0
    reach ch2 VSS:$alias 16.0
}
# Integrating nodes rise from their buses on TopMetal2 either side of the centre line
set y [expr {[track ch4 intn] + 1.2}]
rect metal6 -4.0 -4.2 -2.0 -2.05
rect via6 -4.0 -4.2 -2.0 -2.2
rect metal6 0.83 $nbus 5.77 [expr {$nbus + 2.0}]
rect via6 2.0 $nbus 4.0 [expr {$nbus + 2.0}]
rect metal7 -4.0 -4.2 -2.0 $y
rect metal7 2.0 $nbus 4.0 $y
foreach chan {ch2 ch4} {
    drop intp -3.0 $chan
    drop intn 3.0 $chan
}
spine VSS 0.0 {ch4 ch4:3 ch4:4 ch4:5}
foreach alias {3 4 5} {
    reach ch4 VSS:$alias -32.0
    reach ch4 VSS:$alias 32.0
}

# Matched pairs
foreach {chan netp netn} {ch1 midp midn ch2 midp midn ch2 latp latn ch2 intp intn ch4 intp intn
        ch3 srcp srcn ch4 srcp srcn ch5 srcp srcn} {
    mirror $chan $netp $netn
}
# The intn bus crosses the plate straps of every trim column and takes about 7 fF more from
# the array than intp does, so the intp track in ch4 runs on past its mirror image. The length
# sets the offset at mid code, which is nulled with intp about 2 fF under intn.
set intpstub 17.5             ;# um, about 0.31 fF/um between the shields
reach ch4 intp [expr {[tcl::mathfunc::min {*}$reach(ch4,intp)] - $intpstub}]

route

# PORTS
set index 1
foreach {port chan} {INP ch4 INN ch4 CLKC ch2 TRIM4 ch1 TRIM3 ch1 TRIM2 ch1 TRIM1 ch1 TRIM0 ch1
        OUTP ch2 OUTN ch2 RDY ch2 VDD ch3 VSS ch1} {
    set y [track $chan $port]
    set x $trackx($chan,$port)
    box values [f [expr {$x + 0.05}]] [f [expr {$y + 0.05}]] [f [expr {$x + 0.15}]] [f [expr {$y + 0.15}]]
    label $port c metal4
    port make $index
    incr index
}

# WRITE
select top cell
puts "$cell outline [box values]"
gds write build/gds/$cell.gds
exec klayout -zz -rd mode=extblock -rd gds=build/gds/$cell.gds -r layout/juris_comparator_unit.py
quit -noprompt
