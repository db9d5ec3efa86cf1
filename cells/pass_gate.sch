v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -80 0 0 {name=p1 lab=A}
C {opin.sym} 460 80 0 0 {name=p2 lab=Y}
C {iopin.sym} -100 -200 0 1 {name=p3 lab=VDD}
C {iopin.sym} -100 200 0 1 {name=p4 lab=VSS}
T {==============================================================
pass_gate.sch  --  always-on transmission gate
==============================================================} -100 -380 0 0 0.3 0.3 {}
T {Gates tied on, so the true path of a splitter
matches the delay of the complement inverter.} -100 -290 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1 w=\{wpmos\} l=\{lpmos\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 2 1 {name=M2 w=\{wnmos\} l=\{lnmos\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -100 -80 120 -80 {}
N 120 -80 320 -80 {}
N 120 -80 120 -30 {}
N 320 -80 320 -30 {}
N 120 80 320 80 {}
N 320 80 460 80 {}
N 120 30 120 80 {}
N 320 30 320 80 {}
N -100 -200 40 -200 {}
N -100 200 240 200 {}
N 80 0 40 0 {}
N 40 0 40 -200 {}
N 280 0 240 0 {}
N 240 0 240 200 {}
C {lab_pin.sym} 320 0 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
L 4 -180 -420 560 -420 {}
L 4 560 -420 560 260 {}
L 4 560 260 -180 260 {}
L 4 -180 260 -180 -420 {}
