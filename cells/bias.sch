v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -700 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -200 -800 0 1 {name=p2 lab=VDD}
C {iopin.sym} -200 640 0 1 {name=p3 lab=VSS}
C {opin.sym} 1300 -640 0 0 {name=p4 lab=VBP1}
C {opin.sym} 1300 -620 0 0 {name=p5 lab=VBPC1}
C {opin.sym} 1300 -600 0 0 {name=p6 lab=VBNC1}
C {opin.sym} 1300 -580 0 0 {name=p7 lab=VBN1}
C {opin.sym} 1300 -440 0 0 {name=p8 lab=VBP2}
C {opin.sym} 1300 -420 0 0 {name=p9 lab=VBPC2}
C {opin.sym} 1300 -400 0 0 {name=p10 lab=VBNC2}
C {opin.sym} 1300 -380 0 0 {name=p11 lab=VBN2}
C {opin.sym} 1300 -240 0 0 {name=p12 lab=VBP3}
C {opin.sym} 1300 -220 0 0 {name=p13 lab=VBPC3}
C {opin.sym} 1300 -200 0 0 {name=p14 lab=VBNC3}
C {opin.sym} 1300 -180 0 0 {name=p15 lab=VBN3}
C {opin.sym} 1300 -40 0 0 {name=p16 lab=VBP4}
C {opin.sym} 1300 -20 0 0 {name=p17 lab=VBPC4}
C {opin.sym} 1300 0 0 0 {name=p18 lab=VBNC4}
C {opin.sym} 1300 20 0 0 {name=p19 lab=VBN4}
C {opin.sym} 1700 370 0 0 {name=p21 lab=VCMO}
C {opin.sym} 1700 500 0 0 {name=p20 lab=VCMI}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 560 0 0 {name=MN0 w=5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {bias_branch.sym} 200 -600 0 0 {name=x1 }
C {bias_branch.sym} 200 -400 0 0 {name=x2 }
C {bias_branch.sym} 200 -200 0 0 {name=x3 }
C {bias_branch.sym} 200 0 0 0 {name=x4 }
C {sg13g2_pr/rhigh.sym} 300 240 0 0 {name=RR1 w=0.5u l=25u m=1 model=rhigh spiceprefix=X b=0 body=VSS}
C {sg13g2_pr/rhigh.sym} 300 340 0 0 {name=RR2 w=0.5u l=25u m=1 model=rhigh spiceprefix=X b=0 body=VSS}
C {sg13g2_pr/rhigh.sym} 300 440 0 0 {name=RR3 w=0.5u l=25u m=1 model=rhigh spiceprefix=X b=0 body=VSS}
C {sg13g2_pr/rhigh.sym} 300 560 0 0 {name=RR4 w=0.5u l=25u m=1 model=rhigh spiceprefix=X b=0 body=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 280 0 0 {name=MFN w=20u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 560 0 0 {name=MFS1 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 560 0 0 {name=MFS2 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 560 0 0 {name=MFS3 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 340 0 0 {name=MFP w=20u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 240 0 0 {name=MFT w=12u l=1u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 800 320 0 0 {name=RC1 w=0.5u l=65u m=1 model=rhigh spiceprefix=X b=0 body=VSS}
C {sg13g2_pr/rhigh.sym} 800 420 0 0 {name=RC2 w=0.5u l=45u m=1 model=rhigh spiceprefix=X b=0 body=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 420 0 0 {name=MC1 w=30u l=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 420 0 0 {name=MC2 w=30u l=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 420 0 0 {name=MC3 w=30u l=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 420 0 0 {name=MC4 w=30u l=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 380 560 0 0 {name=CC1 w=57u l=57u m=1 model=cap_cmim spiceprefix=X}
T {==============================================================
bias.sch  --  cascode bias branches and common-mode references
==============================================================} -300 -1000 0 0 0.3 0.3 {}
T {One branch set for each OTA, every unit mirrored from the 10 uA input diode. VCMO is
the centre of the OTA output range, VCMI is VDD/4 from the reference string.} -300 -900 0 0 0.16 0.16 {}
T {Input diode} -60 380 0 0 0.24 0.24 {layer=4}
T {10 uA, five 2 uA units
L 2u for mirror accuracy} -180 420 0 0 0.16 0.16 {}
N -200 -700 0 -700 {}
N 0 -700 0 -600 {}
N 0 -600 0 -400 {}
N 0 -400 0 -200 {}
N 0 -200 0 0 {}
N 0 0 0 500 {}
N 0 500 0 530 {}
N 0 500 -60 500 {}
N -60 500 -60 560 {}
N -60 560 -40 560 {}
N 0 560 0 590 {}
N 0 590 0 640 {}
T {Branch sets} 160 -760 0 0 0.24 0.24 {layer=4}
N 0 -600 120 -600 {}
C {lab_pin.sym} 200 -680 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -520 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 280 -640 1300 -640 {}
N 280 -620 1300 -620 {}
N 280 -600 1300 -600 {}
N 280 -580 1300 -580 {}
C {lab_pin.sym} 280 -560 0 1 {name=l3 sig_type=std_logic lab=gc1}
N 0 -400 120 -400 {}
C {lab_pin.sym} 200 -480 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -320 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 280 -440 1300 -440 {}
N 280 -420 1300 -420 {}
N 280 -400 1300 -400 {}
N 280 -380 1300 -380 {}
C {lab_pin.sym} 280 -360 0 1 {name=l6 sig_type=std_logic lab=gc2}
N 0 -200 120 -200 {}
C {lab_pin.sym} 200 -280 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -120 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 280 -240 1300 -240 {}
N 280 -220 1300 -220 {}
N 280 -200 1300 -200 {}
N 280 -180 1300 -180 {}
C {lab_pin.sym} 280 -160 0 1 {name=l9 sig_type=std_logic lab=gc3}
N 0 0 120 0 {}
C {lab_pin.sym} 200 -80 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 80 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 280 -40 1300 -40 {}
N 280 -20 1300 -20 {}
N 280 0 1300 0 {}
N 280 20 1300 20 {}
C {lab_pin.sym} 280 40 0 1 {name=l12 sig_type=std_logic lab=gc4}
T {Common-mode references} 260 200 0 0 0.24 0.24 {layer=4}
N 200 160 300 160 {}
N 300 160 600 160 {}
N 600 160 1000 160 {}
C {lab_pin.sym} 200 160 0 0 {name=l13 sig_type=std_logic lab=VDD}
N -200 640 0 640 {}
N 0 640 300 640 {}
N 300 640 380 640 {}
N 380 640 600 640 {}
N 600 640 1000 640 {}
N 1000 640 1100 640 {}
N 1100 640 1200 640 {}
N 1200 640 1320 640 {}
N 1320 640 1420 640 {}
N 1420 640 1520 640 {}
N 1520 640 1620 640 {}
T {reference string
4 x 75 kOhm, 4 uA} 160 230 0 0 0.16 0.16 {}
T {MIM 4.9 pF, a MOS cap
is depleted at 0.3 V} 400 600 0 0 0.16 0.16 {}
N 300 210 300 160 {}
N 300 270 300 310 {}
C {lab_wire.sym} 300 270 0 0 {name=l14 sig_type=std_logic lab=tap}
N 300 370 300 410 {}
C {lab_wire.sym} 300 370 0 0 {name=l15 sig_type=std_logic lab=half}
N 300 470 300 500 {}
N 300 500 300 530 {}
C {lab_wire.sym} 300 500 0 0 {name=l16 sig_type=std_logic lab=VCMI}
N 300 500 380 500 {}
N 380 500 380 530 {}
N 300 590 300 640 {}
N 380 590 380 640 {}
T {three 2 uA units} 690 232 0 0 0.16 0.16 {}
T {upper edge: follower
from VBPC1} 620 380 0 0 0.16 0.16 {}
C {lab_pin.sym} 560 240 0 0 {name=l17 sig_type=std_logic lab=VBP1}
C {lab_pin.sym} 560 340 0 0 {name=l18 sig_type=std_logic lab=VBPC1}
N 600 240 600 210 {}
N 600 210 600 160 {}
N 600 270 600 290 {}
N 600 290 600 310 {}
C {lab_wire.sym} 600 290 0 0 {name=l19 sig_type=std_logic lab=ue}
C {lab_pin.sym} 600 340 0 1 {name=l20 sig_type=std_logic lab=VDD}
N 600 370 600 640 {}
T {VCMO 0.41 of the way
up from the lower edge} 820 300 0 0 0.16 0.16 {}
T {2.5 uA between
the edges} 820 420 0 0 0.16 0.16 {}
N 600 290 800 290 {}
N 800 350 800 370 {}
N 800 370 800 390 {}
C {lab_wire.sym} 800 370 0 0 {name=l21 sig_type=std_logic lab=VCMO}
N 800 450 800 480 {}
N 800 480 1000 480 {}
N 1000 480 1100 480 {}
N 1100 480 1200 480 {}
C {lab_wire.sym} 900 480 0 0 {name=l22 sig_type=std_logic lab=le}
T {lower edge: follower
from the gate replica} 1020 250 0 0 0.16 0.16 {}
C {lab_pin.sym} 960 280 0 0 {name=l23 sig_type=std_logic lab=gc1}
C {lab_pin.sym} 1000 280 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 1000 250 1000 160 {}
N 1000 310 1000 480 {}
N 1000 480 1000 530 {}
C {lab_pin.sym} 960 560 0 0 {name=l25 sig_type=std_logic lab=IBIAS}
N 1000 560 1000 590 {}
N 1000 590 1000 640 {}
C {lab_pin.sym} 1060 560 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
N 1100 560 1100 590 {}
N 1100 590 1100 640 {}
C {lab_pin.sym} 1160 560 0 0 {name=l27 sig_type=std_logic lab=IBIAS}
N 1200 560 1200 590 {}
N 1200 590 1200 640 {}
N 1100 480 1100 530 {}
N 1200 480 1200 530 {}
T {lower edge sinks: 2 uA units of MN0} 1000 600 0 0 0.16 0.16 {}
N 800 370 1280 370 {}
N 1280 370 1380 370 {}
N 1380 370 1480 370 {}
N 1480 370 1580 370 {}
N 1580 370 1700 370 {}
N 1280 370 1280 420 {}
N 1320 390 1320 420 {}
N 1320 420 1320 450 {}
N 1320 450 1320 640 {}
N 1380 370 1380 420 {}
N 1420 390 1420 420 {}
N 1420 420 1420 450 {}
N 1420 450 1420 640 {}
N 1480 370 1480 420 {}
N 1520 390 1520 420 {}
N 1520 420 1520 450 {}
N 1520 450 1520 640 {}
N 1580 370 1580 420 {}
N 1620 390 1620 420 {}
N 1620 420 1620 450 {}
N 1620 450 1620 640 {}
T {VCMO decaps: accumulation, 4 x 5 pF
well at VSS so the supply is not coupled} 1300 480 0 0 0.16 0.16 {}
L 4 -380 -1040 1800 -1040 {}
L 4 1800 -1040 1800 700 {}
L 4 1800 700 -380 700 {}
L 4 -380 700 -380 -1040 {}
