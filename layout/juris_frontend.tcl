set top juris_frontend

# Coordinates are given in microns for the P half, above the axis, and sign mirrors them into
# the N half below it.
set sign 1
set side P

# GRID AND LEVELS
set gap 0.8
set yvss 0.0
set ylate 0.75
set ycontrol 1.45
set ygate 2.15
set ypad 2.85
set ylow 7.85
set ykick 8.55
set yplate 9.25
set ysupply 9.95
set ytop 20.0
set ycap 10.1

proc ongrid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    global sign
    set ya [expr {$sign * $y1}]
    set yb [expr {$sign * $y2}]
    box values [ongrid [expr {min($x1, $x2)}]] [ongrid [expr {min($ya, $yb)}]] \
        [ongrid [expr {max($x1, $x2)}]] [ongrid [expr {max($ya, $yb)}]]
    paint $layer
}

proc via {level x y {size 0.2}} {
    global sign
    set half [expr {$size / 2.0}]
    set yc [expr {$sign * $y}]
    box values [ongrid [expr {$x - $half}]] [ongrid [expr {$yc - $half}]] \
        [ongrid [expr {$x + $half}]] [ongrid [expr {$yc + $half}]]
    set saved [units]
    units internal
    sg13g2::via${level}_draw
    units {*}$saved
}

proc pin {name layer x y {port 1}} {
    global sign
    box values [ongrid $x] [ongrid [expr {$sign * $y}]] [ongrid $x] [ongrid [expr {$sign * $y}]]
    label $name center $layer
    if {$port} {port make}
}

# Each net on a channel level collects the x of its vias, and the level is painted once at the end.
proc track {net y x} {
    global tracks sign
    lappend tracks([list $net [expr {$sign * $y}]]) $x
}

# DEVICE CELLS
# Narrow devices get their gate contact further from the diffusion and wider diffusion contact metal,
# because the generator breaks metal1, via1 and metal2 spacing and metal1 area there. A PMOS ring is
# pushed off the far end of the gate, where it otherwise cuts the pSD enclosure of the gate, and it is
# tied to the left diffusion with a short metal1 bar.
proc device {name type params} {
    global top cells
    load frontend_$name
    box values 0 0 0 0
    set merged [dict merge [sg13g2::${type}_defaults] {guard 0 doports 1 topc 1 botc 0} $params]
    set w [expr {[dict get $merged w]}]
    set l [expr {[dict get $merged l]}]
    set nf [dict get $merged nf]
    set narrow [expr {$w < 0.5}]
    if {$narrow} {dict set merged gate_to_polycont 0.45}
    if {$type eq "sg13_lv_pmos" && ![dict get $merged botc]} {dict set merged set_y_to_guard 0.4}
    sg13g2::${type}_draw $merged
    select top cell
    lassign [box values] xmin ymin xmax ymax
    if {$type eq "sg13_lv_pmos"} {
        if {[dict get $merged botc]} {set ysd 0.0} else {set ysd -0.095}
        set ygate [expr {$ysd + $w / 2.0 + ($narrow ? 0.45 : 0.22)}]
        box values -0.8 [ongrid [expr {$ysd - 0.08}]] -0.2 [ongrid [expr {$ysd + 0.08}]]
        paint metal1
    } else {
        set ygate [expr {$ymax - 0.15}]
        set ysd [expr {[dict get $merged botc] ? 0.0 : $ymin + $w / 2.0 + 0.18}]
    }
    if {$nf == 1} {
        set pads [list [expr {-$l / 2.0 - 0.19}] [expr {$l / 2.0 + 0.19}]]
        if {$type eq "sg13_lv_nmos"} {
            set pads [list [expr {$xmin + 0.15}] [expr {$xmax - 0.15}]]
        }
        set gates {0.0}
    } else {
        set pitch [expr {$l + 0.38}]
        set pads {}
        set gates {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend pads [expr {$xmin + 0.15 + $k * $pitch}]
            if {$k < $nf} {lappend gates [expr {$xmin + 0.15 + ($k + 0.5) * $pitch}]}
        }
    }
    if {$narrow} {
        foreach pad $pads {
            box values [ongrid [expr {$pad - 0.15}]] [ongrid [expr {$ysd - 0.16}]] \
                [ongrid [expr {$pad + 0.15}]] [ongrid [expr {$ysd + 0.16}]]
            paint metal1
        }
    }
    set cells($name) [dict create half [expr {$xmax}] gy $ygate sd [expr {$ygate - $ysd}] \
        pads $pads gates $gates]
    load $top
}

