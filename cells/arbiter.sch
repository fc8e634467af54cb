v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flip-flop 1, D = a, CLK = b} -1100 -1050 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -900 0 0 {name=M1 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1020 -900 0 0 {name=l1 lab=a}
C {lab_pin.sym} -980 -930 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -980 -870 0 0 {name=l3 lab=datab1}
C {lab_pin.sym} -980 -900 0 0 {name=l4 lab=vdd}
T {restores only, small so the rising input meets little fight} -960 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -700 0 0 {name=M2 l=0.26u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1020 -700 0 0 {name=l5 lab=a}
C {lab_pin.sym} -980 -730 0 0 {name=l6 lab=datab1}
C {lab_pin.sym} -980 -670 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -980 -700 0 0 {name=l8 lab=vss}
T {long and wide, its threshold sets most of the decision-point mismatch} -960 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -500 0 0 {name=M3 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1020 -500 0 0 {name=l9 lab=b}
C {lab_pin.sym} -980 -530 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -980 -470 0 0 {name=l11 lab=clockb1}
C {lab_pin.sym} -980 -500 0 0 {name=l12 lab=vdd}
T {as the data inverter, so both sides race alike} -960 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -300 0 0 {name=M4 l=0.26u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1020 -300 0 0 {name=l13 lab=b}
C {lab_pin.sym} -980 -330 0 0 {name=l14 lab=clockb1}
C {lab_pin.sym} -980 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -980 -300 0 0 {name=l16 lab=vss}
T {as the data inverter} -960 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -900 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -600 -900 0 0 {name=l17 lab=datab1}
C {lab_pin.sym} -560 -930 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -560 -870 0 0 {name=l19 lab=datag1}
C {lab_pin.sym} -560 -900 0 0 {name=l20 lab=vdd}
T {pulls the data gate up into the race} -540 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -700 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -600 -700 0 0 {name=l21 lab=setb1}
C {lab_pin.sym} -560 -730 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -560 -670 0 0 {name=l23 lab=datag1}
C {lab_pin.sym} -560 -700 0 0 {name=l24 lab=vdd}
T {hold path only, small to keep the node light} -540 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -500 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -600 -500 0 0 {name=l25 lab=datab1}
C {lab_pin.sym} -560 -530 0 0 {name=l26 lab=datag1}
C {lab_pin.sym} -560 -470 0 0 {name=l27 lab=datag1_s}
C {lab_pin.sym} -560 -500 0 0 {name=l28 lab=vss}
T {reset path only, small} -540 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -600 -300 0 0 {name=l29 lab=setb1}
C {lab_pin.sym} -560 -330 0 0 {name=l30 lab=datag1_s}
C {lab_pin.sym} -560 -270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -560 -300 0 0 {name=l32 lab=vss}
T {reset path only, small} -540 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -900 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -900 0 0 {name=l33 lab=clockb1}
C {lab_pin.sym} -140 -930 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} -140 -870 0 0 {name=l35 lab=clockg1}
C {lab_pin.sym} -140 -900 0 0 {name=l36 lab=vdd}
T {as the data gate} -120 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -700 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -700 0 0 {name=l37 lab=setb1}
C {lab_pin.sym} -140 -730 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -140 -670 0 0 {name=l39 lab=clockg1}
C {lab_pin.sym} -140 -700 0 0 {name=l40 lab=vdd}
T {as the data gate} -120 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -500 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -500 0 0 {name=l41 lab=clockb1}
C {lab_pin.sym} -140 -530 0 0 {name=l42 lab=clockg1}
C {lab_pin.sym} -140 -470 0 0 {name=l43 lab=clockg1_s}
C {lab_pin.sym} -140 -500 0 0 {name=l44 lab=vss}
T {as the data gate} -120 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -300 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -300 0 0 {name=l45 lab=setb1}
C {lab_pin.sym} -140 -330 0 0 {name=l46 lab=clockg1_s}
C {lab_pin.sym} -140 -270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} -140 -300 0 0 {name=l48 lab=vss}
T {as the data gate} -120 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -900 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -900 0 0 {name=l49 lab=datag1}
C {lab_pin.sym} 280 -930 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 280 -870 0 0 {name=l51 lab=datawin1}
C {lab_pin.sym} 280 -900 0 0 {name=l52 lab=vdd}
T {latch pull-up, light so the race nodes fall fast} 300 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -700 0 0 {name=M14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -700 0 0 {name=l53 lab=clockwin1}
C {lab_pin.sym} 280 -730 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 280 -670 0 0 {name=l55 lab=datawin1}
C {lab_pin.sym} 280 -700 0 0 {name=l56 lab=vdd}
T {as the pull-up above} 300 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -500 0 0 {name=M15 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -500 0 0 {name=l57 lab=datag1}
C {lab_pin.sym} 280 -530 0 0 {name=l58 lab=datawin1}
C {lab_pin.sym} 280 -470 0 0 {name=l59 lab=datawin1_s}
C {lab_pin.sym} 280 -500 0 0 {name=l60 lab=vss}
T {data-side pull-down, wide for mismatch} 300 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -300 0 0 {name=M16 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -300 0 0 {name=l61 lab=clockwin1}
C {lab_pin.sym} 280 -330 0 0 {name=l62 lab=datawin1_s}
C {lab_pin.sym} 280 -270 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 280 -300 0 0 {name=l64 lab=vss}
T {as the data-side pull-down} 300 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -900 0 0 {name=M17 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -900 0 0 {name=l65 lab=clockg1}
C {lab_pin.sym} 700 -930 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 700 -870 0 0 {name=l67 lab=clockwin1}
C {lab_pin.sym} 700 -900 0 0 {name=l68 lab=vdd}
T {as the data side} 720 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -700 0 0 {name=M18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -700 0 0 {name=l69 lab=datawin1}
C {lab_pin.sym} 700 -730 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 700 -670 0 0 {name=l71 lab=clockwin1}
C {lab_pin.sym} 700 -700 0 0 {name=l72 lab=vdd}
T {as the data side} 720 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -500 0 0 {name=M19 l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -500 0 0 {name=l73 lab=clockg1}
C {lab_pin.sym} 700 -530 0 0 {name=l74 lab=clockwin1}
C {lab_pin.sym} 700 -470 0 0 {name=l75 lab=clockwin1_s}
C {lab_pin.sym} 700 -500 0 0 {name=l76 lab=vss}
T {clock-side pull-down wider than the data side, sets the dead zone} 720 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -300 0 0 {name=M20 l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -300 0 0 {name=l77 lab=datawin1}
C {lab_pin.sym} 700 -330 0 0 {name=l78 lab=clockwin1_s}
C {lab_pin.sym} 700 -270 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 700 -300 0 0 {name=l80 lab=vss}
T {widened with the one above} 720 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -900 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -900 0 0 {name=l81 lab=datawin1}
C {lab_pin.sym} 1120 -930 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1120 -870 0 0 {name=l83 lab=hold1}
C {lab_pin.sym} 1120 -900 0 0 {name=l84 lab=vdd}
T {outside the race, minimum} 1140 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -700 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -700 0 0 {name=l85 lab=setb1}
C {lab_pin.sym} 1120 -730 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1120 -670 0 0 {name=l87 lab=hold1}
C {lab_pin.sym} 1120 -700 0 0 {name=l88 lab=vdd}
T {outside the race, minimum} 1140 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -500 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -500 0 0 {name=l89 lab=datawin1}
C {lab_pin.sym} 1120 -530 0 0 {name=l90 lab=hold1}
C {lab_pin.sym} 1120 -470 0 0 {name=l91 lab=hold1_s}
C {lab_pin.sym} 1120 -500 0 0 {name=l92 lab=vss}
T {outside the race, minimum} 1140 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l93 lab=setb1}
C {lab_pin.sym} 1120 -330 0 0 {name=l94 lab=hold1_s}
C {lab_pin.sym} 1120 -270 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1120 -300 0 0 {name=l96 lab=vss}
T {outside the race, minimum} 1140 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -900 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -900 0 0 {name=l97 lab=hold1}
C {lab_pin.sym} 1540 -930 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1540 -870 0 0 {name=l99 lab=setb1}
C {lab_pin.sym} 1540 -900 0 0 {name=l100 lab=vdd}
T {outside the race, minimum} 1560 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -700 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -700 0 0 {name=l101 lab=b}
C {lab_pin.sym} 1540 -730 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 1540 -670 0 0 {name=l103 lab=setb1}
C {lab_pin.sym} 1540 -700 0 0 {name=l104 lab=vdd}
T {minimum, a light load on the clock input} 1560 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -500 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -500 0 0 {name=l105 lab=hold1}
C {lab_pin.sym} 1540 -530 0 0 {name=l106 lab=setb1}
C {lab_pin.sym} 1540 -470 0 0 {name=l107 lab=setb1_s}
C {lab_pin.sym} 1540 -500 0 0 {name=l108 lab=vss}
T {outside the race, minimum} 1560 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -300 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -300 0 0 {name=l109 lab=b}
C {lab_pin.sym} 1540 -330 0 0 {name=l110 lab=setb1_s}
C {lab_pin.sym} 1540 -270 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1540 -300 0 0 {name=l112 lab=vss}
T {minimum, a light load on the clock input} 1560 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -900 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -900 0 0 {name=l113 lab=setb1}
C {lab_pin.sym} 1960 -930 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1960 -870 0 0 {name=l115 lab=q1}
C {lab_pin.sym} 1960 -900 0 0 {name=l116 lab=vdd}
T {slave, drives one buffer input} 1980 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -700 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -700 0 0 {name=l117 lab=qb1}
C {lab_pin.sym} 1960 -730 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1960 -670 0 0 {name=l119 lab=q1}
C {lab_pin.sym} 1960 -700 0 0 {name=l120 lab=vdd}
T {slave, minimum} 1980 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -500 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -500 0 0 {name=l121 lab=setb1}
C {lab_pin.sym} 1960 -530 0 0 {name=l122 lab=q1}
C {lab_pin.sym} 1960 -470 0 0 {name=l123 lab=q1_s}
C {lab_pin.sym} 1960 -500 0 0 {name=l124 lab=vss}
T {slave, minimum} 1980 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -300 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -300 0 0 {name=l125 lab=qb1}
C {lab_pin.sym} 1960 -330 0 0 {name=l126 lab=q1_s}
C {lab_pin.sym} 1960 -270 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1960 -300 0 0 {name=l128 lab=vss}
T {slave, minimum} 1980 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -900 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -900 0 0 {name=l129 lab=clockwin1}
C {lab_pin.sym} 2380 -930 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 2380 -870 0 0 {name=l131 lab=qb1}
C {lab_pin.sym} 2380 -900 0 0 {name=l132 lab=vdd}
T {slave, minimum} 2400 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -700 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -700 0 0 {name=l133 lab=q1}
C {lab_pin.sym} 2380 -730 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 2380 -670 0 0 {name=l135 lab=qb1}
C {lab_pin.sym} 2380 -700 0 0 {name=l136 lab=vdd}
T {slave, minimum} 2400 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -500 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 -500 0 0 {name=l137 lab=clockwin1}
C {lab_pin.sym} 2380 -530 0 0 {name=l138 lab=qb1}
C {lab_pin.sym} 2380 -470 0 0 {name=l139 lab=qb1_s}
C {lab_pin.sym} 2380 -500 0 0 {name=l140 lab=vss}
T {slave, minimum} 2400 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -300 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 -300 0 0 {name=l141 lab=q1}
C {lab_pin.sym} 2380 -330 0 0 {name=l142 lab=qb1_s}
C {lab_pin.sym} 2380 -270 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2380 -300 0 0 {name=l144 lab=vss}
T {slave, minimum} 2400 -310 0 0 0.2 0.2 {}
T {flip-flop 2, D = b, CLK = a} -1100 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 300 0 0 {name=M37 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1020 300 0 0 {name=l145 lab=b}
C {lab_pin.sym} -980 270 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} -980 330 0 0 {name=l147 lab=datab2}
C {lab_pin.sym} -980 300 0 0 {name=l148 lab=vdd}
T {mirror of M1} -960 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 500 0 0 {name=M38 l=0.26u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1020 500 0 0 {name=l149 lab=b}
C {lab_pin.sym} -980 470 0 0 {name=l150 lab=datab2}
C {lab_pin.sym} -980 530 0 0 {name=l151 lab=vss}
C {lab_pin.sym} -980 500 0 0 {name=l152 lab=vss}
T {mirror of M2} -960 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 700 0 0 {name=M39 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1020 700 0 0 {name=l153 lab=a}
C {lab_pin.sym} -980 670 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} -980 730 0 0 {name=l155 lab=clockb2}
C {lab_pin.sym} -980 700 0 0 {name=l156 lab=vdd}
T {mirror of M3} -960 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 900 0 0 {name=M40 l=0.26u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1020 900 0 0 {name=l157 lab=a}
C {lab_pin.sym} -980 870 0 0 {name=l158 lab=clockb2}
C {lab_pin.sym} -980 930 0 0 {name=l159 lab=vss}
C {lab_pin.sym} -980 900 0 0 {name=l160 lab=vss}
T {mirror of M4} -960 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 300 0 0 {name=M41 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -600 300 0 0 {name=l161 lab=datab2}
C {lab_pin.sym} -560 270 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} -560 330 0 0 {name=l163 lab=datag2}
C {lab_pin.sym} -560 300 0 0 {name=l164 lab=vdd}
T {mirror of M5} -540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 500 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -600 500 0 0 {name=l165 lab=setb2}
C {lab_pin.sym} -560 470 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} -560 530 0 0 {name=l167 lab=datag2}
C {lab_pin.sym} -560 500 0 0 {name=l168 lab=vdd}
T {mirror of M6} -540 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 700 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -600 700 0 0 {name=l169 lab=datab2}
C {lab_pin.sym} -560 670 0 0 {name=l170 lab=datag2}
C {lab_pin.sym} -560 730 0 0 {name=l171 lab=datag2_s}
C {lab_pin.sym} -560 700 0 0 {name=l172 lab=vss}
T {mirror of M7} -540 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 900 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -600 900 0 0 {name=l173 lab=setb2}
C {lab_pin.sym} -560 870 0 0 {name=l174 lab=datag2_s}
C {lab_pin.sym} -560 930 0 0 {name=l175 lab=vss}
C {lab_pin.sym} -560 900 0 0 {name=l176 lab=vss}
T {mirror of M8} -540 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 300 0 0 {name=M45 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 300 0 0 {name=l177 lab=clockb2}
C {lab_pin.sym} -140 270 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} -140 330 0 0 {name=l179 lab=clockg2}
C {lab_pin.sym} -140 300 0 0 {name=l180 lab=vdd}
T {mirror of M9} -120 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 500 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 500 0 0 {name=l181 lab=setb2}
C {lab_pin.sym} -140 470 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} -140 530 0 0 {name=l183 lab=clockg2}
C {lab_pin.sym} -140 500 0 0 {name=l184 lab=vdd}
T {mirror of M10} -120 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 700 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 700 0 0 {name=l185 lab=clockb2}
C {lab_pin.sym} -140 670 0 0 {name=l186 lab=clockg2}
C {lab_pin.sym} -140 730 0 0 {name=l187 lab=clockg2_s}
C {lab_pin.sym} -140 700 0 0 {name=l188 lab=vss}
T {mirror of M11} -120 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 900 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 900 0 0 {name=l189 lab=setb2}
C {lab_pin.sym} -140 870 0 0 {name=l190 lab=clockg2_s}
C {lab_pin.sym} -140 930 0 0 {name=l191 lab=vss}
C {lab_pin.sym} -140 900 0 0 {name=l192 lab=vss}
T {mirror of M12} -120 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 300 0 0 {name=M49 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 300 0 0 {name=l193 lab=datag2}
C {lab_pin.sym} 280 270 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 280 330 0 0 {name=l195 lab=datawin2}
C {lab_pin.sym} 280 300 0 0 {name=l196 lab=vdd}
T {mirror of M13} 300 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 500 0 0 {name=M50 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 500 0 0 {name=l197 lab=clockwin2}
C {lab_pin.sym} 280 470 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 280 530 0 0 {name=l199 lab=datawin2}
C {lab_pin.sym} 280 500 0 0 {name=l200 lab=vdd}
T {mirror of M14} 300 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 700 0 0 {name=M51 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 700 0 0 {name=l201 lab=datag2}
C {lab_pin.sym} 280 670 0 0 {name=l202 lab=datawin2}
C {lab_pin.sym} 280 730 0 0 {name=l203 lab=datawin2_s}
C {lab_pin.sym} 280 700 0 0 {name=l204 lab=vss}
T {mirror of M15} 300 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 900 0 0 {name=M52 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 900 0 0 {name=l205 lab=clockwin2}
C {lab_pin.sym} 280 870 0 0 {name=l206 lab=datawin2_s}
C {lab_pin.sym} 280 930 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 280 900 0 0 {name=l208 lab=vss}
T {mirror of M16} 300 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 300 0 0 {name=M53 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 300 0 0 {name=l209 lab=clockg2}
C {lab_pin.sym} 700 270 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 700 330 0 0 {name=l211 lab=clockwin2}
C {lab_pin.sym} 700 300 0 0 {name=l212 lab=vdd}
T {mirror of M17} 720 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 500 0 0 {name=M54 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 500 0 0 {name=l213 lab=datawin2}
C {lab_pin.sym} 700 470 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 700 530 0 0 {name=l215 lab=clockwin2}
C {lab_pin.sym} 700 500 0 0 {name=l216 lab=vdd}
T {mirror of M18} 720 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 700 0 0 {name=M55 l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 700 0 0 {name=l217 lab=clockg2}
C {lab_pin.sym} 700 670 0 0 {name=l218 lab=clockwin2}
C {lab_pin.sym} 700 730 0 0 {name=l219 lab=clockwin2_s}
C {lab_pin.sym} 700 700 0 0 {name=l220 lab=vss}
T {mirror of M19} 720 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 900 0 0 {name=M56 l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 900 0 0 {name=l221 lab=datawin2}
C {lab_pin.sym} 700 870 0 0 {name=l222 lab=clockwin2_s}
C {lab_pin.sym} 700 930 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 700 900 0 0 {name=l224 lab=vss}
T {mirror of M20} 720 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=M57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 300 0 0 {name=l225 lab=datawin2}
C {lab_pin.sym} 1120 270 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 1120 330 0 0 {name=l227 lab=hold2}
C {lab_pin.sym} 1120 300 0 0 {name=l228 lab=vdd}
T {mirror of M21} 1140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=M58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 500 0 0 {name=l229 lab=setb2}
C {lab_pin.sym} 1120 470 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 1120 530 0 0 {name=l231 lab=hold2}
C {lab_pin.sym} 1120 500 0 0 {name=l232 lab=vdd}
T {mirror of M22} 1140 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=M59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 700 0 0 {name=l233 lab=datawin2}
C {lab_pin.sym} 1120 670 0 0 {name=l234 lab=hold2}
C {lab_pin.sym} 1120 730 0 0 {name=l235 lab=hold2_s}
C {lab_pin.sym} 1120 700 0 0 {name=l236 lab=vss}
T {mirror of M23} 1140 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=M60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 900 0 0 {name=l237 lab=setb2}
C {lab_pin.sym} 1120 870 0 0 {name=l238 lab=hold2_s}
C {lab_pin.sym} 1120 930 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1120 900 0 0 {name=l240 lab=vss}
T {mirror of M24} 1140 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 300 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 300 0 0 {name=l241 lab=hold2}
C {lab_pin.sym} 1540 270 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 1540 330 0 0 {name=l243 lab=setb2}
C {lab_pin.sym} 1540 300 0 0 {name=l244 lab=vdd}
T {mirror of M25} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 500 0 0 {name=M62 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 500 0 0 {name=l245 lab=a}
C {lab_pin.sym} 1540 470 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 1540 530 0 0 {name=l247 lab=setb2}
C {lab_pin.sym} 1540 500 0 0 {name=l248 lab=vdd}
T {mirror of M26} 1560 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 700 0 0 {name=M63 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 700 0 0 {name=l249 lab=hold2}
C {lab_pin.sym} 1540 670 0 0 {name=l250 lab=setb2}
C {lab_pin.sym} 1540 730 0 0 {name=l251 lab=setb2_s}
C {lab_pin.sym} 1540 700 0 0 {name=l252 lab=vss}
T {mirror of M27} 1560 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 900 0 0 {name=M64 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 900 0 0 {name=l253 lab=a}
C {lab_pin.sym} 1540 870 0 0 {name=l254 lab=setb2_s}
C {lab_pin.sym} 1540 930 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1540 900 0 0 {name=l256 lab=vss}
T {mirror of M28} 1560 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 300 0 0 {name=M65 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 300 0 0 {name=l257 lab=setb2}
C {lab_pin.sym} 1960 270 0 0 {name=l258 lab=vdd}
C {lab_pin.sym} 1960 330 0 0 {name=l259 lab=q2}
C {lab_pin.sym} 1960 300 0 0 {name=l260 lab=vdd}
T {mirror of M29} 1980 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 500 0 0 {name=M66 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 500 0 0 {name=l261 lab=qb2}
C {lab_pin.sym} 1960 470 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 1960 530 0 0 {name=l263 lab=q2}
C {lab_pin.sym} 1960 500 0 0 {name=l264 lab=vdd}
T {mirror of M30} 1980 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 700 0 0 {name=M67 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 700 0 0 {name=l265 lab=setb2}
C {lab_pin.sym} 1960 670 0 0 {name=l266 lab=q2}
C {lab_pin.sym} 1960 730 0 0 {name=l267 lab=q2_s}
C {lab_pin.sym} 1960 700 0 0 {name=l268 lab=vss}
T {mirror of M31} 1980 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 900 0 0 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 900 0 0 {name=l269 lab=qb2}
C {lab_pin.sym} 1960 870 0 0 {name=l270 lab=q2_s}
C {lab_pin.sym} 1960 930 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1960 900 0 0 {name=l272 lab=vss}
T {mirror of M32} 1980 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 300 0 0 {name=M69 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 300 0 0 {name=l273 lab=clockwin2}
C {lab_pin.sym} 2380 270 0 0 {name=l274 lab=vdd}
C {lab_pin.sym} 2380 330 0 0 {name=l275 lab=qb2}
C {lab_pin.sym} 2380 300 0 0 {name=l276 lab=vdd}
T {mirror of M33} 2400 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 500 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 500 0 0 {name=l277 lab=q2}
C {lab_pin.sym} 2380 470 0 0 {name=l278 lab=vdd}
C {lab_pin.sym} 2380 530 0 0 {name=l279 lab=qb2}
C {lab_pin.sym} 2380 500 0 0 {name=l280 lab=vdd}
T {mirror of M34} 2400 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 700 0 0 {name=M71 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 700 0 0 {name=l281 lab=clockwin2}
C {lab_pin.sym} 2380 670 0 0 {name=l282 lab=qb2}
C {lab_pin.sym} 2380 730 0 0 {name=l283 lab=qb2_s}
C {lab_pin.sym} 2380 700 0 0 {name=l284 lab=vss}
T {mirror of M35} 2400 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 900 0 0 {name=M72 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 900 0 0 {name=l285 lab=q2}
C {lab_pin.sym} 2380 870 0 0 {name=l286 lab=qb2_s}
C {lab_pin.sym} 2380 930 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 2380 900 0 0 {name=l288 lab=vss}
T {mirror of M36} 2400 890 0 0 0.2 0.2 {}
C {ipin.sym} -1400 -300 0 0 {name=p1 lab=a}
C {ipin.sym} -1400 -260 0 0 {name=p2 lab=b}
C {opin.sym} 2900 -300 0 0 {name=p3 lab=q1}
C {opin.sym} 2900 -260 0 0 {name=p4 lab=q2}
C {iopin.sym} -1400 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1400 -140 0 0 {name=p6 lab=vss}
