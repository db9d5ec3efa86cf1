v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {opin.sym} 300 -100 0 0 {name=p2 lab=T}
C {opin.sym} 300 100 0 0 {name=p3 lab=C}
C {iopin.sym} -200 -140 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 140 0 1 {name=p5 lab=VSS}
T {==============================================================
splitter.sch  --  true and complement clock drivers
==============================================================} -200 -330 0 0 0.3 0.3 {}
C {pass_gate.sym} -100 -100 0 0 {name=x1 wnmos=0.5u lnmos=0.13u wpmos=1.2u lpmos=0.13u}
C {inv.sym} 40 -100 0 0 {name=x2 wnmos=4u lnmos=0.13u ngnmos=2 wpmos=10u lpmos=0.13u ngpmos=4}
C {inv.sym} 180 -100 0 0 {name=x3 wnmos=16u lnmos=0.13u ngnmos=8 wpmos=40u lpmos=0.13u ngpmos=16}
C {inv.sym} -100 100 0 0 {name=x4 wnmos=0.5u lnmos=0.13u wpmos=1.2u lpmos=0.13u ngnmos=1 ngpmos=1}
C {inv.sym} 40 100 0 0 {name=x5 wnmos=4u lnmos=0.13u ngnmos=2 wpmos=10u lpmos=0.13u ngpmos=4}
C {inv.sym} 180 100 0 0 {name=x6 wnmos=16u lnmos=0.13u ngnmos=8 wpmos=40u lpmos=0.13u ngpmos=16}
N -200 0 -150 0 {}
N -150 0 -150 -100 {}
N -150 -100 -140 -100 {}
N -150 0 -150 100 {}
N -150 100 -140 100 {}
N -60 -100 0 -100 {}
C {lab_wire.sym} -50 -100 0 0 {name=l1 sig_type=std_logic lab=t1}
N 80 -100 140 -100 {}
C {lab_wire.sym} 90 -100 0 0 {name=l2 sig_type=std_logic lab=t2}
N -60 100 0 100 {}
C {lab_wire.sym} -50 100 0 0 {name=l3 sig_type=std_logic lab=c1}
N 80 100 140 100 {}
C {lab_wire.sym} 90 100 0 0 {name=l4 sig_type=std_logic lab=c2}
N 220 -100 300 -100 {}
N 220 100 300 100 {}
N -200 -140 180 -140 {}
N -120 -60 180 -60 {}
N -120 60 180 60 {}
N -200 140 180 140 {}
C {lab_pin.sym} -120 -60 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 60 0 0 {name=l6 sig_type=std_logic lab=VDD}
T {Both paths have three stages and the same load on A: the always-on pass gate
stands in for the first inversion. Drivers take both biquads, 6 pF, with 10-90%
edges under 1.5 ns at slow_cold. Pre-drivers are 8x the first stage, 4x into the driver.} -200 -250 0 0 0.16 0.16 {}
L 4 -280 -360 420 -360 {}
L 4 420 -360 420 200 {}
L 4 420 200 -280 200 {}
L 4 -280 200 -280 -360 {}
