# Stage layout: crossing switch, four gate-net capacitors and a buffer on each path, batch Magic on ihp-sg13g2

set gds build/layout/stage.gds
drc off
load stage

# rows, um
set pitch    17.6
set vss_lo   1.05
set vss_hi   1.65
set n_top    3.6
set p_bottom 4.4
set ypc      4.0
set vdd_lo   7.9
set vdd_hi   8.5
set well_lo  4.0
set well_hi  8.8

# The switch sits in the same rows as the inverters. Its gates are split, the nMOS one
# contacted below the nMOS row and the pMOS one above the pMOS row.
set sw_n0    3.1
set sw_p1    5.1
set sw_npc   2.75
set sw_ppc   5.45

# Switch columns by distance from the axis: the other path's input, crossed gates, switch
# output, straight gates, and the own input, which is also the column of the stage output.
set col_other 0.6
set col_cross 1.1
set col_sw    1.6
set col_str   2.1
set col_own   2.6

# M3 tracks of one half. g and gb are the half's own gate nets (sel_a and selb_a on the
# left). Below the switch they lie between the crossing inputs, above it around the output.
array set track {
    g_lo 0.35  gb_lo 1.35  g_lo2 2.35
    g_hi 5.85  gb_hi 6.35  sw 6.85  mid 7.35  out 7.85  sel 10.35
}

# Each input rises from the bottom edge, crosses the axis on its own track and rises again
# onto the far switch. Both halves draw the same Metal2 and differ only in the height of
# their via2. The tracks below, between and above the two crossings are alike, so that
# path a's crossing turned over onto path b's sees the same neighbours.
set cross_y(-1) 0.85
set cross_y(1)  1.85
set in_via      3.8
set sw_via      4.2

# Buffer and gate-driver inverters: output column, {wp wn}, height of the output's via1, and
# the tracks of input and output. The gate is 0.5 um further out than the output. The buffer
# takes its output above the pMOS row, away from the gate's stub, to keep the Miller
# coupling down.
set inverters {
    {4.0 {1.12 1.0}  5.92 sw           mid}
    {5.8 {2.24 1.48} 7.04 mid          out}
    {7.6 {3.0 1.5}   4.0  sel          {gb_lo gb_hi}}
    {9.4 {3.0 1.5}   4.0  gb_lo        {g_lo g_lo2 g_hi}}
}

# Capacitors, four side by side, so that the 0.6 um MIM spacing sets the pitch at 17.6 um. The
# inner one holds gb, the outer one g. Their contacts come down in the 3.6 um gap between
# them, where via4 keeps the 0.81 um from MIM that the kit asks for.
set cap_inner {0.3 17.3}
set cap_outer {20.9 37.9}
set cap_y     {0.3 17.3}
set cap_inset 0.6
set plate_edge 38.5
set island_u  19.1
set vdd_u     18.4
set vss_u     19.8
set wall_u    3.2

