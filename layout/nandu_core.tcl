# nandu_core layout

# Device sizes and nets, one line each, nets in the netlist's pin order
#   MOS  W (total) and L in um, fingers, nets D G S B
#   res  W (a kit width), L, parallel units, nets of both ends and body
#   mim  W, L, parallel units, nets of top and bottom plate
set devices {
    CIN    mim       30     30     6    {G1 RFIN}                cin
    RG     res       0.35   4      1    {G1 VB1 VSS}             rin
    RER    res       1.41   3.57   1    {VSS SR VSS}             rin
    RB     res       0.35   14     1    {VSS SX VSS}             rin
    MB1    nfet      16     1      4    {PB IB_IN VSS VSS}       nbias
    MB0    nfet      8      1      2    {IB_IN IB_IN VSS VSS}    nbias
    MS     nfet      8      1      2    {VREF IB_IN VSS VSS}     nbias
    MP0    pfet      16     0.3    4    {PB PB VDD VDD}          pbias
    MP1    pfet      24     0.3    6    {VB1 PB VDD VDD}         pbias
    MP2    pfet      12     0.3    3    {VG2 PB VDD VDD}         pbias
    MT     pfet      8      0.3    2    {TAIL PB VDD VDD}        pbias
    M1R    nfet      10     0.15   2    {VB1 VB1 SR VSS}         m1r
    M1     nfet      700    0.15   140  {X G1 S1 VSS}            m1
    RE     res       1.41   3.57   70   {VSS S1 VSS}             re
    M4R    pfet      10     0.15   2    {VREF VREF VDD VDD}      m4r
    M4     pfet      210    0.15   42   {FILT FILT VDD VDD}      m4
    M2R    nfet      5      0.15   1    {VG2 VG2 SX VSS}         m2r
    M2     nfet      400    0.15   80   {FILT VG2 X VSS}         m2
    M3     pfet      300    0.15   100  {FILT PG3 S3 S3}         m3
    RFB    res       0.35   20     1    {FLP FILT VSS}           rfb
    MA     pfet_lvt  40     1      4    {ND FLP TAIL TAIL}       servo
    MB     pfet_lvt  40     1      4    {PG3 VREF TAIL TAIL}     servo
    ML1    nfet      8      2      2    {ND ND VSS VSS}          load
    ML2    nfet      8      2      2    {PG3 ND VSS VSS}         load
    RS3    res       0.69   10     80   {S3 VDD VSS}             rs3
    CF     mim       30     30     2    {PG3 VDD}                cbias
    CG2    mim       20     20     1    {VG2 VSS}                cbias
    C3     mim       30     30     1    {VBIAS3 VSS}             cbias
    C4     mim       30     30     1    {VBIAS4 VSS}             cbias
    CU0    mim       5.66   5.66   1    {u0 FILT}                array
    CU1    mim       8.32   8.32   1    {u1 FILT}                array
    CN     mim       15.0   15.0   1    {N1 FILT}                array
    CQ     mim       3.85   3.85   1    {N1 n4}                  array
    MS0    nfet_lvt  18     0.15   4    {u0 COARSE0 N1 VSS}      bank
    MS1    nfet_lvt  36     0.15   8    {u1 COARSE1 N1 VSS}      bank
    RU0    res       0.35   50     1    {N1 u0 VSS}              ru
    RU1    res       0.35   50     1    {N1 u1 VSS}              ru
    M5R    nfet      16     0.5    1    {VBIAS3 VBIAS3 s5r VSS}  m5r
    M5     nfet      160    0.5    10   {N1 VBIAS3 s5 VSS}       m5
    M6     nfet_lvt  200    0.25   20   {VDD n3 N1 N1}           m6
    M7Q    nfet_lvt  40     0.15   8    {b1 b1 s7q VSS}          m7q
    M7     nfet_lvt  60     0.15   12   {n4 N1 s7 VSS}           m7
    MV     nfet_lvt  8      1      1    {n4 N1 n4 VSS}           mv
    M8Q    nfet_lvt  16     0.15   2    {b4 b4 b1 VSS}           m8q
    M8     nfet_lvt  10     0.15   4    {n3 VBIAS4 n4 VSS}       m8
    MNB    nfet      4      1      1    {IB_GYR IB_GYR VSS VSS}  nmirror
    MN10   nfet      4      1      1    {g10 IB_GYR VSS VSS}     nmirror
    M10R   pfet_lvt  22     1.5    2    {g10 g10 VDD VDD}        pmirror
    M10    pfet_lvt  99     1.5    9    {n3 g10 VDD VDD}         m10
    MQF    pfet_lvt  44     1.5    4    {b4 g10 VDD VDD}         pmirror
    R5R    res       0.69   2.95   1    {VSS s5r VSS}            r5
    R5     res       5.73   2.26   1    {VSS s5 VSS}             r5
    R7     res       5.73   0.8      1    {VSS s7 VSS}             r7
    R7Q    res       2.85   1.2    1    {VSS s7q VSS}            r7
    R4     res       0.35   6      1    {VBIAS4 b4 VSS}          r7
}

