# Arbiter layout: two mirrored flip-flop halves, batch Magic on ihp-sg13g2

set out build/layout/arbiter.gds
drc off
load arbiter

# rows, um
set rail_w   0.6
set yn0      1.0
set yp1      7.9
set ypc      5.4
set jog_lo   5.8
set jog_hi   6.02
set well_lo  6.05
set well_hi  9.2
set vdd_lo   8.4
set pitch    0.5
set gap      0.6
set cross_x  0.6

# M3 tracks of one half, by generic net (D is the data input, C the clock input).
# Each input track has the shield on one side and its own inverter's output on the other,
# so neither input runs beside a net that the other input drives.
set shield_y 5.5
array set track {
    D 6.0  C 5.0
    datab 6.5  clockb 4.5  datag 7.0  clockg 4.0
    datawin 3.5  clockwin 7.5  setb 3.0  hold 8.0
    q 2.5  qb 2.0
}

# Gates of one half from the outer edge to the axis: kind, name, inputs, output, sizes.
# NAND sizes are {wp_a wp_b wn}, inverter sizes {wp wn l}. The tap is a free M2 column for
# the shield.
# The dead zone grows with the wiring load that datawin, datag and datab carry over their
# clock twins, by roughly 4 ps per fF in sum, so change this order and the track plan
# together and check the extracted figure. An order with the race path in one line made
# the clock side about 1.9 fF heavier and closed the dead zone to under 1 ps at tt.
set gates {
    {nand q        {setb qb}          q        {0.5 0.5 0.5}}
    {nand qb       {clockwin q}       qb       {0.5 0.5 0.5}}
    {nand hold     {datawin setb}     hold     {0.5 0.5 0.5}}
    {nand clockwin {clockg datawin}   clockwin {0.8 0.8 3.9}}
    {nand datawin  {datag clockwin}   datawin  {0.8 0.8 2.0}}
    {nand clockg   {clockb setb}      clockg   {1.5 0.5 0.5}}
    {nand datag    {datab setb}       datag    {1.5 0.5 0.5}}
    {nand setb     {hold C}           setb     {0.5 0.5 0.5}}
    {tap  shield   {}                 {}       {}}
    {inv  clockinv {C}                clockb   {0.6 2.0 0.26}}
    {inv  datainv  {D}                datab    {0.6 2.0 0.26}}
}