# drawing helpers; u is the distance from the axis, side -1 draws path a and side 1 path b
set side -1
proc um {v} { return "[format %.3f $v]um" }
proc xrect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc place {u1 y1 u2 y2} {
    global side
    set a [expr {$side * $u1}]
    set b [expr {$side * $u2}]
    box [um [expr {min($a, $b)}]] [um $y1] [um [expr {max($a, $b)}]] [um $y2]
}
proc rect {layer u1 y1 u2 y2} {
    place $u1 $y1 $u2 $y2
    paint $layer
}
proc cut {layer u1 y1 u2 y2} {
    place $u1 $y1 $u2 $y2
    erase $layer
}
proc square {layer u y half} {
    rect $layer [expr {$u - $half}] [expr {$y - $half}] [expr {$u + $half}] [expr {$y + $half}]
}
proc diff_contact {type u ylo yhi} {
    rect $type [expr {$u - 0.08}] [expr {$ylo + 0.07}] [expr {$u + 0.08}] [expr {$yhi - 0.07}]
}
proc strap {u ylo yhi} {
    rect m1 [expr {$u - 0.11}] $ylo [expr {$u + 0.11}] $yhi
}
proc gate_contact {u y} {
    rect poly [expr {$u - 0.15}] [expr {$y - 0.15}] [expr {$u + 0.15}] [expr {$y + 0.15}]
    square pc $u $y 0.08
    rect m1 [expr {$u - 0.13}] [expr {$y - 0.18}] [expr {$u + 0.13}] [expr {$y + 0.18}]
}
# Metal2 from y1 to y2 at u, at least 0.75 um long for the minimum area
proc m2_run {u y1 y2} {
    set lo [expr {min($y1, $y2) - 0.145}]
    set hi [expr {max($y1, $y2) + 0.145}]
    if {$hi - $lo < 0.75} {
        set mid [expr {($hi + $lo) / 2}]
        set lo [expr {$mid - 0.375}]
        set hi [expr {$mid + 0.375}]
    }
    rect m2 [expr {$u - 0.1}] $lo [expr {$u + 0.1}] $hi
}

proc inverter {uo sizes out_via} {
    global n_top p_bottom ypc vss_lo vss_hi vdd_lo vdd_hi
    lassign $sizes wp wn
    set ug [expr {$uo + 0.5}]
    set us [expr {$uo + 1.0}]
    set nbot [expr {$n_top - $wn}]
    set ptop [expr {$p_bottom + $wp}]

    rect ndiff [expr {$uo - 0.15}] $nbot [expr {$us + 0.15}] $n_top
    rect pdiff [expr {$uo - 0.15}] $p_bottom [expr {$us + 0.15}] $ptop
    rect poly [expr {$ug - 0.065}] [expr {$nbot - 0.18}] [expr {$ug + 0.065}] [expr {$ptop + 0.18}]
    rect nfet [expr {$ug - 0.065}] $nbot [expr {$ug + 0.065}] $n_top
    rect pfet [expr {$ug - 0.065}] $p_bottom [expr {$ug + 0.065}] $ptop
    gate_contact $ug $ypc
    foreach u [list $uo $us] {
        diff_contact ndc $u $nbot $n_top
        diff_contact pdc $u $p_bottom $ptop
    }

    # output strap, and the sources down to vss and up to vdd
    strap $uo [expr {$nbot + 0.02}] [expr {max($ptop - 0.02, $out_via + 0.145)}]
    strap $us [expr {($vss_lo + $vss_hi) / 2}] [expr {$n_top - 0.02}]
    strap $us [expr {$p_bottom + 0.02}] [expr {($vdd_lo + $vdd_hi) / 2}]
}

# The gate columns carry Metal1 and Metal2 of the pMOS gate's net along the whole strap
# length, so that no input strap faces the output strap. Even 0.03 fF from an input to
# either output moves the chain's skew gain by 2 %.
proc pass_gates {} {
    global sw_n0 n_top p_bottom sw_p1 sw_npc sw_ppc ypc
    global col_other col_cross col_sw col_str col_own
    set ulo [expr {$col_other - 0.15}]
    set uhi [expr {$col_own + 0.15}]
    set sw_n1 [expr {$sw_n0 + 0.5}]
    set sw_p0 [expr {$sw_p1 - 0.7}]
    rect ndiff $ulo $sw_n0 $uhi $sw_n1
    rect pdiff $ulo $sw_p0 $uhi $sw_p1

    foreach u [list $col_str $col_cross] {
        set l [expr {$u - 0.065}]
        set r [expr {$u + 0.065}]
        rect poly $l $sw_npc $r [expr {$sw_n1 + 0.18}]
        rect poly $l [expr {$sw_p0 - 0.18}] $r $sw_ppc
        rect nfet $l $sw_n0 $r $sw_n1
        rect pfet $l $sw_p0 $r $sw_p1
        gate_contact $u $sw_npc
        gate_contact $u $sw_ppc
        rect m1 [expr {$u - 0.08}] [expr {$sw_npc + 0.36}] [expr {$u + 0.08}] $sw_ppc
        rect m2 [expr {$u - 0.1}] 3.3 [expr {$u + 0.1}] $sw_ppc
    }
    foreach u [list $col_own $col_sw $col_other] {
        diff_contact ndc $u $sw_n0 $sw_n1
        diff_contact pdc $u $sw_p0 $sw_p1
        strap $u [expr {$sw_n0 + 0.02}] [expr {$sw_p1 - 0.02}]
    }
}