# Floorplan, rows from the bottom, each group with the channel it faces and its options
#   fpu    fingers per interdigitated unit      dummy  a dummy unit at each end, or left or right
#   flip   drains on the odd diffusion columns  rows   parallel resistors stacked
#   seg    longest series resistor segment      array  MIM array with a dummy ring
#   to     right edge in line with that of a group in a lower row
# Devices whose drains are notch or gyrator nodes (M5 on n1, M10 and M8 on n3, M7 on n4)
# are not interdigitated with their masters or replicas. Interleaved units share straps
# that run the length of the group, which put g10, b4, b1 and Vbias3 beside n1, n3 and
# n4. Each such pair is drawn as two groups side by side with a dummy at each outer end,
# and the trim takes up the larger current error.
set floorplan {
    {{cin up {}} {rs3 up {rows 2}}}
    {{rin down {seg 10}} {nbias down {fpu 2 dummy 1}} {pbias down {fpu 1 dummy 1}}
     {m1r down {}} {m1 down {}} {re down {rows 2}}}
    {{m4r up {}} {m4 up {flip 1}} {m2 up {flip 1}} {m2r up {}} {m3 up {flip 1}}
     {r5 up {}} {m5r up {dummy left}} {m5 up {flip 1 dummy right}} {bank up {}} {ru up {seg 10}} {m6 up {flip 1}}
     {m8q up {dummy left}} {m8 up {flip 1 dummy right}} {mv up {}} {m7 up {flip 1 dummy left}} {m7q up {dummy right}}
     {r7 up {}}}
    {{rfb down {seg 10}} {array down {array 1 to m8}} {m10 down {flip 1 dummy left}} {pmirror down {fpu 1 dummy right}}}
    {{servo down {fpu 2 dummy 1}} {load down {fpu 1 dummy 1}} {nmirror down {fpu 1 dummy 1}}
     {cbias down {}}}
}

set ports {VDD VSS RFIN FILT N1 COARSE0 COARSE1 IB_IN IB_GYR VBIAS3 VBIAS4}
# Wide wires for the supplies, extra risers on the nets that carry the stage currents
set wide {VDD 1.2 VSS 1.2}
set heavy {VDD VSS S1 X S3}

# The notch and gyrator nodes, in track order from the bottom of their channel. Their
# capacitance to anything but each other detunes the notch and adds loss, so channel 3
# carries these nets alone and every other net of rows 2 and 3 leaves its devices on
# the far side. Their tracks run close together, so that each shields its neighbours
# from the substrate.
set quiet {n3 N1 n4 u0 u1 FILT}
set rfchannel 3

# Rules used below (um)
set wire 0.44
set gap 3.0          ;# between groups in a row
set unitgap 0.45     ;# between interdigitated units
set pwelldiff 0.34   ;# from the diffusion of an isolated device to its p-well edge
set pwellgate 0.5    ;# from its gate contacts to the p-well edge
set pwelltap 0.55    ;# from its gate contacts to its tap row
set dnwhalo 2.5      ;# clearance kept around the deep n-well

# Drawing helpers

proc g {v} { expr {round($v * 200) / 200.0} }

proc opt {opts key default} {
    if {[dict exists $opts $key]} { return [dict get $opts $key] }
    return $default
}

# In the measuring pass nothing is painted, only the extent is kept
proc grow_extent {x0 y0 x1 y1} {
    global ext
    if {$ext eq ""} { set ext [list $x0 $y0 $x1 $y1]; return }
    lassign $ext a b c d
    set ext [list [expr {min($a,$x0)}] [expr {min($b,$y0)}] [expr {max($c,$x1)}] [expr {max($d,$y1)}]]
}

