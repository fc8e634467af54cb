v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {path a NAND2} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=M1 l=0.5u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l41 lab=launcha}
C {lab_pin.sym} -280 -270 0 0 {name=l42 lab=ina}
C {lab_pin.sym} -280 -330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -280 -300 0 0 {name=l44 lab=vdd}
T {long gate against launch-to-feedback mismatch, narrow as M2} -260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -300 0 0 {name=M2 l=0.5u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -300 0 0 {name=l45 lab=fba}
C {lab_pin.sym} -80 -270 0 0 {name=l46 lab=ina}
C {lab_pin.sym} -80 -330 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -80 -300 0 0 {name=l48 lab=vdd}
T {as M1, narrow for a light load on the array output} -60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -140 0 0 {name=M3 l=0.5u w=2.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -140 0 0 {name=l49 lab=fba}
C {lab_pin.sym} -280 -170 0 0 {name=l50 lab=ina}
C {lab_pin.sym} -280 -110 0 0 {name=l51 lab=mida}
C {lab_pin.sym} -280 -140 0 0 {name=l52 lab=vss}
T {feedback on top, runs every pass, long gate as M4} -260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M4 l=0.5u w=2.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l53 lab=launcha}
C {lab_pin.sym} -280 -30 0 0 {name=l54 lab=mida}
C {lab_pin.sym} -280 30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -280 0 0 0 {name=l56 lab=vss}
T {launch at the bottom, static in the run, long gate against mismatch} -260 -10 0 0 0.2 0.2 {}
T {path b NAND2, mirror of a} 300 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M5 l=0.5u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l57 lab=launchb}
C {lab_pin.sym} 420 -270 0 0 {name=l58 lab=inb}
C {lab_pin.sym} 420 -330 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 420 -300 0 0 {name=l60 lab=vdd}
T {as M1} 440 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M6 l=0.5u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l61 lab=fbb}
C {lab_pin.sym} 620 -270 0 0 {name=l62 lab=inb}
C {lab_pin.sym} 620 -330 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l64 lab=vdd}
T {as M2} 640 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -140 0 0 {name=M7 l=0.5u w=2.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -140 0 0 {name=l65 lab=fbb}
C {lab_pin.sym} 420 -170 0 0 {name=l66 lab=inb}
C {lab_pin.sym} 420 -110 0 0 {name=l67 lab=midb}
C {lab_pin.sym} 420 -140 0 0 {name=l68 lab=vss}
T {as M3} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M8 l=0.5u w=2.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l69 lab=launchb}
C {lab_pin.sym} 420 -30 0 0 {name=l70 lab=midb}
C {lab_pin.sym} 420 30 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l72 lab=vss}
T {as M4} 440 -10 0 0 0.2 0.2 {}
C {ipin.sym} -700 -300 0 0 {name=p_fba lab=fba}
C {ipin.sym} -700 -260 0 0 {name=p_fbb lab=fbb}
C {ipin.sym} -700 -220 0 0 {name=p_launcha lab=launcha}
C {ipin.sym} -700 -180 0 0 {name=p_launchb lab=launchb}
C {opin.sym} 1000 -300 0 0 {name=p_ina lab=ina}
C {opin.sym} 1000 -260 0 0 {name=p_inb lab=inb}
C {iopin.sym} -700 -100 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -700 -60 0 0 {name=p_vss lab=vss}