device nlate sg13_lv_nmos {w 0.15 l 1 botc 1}
device plate sg13_lv_pmos {w 0.3 l 0.13 botc 1 guard 1}
device p1u sg13_lv_pmos {w 1 l 0.13 guard 1}
device p06 sg13_lv_pmos {w 0.6 l 0.13 guard 1}
device n03 sg13_lv_nmos {w 0.3 l 0.13}
device n06 sg13_lv_nmos {w 0.6 l 0.13}
device n1u sg13_lv_nmos {w 1 l 0.13}
device n12 sg13_lv_nmos {w 1.2 l 0.13}
device n15 sg13_lv_nmos {w 1.5 l 0.13}
device n4u sg13_lv_nmos {w 4 l 0.13}
device sample9 sg13_lv_nmos {w 2.4 l 0.13 nf 2 conn_gates 1}
device sample8 sg13_lv_nmos {w 2.4 l 0.13}
device sample7 sg13_lv_nmos {w 1.28 l 0.13}
device sample6 sg13_lv_nmos {w 0.69 l 0.13}
device sample5 sg13_lv_nmos {w 0.36 l 0.13}
device sample4 sg13_lv_nmos {w 0.15 l 0.2}
device sample3 sg13_lv_nmos {w 0.15 l 0.45}
device sample2 sg13_lv_nmos {w 0.15 l 0.93}
device sample1 sg13_lv_nmos {w 0.15 l 1.91}
device sample0 sg13_lv_nmos {w 0.15 l 3.87}
device switch sg13_lv_nmos {w 4 l 0.13 nf 6 conn_gates 1}
load frontend_cap
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 18 l 18}]
load $top

# ROUTES
# A pad goes up to a source and drain level in metal2, to the top edge for a bottom plate, or down
# to the gate level through metal4. A gate goes down in metal2, or up through metal4 beside its device.
proc connect {x y net how} {
    global ypad ytop
    lassign $how kind level
    switch $kind {
        up {
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $level
            via 2 $x $level
            track $net $level $x
        }
        edge {
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ytop
            pin $net metal2 $x [expr {$ytop - 0.1}]
        }
        down {
            via 2 $x $y
            via 3 $x $y
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.65}]
            rect metal3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.4}]
            rect metal4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $level
            via 3 $x $level
            track $net $level $x
        }
        gate {
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $level
            via 2 $x $level
            track $net $level $x
        }
        jump {
            set xj [expr {$x + 0.75}]
            via 2 $x $y
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.65}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$xj + 0.15}] [expr {$y + 0.15}]
            via 3 $xj $y
            rect metal4 [expr {$xj - 0.1}] $y [expr {$xj + 0.1}] $level
            via 3 $xj $level
            track $net $level $xj
        }
    }
}

# Places a device with its gate pads toward the axis, and routes its pads from left to right.
proc mos {cell x padnets gatenet} {
    global cells ypad sign
    set info $cells($cell)
    set yorigin [expr {$ypad + [dict get $info gy]}]
    if {$sign > 0} {
        box values [ongrid $x] [ongrid $yorigin] [ongrid $x] [ongrid $yorigin]
        getcell frontend_$cell v child 0 0
    } else {
        box values [ongrid $x] [ongrid -$yorigin] [ongrid $x] [ongrid -$yorigin]
        getcell frontend_$cell child 0 0
    }
    set ysd [expr {$ypad + [dict get $info sd]}]
    foreach pad [dict get $info pads] padnet $padnets {
        connect [expr {$x + $pad}] $ysd [lindex $padnet 0] [lrange $padnet 1 end]
    }
    foreach gate [dict get $info gates] {
        connect [expr {$x + $gate}] $ypad [lindex $gatenet 0] [lrange $gatenet 1 end]
    }
}

