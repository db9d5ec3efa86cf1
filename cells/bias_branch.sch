v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 120 0 0 {name=p3 lab=IBIAS}
C {opin.sym} 1100 -80 0 0 {name=p4 lab=VBP}
C {opin.sym} 1100 -50 0 0 {name=p5 lab=VBPC}
C {opin.sym} 1100 -20 0 0 {name=p6 lab=VBNC}
C {opin.sym} 1100 10 0 0 {name=p7 lab=VBN}
C {opin.sym} 1100 40 0 0 {name=p8 lab=GC}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 160 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 60 0 0 {name=MNA w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -320 0 0 {name=MPA w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -200 0 0 {name=MPB w=3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 60 0 0 {name=MNB w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -200 0 0 {name=MPC w=3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 -320 0 0 {name=RA w=0.5u l=180u m=1 model=rppd spiceprefix=X b=0 body=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -320 0 0 {name=MPD w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -200 0 0 {name=MPE w=3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -60 0 0 {name=MND w=5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 60 0 0 {name=RB w=0.5u l=180u m=1 model=rppd spiceprefix=X b=0 body=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -320 0 0 {name=MPF w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -200 0 0 {name=MPG w=3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -60 0 0 {name=MNG w=5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 60 0 1 {name=MNH w=6u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {==============================================================
bias_branch.sch  --  cascode bias lines for one OTA
==============================================================} -200 -620 0 0 0.3 0.3 {}
T {Every source and sink is a 2 uA unit of the OTA's own devices, so each bias line
sits at the OTA's operating density. The rppd offsets (2 uA x 85 kOhm) have a low TC.} -200 -520 0 0 0.16 0.16 {}
N -200 -400 0 -400 {}
N 0 -400 300 -400 {}
N 300 -400 600 -400 {}
N 600 -400 900 -400 {}
N -200 160 0 160 {}
N 0 160 300 160 {}
N 300 160 600 160 {}
N 600 160 900 160 {}
T {VBP} -60 -460 0 0 0.24 0.24 {layer=4}
T {OTA source unit, 2 uA} 90 -328 0 0 0.16 0.16 {}
T {matches the OTA
source Vds} 90 -208 0 0 0.16 0.16 {}
T {2 uA unit of MN0} 90 52 0 0 0.16 0.16 {}
N 0 -320 0 -350 {}
N 0 -350 0 -400 {}
N 0 -290 0 -230 {}
C {lab_wire.sym} 0 -290 0 0 {name=l1 sig_type=std_logic lab=xa}
C {lab_pin.sym} 0 -200 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=VBPC}
N 0 -170 0 -120 {}
N 0 -120 0 30 {}
C {lab_wire.sym} 0 -120 0 0 {name=l4 sig_type=std_logic lab=VBP}
N 0 -120 -60 -120 {}
N -60 -120 -60 -320 {}
N -60 -320 -40 -320 {}
N 0 60 0 90 {}
N 0 90 0 160 {}
T {VBPC} 240 -460 0 0 0.24 0.24 {layer=4}
T {source Vds offset} 410 -328 0 0 0.16 0.16 {}
T {OTA PMOS cascode
density} 390 -208 0 0 0.16 0.16 {}
T {2 uA unit of MN0} 390 52 0 0 0.16 0.16 {}
N 300 -350 300 -400 {}
N 300 -290 300 -230 {}
C {lab_wire.sym} 300 -290 0 0 {name=l5 sig_type=std_logic lab=ya}
C {lab_pin.sym} 300 -200 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 300 -170 300 -120 {}
N 300 -120 300 30 {}
C {lab_wire.sym} 300 -120 0 0 {name=l7 sig_type=std_logic lab=VBPC}
N 300 -120 240 -120 {}
N 240 -120 240 -200 {}
N 240 -200 260 -200 {}
N 300 60 300 90 {}
N 300 90 300 160 {}
N -200 120 -40 120 {}
N -40 120 260 120 {}
N -40 60 -40 120 {}
N 260 60 260 120 {}
T {VBNC} 540 -460 0 0 0.24 0.24 {layer=4}
T {2 uA source} 690 -328 0 0 0.16 0.16 {}
T {source cascode} 690 -208 0 0 0.16 0.16 {}
T {OTA NMOS cascode
density, gate replica} 690 -68 0 0 0.16 0.16 {}
T {sink drain
target} 710 52 0 0 0.16 0.16 {}
C {lab_pin.sym} 560 -320 0 0 {name=l8 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 560 -200 0 0 {name=l9 sig_type=std_logic lab=VBPC}
N 600 -320 600 -350 {}
N 600 -350 600 -400 {}
N 600 -290 600 -230 {}
C {lab_wire.sym} 600 -290 0 0 {name=l10 sig_type=std_logic lab=za}
C {lab_pin.sym} 600 -200 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 600 -170 600 -130 {}
N 600 -130 600 -90 {}
C {lab_wire.sym} 600 -130 0 0 {name=l12 sig_type=std_logic lab=GC}
N 600 -130 540 -130 {}
N 540 -130 540 -60 {}
N 540 -60 560 -60 {}
C {lab_pin.sym} 600 -60 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 600 -30 600 30 {}
C {lab_wire.sym} 600 -30 0 0 {name=l14 sig_type=std_logic lab=VBNC}
N 600 90 600 160 {}
T {VBN} 840 -460 0 0 0.24 0.24 {layer=4}
T {2 uA source} 990 -328 0 0 0.16 0.16 {}
T {source cascode} 990 -208 0 0 0.16 0.16 {}
T {OTA NMOS cascode
density} 990 -68 0 0 0.16 0.16 {}
T {OTA sink unit, the
CMFB nominal level} 880 100 0 1 0.16 0.16 {}
C {lab_pin.sym} 860 -320 0 0 {name=l15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 860 -200 0 0 {name=l16 sig_type=std_logic lab=VBPC}
N 900 -320 900 -350 {}
N 900 -350 900 -400 {}
N 900 -290 900 -230 {}
C {lab_wire.sym} 900 -290 0 0 {name=l17 sig_type=std_logic lab=zb}
C {lab_pin.sym} 900 -200 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 900 -170 900 -130 {}
N 900 -130 900 -90 {}
C {lab_wire.sym} 900 -130 0 0 {name=l19 sig_type=std_logic lab=VBN}
N 600 -130 820 -130 {}
N 820 -130 820 -60 {}
N 820 -60 860 -60 {}
C {lab_pin.sym} 900 -60 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 900 -30 900 30 {}
C {lab_wire.sym} 900 -30 0 0 {name=l21 sig_type=std_logic lab=vb}
N 900 -130 960 -130 {}
N 960 -130 960 60 {}
N 960 60 940 60 {}
C {lab_pin.sym} 900 60 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 900 90 900 160 {}
L 4 -280 -660 1200 -660 {}
L 4 1200 -660 1200 220 {}
L 4 1200 220 -280 220 {}
L 4 -280 220 -280 -660 {}