proc rect {layer x0 y0 x1 y1} {
    global dry
    grow_extent [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    if {$dry} return
    box values [g [expr {min($x0,$x1)}]]um [g [expr {min($y0,$y1)}]]um \
        [g [expr {max($x0,$x1)}]]um [g [expr {max($y0,$y1)}]]um
    paint $layer
}

proc cut {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Kit helpers that draw on the box (wells, taps, contact rows)
proc kit {procname x0 y0 x1 y1 halo} {
    global dry
    grow_extent [expr {$x0 - $halo}] [expr {$y0 - $halo}] [expr {$x1 + $halo}] [expr {$y1 + $halo}]
    if {$dry} return
    box values [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    sky130::$procname
}

# Via stack from a metal 1 or metal 2 strap up to metal 3, or down from metal 4
proc stack {layer x y} {
    if {$layer eq "m4"} {
        cut via3 $x $y 0.32
        return
    }
    if {$layer eq "m1"} {
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.23}] [expr {$x + 0.15}] [expr {$y + 0.23}]
        cut via1 $x $y 0.26
    }
    cut via2 $x $y 0.28
}

# Kit cells are made once and measured in place
proc kitcell {device args} {
    global cells
    set key [list $device {*}$args]
    if {![info exists cells($key)]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
        box values 0 0 0 0
        set inst [getcell $name child 0 0 parent 0 0]
        select cell $inst
        set b [lmap v [select bbox] {magic::i2u $v}]
        delete
        set cells($key) [list $name $b]
    }
    return $cells($key)
}

proc place {cell x y} {
    global dry
    lassign $cell name b
    lassign $b x0 y0 x1 y1
    grow_extent [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
    if {$dry} return
    box values 0 0 0 0
    getcell $name child 0 0 parent [g $x]um [g $y]um
}

# Units of a matched group, spread so that every device has its centroid near the middle
proc interleave {names counts} {
    set keyed {}
    foreach name $names count $counts {
        for {set k 0} {$k < $count} {incr k} {
            set pos [expr {($k + 0.5) / $count}]
            set n [llength $keyed]
            lappend keyed [list $pos [expr {$pos <= 0.5 ? $n : -$n}] $name]
        }
    }
    lmap e [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {lindex $e 2}
}

# True if any of the nets is a notch or gyrator node
proc anyquiet {nets} {
    global quiet
    foreach net $nets { if {$net in $quiet} { return 1 } }
    return 0
}

# MOS group: units side by side, each its own diffusion, drains and sources
# joined by metal 2 straps over the diffusion, gates by metal 1 bars. Side is 1
# where the group faces the channel above it, -1 below.
proc mos_group {group opts ox oy side} {
    global dev groups unitgap
    set names $groups($group)
    set fpu [opt $opts fpu 0]
    set flip [opt $opts flip 0]
    set counts {}
    foreach n $names {
        set nf $dev($n,count)
        lappend counts [expr {$fpu > 0 && $nf % $fpu == 0 ? $nf / $fpu : 1}]
    }
    set seq [interleave $names $counts]
    set kind $dev([lindex $names 0],kind)
    set body [lindex $dev([lindex $names 0],nets) 3]
    set dummy [opt $opts dummy 0]
    if {$dummy in {1 left}} { set seq [list dummy {*}$seq] }
    if {$dummy in {1 right}} { lappend seq dummy }

    # Nets of the even and odd diffusion columns. Where they fit, each parity gets metal 1
    # on its own half of the finger only, so drain and source stripes never run side by side.
    set even {}
    set odd {}
    set wmin 1e9
    foreach n $names {
        lassign $dev($n,nets) d gate s
        if {[set e [expr {$flip ? $s : $d}]] ni $even} { lappend even $e }
        if {[set o [expr {$flip ? $d : $s}]] ni $odd} { lappend odd $o }
        set wmin [expr {min($wmin, round(100.0 * $dev($n,w) / $dev($n,count)) / 100.0)}]
    }
    # Notch and gyrator nets take the half that faces the channel
    set evenside 1
    if {[anyquiet $even] && ![anyquiet $odd]} { set evenside $side }
    if {[anyquiet $odd] && ![anyquiet $even]} { set evenside [expr {-$side}] }
    set half [expr {0.45 * ($wmin - 0.12) - 0.15}]
    set split [expr {$half / [llength $even] >= 0.44 && $half / [llength $odd] >= 0.44}]
    set cover [expr {!$split ? "" : $evenside > 0 ? "viadrn -45 viasrc +45" : "viadrn +45 viasrc -45"}]

    # Body taps on the far side, unless the body is a notch or gyrator node
    set tap [expr {[anyquiet [list $body]] ? $side : -$side}]

    # Place the units
    set x $ox
    set units {}
    foreach n $seq {
        set ref $n
        if {$n eq "dummy"} { set ref [lindex $seq [expr {[llength $units] == 0 ? 1 : [llength $units] - 1}]] }
        set wf [expr {round(100.0 * $dev($ref,w) / $dev($ref,count)) / 100.0}]
        set l $dev($ref,l)
        set nfu [expr {$n eq "dummy" ? 1 : $dev($n,count) / [lindex $counts [lsearch $names $n]]}]
        # Gate contacts at one end only, the end where the gate net leaves (a dummy's
        # away from its tap), unless the fingers are too close for a contact on each
        set intc [expr {$nfu > 1 && $l < 0.26}]
        set wired [expr {[anyquiet [lindex $dev($ref,nets) 1]] ? $side : -$side}]
        if {$n eq "dummy"} { set wired [expr {-$tap}] }
        set ends [expr {$intc ? "topc 1 botc 1" : $wired > 0 ? "topc 1 botc 0" : "topc 0 botc 1"}]
        set cell [kitcell $dev($ref,kind) w $wf l $l nf $nfu guard 0 {*}$ends {*}$cover]
        lassign [lindex $cell 1] bx0 by0 bx1 by1
        set cx [expr {$x - $bx0}]
        place $cell $cx $oy
        set x [expr {$x + $bx1 - $bx0 + $unitgap}]
        # Finger pitch as the kit draws it, each step snapped to the 5 nm grid
        set he [expr {$nfu > 1 && $l < 0.185 ? 0.0925 : $l / 2.0}]
        set dx [expr {2 * ([g $he] + 0.145)}]
        set g2pc [expr {[string match p* $dev($ref,kind)] ? 0.32 : 0.275}]
        lappend units [dict create name $n cx $cx w $wf l $l nf $nfu dx $dx g2pc $g2pc \
            intc $intc \
            nets [expr {$n eq "dummy" ? [list $body $body $body] : [lrange $dev($n,nets) 0 2]}]]
    }
    set left $ox
    set right [expr {$x - $unitgap}]

    # Columns as {x parity net}; a dummy is one plate of metal 1, drawn with the wells
    set cols {}
    set plates {}
    foreach u $units {
        dict with u {
            lassign $nets d gnet s
            if {$name eq "dummy"} {
                set h [expr {$w / 2.0 + $g2pc + 0.115}]
                lappend plates [list [expr {$cx - $nf * $dx / 2.0 - 0.12}] [expr {$cx + $nf * $dx / 2.0 + 0.12}] $h]
                continue
            }
            for {set j 0} {$j <= $nf} {incr j} {
                lappend cols [list [expr {$cx + ($j - $nf / 2.0) * $dx}] [expr {$j % 2}] \
                    [expr {($j % 2 == 0) != $flip ? $d : $s}]]
            }
        }
    }

    # Metal 2 straps over the diffusion, one per column net: even nets on the upper half
    # and odd nets on the lower half, or all spread over the finger where they do not fit
    set rows {}
    if {$split} {
        set top [expr {$oy + $evenside * ($wmin / 2.0 - 0.1)}]
        foreach nets [list $even $odd] parity {0 1} edge [list $top [expr {2 * $oy - $top}]] \
            sign [list [expr {-$evenside}] $evenside] {
            set step [expr {$half / [llength $nets]}]
            foreach net $nets {
                lappend rows [list $parity $net [expr {$edge + $sign * ([lsearch $nets $net] + 0.5) * $step}] $step]
            }
        }
    } else {
        set all [lsort -unique [concat $even $odd]]
        set step [expr {($wmin - 0.2) / [llength $all]}]
        foreach net $all {
            set y [expr {$oy - ($wmin - 0.2) / 2.0 + ([lsearch $all $net] + 0.5) * $step}]
            lappend rows [list 0 $net $y $step] [list 1 $net $y $step]
        }
    }
    set straps {}
    set k [llength [lsort -unique [concat $even $odd]]]
    # Runs of units that share a gate net get one gate bar each (two where contacts alternate)
    set runs {}
    set run {}
    set nbars 0
    foreach u [concat $units [list [dict create name end]]] {
        if {[llength $run] > 0} {
            set last [lindex $run end]
            if {[dict get $u name] in {end dummy} ||
                [lindex [dict get $u nets] 1] ne [lindex [dict get $last nets] 1] ||
                [dict get $u w] != [dict get $last w]} {
                lappend runs $run
                incr nbars [expr {1 + [dict get [lindex $run 0] intc]}]
                set run {}
            }
        }
        if {[dict get $u name] ni {end dummy}} { lappend run $u }
    }
    set pad [expr {max(0, ($k + $nbars + 2) * 0.85 + 0.4 - ($right - $left)) / 2.0}]
    set sx0 [expr {$left - $pad}]
    set sx1 [expr {$right + $pad}]
    set drawn {}
    foreach row $rows {
        lassign $row parity net y step
        set h [expr {min($step - 0.14, $net in $::quiet ? 0.4 : 1.2)}]
        if {$h < 0.3} { error "group $group: the straps do not fit over W=$wmin" }
        # Vias are wider than a diffusion stripe, so each gets a metal 1 pad
        set any 0
        foreach c $cols {
            lassign $c cx cp cn
            if {$cp != $parity || $cn ne $net} continue
            rect m1 [expr {$cx - 0.13}] [expr {$y - 0.16}] [expr {$cx + 0.13}] [expr {$y + 0.16}]
            cut via1 $cx $y 0.26
            set any 1
        }
        if {!$any || [list $net $y] in $drawn} continue
        lappend drawn [list $net $y]
        rect m2 $sx0 [expr {$y - $h / 2}] $sx1 [expr {$y + $h / 2}]
        lappend straps [list $net m2 $sx0 $sx1 $y]
    }

    # Gate bars, wired on the side where the gate net leaves
    foreach run $runs {
        set gnet [lindex [dict get [lindex $run 0] nets] 1]
        set wired [expr {[anyquiet [list $gnet]] ? $side : -$side}]
        lappend straps {*}[gate_bars $run $oy [expr {[llength $units] == [llength $run]}] $sx0 $sx1 $wired]
    }

    # Wells: pfets share one n-well, an nfet with its own body gets a p-well in deep n-well
    set x0 [expr {$sx0 - 0.8}]
    set x1 [expr {$sx1 + 0.8}]
    set hmax 0
    foreach u $units { set hmax [expr {max($hmax, [dict get $u w] / 2.0 + [dict get $u g2pc])}] }
    set ytop [expr {$oy + $hmax + 0.9}]
    set ybot [expr {2 * $oy - $ytop}]
    set ytap [expr {$tap > 0 ? $ytop : $ybot}]
    if {[string match p* $kind]} {
        kit nwell_draw $x0 $ybot $x1 $ytop 0.6
        lappend straps [ring_strap $body $x0 $x1 $ytap]
    } elseif {$body eq "VSS"} {
        kit subconn_guard_draw $x0 $ybot $x1 $ytop 0.2
        lappend straps [ring_strap $body $x0 $x1 $ytap]
    } else {
        # The p-well is no larger than the rules allow, with one row of taps on the body's
        # side and no ring, because its junction to the deep n-well loads the body net
        set ytap [expr {$oy + $tap * ($hmax + $::pwelltap)}]
        set hx0 [expr {$sx0 - $::pwelldiff}]
        set hx1 [expr {$sx1 + $::pwelldiff}]
        set hy0 [expr {$ytap + $tap * 0.3}]
        set hy1 [expr {$oy - $tap * ($hmax + $::pwellgate)}]
        kit subconn_draw [expr {$hx0 + 0.3}] [expr {$ytap - 0.085}] [expr {$hx1 - 0.3}] [expr {$ytap + 0.085}] 0
        lappend straps [ring_strap $body [expr {$hx0 + 0.4}] [expr {$hx1 - 0.4}] $ytap]
        set dx0 [expr {$hx0 - 1.03}]
        set dy0 [expr {min($hy0, $hy1) - 1.03}]
        set dy1 [expr {max($hy0, $hy1) + 1.03}]
        kit deep_nwell_draw $dx0 $dy0 [expr {$hx1 + 1.03}] $dy1 $::dnwhalo
        # Tie the n-well ring at one corner only, away from the gate bar beside it
        set yring [expr {$tap > 0 ? $dy0 - 0.03 : $dy1 + 0.03}]
        lappend straps [ring_strap VDD $dx0 [expr {$dx0 + 3.2}] $yring]
    }

    # Dummy plates reach down or up to the tap strap, which ties them to the body
    foreach p $plates {
        lassign $p a b h
        rect m1 $a [expr {min($oy - $h, $ytap - 0.18)}] $b [expr {max($oy + $h, $ytap + 0.18)}]
    }
    return $straps
}

# Contact row on the top side of a tap ring, as a metal 1 strap
proc ring_strap {net x0 x1 y} {
    global dry
    set a [expr {$x0 + 0.6}]
    set b [expr {$x1 - 0.6}]
    if {!$dry} {
        box values [g $a]um [g [expr {$y - 0.085}]]um [g $b]um [g [expr {$y + 0.085}]]um
        sky130::mcon_draw horz
        rect m1 [expr {$a - 0.06}] [expr {$y - 0.18}] [expr {$b + 0.06}] [expr {$y + 0.18}]
    }
    return [list $net m1 $a $b $y]
}

# Metal 1 bars over the gate contacts of a run at both ends of the fingers
proc gate_bars {run oy whole sx0 sx1 wired} {
    set net [lindex [dict get [lindex $run 0] nets] 1]
    set bars {}
    foreach side {1 -1} {
        set xs {}
        set alternate 0
        foreach u $run {
            dict with u {
                if {$intc} { set alternate 1 }
                set hw [expr {max(0.17, $l - 0.16) / 2.0 + 0.06}]
                lappend xs [expr {$cx - max($nf * $dx / 2.0 + 0.12, ($nf - 1) * $dx / 2.0 + $hw)}] \
                    [expr {$cx + max($nf * $dx / 2.0 + 0.12, ($nf - 1) * $dx / 2.0 + $hw)}]
                set yc [expr {$oy + $side * ($w / 2.0 + $g2pc)}]
            }
        }
        if {$xs eq "" || !($side == $wired || $alternate)} continue
        set a [tcl::mathfunc::min {*}$xs]
        set b [tcl::mathfunc::max {*}$xs]
        if {$whole} { set a [expr {min($a, $sx0)}]; set b [expr {max($b, $sx1)}] }
        rect m1 $a [expr {$yc - $side * 0.115}] $b [expr {$yc + $side * 0.215}]
        lappend bars [list $net m1 $a $b [expr {$yc + $side * 0.05}]]
    }
    return $bars
}

# Resistor group: each device a row of kit resistors, parallel units joined by
# metal 1 straps across their ends, long ones cut into series segments
proc res_group {group opts ox oy} {
    global dev groups
    set straps {}
    set x $ox
    foreach n $groups($group) {
        lassign $dev($n,nets) a b
        set w $dev($n,w)
        set units $dev($n,count)
        set nseg [expr {$units == 1 ? max(1, int(ceil($dev($n,l) / [opt $opts seg 1e9] - 1e-9))) : 1}]
        set rows [expr {$units > 1 ? [opt $opts rows 1] : 1}]
        set nx [expr {$units > 1 ? $units / $rows : $nseg}]
        set l [expr {double($dev($n,l)) / $nseg}]
        set name [format "res_high_po_%dp%02d" [expr {int($w)}] [expr {round(($w - int($w)) * 100)}]]
        set cell [kitcell $name w $w l $l nx $nx m $rows guard 0]
        lassign [lindex $cell 1] bx0 by0 bx1 by1
        set cx [expr {$x - $bx0}]
        place $cell $cx $oy
        set h1 [expr {$l + 4.16}]
        set dy [expr {$h1 + 0.52}]
        set pitch [expr {$w + 0.48}]
        set xa [expr {$x - 2.0}]
        set xb [expr {$x + $bx1 - $bx0 + 2.0}]
        if {$units > 1} {
            # Ends of stacked rows meet between the rows; nets alternate
            for {set i 0} {$i <= $rows} {incr i} {
                set ye [expr {$oy + ($i - $rows / 2.0) * $dy + ($i == 0 ? 0.26 : ($i == $rows ? -0.26 : 0))}]
                set lo [expr {$ye - ($i == 0 ? -0.5 : 1.76)}]
                set hi [expr {$ye + ($i == $rows ? -0.5 : 1.76)}]
                set net [expr {$i % 2 == 0 ? $a : $b}]
                rect m1 $xa $lo $xb $hi
                lappend straps [list $net m1 $xa $xb [expr {($lo + $hi) / 2}]]
            }
        } else {
            # Series segments joined alternately at the top and the bottom
            set ytop [expr {$oy + $h1 / 2 - 1.0}]
            set ybot [expr {$oy - $h1 / 2 + 1.0}]
            for {set c 0} {$c < $nseg - 1} {incr c} {
                set c0 [expr {$cx + ($c - ($nseg - 1) / 2.0) * $pitch - $w / 2}]
                set yj [expr {$c % 2 == 0 ? $ytop : $ybot}]
                rect m1 $c0 [expr {$yj - 0.5}] [expr {$c0 + $pitch + $w}] [expr {$yj + 0.5}]
            }
            set first [expr {$cx - ($nseg - 1) / 2.0 * $pitch}]
            set last [expr {$cx + ($nseg - 1) / 2.0 * $pitch}]
            set yend [expr {$nseg % 2 == 0 ? $ybot : $ytop}]
            if {$nseg == 1} {
                rect m1 $xa [expr {$ybot - 0.5}] $xb [expr {$ybot + 0.5}]
                rect m1 $xa [expr {$ytop - 0.5}] $xb [expr {$ytop + 0.5}]
                lappend straps [list $a m1 $xa $xb $ybot] [list $b m1 $xa $xb $ytop]
            } else {
                rect m1 $xa [expr {$ybot - 0.5}] [expr {$first + $w / 2}] [expr {$ybot + 0.5}]
                rect m1 [expr {$last - $w / 2}] [expr {$yend - 0.5}] $xb [expr {$yend + 0.5}]
                lappend straps [list $a m1 $xa [expr {$first + $w / 2}] $ybot] \
                    [list $b m1 [expr {$last - $w / 2}] $xb $yend]
            }
        }
        set x [expr {$xb + 2.5}]
    }
    return $straps
}

# Kit MIM cells are drawn off centre (the bottom plate contact is on the right)
proc place_mim {w l cx cy} {
    set cell [kitcell cap_mim_m3_1 w $w l $l]
    place $cell [expr {$cx - [lindex $cell 1 0] - 0.2 - $w / 2.0}] $cy
}

# A dummy MIM capacitor, covered by metal 4 from end to end so that its plates are shorted
proc dummy_mim {w l cx cy} {
    place_mim $w $l $cx $cy
    rect m4 [expr {$cx - $w / 2.0 - 0.2}] [expr {$cy - $l / 2.0 - 0.2}] \
        [expr {$cx + $w / 2.0 + 1.66}] [expr {$cy + $l / 2.0 + 0.2}]
}

# One MIM capacitor whose channel-side edge is at y = edge, plates brought out toward
# the channel: the top plate through a metal 4 tab and via 3, the bottom plate as metal 3
proc mim_cap {w l x0 edge side top bottom} {
    set cx [expr {$x0 + $w / 2.0}]
    place_mim $w $l $cx [expr {$edge - $side * $l / 2.0}]
    set xt [expr {$x0 + $w - 0.495}]
    set xb [expr {$x0 + $w + 1.4}]
    rect m4 [expr {$xt - 0.3}] [expr {$edge - $side * 0.5}] [expr {$xt + 0.3}] [expr {$edge + $side * 1.75}]
    set yt [expr {$edge + $side * 1.55}]
    cut via3 $xt $yt 0.32
    return [list [list $top $xt $yt] [list $bottom $xb $edge]]
}

# MIM group: caps in a row with their channel-side edges in line. The array adds
# dummies around the caps (side columns, far-side fills, a channel-side row broken by
# corridors for the plate wires), all shorted to VSS by a ring of metal 4.
proc mim_group {group opts ox oy side} {
    global dev groups
    set caps {}
    foreach n $groups($group) {
        for {set k 0} {$k < $dev($n,count)} {incr k} { lappend caps $n }
    }
    set array [opt $opts array 0]
    set lmax 0
    foreach n $caps { set lmax [expr {max($lmax, $dev($n,l))}] }
    set hd 4.0
    set base $oy
    set risers {}
    set spans {}
    set x [expr {$ox + 0.2}]
    if {$array} {
        lappend spans [list $x [expr {$x + $hd}] $lmax]
        set x [expr {$x + $hd + 1.66 + 2.7}]
    }
    foreach n $caps {
        set w $dev($n,w)
        set l $dev($n,l)
        lappend risers {*}[mim_cap $w $l $x $base $side {*}$dev($n,nets)]
        lappend spans [list $x [expr {$x + $w}] $l]
        grow_extent [expr {$x - 0.2}] [expr {min($base, $base - $side * ($l + 0.2))}] \
            [expr {$x + $w + 1.66}] [expr {max($base, $base - $side * ($l + 0.2))}]
        set x [expr {$x + $w + 1.66 + 2.7}]
    }
    if {!$array} { return [list {} $risers] }
    lappend spans [list $x [expr {$x + $hd}] $lmax]

    set far [expr {$base - $side * ($lmax + 2.0 + $hd)}]
    set near [expr {$base + $side * 3.4}]
    foreach s $spans {
        lassign $s a b l
        set wd [expr {$b - $a}]
        set cx [expr {($a + $b) / 2}]
        if {$s eq [lindex $spans 0] || $s eq [lindex $spans end]} {
            dummy_mim $wd $lmax $cx [expr {$base - $side * $lmax / 2.0}]
        }
        set fill [expr {min(30.0, $lmax - $l + $hd)}]
        dummy_mim $wd $fill $cx [expr {$far + $side * $fill / 2.0}]
    }
    set lo [expr {[lindex $spans 0 0] - 0.2}]
    set hi [expr {[lindex $spans end 1] + 1.66}]
    set cuts {}
    foreach r $risers { lappend cuts [expr {[lindex $r 1] - 1.65}] [expr {[lindex $r 1] + 1.65}] }
    set a $lo
    foreach {c0 c1} [lsort -real $cuts] {
        dummy_row $a [expr {$c0 - 0.56}] $near $side $hd
        set a [expr {max($a, $c1 + 0.2)}]
    }
    dummy_row $a $hi $near $side $hd

    # Metal 4 bands join the dummies into a ring, tied to VSS beyond the left column on
    # the far side, so that VSS stays out of the channel of the plate wires
    set ym [expr {$near + $side * $hd / 2.0}]
    set yf [expr {$far + $side * $hd / 2.0}]
    rect m4 $lo [expr {$ym - 1.0}] $hi [expr {$ym + 1.0}]
    rect m4 [expr {$lo - 5.4}] [expr {$yf - 1.0}] $hi [expr {$yf + 1.0}]
    foreach s [list [lindex $spans 0] [lindex $spans end]] {
        rect m4 [expr {[lindex $s 0] - 0.2}] $ym [expr {[lindex $s 1] + 1.66}] $yf
    }
    set straps [list [list VSS m4 [expr {$lo - 5.4}] [expr {$lo - 0.2}] $yf far]]
    grow_extent [expr {$lo - 5.4}] [expr {min($far, $near + $side * $hd)}] $hi [expr {max($far, $near + $side * $hd)}]
    return [list $straps $risers]
}

# Dummy caps filling [a, b] of the channel-side row
proc dummy_row {a b near side hd} {
    set room [expr {$b - $a - 0.2 - 1.66}]
    if {$room < 2.0} return
    set n [expr {int(ceil($room / 30.0))}]
    set wd [g [expr {($room - ($n - 1) * 3.9) / $n}]]
    if {$wd < 2.0} return
    for {set k 0} {$k < $n} {incr k} {
        dummy_mim $wd $hd [expr {$a + 0.2 + $wd / 2 + $k * ($wd + 3.9)}] [expr {$near + $side * $hd / 2.0}]
    }
}

# Draw one group with its lower left corner at (x, y); returns straps and fixed risers
proc draw_group {group x y} {
    global groups grpopt grpside grpkind ext
    set opts $grpopt($group)
    set side [expr {$grpside($group) eq "up" ? 1 : -1}]
    set ext ""
    switch $grpkind($group) {
        mos { set r [list [mos_group $group $opts $x $y $side] {}] }
        res { set r [list [res_group $group $opts $x $y] {}] }
        mim { set r [mim_group $group $opts $x $y $side] }
    }
    return [list {*}$r $ext]
}

# Read the tables

array set kinds {nfet nfet_01v8 nfet_lvt nfet_01v8_lvt pfet pfet_01v8 pfet_lvt pfet_01v8_lvt}
foreach {name kind w l count nets group} $devices {
    set dev($name,kind) [expr {[info exists kinds($kind)] ? $kinds($kind) : $kind}]
    set dev($name,w) $w
    set dev($name,l) $l
    set dev($name,count) $count
    set dev($name,nets) $nets
    lappend groups($group) $name
    set grpkind($group) [expr {$kind in {res mim} ? $kind : "mos"}]
}
set nrows [llength $floorplan]
set rowgroups {}
for {set r 0} {$r < $nrows} {incr r} {
    set list {}
    foreach spec [lindex $floorplan $r] {
        lassign $spec group side opts
        if {![info exists groups($group)]} continue
        set grpside($group) $side
        set grpopt($group) $opts
        set grprow($group) $r
        lappend list $group
    }
    lappend rowgroups $list
}
foreach group [array names groups] {
    if {![info exists grprow($group)]} { error "group $group has no place in the floorplan" }
}

load nandu_core

# Measure every group at the origin

set dry 1
foreach group [array names groups] {
    lassign [draw_group $group 0 0] straps risers e
    set grpext($group) $e
    set nets {}
    set far {}
    foreach s $straps {
        lappend nets [lindex $s 0]
        if {[lindex $s 5] eq "far"} { lappend far [lindex $s 0] }
    }
    foreach s $risers { lappend nets [lindex $s 0] }
    set grpnets($group) [lsort -unique $nets]
    set grpfar($group) $far
}

# Place the groups of each row from the left, before the spine is known
set rowmax 0
foreach row $rowgroups {
    set x 0
    foreach group $row {
        lassign $grpext($group) x0 y0 x1 y1
        set to [opt $grpopt($group) to ""]
        if {$to ne ""} { set x [expr {max($x, $grpx($to) + $grpw($to) - ($x1 - $x0))}] }
        set grpx($group) $x
        set grpw($group) [expr {$x1 - $x0}]
        set x [expr {$x + $x1 - $x0 + $gap}]
    }
    set rowmax [expr {max($rowmax, $x - $gap)}]
}

# Choose one channel per net where every group of the net can reach it;
# channel r lies below row r. Nets that cannot share a channel go up a spine.
# The notch and gyrator nets keep the RF channel to themselves.
foreach group [array names groups] {
    set r $grprow($group)
    set def [expr {$grpside($group) eq "up" ? $r + 1 : $r}]
    set back [expr {$def == $r ? $r + 1 : $r}]
    set grpdef($group) $def
    foreach net $grpnets($group) {
        if {$grpkind($group) ne "mim"} {
            set reach($group,$net) [list $r [expr {$r + 1}]]
        } elseif {$net in $grpfar($group)} {
            set reach($group,$net) [list $back]
        } else {
            set reach($group,$net) [list $def]
        }
        lappend netgroups($net) $group
    }
}
foreach net [array names netgroups] {
    set common {}
    for {set c 0} {$c <= $nrows} {incr c} {
        if {($c == $rfchannel) != ($net in $quiet)} continue
        set ok 1
        foreach group $netgroups($net) { if {$c ni $reach($group,$net)} { set ok 0 } }
        if {$ok} { lappend common $c }
    }
    set best ""
    set most -1
    foreach c $common {
        set votes 0
        foreach group $netgroups($net) { if {$grpdef($group) == $c} { incr votes } }
        if {$votes > $most} { set best $c; set most $votes }
    }
    foreach group $netgroups($net) {
        if {$best eq ""} {
            set options [lmap c $reach($group,$net) {
                expr {($c == $rfchannel) == ($net in $quiet) ? $c : [continue]}
            }]
            if {$options eq ""} { error "group $group cannot reach a channel for $net" }
            set chan($group,$net) [expr {$grpdef($group) in $options ? $grpdef($group) : [lindex $options 0]}]
        } else {
            set chan($group,$net) $best
        }
        lappend chnets($chan($group,$net)) $net
    }
}

# A spine net runs up the side nearer to the middle of its groups
set spine {}
set leftspine {}
set rightspine {}
foreach net [lsort [array names netgroups]] {
    set cs [lsort -unique [lmap group $netgroups($net) { set chan($group,$net) }]]
    if {[llength $cs] < 2} continue
    lappend spine $net
    set sum 0.0
    foreach group $netgroups($net) { set sum [expr {$sum + $grpx($group) + $grpw($group) / 2.0}] }
    if {$sum / [llength $netgroups($net)] < $rowmax / 2.0} { lappend leftspine $net } else { lappend rightspine $net }
}

proc trackorder {a b} {
    global quiet
    set ia [lsearch $quiet $a]
    set ib [lsearch $quiet $b]
    if {$ia < 0} { set ia 1000 }
    if {$ib < 0} { set ib 1000 }
    if {$ia != $ib} { return [expr {$ia - $ib}] }
    return [string compare $a $b]
}

proc width {net} {
    global wide wire
    if {[dict exists $wide $net]} { return [dict get $wide $net] }
    return $wire
}

# Stack channels and rows
set y 0
for {set c 0} {$c <= $nrows} {incr c} {
    set nets [expr {[info exists chnets($c)] ? [lsort -unique $chnets($c)] : {}}]
    set nets [lsort -command trackorder $nets]
    set y [expr {$y + 2.0}]
    foreach net $nets {
        set wn [width $net]
        set track($c,$net) [expr {$y + $wn / 2}]
        set y [expr {$y + $wn + 0.4}]
    }
    set y [expr {$y + 1.6}]
    set chtop($c) $y
    if {$c < $nrows} {
        set rh 0
        foreach group [lindex $rowgroups $c] {
            lassign $grpext($group) x0 y0 x1 y1
            set rh [expr {max($rh, $y1 - $y0)}]
        }
        set rowbot($c) $y
        set y [expr {$y + $rh}]
        set rowtop($c) $y
    }
}

# Place the spine columns
set x 2.0
foreach net $leftspine {
    set spx($net) [expr {$x + [width $net] / 2}]
    set x [expr {$x + [width $net] + 0.6}]
}
set xstart [expr {$x + 3.0}]
set x [expr {$xstart + $rowmax + 3.0}]
foreach net $rightspine {
    set spx($net) [expr {$x + [width $net] / 2}]
    set x [expr {$x + [width $net] + 0.6}]
}

# Draw the groups

set dry 0
set straps {}
set fixed {}
for {set r 0} {$r < $nrows} {incr r} {
    foreach group [lindex $rowgroups $r] {
        lassign $grpext($group) x0 y0 x1 y1
        set x [expr {$xstart + $grpx($group)}]
        set yb [expr {$grpside($group) eq "up" ? $rowtop($r) - ($y1 - $y0) : $rowbot($r)}]
        puts [format "placing %-8s at %7.2f %7.2f, %6.2f x %5.2f um" $group $x $yb [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
        lassign [draw_group $group [expr {$x - $x0}] [expr {$yb - $y0}]] s f e
        foreach item $s { lappend straps [list $group {*}$item] }
        foreach item $f { lappend fixed [list $group {*}$item] }
    }
}

# Run a metal 3 riser from each strap to its track

# A riser may share another riser's x only if both carry the same net
proc free {x w y0 y1 net} {
    global used
    set b [expr {int(floor($x / 2.0))}]
    foreach k [list [expr {$b - 1}] $b [expr {$b + 1}]] {
        if {![info exists used($k)]} continue
        foreach {ux uw ua ub un} $used($k) {
            if {$un eq $net && abs($x - $ux) < 0.001} continue
            if {abs($x - $ux) < ($w + $uw) / 2 + 0.36 && $y0 < $ub + 0.4 && $y1 > $ua - 0.4} { return 0 }
        }
    }
    return 1
}

proc riser {net x y0 c} {
    global track used trackx
    set w [width $net]
    set yt $track($c,$net)
    set s [expr {$yt > $y0 ? 1 : -1}]
    set a [expr {$y0 - $s * 0.2}]
    set b [expr {$yt + $s * 0.2}]
    rect m3 [expr {$x - $w / 2}] $a [expr {$x + $w / 2}] $b
    cut via3 $x $yt 0.32
    lappend used([expr {int(floor($x / 2.0))}]) $x $w [expr {min($a, $b)}] [expr {max($a, $b)}] $net
    lappend trackx($c,$net) $x
}

foreach item $fixed {
    lassign $item group net x y
    set yt $track($chan($group,$net),$net)
    if {![free $x [width $net] [expr {min($y, $yt) - 0.2}] [expr {max($y, $yt) + 0.2}] $net]} {
        error "the riser of $net from group $group at $x collides with another"
    }
    riser $net $x $y $chan($group,$net)
}
# A notch or gyrator riser leaves its strap at the point nearest the middle of its net
foreach net $quiet {
    set sum 0.0
    foreach group $netgroups($net) { set sum [expr {$sum + $xstart + $grpx($group) + $grpw($group) / 2.0}] }
    set netmid($net) [expr {$sum / [llength $netgroups($net)]}]
}

# Place narrow straps first
set order [lsort -real -index end [lmap item $straps { list {*}$item [expr {[lindex $item 4] - [lindex $item 3]}] }]]
foreach item $order {
    lassign $item group net layer x0 x1 y
    set c $chan($group,$net)
    set yt $track($c,$net)
    set w [width $net]
    set n [expr {$net in $heavy ? 1 + int(($x1 - $x0) / 25.0) : 1}]
    for {set k 0} {$k < $n} {incr k} {
        set want [expr {$x0 + ($k + 0.5) * ($x1 - $x0) / $n}]
        if {$net in $quiet} { set want [expr {max($x0 + $w / 2, min($x1 - $w / 2, $netmid($net)))}] }
        set found ""
        set ylo [expr {min($y, $yt) - 0.2}]
        set yhi [expr {max($y, $yt) + 0.2}]
        if {[info exists trackx($c,$net)]} {
            foreach x $trackx($c,$net) {
                if {$x - $w / 2 >= $x0 && $x + $w / 2 <= $x1 && [free $x $w $ylo $yhi $net]} { set found $x; break }
            }
        }
        for {set d 0} {$d < 400 && $found eq ""} {incr d} {
            foreach x [list [expr {$want + $d * 0.05}] [expr {$want - $d * 0.05}]] {
                set x [g $x]
                if {$x - $w / 2 >= $x0 && $x + $w / 2 <= $x1 && [free $x $w $ylo $yhi $net]} {
                    set found $x
                    break
                }
            }
            if {$found ne ""} break
        }
        if {$found eq ""} { error "no room for a riser of $net in group $group between $x0 and $x1 at $y" }
        stack $layer $found $y
        riser $net $found $y $c
    }
}

# Draw the tracks and the spine
foreach key [array names trackx] {
    lassign [split $key ,] c net
    set w [width $net]
    set xs $trackx($key)
    set a [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    set b [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    if {$net in $spine} {
        set a [expr {min($a, $spx($net) - 0.5)}]
        set b [expr {max($b, $spx($net) + 0.5)}]
        cut via3 $spx($net) $track($c,$net) 0.32
        lappend spy($net) $track($c,$net)
    }
    set yt $track($c,$net)
    rect m4 $a [expr {$yt - $w / 2}] $b [expr {$yt + $w / 2}]
    if {$net in $quiet} { puts [format "%s: %.1f um of track in channel %d" $net [expr {$b - $a}] $c] }
}

foreach net $spine {
    set w [width $net]
    set ys $spy($net)
    rect m3 [expr {$spx($net) - $w / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$spx($net) + $w / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# Label the ports in netlist order
set index 0
foreach net $ports {
    incr index
    if {$net in $spine} {
        set x $spx($net)
        set y [expr {[tcl::mathfunc::min {*}$spy($net)] + 0.1}]
        set layer m3
    } else {
        set c [lindex [lsort -unique [lmap group $netgroups($net) { set chan($group,$net) }]] 0]
        set x [expr {[tcl::mathfunc::min {*}$trackx($c,$net)]}]
        set y $track($c,$net)
        set layer m4
    }
    box values [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $net c $layer
    port make $index
}

# Write the GDS
select top cell
lassign [lmap v [select bbox] {magic::i2u $v}] x0 y0 x1 y1
puts [format "nandu_core: %.1f x %.1f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
file mkdir build/layout
gds write build/layout/nandu_core.gds
quit -noprompt
