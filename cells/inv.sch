v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=A}
C {opin.sym} 200 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -100 -160 0 1 {name=p3 lab=VDD}
C {iopin.sym} -100 160 0 1 {name=p4 lab=VSS}
T {==============================================================
inv.sch  --  static CMOS inverter
==============================================================} -100 -330 0 0 0.3 0.3 {}
N -100 -160 60 -160 {}
N -100 160 60 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -70 0 0 {name=M1 w=\{wpmos\} l=\{lpmos\} ng=\{ngpmos\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 70 0 0 {name=M2 w=\{wnmos\} l=\{lnmos\} ng=\{ngnmos\} m=1 model=sg13_lv_nmos spiceprefix=X}
T {Sizes are instance parameters.} -100 -240 0 0 0.16 0.16 {}
N 60 -70 60 -100 {}
N 60 -100 60 -160 {}
N 60 70 60 100 {}
N 60 100 60 160 {}
N 60 -40 60 0 {}
N 60 0 60 40 {}
N -100 0 0 0 {}
N 0 -70 0 0 {}
N 0 0 0 70 {}
N 0 -70 20 -70 {}
N 0 70 20 70 {}
N 60 0 200 0 {}
L 4 -180 -360 300 -360 {}
L 4 300 -360 300 220 {}
L 4 300 220 -180 220 {}
L 4 -180 220 -180 -360 {}
