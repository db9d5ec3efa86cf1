v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -80 0 1 {name=p1 lab=A}
C {iopin.sym} 560 80 0 0 {name=p2 lab=B}
C {ipin.sym} -100 0 0 0 {name=p3 lab=EN}
C {ipin.sym} -100 160 0 0 {name=p4 lab=ENB}
C {iopin.sym} -100 -220 0 1 {name=p5 lab=VDD}
C {iopin.sym} -100 240 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=\{lpmos\} w=\{wpmos\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=\{lnmos\} w=\{wnmos\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {==============================================================
tgate.sch  --  transmission-gate switch
==============================================================} -100 -460 0 0 0.3 0.3 {}
T {Signal side (default) 6u/0.5u and 12u/0.5u, L 0.5u drops Vth below the 0.57 V
gate drive at slow_cold. Ron is at most 1.9 kOhm over 0.30 to 0.90 V at slow_cold
(runs/tgate). OTA side 3u/0.13u and 1u/0.13u, Ron at most 1.3 kOhm over 0.2 to 0.4 V.} -100 -360 0 0 0.2 0.2 {}
T {PMOS: passes the high end
2x NMOS width for mobility} 350 -150 0 0 0.16 0.16 {}
T {NMOS: passes the low end
W/L 12} 150 -150 0 0 0.16 0.16 {}
N -100 -80 120 -80 {}
N 120 -80 320 -80 {}
N 120 -80 120 -30 {}
N 320 -80 320 -30 {}
N 120 80 320 80 {}
N 320 80 560 80 {}
N 120 30 120 80 {}
N 320 30 320 80 {}
N -100 0 80 0 {}
N -100 160 220 160 {}
N 220 160 220 0 {}
N 220 0 280 0 {}
C {lab_pin.sym} 120 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
L 4 -180 -500 660 -500 {}
L 4 660 -500 660 300 {}
L 4 660 300 -180 300 {}
L 4 -180 300 -180 -500 {}
