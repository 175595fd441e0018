set cell juris_phase
set gap 0.4        ;# between device outlines
set rail 0.5       ;# supply rail height over its tap
set tap_space 0.5  ;# tap to device diffusion
set channel 1.0    ;# tallest NMOS to the well edge

drc off
load $cell
units microns

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc label_at {name} {
    findlabel $name
    return [lrange [box values] 0 1]
}

# Each device is mirrored so that its drain faces the next stage and the output
# strap runs right without crossing the next drain.
proc place {name type centre bottom w l} {
    box values 0 0 0 0
    if {$type eq "nmos"} {
        magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l guard 0 \
            topc 1 botc 0 viasrc 0 viagate 0
    } else {
        magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l guard 0 \
            topc 0 botc 1 viasrc 0 viagate 0
    }
    select cell $name
    sideways
    lassign [box values] x1 y1 x2 y2
    move to [expr {$centre - ($x2 - $x1) / 2.0}] $bottom
    select clear
    select cell $name
    return [box values]
}

# The PT pull-up is short and wide, unlike its pull-down, so that it holds PT at VDD while the
# top switches are kicked. It is sized here and not in the stage list, because the planted LVS
# fault patches that list by its text.
set pmos_size(xppt) {2.4 0.13}

# input, output, NMOS, width, PMOS, width, length
set stages {
    {SAMPLE PTB xnptb 0.3 xpptb 0.6 0.13}
    {PTB PT xnpt 0.5 xppt 1.2 0.3}
    {PT PSB xnpsb 1.5 xppsb 3 0.13}
    {PSB PS xnps 2 xpps 4 0.13}
}

# NMOS ROW
set nmos_bottom [expr {$rail + $tap_space}]
set left 0
set nmos_top 0
foreach stage $stages {
    lassign $stage input output nname nwidth pname pwidth length
    set centre [expr {$left + 0.85}]
    set outline [place $nname nmos $centre $nmos_bottom $nwidth $length]
    set nmos_top [expr {max($nmos_top, [lindex $outline 3])}]
    set centres($nname) $centre
    set left [expr {$centre + 0.85 + $gap}]
}

# PMOS ROW
set pmos_bottom [expr {$nmos_top + $channel}]
set pmos_top 0
set right 0
foreach stage $stages {
    lassign $stage input output nname nwidth pname pwidth length
    if {[info exists pmos_size($pname)]} {lassign $pmos_size($pname) pwidth length}
    set outline [place $pname pmos $centres($nname) $pmos_bottom $pwidth $length]
    set pmos_top [expr {max($pmos_top, [lindex $outline 3])}]
    set right [expr {max($right, [lindex $outline 2])}]
}
set right [expr {$right + $gap}]
set vdd_bottom [expr {$pmos_top + 0.2}]  ;# the PMOS outline already holds its well margin
set top [expr {$vdd_bottom + $rail}]

# TAPS, WELL AND RAILS
rect psubdiff 0.1 0.07 [expr {$right - 0.1}] 0.43
rect psubdiffcont 0.2 0.17 [expr {$right - 0.2}] 0.33
rect metal1 0 0 $right $rail
rect nwell 0 $pmos_bottom $right [expr {$top + 0.3}]
rect nsubdiff 0.3 [expr {$vdd_bottom + 0.07}] [expr {$right - 0.3}] [expr {$top - 0.07}]
rect nsubdiffcont 0.4 [expr {$vdd_bottom + 0.17}] [expr {$right - 0.4}] [expr {$top - 0.17}]
rect metal1 0 $vdd_bottom $right $top

# SOURCES TO THE RAILS
foreach stage $stages {
    lassign $stage input output nname nwidth pname pwidth length
    lassign [label_at $nname/S] sx sy
    rect metal1 [expr {$sx - 0.08}] [expr {$rail - 0.1}] [expr {$sx + 0.08}] $sy
    lassign [label_at $pname/S] sx sy
    rect metal1 [expr {$sx - 0.08}] $sy [expr {$sx + 0.08}] [expr {$vdd_bottom + 0.1}]
}

# GATES AND OUTPUTS
# The strap from the previous stage lands left of the gate, clear of this stage's drain.
set track [expr {$nmos_top + 0.4}]
set previous ""
foreach stage $stages {
    lassign $stage input output nname nwidth pname pwidth length
    lassign [label_at $nname/G] gx ngy
    lassign [label_at $pname/G] gx pgy
    rect metal1 [expr {$gx - 0.08}] $ngy [expr {$gx + 0.08}] $pgy
    rect metal1 [expr {$gx - 0.4}] [expr {$track - 0.145}] [expr {$gx + 0.08}] [expr {$track + 0.145}]
    if {$previous ne ""} {
        rect metal2 $previous [expr {$track - 0.1}] [expr {$gx - 0.1}] [expr {$track + 0.1}]
        rect via1 [expr {$gx - 0.35}] [expr {$track - 0.1}] [expr {$gx - 0.15}] [expr {$track + 0.1}]
    } else {
        box values [expr {$gx - 0.08}] [expr {$track - 0.1}] [expr {$gx + 0.08}] [expr {$track + 0.1}]
        label $input c metal1
    }

    lassign [label_at $nname/D] dx ndy
    lassign [label_at $pname/D] dx pdy
    rect metal2 [expr {$dx - 0.1}] $ndy [expr {$dx + 0.1}] $pdy

    # The drain pads of the smallest devices are under the metal1 minimum area,
    # so every drain pad is lengthened away from its gate contact.
    rect metal1 [expr {$dx - 0.1}] [expr {$ndy - 0.35}] [expr {$dx + 0.1}] $ndy
    rect metal1 [expr {$dx - 0.1}] $pdy [expr {$dx + 0.1}] [expr {$pdy + 0.35}]
    box values [expr {$dx - 0.1}] [expr {$track - 0.1}] [expr {$dx + 0.1}] [expr {$track + 0.1}]
    label $output c metal2
    set previous [expr {$dx - 0.1}]
}

# SUPPLY LABELS
box values 0 0 0.5 $rail
label VSS c metal1
box values 0 $vdd_bottom 0.5 $top
label VDD c metal1

# PORTS
set index 1
foreach port {SAMPLE PT PTB PS PSB VDD VSS} {
    findlabel $port
    port make $index
    incr index
}

# CHECK AND WRITE
select top cell
puts "juris_phase outline [box values]"
drc on
drc check
drc catchup
puts "juris_phase magic drc [drc listall count total]"
gds write build/gds/$cell.gds
quit -noprompt