proc tap {x level} {
    global ypad yvss sign
    set yt [expr {$sign * ($ypad + 0.8)}]
    box values [ongrid [expr {$x - 0.15}]] [ongrid [expr {$yt - 0.5}]] [ongrid [expr {$x + 0.15}]] [ongrid [expr {$yt + 0.5}]]
    sg13g2::subconn_draw
    via 1 $x [expr {$ypad + 0.8}]
    via 2 $x $yvss
    rect metal2 [expr {$x - 0.1}] $yvss [expr {$x + 0.1}] $level
    via 2 $x $level
    track VSS $level $x
}

# Moves the placement cursor past a device of the given half width and returns its centre.
proc advance {half {extra 0}} {
    global cursor gap
    set x [expr {$cursor + $half}]
    set cursor [expr {$x + $half + $gap + $extra}]
    return $x
}

# HALF
proc half {} {
    global side cells cursor ylate ycontrol ygate ylow ykick yplate ysupply ycap xcap xvcm xstart xpsb xlatend
    set s $side
    set cursor $xstart
    set h(p) [dict get $cells(p1u) half]
    set h(n) [dict get $cells(n1u) half]

    # bootstrap
    # The low plate hold device stands right above the late inverter drain, so PSBLATE is one short
    # metal2 line. A PSBLATE run beside PS picks up the PS edge and lifts PSBLATE well over VDD.
    mos n4u $xlatend [list "CAPLO$s up $yplate" "VSS up $ylow"] "PSBLATE gate $ylate"
    tap [advance 0.22] $ylow
    mos p1u [advance $h(p)] [list "VDD up $ysupply" "KICK$s up $ykick"] "PS gate $ycontrol"
    set xcharge [advance $h(p)]
    mos p1u $xcharge [list "CAPHI$s up $ylow" "VDD up $ysupply"] "GATE$s gate $ygate"
    mos p06 [advance $h(p)] [list "CAPHI$s up $ylow" "GATE$s down $ygate"] "KICK$s jump $ykick"
    mos n1u [advance $h(n)] [list "KICK$s up $ykick" "CAPLO$s up $yplate"] "PS gate $ycontrol"
    mos n03 [advance $h(n)] [list "KICK$s up $ykick" "CAPLO$s up $yplate"] "GATE$s gate $ygate"
    mos n1u [advance $h(n) 0.45] [list "CASC$s up $ylow" "CAPLO$s up $yplate"] "KICK$s jump $ykick"
    set xdischarge [advance $h(n)]
    mos n12 $xdischarge [list "CASC$s up $ylow" "VSS up $ykick"] "PSB gate $ycontrol"
    mos n15 [advance $h(n) 0.45] [list "GATE$s down $ygate" "CASC$s up $ylow"] "VDD jump $ysupply"
    set xinput [advance $h(n)]
    mos n1u $xinput [list "CAPLO$s up $yplate" "VIN$s up $ylow"] "GATE$s gate $ygate"
    set xground [advance $h(n)]
    mos n06 $xground [list "CAPLO$s up $yplate" "VSS up $ykick"] "PSB gate $ycontrol"
    tap [advance 0.22 0.7] $ykick

    # sampling switches, MSB next to the bootstrap
    set info $cells(sample9)
    mos sample9 [advance [dict get $info half]] \
        [list "VIN$s up $ylow" "BP${s}9 edge" "VIN$s up $ylow"] "GATE$s gate $ygate"
    foreach bit {8 7 6 5 tap 4 3 2 1 0 10} {
        if {$bit eq "tap"} {
            tap [advance 0.22] $ykick
            continue
        }
        set cell sample[expr {$bit == 10 ? 0 : $bit}]
        mos $cell [advance [dict get $cells($cell) half]] [list "VIN$s up $ylow" "BP${s}$bit edge"] "GATE$s gate $ygate"
    }
    tap [advance 0.22] $ykick

    # top plate switch
    set pads {}
    foreach k {0 1 2 3 4 5 6} {
        if {$k % 2} {lappend pads "TOP$s up $yplate"} else {lappend pads "VCM up $ysupply"}
    }
    mos switch [advance [dict get $cells(switch) half]] $pads "PT gate $ycontrol"
    set xvcm [expr {$cursor + 0.1}]
    track VCM $ysupply $xvcm

    # bootstrap capacitor
    # The top plate leaves on TopMetal1 to a metal5 island left of the plate, then drops to its level.
    set xisland [expr {$xcharge + [lindex [dict get $cells(p1u) pads] 0]}]
    set xcap [expr {$xcharge + 1.2 + 9.6}]
    box values [ongrid $xcap] [ongrid [expr {$::sign * $ycap}]] [ongrid $xcap] [ongrid [expr {$::sign * $ycap}]]
    getcell frontend_cap child 0 0
    rect metal5 [expr {$xisland - 0.4}] [expr {$ycap - 1.3}] [expr {$xisland + 0.4}] [expr {$ycap + 0.4}]
    via 5 $xisland $ycap 0.62
    rect metal6 [expr {$xisland - 0.9}] [expr {$ycap - 0.9}] [expr {$xcap}] [expr {$ycap + 0.9}]
    via 4 $xisland [expr {$ycap - 1.0}]
    rect metal4 [expr {$xisland - 0.1}] $ylow [expr {$xisland + 0.1}] [expr {$ycap - 1.0}]
    via 3 $xisland $ylow
    foreach x [list [expr {$xinput - 0.255}] [expr {$xground - 0.255}]] {
        via 3 $x $yplate
        via 4 $x $yplate
        rect metal4 [expr {$x - 0.2}] [expr {$yplate - 0.2}] [expr {$x + 0.2}] [expr {$yplate + 0.2}]
    }

    # PSB across the axis
    set xpsb $xdischarge
    via 3 $xpsb $ycontrol
    rect metal4 [expr {$xpsb - 0.1}] 0 [expr {$xpsb + 0.1}] $ycontrol
}

