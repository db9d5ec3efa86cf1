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
    {rppd RA1 {VDD ya1 VSS} {w=0.5u l=180u} "VBPC1 offset: 2 uA x 85 kOhm, the source Vds, rppd for a low TC"}
    {pmos MPD1 {za1 VBP1 VDD VDD} {w=4u l=1u ng=1} "VBNC1 source: 2 uA"}
    {pmos MPE1 {gc1 VBPC1 za1 VDD} {w=3u l=0.5u ng=1} "VBNC1 source cascode"}
    {nmos MND1 {gc1 gc1 VBNC1 VSS} {w=5u l=0.5u ng=1} "cascode gate replica: OTA NMOS cascode density"}
    {rppd RB1 {VBNC1 VSS VSS} {w=0.5u l=180u} "VBNC1: 2 uA x 85 kOhm, the sink drain target, rppd for a low TC"}
    {pmos MPF1 {zb1 VBP1 VDD VDD} {w=4u l=1u ng=1} "VBN1 source: 2 uA"}
    {pmos MPG1 {VBN1 VBPC1 zb1 VDD} {w=3u l=0.5u ng=1} "VBN1 source cascode"}
    {nmos MNG1 {VBN1 gc1 vb1 VSS} {w=5u l=0.5u ng=1} "VBN1 cascode: OTA NMOS cascode density"}
    {nmos MNH1 {vb1 VBN1 VSS VSS} {w=6u l=2u ng=1} "VBN1 diode: OTA sink unit, the CMFB nominal level"}
    {nmos MNA2 {VBP2 IBIAS VSS VSS} {w=1u l=2u ng=1} "VBP2 sink: 2 uA unit of MN0 (branch set 2)"}
    {pmos MPA2 {xa2 VBP2 VDD VDD} {w=4u l=1u ng=1} "VBP2 diode: OTA current-source unit, 2 uA"}
    {pmos MPB2 {VBP2 VBPC2 xa2 VDD} {w=3u l=0.5u ng=1} "VBP2 cascode: matches the OTA source Vds"}
    {nmos MNB2 {VBPC2 IBIAS VSS VSS} {w=1u l=2u ng=1} "VBPC2 sink: 2 uA unit of MN0"}
    {pmos MPC2 {VBPC2 VBPC2 ya2 VDD} {w=3u l=0.5u ng=1} "VBPC2 diode: OTA PMOS cascode density"}
    {rppd RA2 {VDD ya2 VSS} {w=0.5u l=180u} "VBPC2 offset: 2 uA x 85 kOhm, the source Vds, rppd for a low TC"}
    {pmos MPD2 {za2 VBP2 VDD VDD} {w=4u l=1u ng=1} "VBNC2 source: 2 uA"}
    {pmos MPE2 {gc2 VBPC2 za2 VDD} {w=3u l=0.5u ng=1} "VBNC2 source cascode"}
    {nmos MND2 {gc2 gc2 VBNC2 VSS} {w=5u l=0.5u ng=1} "cascode gate replica: OTA NMOS cascode density"}
    {rppd RB2 {VBNC2 VSS VSS} {w=0.5u l=180u} "VBNC2: 2 uA x 85 kOhm, the sink drain target, rppd for a low TC"}
    {pmos MPF2 {zb2 VBP2 VDD VDD} {w=4u l=1u ng=1} "VBN2 source: 2 uA"}
    {pmos MPG2 {VBN2 VBPC2 zb2 VDD} {w=3u l=0.5u ng=1} "VBN2 source cascode"}
    {nmos MNG2 {VBN2 gc2 vb2 VSS} {w=5u l=0.5u ng=1} "VBN2 cascode: OTA NMOS cascode density"}
    {nmos MNH2 {vb2 VBN2 VSS VSS} {w=6u l=2u ng=1} "VBN2 diode: OTA sink unit, the CMFB nominal level"}
    {nmos MNA3 {VBP3 IBIAS VSS VSS} {w=1u l=2u ng=1} "VBP3 sink: 2 uA unit of MN0 (branch set 3)"}
    {pmos MPA3 {xa3 VBP3 VDD VDD} {w=4u l=1u ng=1} "VBP3 diode: OTA current-source unit, 2 uA"}
    {pmos MPB3 {VBP3 VBPC3 xa3 VDD} {w=3u l=0.5u ng=1} "VBP3 cascode: matches the OTA source Vds"}
    {nmos MNB3 {VBPC3 IBIAS VSS VSS} {w=1u l=2u ng=1} "VBPC3 sink: 2 uA unit of MN0"}
    {pmos MPC3 {VBPC3 VBPC3 ya3 VDD} {w=3u l=0.5u ng=1} "VBPC3 diode: OTA PMOS cascode density"}
    {rppd RA3 {VDD ya3 VSS} {w=0.5u l=180u} "VBPC3 offset: 2 uA x 85 kOhm, the source Vds, rppd for a low TC"}
    {pmos MPD3 {za3 VBP3 VDD VDD} {w=4u l=1u ng=1} "VBNC3 source: 2 uA"}
    {pmos MPE3 {gc3 VBPC3 za3 VDD} {w=3u l=0.5u ng=1} "VBNC3 source cascode"}
    {nmos MND3 {gc3 gc3 VBNC3 VSS} {w=5u l=0.5u ng=1} "cascode gate replica: OTA NMOS cascode density"}
    {rppd RB3 {VBNC3 VSS VSS} {w=0.5u l=180u} "VBNC3: 2 uA x 85 kOhm, the sink drain target, rppd for a low TC"}
    {pmos MPF3 {zb3 VBP3 VDD VDD} {w=4u l=1u ng=1} "VBN3 source: 2 uA"}
    {pmos MPG3 {VBN3 VBPC3 zb3 VDD} {w=3u l=0.5u ng=1} "VBN3 source cascode"}
    {nmos MNG3 {VBN3 gc3 vb3 VSS} {w=5u l=0.5u ng=1} "VBN3 cascode: OTA NMOS cascode density"}
    {nmos MNH3 {vb3 VBN3 VSS VSS} {w=6u l=2u ng=1} "VBN3 diode: OTA sink unit, the CMFB nominal level"}
    {nmos MNA4 {VBP4 IBIAS VSS VSS} {w=1u l=2u ng=1} "VBP4 sink: 2 uA unit of MN0 (branch set 4)"}
    {pmos MPA4 {xa4 VBP4 VDD VDD} {w=4u l=1u ng=1} "VBP4 diode: OTA current-source unit, 2 uA"}
    {pmos MPB4 {VBP4 VBPC4 xa4 VDD} {w=3u l=0.5u ng=1} "VBP4 cascode: matches the OTA source Vds"}
    {nmos MNB4 {VBPC4 IBIAS VSS VSS} {w=1u l=2u ng=1} "VBPC4 sink: 2 uA unit of MN0"}
    {pmos MPC4 {VBPC4 VBPC4 ya4 VDD} {w=3u l=0.5u ng=1} "VBPC4 diode: OTA PMOS cascode density"}
    {rppd RA4 {VDD ya4 VSS} {w=0.5u l=180u} "VBPC4 offset: 2 uA x 85 kOhm, the source Vds, rppd for a low TC"}
    {pmos MPD4 {za4 VBP4 VDD VDD} {w=4u l=1u ng=1} "VBNC4 source: 2 uA"}
    {pmos MPE4 {gc4 VBPC4 za4 VDD} {w=3u l=0.5u ng=1} "VBNC4 source cascode"}
    {nmos MND4 {gc4 gc4 VBNC4 VSS} {w=5u l=0.5u ng=1} "cascode gate replica: OTA NMOS cascode density"}
    {rppd RB4 {VBNC4 VSS VSS} {w=0.5u l=180u} "VBNC4: 2 uA x 85 kOhm, the sink drain target, rppd for a low TC"}
    {pmos MPF4 {zb4 VBP4 VDD VDD} {w=4u l=1u ng=1} "VBN4 source: 2 uA"}
    {pmos MPG4 {VBN4 VBPC4 zb4 VDD} {w=3u l=0.5u ng=1} "VBN4 source cascode"}
    {nmos MNG4 {VBN4 gc4 vb4 VSS} {w=5u l=0.5u ng=1} "VBN4 cascode: OTA NMOS cascode density"}
    {nmos MNH4 {vb4 VBN4 VSS VSS} {w=6u l=2u ng=1} "VBN4 diode: OTA sink unit, the CMFB nominal level"}
    {res RR1 {VDD tap VSS} {w=0.5u l=25u} "reference string: 4 x 75 kOhm, 4 uA"}
    {res RR2 {tap half VSS} {w=0.5u l=25u} "reference string"}
    {res RR3 {half VCMI VSS} {w=0.5u l=25u} "reference string"}
    {res RR4 {VCMI VSS VSS} {w=0.5u l=25u} "reference string: VCMI at VDD/4"}
    {nmos MFN {VDD gc1 le VSS} {w=20u l=0.5u ng=1} "lower edge: follower from the cascode gate replica, about 0.1 V above FP"}
    {nmos MFS1 {le IBIAS VSS VSS} {w=1u l=2u ng=1} "lower edge sink: 2 uA unit of MN0"}
    {nmos MFS2 {le IBIAS VSS VSS} {w=1u l=2u ng=1} "lower edge sink: 2 uA unit of MN0"}
    {nmos MFS3 {le IBIAS VSS VSS} {w=1u l=2u ng=1} "lower edge sink: 2 uA unit of MN0"}
    {pmos MFP {VSS VBPC1 ue VDD} {w=20u l=0.5u ng=1} "upper edge: follower from VBPC1, just below the OTA source node"}
    {pmos MFT {ue VBP1 VDD VDD} {w=12u l=1u ng=3} "upper edge source: three 2 uA units"}
    {res RC1 {ue VCMO VSS} {w=0.5u l=65u} "VCMO tap: 0.41 of the way up from the lower edge, where the range centre sits"}
    {res RC2 {VCMO le VSS} {w=0.5u l=45u} "VCMO tap: 2.5 uA between the edges, 72 kOhm at VCMO"}
    {pmos MC1 {VSS VCMO VSS VSS} {w=30u l=30u ng=1} "VCMO decap: accumulation, 5 pF, well at VSS so the supply is not coupled"}
    {pmos MC2 {VSS VCMO VSS VSS} {w=30u l=30u ng=1} "VCMO decap: accumulation, 5 pF, well at VSS so the supply is not coupled"}
    {pmos MC3 {VSS VCMO VSS VSS} {w=30u l=30u ng=1} "VCMO decap: accumulation, 5 pF, well at VSS so the supply is not coupled"}
    {pmos MC4 {VSS VCMO VSS VSS} {w=30u l=30u ng=1} "VCMO decap: accumulation, 5 pF, well at VSS so the supply is not coupled"}
    {cap CC1 {VCMI VSS} {w=57u l=57u} "VCMI decap: MIM 4.9 pF, a MOS cap is depleted at 0.3 V"}
}
