v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1100 -680 0 0 {name=p3 lab=INP}
C {ipin.sym} -1100 -560 0 0 {name=p4 lab=INN}
C {opin.sym} 1500 -650 0 0 {name=p16 lab=OUTP}
C {opin.sym} 1500 -610 0 0 {name=p17 lab=OUTN}
C {iopin.sym} -1100 -900 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1100 -200 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1100 -530 0 0 {name=p5 lab=VBP}
C {ipin.sym} -1100 -500 0 0 {name=p6 lab=VBPC}
C {ipin.sym} -1100 -470 0 0 {name=p7 lab=VBNC}
C {ipin.sym} -1100 -440 0 0 {name=p8 lab=VBN}
C {ipin.sym} -1100 -410 0 0 {name=p9 lab=VCMO}
C {ipin.sym} -1100 -380 0 0 {name=p10 lab=P1}
C {ipin.sym} -1100 -350 0 0 {name=p11 lab=P1B}
C {ipin.sym} -1100 -320 0 0 {name=p12 lab=P2}
C {ipin.sym} -1100 -290 0 0 {name=p13 lab=P2B}
C {ipin.sym} -1100 -260 0 0 {name=p14 lab=RST}
C {ipin.sym} -1100 -230 0 0 {name=p15 lab=RSTB}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -820 0 0 {name=MP0 w=64u l=1u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -680 0 0 {name=MP1 w=48u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -680 0 0 {name=MP2 w=48u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -820 0 0 {name=MP3 w=32u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -820 0 0 {name=MP4 w=32u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -720 0 0 {name=MP5 w=48u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -720 0 0 {name=MP6 w=48u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -560 0 1 {name=MN5 w=40u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -560 0 1 {name=MN6 w=40u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1070 -820 0 0 {name=MT1 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 270 -820 0 0 {name=MT2 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -720 0 0 {name=MB1 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -720 0 0 {name=MB2 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -720 0 1 {name=MR1 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -720 0 1 {name=MR2 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -400 0 0 {name=ML1 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -400 0 0 {name=ML2 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -400 0 1 {name=MK1 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -400 0 1 {name=MK2 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=CB1 w=4u l=4u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 -400 0 0 {name=CB2 w=4u l=4u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -400 0 0 {name=MN3 w=96u l=2u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -400 0 0 {name=MN4 w=96u l=2u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -200 10 0 0 {name=CS1 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -100 10 0 0 {name=CS2 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 130 0 0 {name=CR1 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 130 0 0 {name=CR2 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 150 0 0 {name=MS1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 150 2 1 {name=MS2 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 150 0 0 {name=MS3 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 150 2 1 {name=MS4 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 10 2 1 {name=MS5 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 10 0 0 {name=MS6 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 10 2 1 {name=MS7 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 10 0 0 {name=MS8 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 250 0 0 {name=MS9 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 250 0 0 {name=MS10 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 250 2 1 {name=MS11 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {==============================================================
ota.sch  --  folded-cascode OTA with switched-capacitor CMFB
==============================================================} -1100 -1120 0 0 0.3 0.3 {}
T {Input pair} -720 -1010 0 0 0.24 0.24 {layer=4}
T {tail: 32 uA
16 units of 4u/1u} -410 -828 0 0 0.16 0.16 {}
C {lab_pin.sym} -540 -820 0 0 {name=l1 sig_type=std_logic lab=VBP}
N -500 -820 -500 -850 {}
N -500 -850 -500 -900 {}
N -500 -790 -500 -740 {}
N -620 -740 -500 -740 {}
N -500 -740 -380 -740 {}
C {lab_wire.sym} -500 -740 0 0 {name=l2 sig_type=std_logic lab=tail}
T {weak inversion at 16 uA
body to source for headroom} -760 -630 0 0 0.16 0.16 {}
T {matched to MP1} -290 -688 0 0 0.16 0.16 {}
N -620 -680 -620 -710 {}
N -620 -710 -620 -740 {}
N -380 -680 -380 -710 {}
N -380 -710 -380 -740 {}
N -1100 -680 -660 -680 {}
N -420 -680 -460 -680 {}
N -460 -680 -460 -560 {}
N -460 -560 -1100 -560 {}
N -620 -650 -620 -480 {}
N -620 -480 0 -480 {}
N -380 -650 -380 -460 {}
N -380 -460 800 -460 {}
T {output source: 16 uA
half the tail} 90 -828 0 0 0.16 0.16 {}
T {PMOS cascode: L 1u for
Rout, wide for low Vdsat} -90 -710 0 1 0.16 0.16 {}
T {NMOS cascode: weak
inversion, boosted} -60 -545 0 1 0.16 0.16 {}
T {sink: 32 uA, near weak
inversion for the CMFB} 30 -360 0 0 0.16 0.16 {}
C {lab_pin.sym} -40 -820 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -40 -720 0 0 {name=l4 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -40 -400 0 0 {name=l5 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 0 -720 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -560 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 0 -820 0 -850 {}
N 0 -850 0 -900 {}
N 0 -790 0 -750 {}
C {lab_wire.sym} 0 -790 0 0 {name=l8 sig_type=std_logic lab=SN}
N 0 -690 0 -610 {}
N 0 -610 0 -590 {}
C {lab_wire.sym} 0 -610 0 0 {name=l9 sig_type=std_logic lab=OUTN}
N 0 -530 0 -480 {}
N 0 -480 0 -430 {}
C {lab_wire.sym} 0 -480 0 0 {name=l10 sig_type=std_logic lab=FN}
N 0 -400 0 -370 {}
N 0 -370 0 -200 {}
T {matched to MP4} 890 -828 0 0 0.16 0.16 {}
T {matched to MP6} 710 -710 0 1 0.16 0.16 {}
T {matched to MN6} 740 -545 0 1 0.16 0.16 {}
T {matched to MN4} 830 -360 0 0 0.16 0.16 {}
C {lab_pin.sym} 760 -820 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 760 -720 0 0 {name=l12 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 760 -400 0 0 {name=l13 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 800 -720 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -560 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 800 -820 800 -850 {}
N 800 -850 800 -900 {}
N 800 -790 800 -750 {}
C {lab_wire.sym} 800 -790 0 0 {name=l16 sig_type=std_logic lab=SP}
N 800 -690 800 -650 {}
N 800 -650 800 -590 {}
C {lab_wire.sym} 800 -650 0 0 {name=l17 sig_type=std_logic lab=OUTP}
N 800 -530 800 -460 {}
N 800 -460 800 -430 {}
C {lab_wire.sym} 800 -460 0 0 {name=l18 sig_type=std_logic lab=FP}
N 800 -400 800 -370 {}
N 800 -370 800 -200 {}
N 0 -610 1500 -610 {}
N 800 -650 1500 -650 {}
N 1400 -650 1400 -80 {}
N 1440 -610 1440 -40 {}
T {booster tail: one 2 uA unit} 380 -828 0 0 0.16 0.16 {}
T {booster input: PMOS
for the low fold node} 50 -770 0 0 0.16 0.16 {}
T {reference: VBNC, the
sink drain target} 450 -700 0 1 0.16 0.16 {}
T {mirror: L 4u
for booster gain} 290 -340 0 1 0.16 0.16 {}
T {matched to MK2} 410 -360 0 0 0.16 0.16 {}
T {25 fF
compensation} 110 -380 0 0 0.16 0.16 {}
C {lab_pin.sym} 250 -820 0 0 {name=l19 sig_type=std_logic lab=VBP}
N 290 -820 290 -850 {}
N 290 -850 290 -900 {}
N 290 -790 290 -770 {}
N 220 -770 290 -770 {}
N 290 -770 360 -770 {}
C {lab_wire.sym} 290 -770 0 0 {name=l20 sig_type=std_logic lab=BT2}
N 220 -770 220 -750 {}
N 360 -770 360 -750 {}
C {lab_pin.sym} 220 -720 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -720 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -720 0 1 {name=l23 sig_type=std_logic lab=VBNC}
N 0 -480 140 -480 {}
N 140 -480 140 -720 {}
N 140 -720 180 -720 {}
N 220 -690 220 -560 {}
N 220 -560 220 -450 {}
N 220 -450 220 -430 {}
C {lab_wire.sym} 220 -560 0 0 {name=l24 sig_type=std_logic lab=GN}
N 40 -560 220 -560 {}
N 100 -430 100 -450 {}
N 100 -450 220 -450 {}
N 100 -370 100 -200 {}
N 360 -690 360 -450 {}
N 360 -450 360 -430 {}
C {lab_wire.sym} 360 -450 0 0 {name=l25 sig_type=std_logic lab=BM2}
N 360 -450 300 -450 {}
N 300 -450 300 -400 {}
N 260 -400 300 -400 {}
N 300 -400 320 -400 {}
N 220 -400 220 -370 {}
N 220 -370 220 -200 {}
N 360 -400 360 -370 {}
N 360 -370 360 -200 {}
T {matched to MT2} 1180 -828 0 0 0.16 0.16 {}
T {matched to MB2} 850 -770 0 0 0.16 0.16 {}
T {matched to MR2} 1250 -700 0 1 0.16 0.16 {}
T {matched to MK2} 1090 -340 0 1 0.16 0.16 {}
T {matched to ML2} 1210 -360 0 0 0.16 0.16 {}
T {matched
to CB2} 910 -380 0 0 0.16 0.16 {}
C {lab_pin.sym} 1050 -820 0 0 {name=l26 sig_type=std_logic lab=VBP}
N 1090 -820 1090 -850 {}
N 1090 -850 1090 -900 {}
N 1090 -790 1090 -770 {}
N 1020 -770 1090 -770 {}
N 1090 -770 1160 -770 {}
C {lab_wire.sym} 1090 -770 0 0 {name=l27 sig_type=std_logic lab=BT1}
N 1020 -770 1020 -750 {}
N 1160 -770 1160 -750 {}
C {lab_pin.sym} 1020 -720 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -720 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -720 0 1 {name=l30 sig_type=std_logic lab=VBNC}
N 800 -460 940 -460 {}
N 940 -460 940 -720 {}
N 940 -720 980 -720 {}
N 1020 -690 1020 -560 {}
N 1020 -560 1020 -450 {}
N 1020 -450 1020 -430 {}
C {lab_wire.sym} 1020 -560 0 0 {name=l31 sig_type=std_logic lab=GP}
N 840 -560 1020 -560 {}
N 900 -430 900 -450 {}
N 900 -450 1020 -450 {}
N 900 -370 900 -200 {}
N 1160 -690 1160 -450 {}
N 1160 -450 1160 -430 {}
C {lab_wire.sym} 1160 -450 0 0 {name=l32 sig_type=std_logic lab=BM1}
N 1160 -450 1100 -450 {}
N 1100 -450 1100 -400 {}
N 1060 -400 1100 -400 {}
N 1100 -400 1120 -400 {}
N 1020 -400 1020 -370 {}
N 1020 -370 1020 -200 {}
N 1160 -400 1160 -370 {}
N 1160 -370 1160 -200 {}
N -1100 -900 -500 -900 {}
N -500 -900 0 -900 {}
N 0 -900 290 -900 {}
N 290 -900 800 -900 {}
N 800 -900 1090 -900 {}
N 1090 -900 1300 -900 {}
N -1100 -200 0 -200 {}
N 0 -200 100 -200 {}
N 100 -200 220 -200 {}
N 220 -200 380 -200 {}
N 380 -200 800 -200 {}
N 800 -200 900 -200 {}
N 900 -200 1020 -200 {}
N 1020 -200 1160 -200 {}
N 1160 -200 1300 -200 {}
T {Common-mode feedback} -200 -160 0 0 0.24 0.24 {layer=4}
N -200 -80 1400 -80 {}
N -100 -40 1440 -40 {}
T {sense: 151 fF
sets the CM loop gain} -370 10 0 0 0.16 0.16 {}
T {matched
to CS1} -90 25 0 0 0.16 0.16 {}
N -200 -20 -200 -80 {}
N -100 -20 -100 -40 {}
N -200 40 -200 70 {}
N -100 40 -100 70 {}
N -200 70 -100 70 {}
C {lab_wire.sym} -200 70 0 0 {name=l33 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} -100 70 0 1 {name=l34 sig_type=std_logic lab=CMFB}
T {onto the output on P2
L 0.5u for slow_cold} -50 -40 0 0 0.16 0.16 {}
T {to VCMO on P1} -50 170 0 0 0.16 0.16 {}
C {lab_pin.sym} 100 10 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 150 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 10 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 150 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 10 0 0 {name=l39 sig_type=std_logic lab=P2}
C {lab_pin.sym} 220 10 0 0 {name=l40 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 60 150 0 0 {name=l41 sig_type=std_logic lab=P1}
C {lab_pin.sym} 220 150 0 0 {name=l42 sig_type=std_logic lab=P1B}
N 100 -20 100 -80 {}
N 260 -20 260 -80 {}
N 100 40 100 70 {}
N 260 40 260 70 {}
N 100 120 100 70 {}
N 260 120 260 70 {}
N 100 180 100 210 {}
N 260 180 260 210 {}
C {lab_pin.sym} 440 10 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 150 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 10 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 150 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 10 0 0 {name=l47 sig_type=std_logic lab=P2}
C {lab_pin.sym} 560 10 0 0 {name=l48 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 400 150 0 0 {name=l49 sig_type=std_logic lab=P1}
C {lab_pin.sym} 560 150 0 0 {name=l50 sig_type=std_logic lab=P1B}
N 440 -20 440 -40 {}
N 600 -20 600 -40 {}
N 440 40 440 90 {}
N 600 40 600 90 {}
N 440 120 440 90 {}
N 600 120 600 90 {}
N 440 180 440 210 {}
N 600 180 600 210 {}
N 100 70 260 70 {}
N 260 70 700 70 {}
C {lab_wire.sym} 260 70 0 0 {name=l51 sig_type=std_logic lab=RP}
N 440 90 600 90 {}
N 600 90 800 90 {}
C {lab_wire.sym} 600 90 0 0 {name=l52 sig_type=std_logic lab=RN}
N 100 210 260 210 {}
N 260 210 440 210 {}
N 440 210 600 210 {}
C {lab_pin.sym} 100 210 0 0 {name=l53 sig_type=std_logic lab=VCMO}
T {refresh: equal to the sense
cap, clears a rail state
within the reset periods} 720 270 0 0 0.16 0.16 {}
N 700 100 700 70 {}
N 800 100 800 90 {}
N 700 160 700 190 {}
N 800 160 800 190 {}
N 700 190 800 190 {}
N 800 190 900 190 {}
N 900 190 1000 190 {}
N 1000 190 1160 190 {}
C {lab_wire.sym} 800 190 0 0 {name=l54 sig_type=std_logic lab=RC}
T {MS9: inner plate to VBN on P1, NMOS only
MS10, MS11: onto CMFB on P2, a tgate so a
CMFB node held high is still refreshed} 860 340 0 0 0.16 0.16 {}
N 900 220 900 190 {}
N 1000 220 1000 190 {}
N 1160 220 1160 190 {}
C {lab_pin.sym} 860 250 0 0 {name=l55 sig_type=std_logic lab=P1}
C {lab_pin.sym} 960 250 0 0 {name=l56 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1120 250 0 0 {name=l57 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 900 250 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 250 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 250 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 280 0 0 {name=l61 sig_type=std_logic lab=VBN}
N 1000 280 1000 310 {}
N 1000 310 1160 310 {}
N 1160 310 1160 280 {}
C {lab_pin.sym} 1000 310 0 0 {name=l62 sig_type=std_logic lab=CMFB}
L 4 -1200 -1160 1600 -1160 {}
L 4 1600 -1160 1600 420 {}
L 4 1600 420 -1200 420 {}
L 4 -1200 420 -1200 -1160 {}
