# Loop gate layout, two NAND2 gates mirrored about x = 0 (built by make layout)

set out build/layout/loopgate.gds
file mkdir [file dirname $out]

drc off
load loopgate -quiet
select top cell
erase *

proc um {value} {return "${value}um"}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Coordinates are given as distance u from the axis, and both sides are drawn from the same
# numbers, so path b is path a turned over exactly.
proc mirrored {layer u1 y1 u2 y2} {
    rect $layer [expr {-$u2}] $y1 [expr {-$u1}] $y2
    rect $layer $u1 $y1 $u2 $y2
}

proc pin {name layer x1 y1 x2 y2 class use} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    port class $class
    port use $use
}

# columns, as distance from the axis
set launch_gate {0.19 0.69}
set fb_gate {1.07 1.57}
set middle_contact {0.80 0.96}
set outer_contact {1.68 1.84}
set active_edge 1.91
set launch_pad 0.44
set fb_pad 1.32

# rows
set n_bottom 0.00
set n_top 2.96
set p_bottom 3.62
set p_top 5.86
set pad_bottom 3.19
set pad_top 3.35

# nMOS row
rect ndiff [expr {-$active_edge}] $n_bottom $active_edge $n_top
foreach gate [list $launch_gate $fb_gate] {
    mirrored nfet [lindex $gate 0] $n_bottom [lindex $gate 1] $n_top
}
rect ndc -0.08 0.07 0.08 2.89
mirrored ndc [lindex $outer_contact 0] 0.07 [lindex $outer_contact 1] 2.89

# pMOS row in its well
rect nwell -2.30 3.29 2.30 6.94
rect pdiff [expr {-$active_edge}] $p_bottom $active_edge $p_top
foreach gate [list $launch_gate $fb_gate] {
    mirrored pfet [lindex $gate 0] $p_bottom [lindex $gate 1] $p_top
}
rect pdc -0.08 3.69 0.08 5.79
mirrored pdc [lindex $middle_contact 0] 3.69 [lindex $middle_contact 1] 5.79
mirrored pdc [lindex $outer_contact 0] 3.69 [lindex $outer_contact 1] 5.79

# gate poly, end caps and contact pads between the rows
foreach gate [list $launch_gate $fb_gate] {
    lassign $gate left right
    mirrored poly $left -0.18 $right $n_bottom
    mirrored poly $left $n_top $right $p_bottom
    mirrored poly $left $p_top $right 6.04
}
foreach centre [list $launch_pad $fb_pad] {
    mirrored pc [expr {$centre - 0.08}] $pad_bottom [expr {$centre + 0.08}] $pad_top
    mirrored metal1 [expr {$centre - 0.15}] 3.17 [expr {$centre + 0.15}] 3.49
}

# substrate tie under the vss rail
rect psd -2.00 -1.00 2.00 -0.70
rect psc -1.93 -0.93 1.93 -0.77

# well tie under the vdd rail
rect nsd -2.00 6.34 2.00 6.64
rect nsc -1.93 6.41 1.93 6.57

# Supply rails and straps. The vss and vdd straps run up the axis between the two paths.
rect metal1 -2.30 -1.05 2.30 -0.65
rect metal1 -2.30 6.29 2.30 6.69
rect metal1 -0.13 -0.65 0.13 2.94
rect metal1 -0.13 3.64 0.13 6.29
mirrored metal1 1.63 3.64 1.89 6.29

# Outputs: pMOS middle drain to nMOS outer drain on Metal2. The jog is at the top of the nMOS
# row to keep the output wire short.
mirrored metal1 1.63 0.02 1.89 2.94
mirrored metal1 0.75 3.64 1.01 5.84
mirrored via1 0.78 3.685 0.98 3.885
mirrored via1 1.66 2.695 1.86 2.895
mirrored metal2 0.78 2.65 0.98 3.93
mirrored metal2 0.78 2.65 1.865 2.94

# vss shield on Metal2 between the two outputs
rect via1 -0.10 2.695 0.10 2.895
rect metal2 -0.10 2.65 0.10 3.98

# ports
pin vdd metal1 -2.30 6.29 2.30 6.69 inout power
pin vss metal1 -2.30 -1.05 2.30 -0.65 inout ground
pin fba metal1 [expr {-$fb_pad - 0.15}] 3.17 [expr {-$fb_pad + 0.15}] 3.49 input signal
pin fbb metal1 [expr {$fb_pad - 0.15}] 3.17 [expr {$fb_pad + 0.15}] 3.49 input signal
pin ina metal2 -0.98 2.96 -0.78 3.62 output signal
pin inb metal2 0.78 2.96 0.98 3.62 output signal

# launcha and launchb stay apart in the cell. The level above joins them with one launch
# wire across the axis, from one buffer.
pin launcha metal1 [expr {-$launch_pad - 0.15}] 3.17 [expr {-$launch_pad + 0.15}] 3.49 input signal
pin launchb metal1 [expr {$launch_pad - 0.15}] 3.17 [expr {$launch_pad + 0.15}] 3.49 input signal

select top cell
drc on
drc check
drc catchup
puts "magic drc: [drc list count total]"
gds write $out
quit -noprompt
