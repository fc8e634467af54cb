v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {straight, on at sel = 0} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l1 lab=selb}
C {lab_pin.sym} -280 -330 0 0 {name=l2 lab=outa}
C {lab_pin.sym} -280 -270 0 0 {name=l3 lab=ina}
C {lab_pin.sym} -280 -300 0 0 {name=l4 lab=vss}
T {near minimum, gate size adds noise with mismatch} -260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -160 0 0 {name=M2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -160 0 0 {name=l5 lab=sel}
C {lab_pin.sym} -280 -130 0 0 {name=l6 lab=outa}
C {lab_pin.sym} -280 -190 0 0 {name=l7 lab=ina}
C {lab_pin.sym} -280 -160 0 0 {name=l8 lab=vdd}
T {near minimum, wider for the rising edge} -260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l9 lab=selb}
C {lab_pin.sym} 220 -330 0 0 {name=l10 lab=outb}
C {lab_pin.sym} 220 -270 0 0 {name=l11 lab=inb}
C {lab_pin.sym} 220 -300 0 0 {name=l12 lab=vss}
T {as M1} 240 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=M4 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -160 0 0 {name=l13 lab=sel}
C {lab_pin.sym} 220 -130 0 0 {name=l14 lab=outb}
C {lab_pin.sym} 220 -190 0 0 {name=l15 lab=inb}
C {lab_pin.sym} 220 -160 0 0 {name=l16 lab=vdd}
T {as M2} 240 -170 0 0 0.2 0.2 {}
T {crossed, on at sel = 1} -400 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 100 0 0 {name=l17 lab=sel}
C {lab_pin.sym} -280 70 0 0 {name=l18 lab=outb}
C {lab_pin.sym} -280 130 0 0 {name=l19 lab=ina}
C {lab_pin.sym} -280 100 0 0 {name=l20 lab=vss}
T {as M1} -260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 240 0 0 {name=M6 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 240 0 0 {name=l21 lab=selb}
C {lab_pin.sym} -280 270 0 0 {name=l22 lab=outb}
C {lab_pin.sym} -280 210 0 0 {name=l23 lab=ina}
C {lab_pin.sym} -280 240 0 0 {name=l24 lab=vdd}
T {as M2} -260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l25 lab=sel}
C {lab_pin.sym} 220 70 0 0 {name=l26 lab=outa}
C {lab_pin.sym} 220 130 0 0 {name=l27 lab=inb}
C {lab_pin.sym} 220 100 0 0 {name=l28 lab=vss}
T {as M1} 240 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=M8 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 240 0 0 {name=l29 lab=selb}
C {lab_pin.sym} 220 270 0 0 {name=l30 lab=outa}
C {lab_pin.sym} 220 210 0 0 {name=l31 lab=inb}
C {lab_pin.sym} 220 240 0 0 {name=l32 lab=vdd}
T {as M2} 240 230 0 0 0.2 0.2 {}
T {select inverter} 700 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l33 lab=sel}
C {lab_pin.sym} 820 -270 0 0 {name=l34 lab=selb}
C {lab_pin.sym} 820 -330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 -300 0 0 {name=l36 lab=vdd}
T {static node, small} 840 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=M10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -160 0 0 {name=l37 lab=sel}
C {lab_pin.sym} 820 -190 0 0 {name=l38 lab=selb}
C {lab_pin.sym} 820 -130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 -160 0 0 {name=l40 lab=vss}
T {static node, small} 840 -170 0 0 0.2 0.2 {}
C {ipin.sym} -700 -300 0 0 {name=p_ina lab=ina}
C {ipin.sym} -700 -260 0 0 {name=p_inb lab=inb}
C {opin.sym} 1100 -300 0 0 {name=p_outa lab=outa}
C {opin.sym} 1100 -260 0 0 {name=p_outb lab=outb}
C {ipin.sym} -700 -180 0 0 {name=p_sel lab=sel}
C {iopin.sym} -700 -100 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -700 -60 0 0 {name=p_vss lab=vss}
