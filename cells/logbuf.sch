v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
logbuf.sch  --  two-inverter logic buffer
==============================================================================} -200 -560 0 0 0.3 0.3 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=A}
C {opin.sym} -200 -370 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=VSS}
T {input stage: minimum-size load on the bridge node, P/N 2 for mid threshold} 160 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 -210 0 1 {name=l2 lab=mid}
C {lab_pin.sym} 180 -240 0 0 {name=l3 lab=A}
C {lab_pin.sym} 220 -240 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -240 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 420 -210 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 380 -240 0 0 {name=l7 lab=A}
C {lab_pin.sym} 420 -240 0 1 {name=l8 lab=VSS}
T {output stage: 4x taper, sized for a few tgate gates or a port} 680 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -240 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -270 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 740 -210 0 1 {name=l10 lab=Y}
C {lab_pin.sym} 700 -240 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 740 -240 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -240 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -270 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 940 -210 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 900 -240 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 940 -240 0 1 {name=l16 lab=VSS}
