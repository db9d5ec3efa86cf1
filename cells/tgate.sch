v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
tgate.sch  --  transmission-gate switch
==============================================================================} -120 -340 0 0 0.3 0.3 {}
T {signal side (default): 6u/0.5u and 12u/0.5u
L 0.5u drops Vth below the 0.57 V gate drive at slow_cold
Ron <= 1.9 kOhm over 0.30 to 0.90 V at slow_cold (runs/tgate)} 360 -20 0 0 0.25 0.25 {}
T {NMOS: passes the low end of the range, W/L 12} 360 90 0 0 0.2 0.2 {}
T {PMOS: passes the high end, 2x NMOS width for mobility} 360 -110 0 0 0.2 0.2 {}
T {OTA side: wnmos=3u lnmos=0.13u wpmos=1u lpmos=0.13u, Ron <= 1.3 kOhm over 0.2 to 0.4 V at slow_cold} 360 200 0 0 0.2 0.2 {}
C {iopin.sym} -100 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -100 -170 0 0 {name=p2 lab=B}
C {ipin.sym} -100 -130 0 0 {name=p3 lab=EN}
C {ipin.sym} -100 -100 0 0 {name=p4 lab=ENB}
C {iopin.sym} -100 -60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -100 -30 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M2 l=\{lpmos\} w=\{wpmos\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M1 l=\{lnmos\} w=\{wnmos\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l1 lab=A}
C {lab_pin.sym} 320 -70 0 1 {name=l2 lab=B}
C {lab_pin.sym} 280 -100 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 320 -100 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=A}
C {lab_pin.sym} 320 130 0 1 {name=l6 lab=B}
C {lab_pin.sym} 280 100 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=VSS}
