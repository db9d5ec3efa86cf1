v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=A}
C {opin.sym} 400 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -100 -160 0 1 {name=p3 lab=VDD}
C {iopin.sym} -100 160 0 1 {name=p4 lab=VSS}
T {==============================================================
logbuf.sch  --  two-inverter logic buffer
==============================================================} -100 -330 0 0 0.3 0.3 {}
N -100 -160 60 -160 {}
N 60 -160 260 -160 {}
N -100 160 60 160 {}
N 60 160 260 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -70 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum size on the bridge
node, P/N 2 for mid threshold} -60 -240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 70 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -70 0 0 {name=M3 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4x taper, for a few
tgate gates or a port} 160 -240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 70 0 0 {name=M4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 60 -70 60 -100 {}
N 60 -100 60 -160 {}
N 60 70 60 100 {}
N 60 100 60 160 {}
N 60 -40 60 0 {}
N 60 0 60 40 {}
N 260 -70 260 -100 {}
N 260 -100 260 -160 {}
N 260 70 260 100 {}
N 260 100 260 160 {}
N 260 -40 260 0 {}
N 260 0 260 40 {}
N -100 0 0 0 {}
N 0 -70 0 0 {}
N 0 0 0 70 {}
N 60 0 180 0 {}
C {lab_wire.sym} 120 0 0 0 {name=l1 sig_type=std_logic lab=mid}
N 180 -70 180 0 {}
N 180 0 180 70 {}
N 0 -70 20 -70 {}
N 0 70 20 70 {}
N 180 -70 220 -70 {}
N 180 70 220 70 {}
N 260 0 400 0 {}
L 4 -180 -360 500 -360 {}
L 4 500 -360 500 220 {}
L 4 500 220 -180 220 {}
L 4 -180 220 -180 -360 {}
