v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
clkgen.sch  --  two-phase non-overlapping clock generator
==============================================================================} -200 -560 0 0 0.3 0.3 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 -370 0 0 {name=p2 lab=RSTIN}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=VSS}
C {opin.sym} -200 -280 0 0 {name=p5 lab=P1}
C {opin.sym} -200 -250 0 0 {name=p6 lab=P1B}
C {opin.sym} -200 -220 0 0 {name=p7 lab=P2}
C {opin.sym} -200 -190 0 0 {name=p8 lab=P2B}
C {opin.sym} -200 -160 0 0 {name=p9 lab=P1D}
C {opin.sym} -200 -130 0 0 {name=p10 lab=P1DB}
C {opin.sym} -200 -100 0 0 {name=p11 lab=P2D}
C {opin.sym} -200 -70 0 0 {name=p12 lab=P2DB}
C {opin.sym} -200 -40 0 0 {name=p13 lab=RST}
C {opin.sym} -200 -10 0 0 {name=p14 lab=RSTB}
T {clock input: 1u/2u is a light load on the 50 Ohm source} 160 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 -210 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 180 -240 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 220 -240 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -240 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 420 -210 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 380 -240 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 420 -240 0 1 {name=l8 lab=VSS}
T {true clock for the phase 2 gate} 680 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -240 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -270 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 740 -210 0 1 {name=l10 lab=ck}
C {lab_pin.sym} 700 -240 0 0 {name=l11 lab=ckb}
C {lab_pin.sym} 740 -240 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -240 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -270 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 940 -210 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 900 -240 0 0 {name=l15 lab=ckb}
C {lab_pin.sym} 940 -240 0 1 {name=l16 lab=VSS}
T {phase 1 NOR: rises only once P2D has fallen, 2u series PMOS for a balanced edge} 1200 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -240 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1260 -210 0 1 {name=l18 lab=nor1_mid}
C {lab_pin.sym} 1220 -240 0 0 {name=l19 lab=ckb}
C {lab_pin.sym} 1260 -240 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -240 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -270 0 1 {name=l21 lab=nor1_mid}
C {lab_pin.sym} 1460 -210 0 1 {name=l22 lab=a1}
C {lab_pin.sym} 1420 -240 0 0 {name=l23 lab=P2D}
C {lab_pin.sym} 1460 -240 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -80 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -110 0 1 {name=l25 lab=a1}
C {lab_pin.sym} 1260 -50 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1220 -80 0 0 {name=l27 lab=ckb}
C {lab_pin.sym} 1260 -80 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -80 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -110 0 1 {name=l29 lab=a1}
C {lab_pin.sym} 1460 -50 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1420 -80 0 0 {name=l31 lab=P2D}
C {lab_pin.sym} 1460 -80 0 1 {name=l32 lab=VSS}
T {gap delay: L 0.5u starves the stage, with the gate caps below it sets the 2-5 ns gap} 1720 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -240 0 0 {name=M9 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -270 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1780 -210 0 1 {name=l34 lab=g1_1}
C {lab_pin.sym} 1740 -240 0 0 {name=l35 lab=a1}
C {lab_pin.sym} 1780 -240 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -240 0 0 {name=M10 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -270 0 1 {name=l37 lab=g1_1}
C {lab_pin.sym} 1980 -210 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1940 -240 0 0 {name=l39 lab=a1}
C {lab_pin.sym} 1980 -240 0 1 {name=l40 lab=VSS}
T {gap delay load: 2u x 1u NMOS and PMOS gates, one is inverted at either level} 2240 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -240 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2300 -210 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 2260 -240 0 0 {name=l43 lab=g1_1}
C {lab_pin.sym} 2300 -240 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -240 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -270 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 2500 -210 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2460 -240 0 0 {name=l47 lab=g1_1}
C {lab_pin.sym} 2500 -240 0 1 {name=l48 lab=VSS}
T {gap delay: L 0.5u starves the stage, with the gate caps below it sets the 2-5 ns gap} 2760 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -240 0 0 {name=M13 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -270 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2820 -210 0 1 {name=l50 lab=s1}
C {lab_pin.sym} 2780 -240 0 0 {name=l51 lab=g1_1}
C {lab_pin.sym} 2820 -240 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -240 0 0 {name=M14 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -270 0 1 {name=l53 lab=s1}
C {lab_pin.sym} 3020 -210 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 2980 -240 0 0 {name=l55 lab=g1_1}
C {lab_pin.sym} 3020 -240 0 1 {name=l56 lab=VSS}
T {gap delay load: 2u x 1u NMOS and PMOS gates, one is inverted at either level} 160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 220 250 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 180 220 0 0 {name=l59 lab=s1}
C {lab_pin.sym} 220 220 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 380 220 0 0 {name=l63 lab=s1}
C {lab_pin.sym} 420 220 0 1 {name=l64 lab=VSS}
T {P1 path: always-on pass gate, matches the delay of the first inverter of P1B} 680 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 220 0 0 {name=M17 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l65 lab=s1}
C {lab_pin.sym} 740 250 0 1 {name=l66 lab=o1_t1}
C {lab_pin.sym} 700 220 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 740 220 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 220 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 190 0 1 {name=l69 lab=o1_t1}
C {lab_pin.sym} 940 250 0 1 {name=l70 lab=s1}
C {lab_pin.sym} 900 220 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 940 220 0 1 {name=l72 lab=VSS}
T {P1 pre-driver: 4x taper into the output stage} 1200 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 220 0 0 {name=M19 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 190 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1260 250 0 1 {name=l74 lab=o1_t2}
C {lab_pin.sym} 1220 220 0 0 {name=l75 lab=o1_t1}
C {lab_pin.sym} 1260 220 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 220 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l77 lab=o1_t2}
C {lab_pin.sym} 1460 250 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1420 220 0 0 {name=l79 lab=o1_t1}
C {lab_pin.sym} 1460 220 0 1 {name=l80 lab=VSS}
T {P1 driver: 3 pF with 10-90% edges under 1.5 ns at slow_cold} 1720 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 220 0 0 {name=M21 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 190 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1780 250 0 1 {name=l82 lab=P1}
C {lab_pin.sym} 1740 220 0 0 {name=l83 lab=o1_t2}
C {lab_pin.sym} 1780 220 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 220 0 0 {name=M22 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 190 0 1 {name=l85 lab=P1}
C {lab_pin.sym} 1980 250 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1940 220 0 0 {name=l87 lab=o1_t2}
C {lab_pin.sym} 1980 220 0 1 {name=l88 lab=VSS}
T {P1B path: first inversion, same load on s1 as the pass gate} 2240 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 220 0 0 {name=M23 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 190 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2300 250 0 1 {name=l90 lab=o1_c1}
C {lab_pin.sym} 2260 220 0 0 {name=l91 lab=s1}
C {lab_pin.sym} 2300 220 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 220 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 190 0 1 {name=l93 lab=o1_c1}
C {lab_pin.sym} 2500 250 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2460 220 0 0 {name=l95 lab=s1}
C {lab_pin.sym} 2500 220 0 1 {name=l96 lab=VSS}
T {P1B pre-driver: same size as the P1 pre-driver} 2760 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 220 0 0 {name=M25 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 190 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 2820 250 0 1 {name=l98 lab=o1_c2}
C {lab_pin.sym} 2780 220 0 0 {name=l99 lab=o1_c1}
C {lab_pin.sym} 2820 220 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 220 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 190 0 1 {name=l101 lab=o1_c2}
C {lab_pin.sym} 3020 250 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 2980 220 0 0 {name=l103 lab=o1_c1}
C {lab_pin.sym} 3020 220 0 1 {name=l104 lab=VSS}
T {P1B driver: same size as the P1 driver, so edges align} 160 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 680 0 0 {name=M27 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 220 710 0 1 {name=l106 lab=P1B}
C {lab_pin.sym} 180 680 0 0 {name=l107 lab=o1_c2}
C {lab_pin.sym} 220 680 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 680 0 0 {name=M28 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 650 0 1 {name=l109 lab=P1B}
C {lab_pin.sym} 420 710 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 380 680 0 0 {name=l111 lab=o1_c2}
C {lab_pin.sym} 420 680 0 1 {name=l112 lab=VSS}
T {lag delay: P1D falls 1.7 ns after P1, almost flat over corners} 680 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 680 0 0 {name=M29 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 650 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 740 710 0 1 {name=l114 lab=e1}
C {lab_pin.sym} 700 680 0 0 {name=l115 lab=s1}
C {lab_pin.sym} 740 680 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 680 0 0 {name=M30 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 650 0 1 {name=l117 lab=e1}
C {lab_pin.sym} 940 710 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 900 680 0 0 {name=l119 lab=s1}
C {lab_pin.sym} 940 680 0 1 {name=l120 lab=VSS}
T {lag delay load: 2u x 0.55u gates, trimmed for 1.7 ns over two stages} 1200 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 680 0 0 {name=M31 l=0.55u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 650 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1260 710 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 1220 680 0 0 {name=l123 lab=e1}
C {lab_pin.sym} 1260 680 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 680 0 0 {name=M32 l=0.55u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 650 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1460 710 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1420 680 0 0 {name=l127 lab=e1}
C {lab_pin.sym} 1460 680 0 1 {name=l128 lab=VSS}
T {lag delay, second inversion} 1720 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 680 0 0 {name=M33 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 650 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1780 710 0 1 {name=l130 lab=sd1}
C {lab_pin.sym} 1740 680 0 0 {name=l131 lab=e1}
C {lab_pin.sym} 1780 680 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 680 0 0 {name=M34 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 650 0 1 {name=l133 lab=sd1}
C {lab_pin.sym} 1980 710 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1940 680 0 0 {name=l135 lab=e1}
C {lab_pin.sym} 1980 680 0 1 {name=l136 lab=VSS}
T {lag delay load: 2u x 0.55u gates, trimmed for 1.7 ns over two stages} 2240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 680 0 0 {name=M35 l=0.55u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 650 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 2300 710 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 2260 680 0 0 {name=l139 lab=sd1}
C {lab_pin.sym} 2300 680 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 680 0 0 {name=M36 l=0.55u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 650 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 2500 710 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 2460 680 0 0 {name=l143 lab=sd1}
C {lab_pin.sym} 2500 680 0 1 {name=l144 lab=VSS}
T {P1D path: always-on pass gate, matches the delay of the first inverter of P1DB} 2760 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 680 0 0 {name=M37 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 650 0 1 {name=l145 lab=sd1}
C {lab_pin.sym} 2820 710 0 1 {name=l146 lab=d1_t1}
C {lab_pin.sym} 2780 680 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 2820 680 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 680 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 650 0 1 {name=l149 lab=d1_t1}
C {lab_pin.sym} 3020 710 0 1 {name=l150 lab=sd1}
C {lab_pin.sym} 2980 680 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 3020 680 0 1 {name=l152 lab=VSS}
T {P1D pre-driver: 4x taper into the output stage} 160 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1140 0 0 {name=M39 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1110 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 220 1170 0 1 {name=l154 lab=d1_t2}
C {lab_pin.sym} 180 1140 0 0 {name=l155 lab=d1_t1}
C {lab_pin.sym} 220 1140 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1140 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1110 0 1 {name=l157 lab=d1_t2}
C {lab_pin.sym} 420 1170 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 380 1140 0 0 {name=l159 lab=d1_t1}
C {lab_pin.sym} 420 1140 0 1 {name=l160 lab=VSS}
T {P1D driver: 3 pF with 10-90% edges under 1.5 ns at slow_cold} 680 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1140 0 0 {name=M41 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1110 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 740 1170 0 1 {name=l162 lab=P1D}
C {lab_pin.sym} 700 1140 0 0 {name=l163 lab=d1_t2}
C {lab_pin.sym} 740 1140 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1140 0 0 {name=M42 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1110 0 1 {name=l165 lab=P1D}
C {lab_pin.sym} 940 1170 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 900 1140 0 0 {name=l167 lab=d1_t2}
C {lab_pin.sym} 940 1140 0 1 {name=l168 lab=VSS}
T {P1DB path: first inversion, same load on sd1 as the pass gate} 1200 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1140 0 0 {name=M43 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1110 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1260 1170 0 1 {name=l170 lab=d1_c1}
C {lab_pin.sym} 1220 1140 0 0 {name=l171 lab=sd1}
C {lab_pin.sym} 1260 1140 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1140 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1110 0 1 {name=l173 lab=d1_c1}
C {lab_pin.sym} 1460 1170 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 1420 1140 0 0 {name=l175 lab=sd1}
C {lab_pin.sym} 1460 1140 0 1 {name=l176 lab=VSS}
T {P1DB pre-driver: same size as the P1D pre-driver} 1720 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1140 0 0 {name=M45 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1110 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 1780 1170 0 1 {name=l178 lab=d1_c2}
C {lab_pin.sym} 1740 1140 0 0 {name=l179 lab=d1_c1}
C {lab_pin.sym} 1780 1140 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1140 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1110 0 1 {name=l181 lab=d1_c2}
C {lab_pin.sym} 1980 1170 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1940 1140 0 0 {name=l183 lab=d1_c1}
C {lab_pin.sym} 1980 1140 0 1 {name=l184 lab=VSS}
T {P1DB driver: same size as the P1D driver, so edges align} 2240 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1140 0 0 {name=M47 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 1110 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 2300 1170 0 1 {name=l186 lab=P1DB}
C {lab_pin.sym} 2260 1140 0 0 {name=l187 lab=d1_c2}
C {lab_pin.sym} 2300 1140 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 1140 0 0 {name=M48 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 1110 0 1 {name=l189 lab=P1DB}
C {lab_pin.sym} 2500 1170 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 2460 1140 0 0 {name=l191 lab=d1_c2}
C {lab_pin.sym} 2500 1140 0 1 {name=l192 lab=VSS}
T {phase 2 NOR: rises only once P1D has fallen, 2u series PMOS for a balanced edge} 2760 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1140 0 0 {name=M49 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1110 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 2820 1170 0 1 {name=l194 lab=nor2_mid}
C {lab_pin.sym} 2780 1140 0 0 {name=l195 lab=ck}
C {lab_pin.sym} 2820 1140 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1140 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1110 0 1 {name=l197 lab=nor2_mid}
C {lab_pin.sym} 3020 1170 0 1 {name=l198 lab=a2}
C {lab_pin.sym} 2980 1140 0 0 {name=l199 lab=P1D}
C {lab_pin.sym} 3020 1140 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1300 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1270 0 1 {name=l201 lab=a2}
C {lab_pin.sym} 2820 1330 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 2780 1300 0 0 {name=l203 lab=ck}
C {lab_pin.sym} 2820 1300 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1300 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1270 0 1 {name=l205 lab=a2}
C {lab_pin.sym} 3020 1330 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 2980 1300 0 0 {name=l207 lab=P1D}
C {lab_pin.sym} 3020 1300 0 1 {name=l208 lab=VSS}
T {gap delay: L 0.5u starves the stage, with the gate caps below it sets the 2-5 ns gap} 160 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=M53 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 220 1630 0 1 {name=l210 lab=g2_1}
C {lab_pin.sym} 180 1600 0 0 {name=l211 lab=a2}
C {lab_pin.sym} 220 1600 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=M54 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l213 lab=g2_1}
C {lab_pin.sym} 420 1630 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 380 1600 0 0 {name=l215 lab=a2}
C {lab_pin.sym} 420 1600 0 1 {name=l216 lab=VSS}
T {gap delay load: 2u x 1u NMOS and PMOS gates, one is inverted at either level} 680 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1600 0 0 {name=M55 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 740 1630 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 700 1600 0 0 {name=l219 lab=g2_1}
C {lab_pin.sym} 740 1600 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1600 0 0 {name=M56 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1570 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 940 1630 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 900 1600 0 0 {name=l223 lab=g2_1}
C {lab_pin.sym} 940 1600 0 1 {name=l224 lab=VSS}
T {gap delay: L 0.5u starves the stage, with the gate caps below it sets the 2-5 ns gap} 1200 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1600 0 0 {name=M57 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1570 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 1260 1630 0 1 {name=l226 lab=s2}
C {lab_pin.sym} 1220 1600 0 0 {name=l227 lab=g2_1}
C {lab_pin.sym} 1260 1600 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1600 0 0 {name=M58 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 1 {name=l229 lab=s2}
C {lab_pin.sym} 1460 1630 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 1420 1600 0 0 {name=l231 lab=g2_1}
C {lab_pin.sym} 1460 1600 0 1 {name=l232 lab=VSS}
T {gap delay load: 2u x 1u NMOS and PMOS gates, one is inverted at either level} 1720 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1600 0 0 {name=M59 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1570 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 1780 1630 0 1 {name=l234 lab=VDD}
C {lab_pin.sym} 1740 1600 0 0 {name=l235 lab=s2}
C {lab_pin.sym} 1780 1600 0 1 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1600 0 0 {name=M60 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1570 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 1980 1630 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 1940 1600 0 0 {name=l239 lab=s2}
C {lab_pin.sym} 1980 1600 0 1 {name=l240 lab=VSS}
T {P2 path: always-on pass gate, matches the delay of the first inverter of P2B} 2240 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1600 0 0 {name=M61 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 1570 0 1 {name=l241 lab=s2}
C {lab_pin.sym} 2300 1630 0 1 {name=l242 lab=o2_t1}
C {lab_pin.sym} 2260 1600 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 2300 1600 0 1 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 1600 0 0 {name=M62 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 1570 0 1 {name=l245 lab=o2_t1}
C {lab_pin.sym} 2500 1630 0 1 {name=l246 lab=s2}
C {lab_pin.sym} 2460 1600 0 0 {name=l247 lab=VDD}
C {lab_pin.sym} 2500 1600 0 1 {name=l248 lab=VSS}
T {P2 pre-driver: 4x taper into the output stage} 2760 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1600 0 0 {name=M63 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 2820 1630 0 1 {name=l250 lab=o2_t2}
C {lab_pin.sym} 2780 1600 0 0 {name=l251 lab=o2_t1}
C {lab_pin.sym} 2820 1600 0 1 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1600 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 1 {name=l253 lab=o2_t2}
C {lab_pin.sym} 3020 1630 0 1 {name=l254 lab=VSS}
C {lab_pin.sym} 2980 1600 0 0 {name=l255 lab=o2_t1}
C {lab_pin.sym} 3020 1600 0 1 {name=l256 lab=VSS}
T {P2 driver: 3 pF with 10-90% edges under 1.5 ns at slow_cold} 160 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2060 0 0 {name=M65 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2030 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 220 2090 0 1 {name=l258 lab=P2}
C {lab_pin.sym} 180 2060 0 0 {name=l259 lab=o2_t2}
C {lab_pin.sym} 220 2060 0 1 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2060 0 0 {name=M66 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2030 0 1 {name=l261 lab=P2}
C {lab_pin.sym} 420 2090 0 1 {name=l262 lab=VSS}
C {lab_pin.sym} 380 2060 0 0 {name=l263 lab=o2_t2}
C {lab_pin.sym} 420 2060 0 1 {name=l264 lab=VSS}
T {P2B path: first inversion, same load on s2 as the pass gate} 680 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2060 0 0 {name=M67 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2030 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 740 2090 0 1 {name=l266 lab=o2_c1}
C {lab_pin.sym} 700 2060 0 0 {name=l267 lab=s2}
C {lab_pin.sym} 740 2060 0 1 {name=l268 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 2060 0 0 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 2030 0 1 {name=l269 lab=o2_c1}
C {lab_pin.sym} 940 2090 0 1 {name=l270 lab=VSS}
C {lab_pin.sym} 900 2060 0 0 {name=l271 lab=s2}
C {lab_pin.sym} 940 2060 0 1 {name=l272 lab=VSS}
T {P2B pre-driver: same size as the P2 pre-driver} 1200 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2060 0 0 {name=M69 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2030 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 1260 2090 0 1 {name=l274 lab=o2_c2}
C {lab_pin.sym} 1220 2060 0 0 {name=l275 lab=o2_c1}
C {lab_pin.sym} 1260 2060 0 1 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2060 0 0 {name=M70 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2030 0 1 {name=l277 lab=o2_c2}
C {lab_pin.sym} 1460 2090 0 1 {name=l278 lab=VSS}
C {lab_pin.sym} 1420 2060 0 0 {name=l279 lab=o2_c1}
C {lab_pin.sym} 1460 2060 0 1 {name=l280 lab=VSS}
T {P2B driver: same size as the P2 driver, so edges align} 1720 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2060 0 0 {name=M71 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2030 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 1780 2090 0 1 {name=l282 lab=P2B}
C {lab_pin.sym} 1740 2060 0 0 {name=l283 lab=o2_c2}
C {lab_pin.sym} 1780 2060 0 1 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 2060 0 0 {name=M72 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2030 0 1 {name=l285 lab=P2B}
C {lab_pin.sym} 1980 2090 0 1 {name=l286 lab=VSS}
C {lab_pin.sym} 1940 2060 0 0 {name=l287 lab=o2_c2}
C {lab_pin.sym} 1980 2060 0 1 {name=l288 lab=VSS}
T {lag delay: P2D falls 1.7 ns after P2, almost flat over corners} 2240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 2060 0 0 {name=M73 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 2030 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} 2300 2090 0 1 {name=l290 lab=e2}
C {lab_pin.sym} 2260 2060 0 0 {name=l291 lab=s2}
C {lab_pin.sym} 2300 2060 0 1 {name=l292 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 2060 0 0 {name=M74 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 2030 0 1 {name=l293 lab=e2}
C {lab_pin.sym} 2500 2090 0 1 {name=l294 lab=VSS}
C {lab_pin.sym} 2460 2060 0 0 {name=l295 lab=s2}
C {lab_pin.sym} 2500 2060 0 1 {name=l296 lab=VSS}
T {lag delay load: 2u x 0.55u gates, trimmed for 1.7 ns over two stages} 2760 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2060 0 0 {name=M75 l=0.55u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2030 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 2820 2090 0 1 {name=l298 lab=VDD}
C {lab_pin.sym} 2780 2060 0 0 {name=l299 lab=e2}
C {lab_pin.sym} 2820 2060 0 1 {name=l300 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2060 0 0 {name=M76 l=0.55u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2030 0 1 {name=l301 lab=VSS}
C {lab_pin.sym} 3020 2090 0 1 {name=l302 lab=VSS}
C {lab_pin.sym} 2980 2060 0 0 {name=l303 lab=e2}
C {lab_pin.sym} 3020 2060 0 1 {name=l304 lab=VSS}
T {lag delay, second inversion} 160 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2520 0 0 {name=M77 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2490 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 220 2550 0 1 {name=l306 lab=sd2}
C {lab_pin.sym} 180 2520 0 0 {name=l307 lab=e2}
C {lab_pin.sym} 220 2520 0 1 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2520 0 0 {name=M78 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2490 0 1 {name=l309 lab=sd2}
C {lab_pin.sym} 420 2550 0 1 {name=l310 lab=VSS}
C {lab_pin.sym} 380 2520 0 0 {name=l311 lab=e2}
C {lab_pin.sym} 420 2520 0 1 {name=l312 lab=VSS}
T {lag delay load: 2u x 0.55u gates, trimmed for 1.7 ns over two stages} 680 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2520 0 0 {name=M79 l=0.55u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2490 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 740 2550 0 1 {name=l314 lab=VDD}
C {lab_pin.sym} 700 2520 0 0 {name=l315 lab=sd2}
C {lab_pin.sym} 740 2520 0 1 {name=l316 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 2520 0 0 {name=M80 l=0.55u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 2490 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 940 2550 0 1 {name=l318 lab=VSS}
C {lab_pin.sym} 900 2520 0 0 {name=l319 lab=sd2}
C {lab_pin.sym} 940 2520 0 1 {name=l320 lab=VSS}
T {P2D path: always-on pass gate, matches the delay of the first inverter of P2DB} 1200 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2520 0 0 {name=M81 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2490 0 1 {name=l321 lab=sd2}
C {lab_pin.sym} 1260 2550 0 1 {name=l322 lab=d2_t1}
C {lab_pin.sym} 1220 2520 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 1260 2520 0 1 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2520 0 0 {name=M82 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2490 0 1 {name=l325 lab=d2_t1}
C {lab_pin.sym} 1460 2550 0 1 {name=l326 lab=sd2}
C {lab_pin.sym} 1420 2520 0 0 {name=l327 lab=VDD}
C {lab_pin.sym} 1460 2520 0 1 {name=l328 lab=VSS}
T {P2D pre-driver: 4x taper into the output stage} 1720 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2520 0 0 {name=M83 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2490 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 1780 2550 0 1 {name=l330 lab=d2_t2}
C {lab_pin.sym} 1740 2520 0 0 {name=l331 lab=d2_t1}
C {lab_pin.sym} 1780 2520 0 1 {name=l332 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 2520 0 0 {name=M84 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2490 0 1 {name=l333 lab=d2_t2}
C {lab_pin.sym} 1980 2550 0 1 {name=l334 lab=VSS}
C {lab_pin.sym} 1940 2520 0 0 {name=l335 lab=d2_t1}
C {lab_pin.sym} 1980 2520 0 1 {name=l336 lab=VSS}
T {P2D driver: 3 pF with 10-90% edges under 1.5 ns at slow_cold} 2240 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 2520 0 0 {name=M85 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 2490 0 1 {name=l337 lab=VDD}
C {lab_pin.sym} 2300 2550 0 1 {name=l338 lab=P2D}
C {lab_pin.sym} 2260 2520 0 0 {name=l339 lab=d2_t2}
C {lab_pin.sym} 2300 2520 0 1 {name=l340 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 2520 0 0 {name=M86 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 2490 0 1 {name=l341 lab=P2D}
C {lab_pin.sym} 2500 2550 0 1 {name=l342 lab=VSS}
C {lab_pin.sym} 2460 2520 0 0 {name=l343 lab=d2_t2}
C {lab_pin.sym} 2500 2520 0 1 {name=l344 lab=VSS}
T {P2DB path: first inversion, same load on sd2 as the pass gate} 2760 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2520 0 0 {name=M87 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2490 0 1 {name=l345 lab=VDD}
C {lab_pin.sym} 2820 2550 0 1 {name=l346 lab=d2_c1}
C {lab_pin.sym} 2780 2520 0 0 {name=l347 lab=sd2}
C {lab_pin.sym} 2820 2520 0 1 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2520 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2490 0 1 {name=l349 lab=d2_c1}
C {lab_pin.sym} 3020 2550 0 1 {name=l350 lab=VSS}
C {lab_pin.sym} 2980 2520 0 0 {name=l351 lab=sd2}
C {lab_pin.sym} 3020 2520 0 1 {name=l352 lab=VSS}
T {P2DB pre-driver: same size as the P2D pre-driver} 160 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2980 0 0 {name=M89 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2950 0 1 {name=l353 lab=VDD}
C {lab_pin.sym} 220 3010 0 1 {name=l354 lab=d2_c2}
C {lab_pin.sym} 180 2980 0 0 {name=l355 lab=d2_c1}
C {lab_pin.sym} 220 2980 0 1 {name=l356 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2980 0 0 {name=M90 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2950 0 1 {name=l357 lab=d2_c2}
C {lab_pin.sym} 420 3010 0 1 {name=l358 lab=VSS}
C {lab_pin.sym} 380 2980 0 0 {name=l359 lab=d2_c1}
C {lab_pin.sym} 420 2980 0 1 {name=l360 lab=VSS}
T {P2DB driver: same size as the P2D driver, so edges align} 680 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2980 0 0 {name=M91 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2950 0 1 {name=l361 lab=VDD}
C {lab_pin.sym} 740 3010 0 1 {name=l362 lab=P2DB}
C {lab_pin.sym} 700 2980 0 0 {name=l363 lab=d2_c2}
C {lab_pin.sym} 740 2980 0 1 {name=l364 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 2980 0 0 {name=M92 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 2950 0 1 {name=l365 lab=P2DB}
C {lab_pin.sym} 940 3010 0 1 {name=l366 lab=VSS}
C {lab_pin.sym} 900 2980 0 0 {name=l367 lab=d2_c2}
C {lab_pin.sym} 940 2980 0 1 {name=l368 lab=VSS}
T {reset input buffer} 1200 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2980 0 0 {name=M93 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2950 0 1 {name=l369 lab=VDD}
C {lab_pin.sym} 1260 3010 0 1 {name=l370 lab=reset_b}
C {lab_pin.sym} 1220 2980 0 0 {name=l371 lab=RSTIN}
C {lab_pin.sym} 1260 2980 0 1 {name=l372 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2980 0 0 {name=M94 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2950 0 1 {name=l373 lab=reset_b}
C {lab_pin.sym} 1460 3010 0 1 {name=l374 lab=VSS}
C {lab_pin.sym} 1420 2980 0 0 {name=l375 lab=RSTIN}
C {lab_pin.sym} 1460 2980 0 1 {name=l376 lab=VSS}
T {reset input buffer, true polarity} 1720 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2980 0 0 {name=M95 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2950 0 1 {name=l377 lab=VDD}
C {lab_pin.sym} 1780 3010 0 1 {name=l378 lab=reset}
C {lab_pin.sym} 1740 2980 0 0 {name=l379 lab=reset_b}
C {lab_pin.sym} 1780 2980 0 1 {name=l380 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 2980 0 0 {name=M96 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2950 0 1 {name=l381 lab=reset}
C {lab_pin.sym} 1980 3010 0 1 {name=l382 lab=VSS}
C {lab_pin.sym} 1940 2980 0 0 {name=l383 lab=reset_b}
C {lab_pin.sym} 1980 2980 0 1 {name=l384 lab=VSS}
T {RST path: always-on pass gate, matches the delay of the first inverter of RSTB} 2240 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 2980 0 0 {name=M97 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 2950 0 1 {name=l385 lab=reset}
C {lab_pin.sym} 2300 3010 0 1 {name=l386 lab=r_t1}
C {lab_pin.sym} 2260 2980 0 0 {name=l387 lab=VSS}
C {lab_pin.sym} 2300 2980 0 1 {name=l388 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 2980 0 0 {name=M98 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 2950 0 1 {name=l389 lab=r_t1}
C {lab_pin.sym} 2500 3010 0 1 {name=l390 lab=reset}
C {lab_pin.sym} 2460 2980 0 0 {name=l391 lab=VDD}
C {lab_pin.sym} 2500 2980 0 1 {name=l392 lab=VSS}
T {RST pre-driver: 4x taper into the output stage} 2760 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2980 0 0 {name=M99 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2950 0 1 {name=l393 lab=VDD}
C {lab_pin.sym} 2820 3010 0 1 {name=l394 lab=r_t2}
C {lab_pin.sym} 2780 2980 0 0 {name=l395 lab=r_t1}
C {lab_pin.sym} 2820 2980 0 1 {name=l396 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2980 0 0 {name=M100 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2950 0 1 {name=l397 lab=r_t2}
C {lab_pin.sym} 3020 3010 0 1 {name=l398 lab=VSS}
C {lab_pin.sym} 2980 2980 0 0 {name=l399 lab=r_t1}
C {lab_pin.sym} 3020 2980 0 1 {name=l400 lab=VSS}
T {RST driver: 3 pF with 10-90% edges under 1.5 ns at slow_cold} 160 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3440 0 0 {name=M101 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3410 0 1 {name=l401 lab=VDD}
C {lab_pin.sym} 220 3470 0 1 {name=l402 lab=RST}
C {lab_pin.sym} 180 3440 0 0 {name=l403 lab=r_t2}
C {lab_pin.sym} 220 3440 0 1 {name=l404 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3440 0 0 {name=M102 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3410 0 1 {name=l405 lab=RST}
C {lab_pin.sym} 420 3470 0 1 {name=l406 lab=VSS}
C {lab_pin.sym} 380 3440 0 0 {name=l407 lab=r_t2}
C {lab_pin.sym} 420 3440 0 1 {name=l408 lab=VSS}
T {RSTB path: first inversion, same load on reset as the pass gate} 680 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3440 0 0 {name=M103 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3410 0 1 {name=l409 lab=VDD}
C {lab_pin.sym} 740 3470 0 1 {name=l410 lab=r_c1}
C {lab_pin.sym} 700 3440 0 0 {name=l411 lab=reset}
C {lab_pin.sym} 740 3440 0 1 {name=l412 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 3440 0 0 {name=M104 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 3410 0 1 {name=l413 lab=r_c1}
C {lab_pin.sym} 940 3470 0 1 {name=l414 lab=VSS}
C {lab_pin.sym} 900 3440 0 0 {name=l415 lab=reset}
C {lab_pin.sym} 940 3440 0 1 {name=l416 lab=VSS}
T {RSTB pre-driver: same size as the RST pre-driver} 1200 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 3440 0 0 {name=M105 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 3410 0 1 {name=l417 lab=VDD}
C {lab_pin.sym} 1260 3470 0 1 {name=l418 lab=r_c2}
C {lab_pin.sym} 1220 3440 0 0 {name=l419 lab=r_c1}
C {lab_pin.sym} 1260 3440 0 1 {name=l420 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3440 0 0 {name=M106 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 3410 0 1 {name=l421 lab=r_c2}
C {lab_pin.sym} 1460 3470 0 1 {name=l422 lab=VSS}
C {lab_pin.sym} 1420 3440 0 0 {name=l423 lab=r_c1}
C {lab_pin.sym} 1460 3440 0 1 {name=l424 lab=VSS}
T {RSTB driver: same size as the RST driver, so edges align} 1720 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 3440 0 0 {name=M107 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3410 0 1 {name=l425 lab=VDD}
C {lab_pin.sym} 1780 3470 0 1 {name=l426 lab=RSTB}
C {lab_pin.sym} 1740 3440 0 0 {name=l427 lab=r_c2}
C {lab_pin.sym} 1780 3440 0 1 {name=l428 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 3440 0 0 {name=M108 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 3410 0 1 {name=l429 lab=RSTB}
C {lab_pin.sym} 1980 3470 0 1 {name=l430 lab=VSS}
C {lab_pin.sym} 1940 3440 0 0 {name=l431 lab=r_c2}
C {lab_pin.sym} 1980 3440 0 1 {name=l432 lab=VSS}
