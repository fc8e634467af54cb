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
set launch_gate {0.19 0.32}
set fb_gate {0.70 0.83}
set middle_contact {0.43 0.59}
set outer_contact {0.94 1.10}
set active_edge 1.17
set launch_pad 0.255
set fb_pad 0.765

# rows
set n_bottom 0.00
set n_top 0.74
set p_bottom 1.40
set p_top 2.52
set pad_bottom 0.97
set pad_top 1.13

# nMOS row
rect ndiff [expr {-$active_edge}] $n_bottom $active_edge $n_top
foreach gate [list $launch_gate $fb_gate] {
    mirrored nfet [lindex $gate 0] $n_bottom [lindex $gate 1] $n_top
}
rect ndc -0.08 0.07 0.08 0.67
mirrored ndc [lindex $outer_contact 0] 0.07 [lindex $outer_contact 1] 0.67

# pMOS row in its well
rect nwell -1.70 1.07 1.70 3.60
rect pdiff [expr {-$active_edge}] $p_bottom $active_edge $p_top
foreach gate [list $launch_gate $fb_gate] {
    mirrored pfet [lindex $gate 0] $p_bottom [lindex $gate 1] $p_top
}
rect pdc -0.08 1.47 0.08 2.45
mirrored pdc [lindex $middle_contact 0] 1.47 [lindex $middle_contact 1] 2.45
mirrored pdc [lindex $outer_contact 0] 1.47 [lindex $outer_contact 1] 2.45

# gate poly, end caps and contact pads between the rows
foreach gate [list $launch_gate $fb_gate] {
    lassign $gate left right
    mirrored poly $left -0.18 $right $n_bottom
    mirrored poly $left $n_top $right $p_bottom
    mirrored poly $left $p_top $right 2.70
}
foreach centre [list $launch_pad $fb_pad] {
    mirrored poly [expr {$centre - 0.15}] 0.90 [expr {$centre + 0.15}] 1.20
    mirrored pc [expr {$centre - 0.08}] $pad_bottom [expr {$centre + 0.08}] $pad_top
    mirrored metal1 [expr {$centre - 0.15}] 0.91 [expr {$centre + 0.15}] 1.23
}

# substrate tie under the vss rail
rect psd -1.40 -1.00 1.40 -0.70
rect psc -1.33 -0.93 1.33 -0.77

# well tie under the vdd rail
rect nsd -1.40 3.00 1.40 3.30
rect nsc -1.33 3.07 1.33 3.23

# Supply rails and straps. The vss and vdd straps run up the axis between the two paths.
rect metal1 -1.70 -1.05 1.70 -0.65
rect metal1 -1.70 2.95 1.70 3.35
rect metal1 -0.13 -0.65 0.13 0.72
rect metal1 -0.13 1.42 0.13 2.95
mirrored metal1 0.89 1.42 1.15 2.95

# outputs: pMOS middle drain to nMOS outer drain on Metal2
mirrored metal1 0.89 0.02 1.15 0.72
mirrored metal1 0.38 1.42 0.64 2.50
mirrored via1 0.41 1.465 0.61 1.665
mirrored via1 0.92 0.065 1.12 0.265
mirrored metal2 0.41 0.02 0.61 1.71
mirrored metal2 0.41 0.02 1.165 0.31

# vss shield on Metal2 between the two outputs
rect via1 -0.10 0.065 0.10 0.265
rect metal2 -0.10 0.02 0.10 1.76

# ports
pin vdd metal1 -1.70 2.95 1.70 3.35 inout power
pin vss metal1 -1.70 -1.05 1.70 -0.65 inout ground
pin fba metal1 [expr {-$fb_pad - 0.15}] 0.91 [expr {-$fb_pad + 0.15}] 1.23 input signal
pin fbb metal1 [expr {$fb_pad - 0.15}] 0.91 [expr {$fb_pad + 0.15}] 1.23 input signal
pin ina metal2 -0.61 0.40 -0.41 1.40 output signal
pin inb metal2 0.41 0.40 0.61 1.40 output signal

# launcha and launchb stay apart in the cell. The level above joins them with one launch
# wire across the axis, from one buffer.
pin launcha metal1 [expr {-$launch_pad - 0.15}] 0.91 [expr {-$launch_pad + 0.15}] 1.23 input signal
pin launchb metal1 [expr {$launch_pad - 0.15}] 0.91 [expr {$launch_pad + 0.15}] 1.23 input signal

select top cell
drc on
drc check
drc catchup
puts "magic drc: [drc list count total]"
gds write $out
quit -noprompt
