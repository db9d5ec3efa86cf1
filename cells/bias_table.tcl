set banner "bias.sch  --  cascode bias branches and common-mode references"
set columns 6
set pins {ipin IBIAS iopin VDD iopin VSS opin VBP1 opin VBPC1 opin VBNC1 opin VBN1 opin VBP2 opin VBPC2 opin VBNC2 opin VBN2 opin VBP3 opin VBPC3 opin VBNC3 opin VBN3 opin VBP4 opin VBPC4 opin VBNC4 opin VBN4 opin VCMO opin VCMI}
set devices {
    {nmos MN0 {IBIAS IBIAS VSS VSS} {w=5u l=2u ng=1} "input diode: 10 uA, five 2 uA units, L 2u for mirror accuracy"}
    {nmos MNA1 {VBP1 IBIAS VSS VSS} {w=1u l=2u ng=1} "VBP1 sink: 2 uA unit of MN0"}
    {pmos MPA1 {xa1 VBP1 VDD VDD} {w=4u l=1u ng=1} "VBP1 diode: OTA current-source unit, 2 uA"}
    {pmos MPB1 {VBP1 VBPC1 xa1 VDD} {w=3u l=0.5u ng=1} "VBP1 cascode: matches the OTA source Vds"}
    {nmos MNB1 {VBPC1 IBIAS VSS VSS} {w=1u l=2u ng=1} "VBPC1 sink: 2 uA unit of MN0"}
    {pmos MPC1 {VBPC1 VBPC1 ya1 VDD} {w=3u l=0.5u ng=1} "VBPC1 diode: OTA PMOS cascode density"}
    {res RA1 {VDD ya1 VSS} {w=0.5u l=30u} "VBPC1 offset: 90 kOhm x 2 uA = 0.18 V source Vds"}
    {pmos MPD1 {za1 VBP1 VDD VDD} {w=4u l=1u ng=1} "VBNC1 source: 2 uA"}
    {pmos MPE1 {VBNC1 VBPC1 za1 VDD} {w=3u l=0.5u ng=1} "VBNC1 source cascode"}
    {nmos MND1 {VBNC1 VBNC1 wa1 VSS} {w=8u l=2u ng=1} "VBNC1 diode: OTA NMOS cascode density, 2 uA"}
    {res RB1 {wa1 VSS VSS} {w=0.5u l=34u} "VBNC1 offset: 100 kOhm x 2 uA = 0.2 V sink Vds"}
    {pmos MPF1 {zb1 VBP1 VDD VDD} {w=4u l=1u ng=1} "VBN1 source: 2 uA"}
    {pmos MPG1 {VBN1 VBPC1 zb1 VDD} {w=3u l=0.5u ng=1} "VBN1 source cascode"}
    {nmos MNG1 {VBN1 VBNC1 vb1 VSS} {w=8u l=2u ng=1} "VBN1 cascode: OTA NMOS cascode density"}
    {nmos MNH1 {vb1 VBN1 VSS VSS} {w=4u l=2u ng=1} "VBN1 diode: OTA sink unit, the CMFB nominal level"}
    {nmos MNA2 {VBP2 IBIAS VSS VSS} {w=1u l=2u ng=1} "VBP2 sink: 2 uA unit of MN0 (branch set 2)"}
    {pmos MPA2 {xa2 VBP2 VDD VDD} {w=4u l=1u ng=1} "VBP2 diode: OTA current-source unit, 2 uA"}
    {pmos MPB2 {VBP2 VBPC2 xa2 VDD} {w=3u l=0.5u ng=1} "VBP2 cascode: matches the OTA source Vds"}
    {nmos MNB2 {VBPC2 IBIAS VSS VSS} {w=1u l=2u ng=1} "VBPC2 sink: 2 uA unit of MN0"}
    {pmos MPC2 {VBPC2 VBPC2 ya2 VDD} {w=3u l=0.5u ng=1} "VBPC2 diode: OTA PMOS cascode density"}
    {res RA2 {VDD ya2 VSS} {w=0.5u l=30u} "VBPC2 offset: 90 kOhm x 2 uA = 0.18 V source Vds"}
    {pmos MPD2 {za2 VBP2 VDD VDD} {w=4u l=1u ng=1} "VBNC2 source: 2 uA"}
    {pmos MPE2 {VBNC2 VBPC2 za2 VDD} {w=3u l=0.5u ng=1} "VBNC2 source cascode"}
    {nmos MND2 {VBNC2 VBNC2 wa2 VSS} {w=8u l=2u ng=1} "VBNC2 diode: OTA NMOS cascode density, 2 uA"}
    {res RB2 {wa2 VSS VSS} {w=0.5u l=34u} "VBNC2 offset: 100 kOhm x 2 uA = 0.2 V sink Vds"}
    {pmos MPF2 {zb2 VBP2 VDD VDD} {w=4u l=1u ng=1} "VBN2 source: 2 uA"}
    {pmos MPG2 {VBN2 VBPC2 zb2 VDD} {w=3u l=0.5u ng=1} "VBN2 source cascode"}
    {nmos MNG2 {VBN2 VBNC2 vb2 VSS} {w=8u l=2u ng=1} "VBN2 cascode: OTA NMOS cascode density"}
    {nmos MNH2 {vb2 VBN2 VSS VSS} {w=4u l=2u ng=1} "VBN2 diode: OTA sink unit, the CMFB nominal level"}
    {nmos MNA3 {VBP3 IBIAS VSS VSS} {w=1u l=2u ng=1} "VBP3 sink: 2 uA unit of MN0 (branch set 3)"}
    {pmos MPA3 {xa3 VBP3 VDD VDD} {w=4u l=1u ng=1} "VBP3 diode: OTA current-source unit, 2 uA"}
    {pmos MPB3 {VBP3 VBPC3 xa3 VDD} {w=3u l=0.5u ng=1} "VBP3 cascode: matches the OTA source Vds"}
    {nmos MNB3 {VBPC3 IBIAS VSS VSS} {w=1u l=2u ng=1} "VBPC3 sink: 2 uA unit of MN0"}
    {pmos MPC3 {VBPC3 VBPC3 ya3 VDD} {w=3u l=0.5u ng=1} "VBPC3 diode: OTA PMOS cascode density"}
    {res RA3 {VDD ya3 VSS} {w=0.5u l=30u} "VBPC3 offset: 90 kOhm x 2 uA = 0.18 V source Vds"}
    {pmos MPD3 {za3 VBP3 VDD VDD} {w=4u l=1u ng=1} "VBNC3 source: 2 uA"}
    {pmos MPE3 {VBNC3 VBPC3 za3 VDD} {w=3u l=0.5u ng=1} "VBNC3 source cascode"}
    {nmos MND3 {VBNC3 VBNC3 wa3 VSS} {w=8u l=2u ng=1} "VBNC3 diode: OTA NMOS cascode density, 2 uA"}
    {res RB3 {wa3 VSS VSS} {w=0.5u l=34u} "VBNC3 offset: 100 kOhm x 2 uA = 0.2 V sink Vds"}
    {pmos MPF3 {zb3 VBP3 VDD VDD} {w=4u l=1u ng=1} "VBN3 source: 2 uA"}
    {pmos MPG3 {VBN3 VBPC3 zb3 VDD} {w=3u l=0.5u ng=1} "VBN3 source cascode"}
    {nmos MNG3 {VBN3 VBNC3 vb3 VSS} {w=8u l=2u ng=1} "VBN3 cascode: OTA NMOS cascode density"}
    {nmos MNH3 {vb3 VBN3 VSS VSS} {w=4u l=2u ng=1} "VBN3 diode: OTA sink unit, the CMFB nominal level"}
    {nmos MNA4 {VBP4 IBIAS VSS VSS} {w=1u l=2u ng=1} "VBP4 sink: 2 uA unit of MN0 (branch set 4)"}
    {pmos MPA4 {xa4 VBP4 VDD VDD} {w=4u l=1u ng=1} "VBP4 diode: OTA current-source unit, 2 uA"}
    {pmos MPB4 {VBP4 VBPC4 xa4 VDD} {w=3u l=0.5u ng=1} "VBP4 cascode: matches the OTA source Vds"}
    {nmos MNB4 {VBPC4 IBIAS VSS VSS} {w=1u l=2u ng=1} "VBPC4 sink: 2 uA unit of MN0"}
    {pmos MPC4 {VBPC4 VBPC4 ya4 VDD} {w=3u l=0.5u ng=1} "VBPC4 diode: OTA PMOS cascode density"}
    {res RA4 {VDD ya4 VSS} {w=0.5u l=30u} "VBPC4 offset: 90 kOhm x 2 uA = 0.18 V source Vds"}
    {pmos MPD4 {za4 VBP4 VDD VDD} {w=4u l=1u ng=1} "VBNC4 source: 2 uA"}
    {pmos MPE4 {VBNC4 VBPC4 za4 VDD} {w=3u l=0.5u ng=1} "VBNC4 source cascode"}
    {nmos MND4 {VBNC4 VBNC4 wa4 VSS} {w=8u l=2u ng=1} "VBNC4 diode: OTA NMOS cascode density, 2 uA"}
    {res RB4 {wa4 VSS VSS} {w=0.5u l=34u} "VBNC4 offset: 100 kOhm x 2 uA = 0.2 V sink Vds"}
    {pmos MPF4 {zb4 VBP4 VDD VDD} {w=4u l=1u ng=1} "VBN4 source: 2 uA"}
    {pmos MPG4 {VBN4 VBPC4 zb4 VDD} {w=3u l=0.5u ng=1} "VBN4 source cascode"}
    {nmos MNG4 {VBN4 VBNC4 vb4 VSS} {w=8u l=2u ng=1} "VBN4 cascode: OTA NMOS cascode density"}
    {nmos MNH4 {vb4 VBN4 VSS VSS} {w=4u l=2u ng=1} "VBN4 diode: OTA sink unit, the CMFB nominal level"}
    {res RR1 {VDD tap VSS} {w=0.5u l=25u} "reference string: 4 x 75 kOhm, 4 uA, 75 kOhm at VCMO for a 1.5 us corner"}
    {res RR2 {tap VCMO VSS} {w=0.5u l=25u} "reference string: VCMO at VDD/2"}
    {res RR3 {VCMO VCMI VSS} {w=0.5u l=25u} "reference string"}
    {res RR4 {VCMI VSS VSS} {w=0.5u l=25u} "reference string: VCMI at VDD/4"}
    {pmos MC1 {VSS VCMO VSS VSS} {w=30u l=30u ng=1} "VCMO decap: accumulation, 5 pF, well at VSS so the supply is not coupled"}
    {pmos MC2 {VSS VCMO VSS VSS} {w=30u l=30u ng=1} "VCMO decap: accumulation, 5 pF, well at VSS so the supply is not coupled"}
    {pmos MC3 {VSS VCMO VSS VSS} {w=30u l=30u ng=1} "VCMO decap: accumulation, 5 pF, well at VSS so the supply is not coupled"}
    {pmos MC4 {VSS VCMO VSS VSS} {w=30u l=30u ng=1} "VCMO decap: accumulation, 5 pF, well at VSS so the supply is not coupled"}
    {cap CC1 {VCMI VSS} {w=57u l=57u} "VCMI decap: MIM 4.9 pF, a MOS cap is depleted at 0.3 V"}
}
