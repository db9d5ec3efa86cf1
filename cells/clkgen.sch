v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -100 0 0 {name=p1 lab=CLK}
C {ipin.sym} -500 500 0 0 {name=p2 lab=RSTIN}
C {iopin.sym} -500 -400 0 1 {name=p3 lab=VDD}
C {iopin.sym} -500 640 0 1 {name=p4 lab=VSS}
C {opin.sym} 1200 -320 0 0 {name=p5 lab=P1}
C {opin.sym} 1200 -280 0 0 {name=p6 lab=P1B}
C {opin.sym} 1200 80 0 0 {name=p9 lab=P2}
C {opin.sym} 1200 120 0 0 {name=p10 lab=P2B}
C {opin.sym} 1200 -160 0 0 {name=p7 lab=P1D}
C {opin.sym} 1200 -120 0 0 {name=p8 lab=P1DB}
C {opin.sym} 1200 240 0 0 {name=p11 lab=P2D}
C {opin.sym} 1200 280 0 0 {name=p12 lab=P2DB}
C {opin.sym} 1200 480 0 0 {name=p13 lab=RST}
C {opin.sym} 1200 520 0 0 {name=p14 lab=RSTB}
T {==============================================================
clkgen.sch  --  two-phase non-overlapping clock generator
==============================================================} -500 -560 0 0 0.3 0.3 {}
T {Each phase NOR rises only after the other phase's delayed copy has fallen, so the gap
chain (L 0.5u stages into 2u/1u gate loads, 2 to 5 ns) sets the non-overlap. The lag
chain (2u/0.55u loads) makes PkD fall 1.7 ns after Pk, almost flat over corners.} -500 -470 0 0 0.16 0.16 {}
T {Clock input} -340 -200 0 0 0.24 0.24 {layer=4}
C {inv.sym} -300 -100 0 0 {name=x1 wnmos=1u lnmos=0.13u ngnmos=1 wpmos=2u lpmos=0.13u ngpmos=1}
C {inv.sym} -150 -100 0 0 {name=x2 wnmos=1u lnmos=0.13u ngnmos=1 wpmos=2u lpmos=0.13u ngpmos=1}
T {1u/2u, a light load
on the 50 Ohm source} -340 -40 0 0 0.16 0.16 {}
N -320 -140 -130 -140 {}
N -320 -60 -130 -60 {}
C {lab_pin.sym} -320 -140 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -60 0 0 {name=l2 sig_type=std_logic lab=VSS}
N -500 -100 -340 -100 {}
N -260 -100 -230 -100 {}
N -230 -100 -190 -100 {}
C {lab_wire.sym} -230 -100 0 0 {name=l3 sig_type=std_logic lab=ckb}
N -110 -100 -80 -100 {}
C {lab_wire.sym} -80 -100 0 0 {name=l4 sig_type=std_logic lab=ck}
T {Phase 1} 0 -400 0 0 0.24 0.24 {layer=4}
C {nor2.sym} 0 -300 0 0 {name=x3 wnmos=0.5u lnmos=0.13u wpmos=2u lpmos=0.13u}
C {inv.sym} 140 -300 0 0 {name=x4 wnmos=0.3u lnmos=0.5u ngnmos=1 wpmos=0.6u lpmos=0.5u ngpmos=1}
C {gate_load.sym} 240 -300 0 0 {name=x5 wnmos=2u lnmos=1u wpmos=2u lpmos=1u}
C {inv.sym} 340 -300 0 0 {name=x6 wnmos=0.3u lnmos=0.5u ngnmos=1 wpmos=0.6u lpmos=0.5u ngpmos=1}
C {gate_load.sym} 440 -300 0 0 {name=x7 wnmos=2u lnmos=1u wpmos=2u lpmos=1u}
C {splitter.sym} 560 -300 0 0 {name=x8 }
C {inv.sym} 560 -140 0 0 {name=x9 wnmos=0.3u lnmos=0.5u ngnmos=1 wpmos=0.6u lpmos=0.5u ngpmos=1}
C {gate_load.sym} 660 -140 0 0 {name=x10 wnmos=2u lnmos=0.55u wpmos=2u lpmos=0.55u}
C {inv.sym} 760 -140 0 0 {name=x11 wnmos=0.3u lnmos=0.5u ngnmos=1 wpmos=0.6u lpmos=0.5u ngpmos=1}
C {gate_load.sym} 860 -140 0 0 {name=x12 wnmos=2u lnmos=0.55u wpmos=2u lpmos=0.55u}
C {splitter.sym} 980 -140 0 0 {name=x13 }
C {lab_pin.sym} -40 -280 0 0 {name=l5 sig_type=std_logic lab=P2D}
N 50 -300 100 -300 {}
C {lab_wire.sym} 75 -300 0 0 {name=l6 sig_type=std_logic lab=a1}
N 180 -300 200 -300 {}
N 200 -300 200 -320 {}
N 200 -320 290 -320 {}
N 290 -320 290 -300 {}
N 290 -300 300 -300 {}
C {lab_wire.sym} 200 -300 0 0 {name=l7 sig_type=std_logic lab=g1_1}
N 380 -300 400 -300 {}
N 400 -300 400 -320 {}
N 400 -320 470 -320 {}
N 470 -320 490 -320 {}
N 490 -320 490 -300 {}
N 490 -300 500 -300 {}
C {lab_wire.sym} 400 -300 0 0 {name=l8 sig_type=std_logic lab=s1}
N 470 -320 470 -140 {}
N 470 -140 520 -140 {}
N 600 -140 620 -140 {}
N 620 -140 620 -160 {}
N 620 -160 710 -160 {}
N 710 -160 710 -140 {}
N 710 -140 720 -140 {}
C {lab_wire.sym} 620 -140 0 0 {name=l9 sig_type=std_logic lab=e1}
N 800 -140 820 -140 {}
N 820 -140 820 -160 {}
N 820 -160 910 -160 {}
N 910 -160 910 -140 {}
N 910 -140 920 -140 {}
C {lab_wire.sym} 820 -140 0 0 {name=l10 sig_type=std_logic lab=sd1}
N 620 -320 1200 -320 {}
N 620 -280 1200 -280 {}
N 1040 -160 1200 -160 {}
N 1040 -120 1200 -120 {}
N 560 -350 560 -340 {}
N 560 -250 560 -260 {}
N 980 -190 980 -180 {}
N 980 -90 980 -100 {}
N -60 -340 600 -340 {}
N -60 -260 600 -260 {}
N 520 -180 1020 -180 {}
N 520 -100 1020 -100 {}
C {lab_pin.sym} -60 -340 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 -260 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -180 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -100 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {NOR: 2u series PMOS
for a balanced edge} 20 -240 0 0 0.16 0.16 {}
T {gap delay: L 0.5u stages
into 2u/1u gate loads} 140 -240 0 0 0.16 0.16 {}
T {lag delay: 2u/0.55u gate loads, trimmed for 1.7 ns} 560 -80 0 0 0.16 0.16 {}
T {Phase 2} 0 0 0 0 0.24 0.24 {layer=4}
C {nor2.sym} 0 100 0 0 {name=x14 wnmos=0.5u lnmos=0.13u wpmos=2u lpmos=0.13u}
C {inv.sym} 140 100 0 0 {name=x15 wnmos=0.3u lnmos=0.5u ngnmos=1 wpmos=0.6u lpmos=0.5u ngpmos=1}
C {gate_load.sym} 240 100 0 0 {name=x16 wnmos=2u lnmos=1u wpmos=2u lpmos=1u}
C {inv.sym} 340 100 0 0 {name=x17 wnmos=0.3u lnmos=0.5u ngnmos=1 wpmos=0.6u lpmos=0.5u ngpmos=1}
C {gate_load.sym} 440 100 0 0 {name=x18 wnmos=2u lnmos=1u wpmos=2u lpmos=1u}
C {splitter.sym} 560 100 0 0 {name=x19 }
C {inv.sym} 560 260 0 0 {name=x20 wnmos=0.3u lnmos=0.5u ngnmos=1 wpmos=0.6u lpmos=0.5u ngpmos=1}
C {gate_load.sym} 660 260 0 0 {name=x21 wnmos=2u lnmos=0.55u wpmos=2u lpmos=0.55u}
C {inv.sym} 760 260 0 0 {name=x22 wnmos=0.3u lnmos=0.5u ngnmos=1 wpmos=0.6u lpmos=0.5u ngpmos=1}
C {gate_load.sym} 860 260 0 0 {name=x23 wnmos=2u lnmos=0.55u wpmos=2u lpmos=0.55u}
C {splitter.sym} 980 260 0 0 {name=x24 }
C {lab_pin.sym} -40 120 0 0 {name=l15 sig_type=std_logic lab=P1D}
N 50 100 100 100 {}
C {lab_wire.sym} 75 100 0 0 {name=l16 sig_type=std_logic lab=a2}
N 180 100 200 100 {}
N 200 100 200 80 {}
N 200 80 290 80 {}
N 290 80 290 100 {}
N 290 100 300 100 {}
C {lab_wire.sym} 200 100 0 0 {name=l17 sig_type=std_logic lab=g2_1}
N 380 100 400 100 {}
N 400 100 400 80 {}
N 400 80 470 80 {}
N 470 80 490 80 {}
N 490 80 490 100 {}
N 490 100 500 100 {}
C {lab_wire.sym} 400 100 0 0 {name=l18 sig_type=std_logic lab=s2}
N 470 80 470 260 {}
N 470 260 520 260 {}
N 600 260 620 260 {}
N 620 260 620 240 {}
N 620 240 710 240 {}
N 710 240 710 260 {}
N 710 260 720 260 {}
C {lab_wire.sym} 620 260 0 0 {name=l19 sig_type=std_logic lab=e2}
N 800 260 820 260 {}
N 820 260 820 240 {}
N 820 240 910 240 {}
N 910 240 910 260 {}
N 910 260 920 260 {}
C {lab_wire.sym} 820 260 0 0 {name=l20 sig_type=std_logic lab=sd2}
N 620 80 1200 80 {}
N 620 120 1200 120 {}
N 1040 240 1200 240 {}
N 1040 280 1200 280 {}
N 560 50 560 60 {}
N 560 150 560 140 {}
N 980 210 980 220 {}
N 980 310 980 300 {}
N -60 60 600 60 {}
N -60 140 600 140 {}
N 520 220 1020 220 {}
N 520 300 1020 300 {}
C {lab_pin.sym} -60 60 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 140 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 220 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {NOR: 2u series PMOS
for a balanced edge} 20 160 0 0 0.16 0.16 {}
T {gap delay: L 0.5u stages
into 2u/1u gate loads} 140 160 0 0 0.16 0.16 {}
T {lag delay: 2u/0.55u gate loads, trimmed for 1.7 ns} 560 320 0 0 0.16 0.16 {}
N -230 -100 -230 -320 {}
N -230 -320 -40 -320 {}
N -80 -100 -80 80 {}
N -80 80 -40 80 {}
T {Reset} -340 400 0 0 0.24 0.24 {layer=4}
C {inv.sym} -300 500 0 0 {name=x25 wnmos=0.5u lnmos=0.13u ngnmos=1 wpmos=1u lpmos=0.13u ngpmos=1}
C {inv.sym} -160 500 0 0 {name=x26 wnmos=0.5u lnmos=0.13u ngnmos=1 wpmos=1u lpmos=0.13u ngpmos=1}
C {splitter.sym} 0 500 0 0 {name=x27 }
N -500 500 -340 500 {}
N -260 500 -200 500 {}
C {lab_wire.sym} -230 500 0 0 {name=l25 sig_type=std_logic lab=reset_b}
N -120 500 -60 500 {}
C {lab_wire.sym} -90 500 0 0 {name=l26 sig_type=std_logic lab=reset}
N 60 480 1200 480 {}
N 60 520 1200 520 {}
N 0 450 0 460 {}
N 0 550 0 540 {}
N -320 460 20 460 {}
N -320 540 20 540 {}
C {lab_pin.sym} -320 460 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 540 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {reset input buffer} -320 580 0 0 0.16 0.16 {}
L 4 -600 -600 1320 -600 {}
L 4 1320 -600 1320 680 {}
L 4 1320 680 -600 680 {}
L 4 -600 680 -600 -600 {}