# drawing helpers; the right half is the left half reflected about x = 0
set mirror 0
proc um {v} { return "[format %.3f $v]um" }
proc rect {layer x1 y1 x2 y2} {
    global mirror
    if {$mirror} {
        set t $x1
        set x1 [expr {-$x2}]
        set x2 [expr {-$t}]
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# terminals collected per net: x of each M2 stub
array set terms {}
proc terminal {net x} {
    global terms
    lappend terms($net) $x
}

proc diff_contact {type x ylo yhi} {
    rect $type [expr {$x - 0.08}] [expr {$ylo + 0.07}] [expr {$x + 0.08}] [expr {$yhi - 0.07}]
}

proc gate_poly {x l ybot ytop} {
    global ypc
    set h [expr {$l / 2.0}]
    rect poly [expr {$x - $h}] [expr {$ybot - 0.18}] [expr {$x + $h}] [expr {$ytop + 0.18}]
    rect poly [expr {$x - 0.15}] [expr {$ypc - 0.15}] [expr {$x + 0.15}] [expr {$ypc + 0.15}]
    square pc $x $ypc 0.08
    rect m1 [expr {$x - 0.13}] [expr {$ypc - 0.18}] [expr {$x + 0.13}] [expr {$ypc + 0.18}]
    square via1 $x $ypc 0.1
}

proc fet {type x l ylo yhi} {
    set h [expr {$l / 2.0}]
    rect $type [expr {$x - $h}] $ylo [expr {$x + $h}] $yhi
}

proc inverter {x0 in out sizes} {
    global yn0 yp1 ypc pitch rail_w vdd_lo
    lassign $sizes wp wn l
    set c0 $x0
    set c1 [expr {$x0 + $pitch}]
    set c2 [expr {$x0 + 2 * $pitch}]
    set ntop [expr {$yn0 + $wn}]
    set pbot [expr {$yp1 - $wp}]

    rect ndiff [expr {$c0 - 0.15}] $yn0 [expr {$c2 + 0.15}] $ntop
    rect pdiff [expr {$c0 - 0.15}] $pbot [expr {$c2 + 0.15}] $yp1
    gate_poly $c1 $l $yn0 $yp1
    fet nfet $c1 $l $yn0 $ntop
    fet pfet $c1 $l $pbot $yp1
    foreach c [list $c0 $c2] {
        diff_contact ndc $c $yn0 $ntop
        diff_contact pdc $c $pbot $yp1
    }

    # output strap from drain to drain
    rect m1 [expr {$c0 - 0.11}] [expr {$yn0 + 0.02}] [expr {$c0 + 0.11}] [expr {$yp1 - 0.02}]
    square via1 $c0 $ypc 0.1
    # supplies
    rect m1 [expr {$c2 - 0.11}] [expr {$rail_w / 2}] [expr {$c2 + 0.11}] [expr {$ntop - 0.02}]
    rect m1 [expr {$c2 - 0.11}] [expr {$pbot + 0.02}] [expr {$c2 + 0.11}] [expr {$vdd_lo + 0.3}]

    terminal $in $c1
    terminal $out $c0
}

# series pull-down: output, gate a, inner node, gate b, vss
# parallel pull-up: vdd, gate a, output, gate b, vdd
proc nand {x0 ina inb out sizes} {
    global yn0 yp1 ypc pitch rail_w vdd_lo jog_lo jog_hi
    lassign $sizes wpa wpb wn
    for {set k 0} {$k < 5} {incr k} {
        set c$k [expr {$x0 + $k * $pitch}]
    }
    set ntop [expr {$yn0 + $wn}]
    set pbota [expr {$yp1 - $wpa}]
    set pbotb [expr {$yp1 - $wpb}]
    set pbotm [expr {min($pbota, $pbotb)}]

    rect ndiff [expr {$c0 - 0.15}] $yn0 [expr {$c4 + 0.15}] $ntop
    rect pdiff [expr {$c0 - 0.15}] $pbota [expr {$c2 + 0.15}] $yp1
    rect pdiff [expr {$c2 - 0.15}] $pbotb [expr {$c4 + 0.15}] $yp1
    gate_poly $c1 0.13 $yn0 $yp1
    gate_poly $c3 0.13 $yn0 $yp1
    fet nfet $c1 0.13 $yn0 $ntop
    fet nfet $c3 0.13 $yn0 $ntop
    fet pfet $c1 0.13 $pbota $yp1
    fet pfet $c3 0.13 $pbotb $yp1
    diff_contact ndc $c0 $yn0 $ntop
    diff_contact ndc $c4 $yn0 $ntop
    diff_contact pdc $c0 $pbota $yp1
    diff_contact pdc $c2 $pbotm $yp1
    diff_contact pdc $c4 $pbotb $yp1

    # output: pull-up drain down to a jog above the gate contacts, across to the pull-down drain
    rect m1 [expr {$c2 - 0.11}] $jog_lo [expr {$c2 + 0.11}] [expr {$yp1 - 0.02}]
    rect m1 [expr {$c0 - 0.11}] $jog_lo [expr {$c2 + 0.11}] $jog_hi
    rect m1 [expr {$c0 - 0.11}] [expr {$yn0 + 0.02}] [expr {$c0 + 0.11}] $jog_hi
    square via1 $c0 $ypc 0.1
    # supplies
    rect m1 [expr {$c4 - 0.11}] [expr {$rail_w / 2}] [expr {$c4 + 0.11}] [expr {$ntop - 0.02}]
    rect m1 [expr {$c0 - 0.11}] [expr {$pbota + 0.02}] [expr {$c0 + 0.11}] [expr {$vdd_lo + 0.3}]
    rect m1 [expr {$c4 - 0.11}] [expr {$pbotb + 0.02}] [expr {$c4 + 0.11}] [expr {$vdd_lo + 0.3}]

    terminal $ina $c1
    terminal $inb $c3
    terminal $out $c0
}

# gate origins, walking out from the axis; the innermost diffusion ends 1.05 um from it
set origins {}
set edge -1.05
foreach g [lreverse $gates] {
    set w [dict get {nand 2.3 inv 1.3 tap 0.3} [lindex $g 0]]
    set origins [linsert $origins 0 [expr {$edge - $w + 0.15}]]
    set edge [expr {$edge - $w - $gap}]
}
set x_outer [expr {$edge + $gap}]

proc draw_half {} {
    global gates origins tap_x terms
    array unset terms
    foreach g $gates x0 $origins {
        lassign $g kind name ins out sizes
        switch $kind {
            nand { nand $x0 {*}$ins $out $sizes }
            inv  { inverter $x0 {*}$ins $out $sizes }
            tap  { set tap_x $x0 }
        }
    }
}

# M2 stubs and M3 tracks for every net of a half
proc route_half {} {
    global terms track ypc cross_x
    foreach net [array names terms] {
        set y $track($net)
        set xs [lsort -real $terms($net)]
        foreach xt $xs {
            set lo [expr {min($y, $ypc) - 0.145}]
            set hi [expr {max($y, $ypc) + 0.145}]
            if {$hi - $lo < 0.75} {
                set mid [expr {($hi + $lo) / 2}]
                set lo [expr {$mid - 0.375}]
                set hi [expr {$mid + 0.375}]
            }
            rect m2 [expr {$xt - 0.1}] $lo [expr {$xt + 0.1}] $hi
            square via2 $xt $y 0.1
        }
        set xl [expr {[lindex $xs 0] - 0.145}]
        set xr [expr {[lindex $xs end] + 0.145}]
        if {$net eq "D" || $net eq "C"} {
            set xr [expr {-$cross_x + 0.145}]
        }
        if {$xr - $xl < 0.75} { set xl [expr {$xr - 0.75}] }
        rect m3 $xl [expr {$y - 0.1}] $xr [expr {$y + 0.1}]
    }
}

foreach side {0 1} {
    set mirror $side
    draw_half
    route_half

    # shield tap: vss rail up to the M3 line between the two inputs
    rect m2 [expr {$tap_x - 0.1}] 0.15 [expr {$tap_x + 0.1}] [expr {$shield_y + 0.145}]
    square via1 $tap_x 0.3 0.1
    square via2 $tap_x $shield_y 0.1
}
set mirror 0

# inputs cross at the axis, a below the shield on M2 and b above it on M4
set yd $track(D)
set yc $track(C)
set xc $cross_x
square via2 -$xc $yd 0.1
rect m2 [expr {-$xc - 0.145}] [expr {$yd - 0.1}] 0.1 [expr {$yd + 0.1}]
rect m2 -0.1 [expr {$yc - 0.1}] 0.1 [expr {$yd + 0.1}]
rect m2 -0.1 [expr {$yc - 0.1}] [expr {$xc + 0.145}] [expr {$yc + 0.1}]
square via2 $xc $yc 0.1
square via3 -$xc $yc 0.1
rect m4 [expr {-$xc - 0.145}] [expr {$yc - 0.1}] 0.1 [expr {$yc + 0.1}]
rect m4 -0.1 [expr {$yc - 0.1}] 0.1 [expr {$yd + 0.1}]
rect m4 -0.1 [expr {$yd - 0.1}] [expr {$xc + 0.145}] [expr {$yd + 0.1}]
square via3 $xc $yd 0.1
rect m3 [expr {$tap_x - 0.145}] [expr {$shield_y - 0.1}] [expr {-$tap_x + 0.145}] [expr {$shield_y + 0.1}]

# rails, ties and well across the whole cell
set xl [expr {$x_outer - 0.8}]
set xr [expr {-$xl}]
rect nwell $xl $well_lo $xr $well_hi
rect m1 $xl 0 $xr $rail_w
rect m1 $xl $vdd_lo $xr [expr {$vdd_lo + $rail_w}]
rect ptap [expr {$xl + 0.3}] 0.1 [expr {$xr - 0.3}] 0.5
rect ptapc [expr {$xl + 0.37}] 0.22 [expr {$xr - 0.37}] 0.38
rect ntap [expr {$xl + 0.3}] 8.5 [expr {$xr - 0.3}] 8.9
rect ntapc [expr {$xl + 0.37}] 8.62 [expr {$xr - 0.37}] 8.78

# ports
proc pin {name layer x y index} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}
# labels sit on plain metal between vias
set qs [lsort -real $terms(q)]
set qx [expr {([lindex $qs 0] + [lindex $qs 1]) / 2}]
set ax [expr {([lindex $terms(D) 0] - $cross_x) / 2}]
pin a m3 $ax $yd 1
pin b m3 [expr {-$ax}] $yd 2
pin q1 m3 $qx $track(q) 3
pin q2 m3 [expr {-$qx}] $track(q) 4
pin vdd m1 0 [expr {$vdd_lo + 0.05}] 5
pin vss m1 0 [expr {$rail_w - 0.05}] 6

# checks and output
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
foreach {why boxes} [drc listall why] {
    puts "arbiter: $why ([llength $boxes])"
}
# no GDS while Magic's own rules fail, so the make target stops here
if {$errors > 0} {
    puts "arbiter: $errors Magic DRC errors, no GDS written"
    quit -noprompt
}
file mkdir [file dirname $out]
gds write $out
puts "arbiter: wrote $out"
quit -noprompt