# Terminals of one half: column, height of via1 and the tracks that it joins. A drain strap
# of a driver joins the net's tracks below the switch and the one above it.
set terminals [list \
    [list $col_str $sw_npc gb_lo] \
    [list $col_cross $sw_npc g_lo g_lo2] \
    [list $col_str $sw_ppc g_hi] \
    [list $col_cross $sw_ppc gb_hi] \
    [list $col_sw $sw_via sw] \
]
foreach inv $inverters {
    lassign $inv uo sizes out_via gate_tracks drain_tracks
    lappend terminals [list [expr {$uo + 0.5}] $ypc {*}$gate_tracks]
    lappend terminals [list $uo $out_via {*}$drain_tracks]
}

proc route_half {} {
    global terminals track col_own island_u pitch
    array set span {}
    foreach t $terminals {
        set u [lindex $t 0]
        set y [lindex $t 1]
        set ys [list $y]
        foreach name [lrange $t 2 end] {
            lappend ys $track($name)
            lappend span($name) $u
            square via2 $u $track($name) 0.1
        }
        m2_run $u [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        square via1 $u $y 0.1
    }

    # the output leaves at the top edge above the own input
    lappend span(out) $col_own
    square via2 $col_own $track(out) 0.1
    rect m2 [expr {$col_own - 0.1}] [expr {$track(out) - 0.145}] [expr {$col_own + 0.1}] $pitch

    # one track of each gate net runs on to its capacitor's contact
    lappend span(gb_lo) $island_u
    lappend span(g_hi) $island_u

    foreach name [array names span] {
        if {$name eq "sel"} { continue }
        set us [lsort -real $span($name)]
        set lo [expr {[lindex $us 0] - 0.145}]
        set hi [expr {[lindex $us end] + 0.145}]
        if {$hi - $lo < 0.75} { set lo [expr {$hi - 0.75}] }
        rect m3 $lo [expr {$track($name) - 0.1}] $hi [expr {$track($name) + 0.1}]
    }
}

# own input: up from the bottom edge onto the own switch, with its crossing track to the
# far switch's input strap
proc cross_half {} {
    global side cross_y col_own col_other in_via
    set y $cross_y($side)
    set bottom [expr {min($cross_y(-1), $cross_y(1)) - 0.145}]
    rect m2 [expr {$col_own - 0.1}] 0 [expr {$col_own + 0.1}] [expr {$in_via + 0.145}]
    square via1 $col_own $in_via 0.1
    square via2 $col_own $y 0.1
    rect m3 [expr {-$col_other - 0.145}] [expr {$y - 0.1}] [expr {$col_own + 0.145}] [expr {$y + 0.1}]
    square via2 [expr {-$col_other}] $y 0.1
    rect m2 [expr {-$col_other - 0.1}] $bottom [expr {-$col_other + 0.1}] [expr {$in_via + 0.145}]
    square via1 [expr {-$col_other}] $in_via 0.1
}

# Capacitor with its contact in the gap: TopMetal1 tab, TopVia1 on a Metal5 island cut out
# of the vss plate, via4 and via3 down to the gate net's track. Magic takes the tab for
# unrelated TopMetal1 where it crosses the MIM border (MIM.e), so the plate's contact area
# reaches the MIM edge for 0.6 um around the tab.
proc capacitor {ulo uhi y_track} {
    global cap_y cap_inset island_u
    lassign $cap_y ylo yhi
    rect mimcap $ulo $ylo $uhi $yhi
    rect mimcc [expr {$ulo + $cap_inset}] [expr {$ylo + $cap_inset}] [expr {$uhi - $cap_inset}] [expr {$yhi - $cap_inset}]

    set i_lo [expr {$y_track + 0.4}]
    set i_hi [expr {$y_track + 1.61}]
    set u0 [expr {$island_u - 0.31}]
    set u1 [expr {$island_u + 0.31}]
    cut m5 [expr {$u0 - 0.6}] [expr {$i_lo - 0.6}] [expr {$u1 + 0.6}] [expr {$i_hi + 0.6}]
    rect m5 $u0 $i_lo $u1 $i_hi
    rect via5 $u0 [expr {$i_hi - 0.62}] $u1 $i_hi
    square via4 $island_u [expr {$y_track + 0.55}] 0.1
    rect m4 [expr {$island_u - 0.1}] [expr {$y_track - 0.145}] [expr {$island_u + 0.1}] [expr {$y_track + 0.695}]
    square via3 $island_u $y_track 0.1

    set tab_y [expr {$i_hi - 0.31}]
    set tab_lo [expr {$tab_y - 0.82}]
    set tab_hi [expr {$tab_y + 0.82}]
    if {$uhi < $island_u} {
        rect m6 [expr {$uhi - $cap_inset}] $tab_lo [expr {$u1 + 0.32}] $tab_hi
        rect mimcc [expr {$uhi - $cap_inset}] [expr {$tab_lo - 0.6}] $uhi [expr {$tab_hi + 0.6}]
    } else {
        rect m6 [expr {$u0 - 0.32}] $tab_lo [expr {$ulo + $cap_inset}] $tab_hi
        rect mimcc $ulo [expr {$tab_lo - 0.6}] [expr {$ulo + $cap_inset}] [expr {$tab_hi + 0.6}]
    }
}

# vss plate under every capacitor; it overhangs the pitch by 0.3 um at top and bottom, where
# it meets the next stage's plate, so that the MIM keeps 0.6 um of Metal5 around it
xrect m5 [expr {-$plate_edge}] -0.3 $plate_edge [expr {$pitch + 0.3}]

foreach side {-1 1} {
    pass_gates
    foreach inv $inverters {
        inverter {*}[lrange $inv 0 2]
    }
    route_half
    cross_half
    capacitor {*}$cap_inner $track(gb_lo)
    capacitor {*}$cap_outer $track(g_hi)

    # vss Metal2 between the gate stubs under the switch. The straight gate's stub runs down
    # to the bottom track like the crossed gate's, so that both crossings pass the same stubs.
    rect m2 [expr {$col_sw - 0.1}] 0 [expr {$col_sw + 0.1}] 3.7
    rect m2 [expr {$col_str - 0.1}] 0.2 [expr {$col_str + 0.1}] $sw_npc
    square via1 $col_sw 1.5 0.1

    # vss wall on Metal1 and Metal2 between the switch and the buffer
    rect m1 [expr {$wall_u - 0.08}] $vss_lo [expr {$wall_u + 0.08}] 7.6
    rect m2 [expr {$wall_u - 0.1}] 2.9 [expr {$wall_u + 0.1}] 7.2
    rect m1 [expr {$wall_u - 0.13}] 3.855 [expr {$wall_u + 0.13}] 4.145
    square via1 $wall_u 4.0 0.1

    # supply columns in the capacitor gap, each the full height so that stages join
    rect m4 [expr {$vdd_u - 0.19}] 0 [expr {$vdd_u + 0.19}] $pitch
    rect m4 [expr {$vss_u - 0.19}] 0 [expr {$vss_u + 0.19}] $pitch
    square via1 $vdd_u 8.2 0.1
    rect m2 [expr {$vdd_u - 0.1}] 8.055 [expr {$vdd_u + 0.1}] 8.945
    square via2 $vdd_u 8.8 0.1
    rect m3 [expr {$vdd_u - 0.1}] 8.655 [expr {$vdd_u + 0.1}] 9.545
    square via3 $vdd_u 9.4 0.1
    square via1 $vss_u 1.5 0.1
    rect m2 [expr {$vss_u - 0.1}] 1.355 [expr {$vss_u + 0.1}] 2.245
    square via2 $vss_u 2.1 0.1
    rect m3 [expr {$vss_u - 0.1}] 0.855 [expr {$vss_u + 0.1}] 2.245
    square via3 $vss_u 1.0 0.1
    foreach y {4.2 4.9 8.7 9.5 10.3 11.1 11.9 12.7 13.5 14.3 15.1 15.9 16.7} {
        square via4 $vss_u $y 0.1
    }
}
set side -1

# vss on the axis between the two paths: Metal2 the full height, Metal1 between the switches,
# and Metal3 between and beside the crossing tracks and between the outputs' tracks
xrect m2 -0.15 0 0.15 $pitch
xrect via1 -0.1 1.4 0.1 1.6
xrect m1 -0.1 $vss_lo 0.1 5.9
foreach {y half} [list $track(g_lo) 0.7 $track(gb_lo) 1.6 $track(g_lo2) 0.7 $track(sw) 0.5 $track(out) 0.5] {
    xrect m3 [expr {-$half}] [expr {$y - 0.1}] $half [expr {$y + 0.1}]
    xrect via2 -0.1 [expr {$y - 0.1}] 0.1 [expr {$y + 0.1}]
}

# sel runs edge to edge above the buffers, so that both halves see the same line
set y $track(sel)
xrect m3 [expr {-$plate_edge}] [expr {$y - 0.1}] $plate_edge [expr {$y + 0.1}]

# rails, ties and well
xrect m1 [expr {-$vss_u - 0.2}] $vss_lo [expr {$vss_u + 0.2}] $vss_hi
xrect m1 [expr {-$vdd_u - 0.2}] $vdd_lo [expr {$vdd_u + 0.2}] $vdd_hi
xrect psd -10.8 [expr {$vss_lo + 0.1}] 10.8 [expr {$vss_hi - 0.1}]
xrect psc -10.73 [expr {$vss_lo + 0.22}] 10.73 [expr {$vss_hi - 0.22}]
xrect nsd -10.8 [expr {$vdd_lo + 0.1}] 10.8 [expr {$vdd_hi - 0.1}]
xrect nsc -10.73 [expr {$vdd_lo + 0.22}] 10.73 [expr {$vdd_hi - 0.22}]
xrect nwell -11.2 $well_lo 11.2 $well_hi

# ports
proc pin {name layer x y index} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}
pin ina m2 [expr {-$col_own}] 0.2 1
pin inb m2 $col_own 0.2 2
pin outa m2 [expr {-$col_own}] [expr {$pitch - 0.2}] 3
pin outb m2 $col_own [expr {$pitch - 0.2}] 4
pin sel m3 [expr {-$plate_edge + 0.2}] $track(sel) 5
pin vdd m4 [expr {-$vdd_u}] [expr {$pitch - 0.6}] 6
pin vss m2 0 [expr {$pitch - 0.6}] 7

# checks and output
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
foreach {why boxes} [drc listall why] {
    puts "stage: $why ([llength $boxes]) [lrange $boxes 0 3]"
}
# no GDS while Magic's own rules fail, so the make target stops here
if {$errors > 0} {
    puts "stage: $errors Magic DRC errors, no GDS written"
    quit -noprompt
}
file mkdir [file dirname $gds]
gds write $gds
puts "stage: wrote $gds"
quit -noprompt
