v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outa pair, gate nets sel_a and selb_a} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l1 lab=selb_a}
C {lab_pin.sym} -280 -330 0 0 {name=l2 lab=outa}
C {lab_pin.sym} -280 -270 0 0 {name=l3 lab=ina}
C {lab_pin.sym} -280 -300 0 0 {name=l4 lab=vss}
T {straight, near minimum, gate size adds noise with mismatch} -260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -160 0 0 {name=M2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -160 0 0 {name=l5 lab=sel_a}
C {lab_pin.sym} -280 -130 0 0 {name=l6 lab=outa}
C {lab_pin.sym} -280 -190 0 0 {name=l7 lab=ina}
C {lab_pin.sym} -280 -160 0 0 {name=l8 lab=vdd}
T {straight, near minimum, wider for the rising edge} -260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -20 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -20 0 0 {name=l25 lab=sel_a}
C {lab_pin.sym} -280 -50 0 0 {name=l26 lab=outa}
C {lab_pin.sym} -280 10 0 0 {name=l27 lab=inb}
C {lab_pin.sym} -280 -20 0 0 {name=l28 lab=vss}
T {crossed, as M1} -260 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 120 0 0 {name=M8 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 120 0 0 {name=l29 lab=selb_a}
C {lab_pin.sym} -280 150 0 0 {name=l30 lab=outa}
C {lab_pin.sym} -280 90 0 0 {name=l31 lab=inb}
C {lab_pin.sym} -280 120 0 0 {name=l32 lab=vdd}
T {crossed, as M2} -260 110 0 0 0.2 0.2 {}
T {outb pair, gate nets sel_b and selb_b} 100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l9 lab=selb_b}
C {lab_pin.sym} 220 -330 0 0 {name=l10 lab=outb}
C {lab_pin.sym} 220 -270 0 0 {name=l11 lab=inb}
C {lab_pin.sym} 220 -300 0 0 {name=l12 lab=vss}
T {straight, as M1} 240 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=M4 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -160 0 0 {name=l13 lab=sel_b}
C {lab_pin.sym} 220 -130 0 0 {name=l14 lab=outb}
C {lab_pin.sym} 220 -190 0 0 {name=l15 lab=inb}
C {lab_pin.sym} 220 -160 0 0 {name=l16 lab=vdd}
T {straight, as M2} 240 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -20 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -20 0 0 {name=l17 lab=sel_b}
C {lab_pin.sym} 220 -50 0 0 {name=l18 lab=outb}
C {lab_pin.sym} 220 10 0 0 {name=l19 lab=ina}
C {lab_pin.sym} 220 -20 0 0 {name=l20 lab=vss}
T {crossed, as M1} 240 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=M6 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l21 lab=selb_b}
C {lab_pin.sym} 220 150 0 0 {name=l22 lab=outb}
C {lab_pin.sym} 220 90 0 0 {name=l23 lab=ina}
C {lab_pin.sym} 220 120 0 0 {name=l24 lab=vdd}
T {crossed, as M2} 240 110 0 0 0.2 0.2 {}
T {outa gate drivers} 700 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M9 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l33 lab=sel}
C {lab_pin.sym} 820 -270 0 0 {name=l34 lab=selb_a}
C {lab_pin.sym} 820 -330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 -300 0 0 {name=l36 lab=vdd}
T {settles its net within a clock at ss_cold} 840 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -160 0 0 {name=l37 lab=sel}
C {lab_pin.sym} 820 -190 0 0 {name=l38 lab=selb_a}
C {lab_pin.sym} 820 -130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 -160 0 0 {name=l40 lab=vss}
T {as M9} 840 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -20 0 0 {name=M11 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -20 0 0 {name=l41 lab=selb_a}
C {lab_pin.sym} 820 10 0 0 {name=l42 lab=sel_a}
C {lab_pin.sym} 820 -50 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 820 -20 0 0 {name=l44 lab=vdd}
T {as M9} 840 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l45 lab=selb_a}
C {lab_pin.sym} 820 90 0 0 {name=l46 lab=sel_a}
C {lab_pin.sym} 820 150 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 120 0 0 {name=l48 lab=vss}
T {as M11} 840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=C1 model=cap_cmim w=17.0e-6 l=17.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l49 lab=selb_a}
C {lab_pin.sym} 1000 -170 0 0 {name=l50 lab=vss}
T {about 430 fF, skew gain within 0.97 to 1.03} 1020 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C2 model=cap_cmim w=17.0e-6 l=17.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l51 lab=sel_a}
C {lab_pin.sym} 1000 30 0 0 {name=l52 lab=vss}
T {as C1} 1020 -10 0 0 0.2 0.2 {}
T {outb gate drivers, fed apart from outa's} 1300 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M13 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l53 lab=sel}
C {lab_pin.sym} 1420 -270 0 0 {name=l54 lab=selb_b}
C {lab_pin.sym} 1420 -330 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1420 -300 0 0 {name=l56 lab=vdd}
T {as M9} 1440 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -160 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -160 0 0 {name=l57 lab=sel}
C {lab_pin.sym} 1420 -190 0 0 {name=l58 lab=selb_b}
C {lab_pin.sym} 1420 -130 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1420 -160 0 0 {name=l60 lab=vss}
T {as M10} 1440 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -20 0 0 {name=M15 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -20 0 0 {name=l61 lab=selb_b}
C {lab_pin.sym} 1420 10 0 0 {name=l62 lab=sel_b}
C {lab_pin.sym} 1420 -50 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1420 -20 0 0 {name=l64 lab=vdd}
T {as M11} 1440 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=M16 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 120 0 0 {name=l65 lab=selb_b}
C {lab_pin.sym} 1420 90 0 0 {name=l66 lab=sel_b}
C {lab_pin.sym} 1420 150 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1420 120 0 0 {name=l68 lab=vss}
T {as M12} 1440 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=C3 model=cap_cmim w=17.0e-6 l=17.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=l69 lab=selb_b}
C {lab_pin.sym} 1600 -170 0 0 {name=l70 lab=vss}
T {as C1} 1620 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C4 model=cap_cmim w=17.0e-6 l=17.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l71 lab=sel_b}
C {lab_pin.sym} 1600 30 0 0 {name=l72 lab=vss}
T {as C1} 1620 -10 0 0 0.2 0.2 {}
C {ipin.sym} -700 -300 0 0 {name=p_ina lab=ina}
C {ipin.sym} -700 -260 0 0 {name=p_inb lab=inb}
C {opin.sym} 2000 -300 0 0 {name=p_outa lab=outa}
C {opin.sym} 2000 -260 0 0 {name=p_outb lab=outb}
C {ipin.sym} -700 -180 0 0 {name=p_sel lab=sel}
C {iopin.sym} -700 -100 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -700 -60 0 0 {name=p_vss lab=vss}