# LATE INVERTER
# PSBLATE is shared by both halves, so its inverter sits on the axis with gate contacts on both ends.
set xlatep [dict get $cells(plate) half]
set xlaten [expr {2 * $xlatep + $gap + [dict get $cells(nlate) half]}]
set xstart [expr {$xlaten + [dict get $cells(nlate) half] + $gap}]
box values [ongrid $xlatep] 0 [ongrid $xlatep] 0
getcell frontend_plate child 0 0
box values [ongrid $xlaten] 0 [ongrid $xlaten] 0
getcell frontend_nlate child 0 0
set xvdd [expr {$xlatep - 0.765}]
set xlatepd [expr {$xlatep + [lindex [dict get $cells(plate) pads] 1]}]
set xlatend [expr {$xlaten + [lindex [dict get $cells(nlate) pads] 0]}]
set xlatens [expr {$xlaten + [lindex [dict get $cells(nlate) pads] 1]}]

# The PMOS drain passes its own gate contact too closely for a metal2 stub, so it joins the NMOS
# drain in metal3, and VDD enters through the well ring.
via 1 $xvdd 0
rect metal2 [expr {$xvdd - 0.1}] -0.4 [expr {$xvdd + 0.1}] 0.4
via 2 $xvdd 0
via 3 $xvdd 0
rect metal3 [expr {$xvdd - 0.2}] -0.2 [expr {$xvdd + 0.2}] 0.2
rect metal4 [expr {$xvdd - 0.1}] [expr {-$ysupply}] [expr {$xvdd + 0.1}] $ysupply
rect metal2 $xvdd -0.1 [expr {$xlatep - 0.155}] 0.1
via 2 $xlatepd 0
rect metal2 [expr {$xlatepd - 0.1}] -0.1 [expr {$xlatepd + 0.75}] 0.1
via 2 $xlatend 0
rect metal3 [expr {$xlatepd - 0.15}] -0.15 [expr {$xlatend + 0.15}] 0.15
via 2 $xlatens 0
rect metal2 [expr {$xlatens - 0.1}] -0.4 [expr {$xlatens + 0.1}] 0.4
foreach sign {1 -1} {
    rect metal2 [expr {$xlatend - 0.1}] 0 [expr {$xlatend + 0.1}] $ylate
    via 2 $xlatend $ylate
    track PSBLATE $ylate $xlatend
    foreach x [list $xlatep $xlaten] cell {plate nlate} {
        set y [dict get $cells($cell) gy]
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ycontrol
        via 2 $x $ycontrol
        track PS $ycontrol $x
    }
    via 3 $xvdd $ysupply
    track VDD $ysupply $xvdd
    via 3 $xlaten $ycontrol
}
set sign 1
rect metal4 [expr {$xlaten - 0.1}] [expr {-$ycontrol}] [expr {$xlaten + 0.1}] $ycontrol

