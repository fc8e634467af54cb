v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first inverter} -160 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -60 0 0 {name=M1 l=0.26u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls mid up only on the falling edge, kept weak} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=M2 l=0.26u w=8.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {rising edge, wide and twice minimum length for mismatch} -60 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 -60 0 0 {name=p1 lab=in}
C {lab_pin.sym} -120 60 0 0 {name=p2 lab=in}
C {lab_pin.sym} -80 -90 0 0 {name=p3 lab=vdd}
C {lab_pin.sym} -80 -60 0 0 {name=p4 lab=vdd}
C {lab_pin.sym} -80 -30 0 0 {name=p5 lab=mid}
C {lab_pin.sym} -80 30 0 0 {name=p6 lab=mid}
C {lab_pin.sym} -80 60 0 0 {name=p7 lab=vss}
C {lab_pin.sym} -80 90 0 0 {name=p8 lab=vss}
T {second inverter} 240 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M3 l=0.26u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {rising edge into the arbiter, as M2} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M4 l=0.26u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M1} 340 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -60 0 0 {name=p13 lab=mid}
C {lab_pin.sym} 280 60 0 0 {name=p14 lab=mid}
C {lab_pin.sym} 320 -90 0 0 {name=p15 lab=vdd}
C {lab_pin.sym} 320 -60 0 0 {name=p16 lab=vdd}
C {lab_pin.sym} 320 -30 0 0 {name=p17 lab=out}
C {lab_pin.sym} 320 30 0 0 {name=p18 lab=out}
C {lab_pin.sym} 320 60 0 0 {name=p19 lab=vss}
C {lab_pin.sym} 320 90 0 0 {name=p20 lab=vss}
C {ipin.sym} -300 0 0 0 {name=p9 lab=in}
C {opin.sym} 500 0 0 0 {name=p10 lab=out}
C {iopin.sym} -300 -150 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p12 lab=vss}
