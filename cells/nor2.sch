v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 -100 0 0 {name=p1 lab=A}
C {ipin.sym} -160 100 0 0 {name=p2 lab=B}
C {opin.sym} 400 0 0 0 {name=p3 lab=Y}
C {iopin.sym} -160 -260 0 1 {name=p4 lab=VDD}
C {iopin.sym} -160 260 0 1 {name=p5 lab=VSS}
T {==============================================================
nor2.sch  --  two-input NOR gate
==============================================================} -160 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -180 0 0 {name=M1 w=\{wpmos\} l=\{lpmos\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -60 0 0 {name=M2 w=\{wpmos\} l=\{lpmos\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 120 0 0 {name=M3 w=\{wnmos\} l=\{lnmos\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M4 w=\{wnmos\} l=\{lnmos\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Series PMOS on A (top) and B, parallel NMOS.} -160 -330 0 0 0.16 0.16 {}
N -160 -260 160 -260 {}
N -160 260 160 260 {}
N 160 260 320 260 {}
N 160 -180 160 -210 {}
N 160 -210 160 -260 {}
N 160 -150 160 -90 {}
C {lab_wire.sym} 160 -140 0 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} 160 -60 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 160 -30 160 0 {}
N 160 0 160 90 {}
N 160 0 320 0 {}
N 320 0 320 90 {}
N 320 0 400 0 {}
N 160 120 160 150 {}
N 160 150 160 260 {}
N 320 120 320 150 {}
N 320 150 320 260 {}
N -160 -100 60 -100 {}
N 60 -100 60 -180 {}
N 60 -180 120 -180 {}
N 60 -100 60 120 {}
N 60 120 120 120 {}
N -160 100 40 100 {}
N 40 100 40 -60 {}
N 40 -60 120 -60 {}
N 40 100 40 160 {}
N 40 160 240 160 {}
N 240 160 240 120 {}
N 240 120 280 120 {}
L 4 -240 -450 500 -450 {}
L 4 500 -450 500 320 {}
L 4 500 320 -240 320 {}
L 4 -240 320 -240 -450 {}
