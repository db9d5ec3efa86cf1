v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=A}
C {iopin.sym} -100 -160 0 1 {name=p2 lab=VDD}
C {iopin.sym} -100 160 0 1 {name=p3 lab=VSS}
T {==============================================================
gate_load.sch  --  MOS gate capacitance on a delay node
==============================================================} -100 -330 0 0 0.3 0.3 {}
T {Drain and source tied to the bulk, so one of the
two gates is inverted at either level of A.} -100 -240 0 0 0.16 0.16 {}
N -100 -160 60 -160 {}
N 60 -160 100 -160 {}
N -100 160 60 160 {}
N 60 160 100 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -70 0 0 {name=M1 w=\{wpmos\} l=\{lpmos\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 70 0 0 {name=M2 w=\{wnmos\} l=\{lnmos\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 60 -40 100 -40 {}
N 100 -40 100 -160 {}
N 60 -70 100 -70 {}
N 60 -100 60 -160 {}
N 60 40 100 40 {}
N 100 40 100 160 {}
N 60 70 100 70 {}
N 60 100 60 160 {}
N -100 0 0 0 {}
N 0 -70 0 0 {}
N 0 0 0 70 {}
N 0 -70 20 -70 {}
N 0 70 20 70 {}
L 4 -180 -360 300 -360 {}
L 4 300 -360 300 220 {}
L 4 300 220 -180 220 {}
L 4 -180 220 -180 -360 {}