# HALVES
foreach side {P N} sign {1 -1} {
    half
}
set sign 1

# CHANNEL LEVELS
foreach key [array names tracks] {
    lassign $key net y
    set xs [lsort -real $tracks($key)]
    box values [ongrid [expr {[lindex $xs 0] - 0.25}]] [ongrid [expr {$y - 0.15}]] \
        [ongrid [expr {[lindex $xs end] + 0.25}]] [ongrid [expr {$y + 0.15}]]
    paint metal3
}
set xvss [lsort -real $tracks([list VSS $ykick])]
rect metal3 [expr {$xlatens - 0.25}] -0.2 [expr {[lindex $xvss end] + 0.25}] 0.2

# SHARED LINKS
set xswitch [expr {$xvcm - 0.1 - $gap - [dict get $cells(switch) half]}]
set xpt [expr {$xswitch + [lindex [dict get $cells(switch) gates] 0]}]
foreach sign {1 -1} {
    via 3 $xpt $ycontrol
    via 3 $xvcm $ysupply
}
set sign 1
rect metal4 [expr {$xpt - 0.1}] [expr {-$ycontrol}] [expr {$xpt + 0.1}] $ycontrol
rect metal4 [expr {$xvcm - 0.1}] [expr {-$ysupply}] [expr {$xvcm + 0.1}] $ysupply
rect metal3 [expr {$xvcm + 0.5}] -0.15 [expr {$xvcm + 1.5}] 0.15

# LABELS
pin VDD metal4 $xvdd 0
pin VSS metal3 [expr {$xlatens + 1.0}] 0
pin PS metal4 $xlaten 0
pin PT metal4 $xpt 0
pin PTB metal3 [expr {$xvcm + 1.0}] 0
pin VCM metal4 $xvcm 0
pin PSB metal4 $xpsb 0
pin PSBLATE metal3 $xlatend $ylate 0
foreach side {P N} sign {1 -1} {
    foreach {net y} [list VIN $ylow TOP $yplate] {
        set xs [lsort -real $tracks([list $net$side [expr {$sign * $y}]])]
        pin $net$side metal3 [lindex $xs end] $y
    }
    foreach {net y} [list GATE $ygate KICK $ykick CAPLO $yplate CASC $ylow CAPHI $ylow] {
        set xs [lsort -real $tracks([list $net$side [expr {$sign * $y}]])]
        pin $net$side metal3 [lindex $xs 0] $y 0
    }
}
set sign 1

# OUTPUT
select top cell
puts "juris_frontend bounding box [box values]"
gds write build/gds/juris_frontend.gds
quit -noprompt
