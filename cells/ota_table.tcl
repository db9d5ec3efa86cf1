set banner "ota.sch  --  folded-cascode OTA with switched-capacitor CMFB"
set columns 4
set pins {
    ipin INP  ipin INN  opin OUTP  opin OUTN  iopin VDD  iopin VSS
    ipin VBP  ipin VBPC ipin VBNC  ipin VBN   ipin VCMO
    ipin P1   ipin P1B  ipin P2    ipin P2B   ipin RST   ipin RSTB
}
set devices {
    {pmos MP0 {tail VBP VDD VDD} {w=64u l=1u ng=16} "tail: 32 uA, 16 bias units of 4u/1u"}
    {pmos MP1 {FN INP tail tail} {w=48u l=0.5u ng=8} "input pair: weak inversion at 16 uA, body to source for headroom at VCMI 0.3 V"}
    {pmos MP2 {FP INN tail tail} {w=48u l=0.5u ng=8} "input pair: matched to MP1"}
    {pmos MP3 {SP VBP VDD VDD} {w=32u l=1u ng=8} "output source: 16 uA, half the tail so both output edges slew alike"}
    {pmos MP4 {SN VBP VDD VDD} {w=32u l=1u ng=8} "output source: matched to MP3"}
    {pmos MP5 {OUTP VBPC SP VDD} {w=48u l=1u ng=8} "PMOS cascode: 16 uA, L 1u for output resistance, wide for a low saturation voltage"}
    {pmos MP6 {OUTN VBPC SN VDD} {w=48u l=1u ng=8} "PMOS cascode: matched to MP5"}
    {nmos MN5 {OUTP GP FP VSS} {w=40u l=0.5u ng=8} "NMOS cascode: 16 uA in weak inversion, regulated by the booster"}
    {nmos MN6 {OUTN GN FN VSS} {w=40u l=0.5u ng=8} "NMOS cascode: matched to MN5"}
    {pmos MT1 {BT1 VBP VDD VDD}      {w=4u l=1u ng=1}   "booster tail: one 2 uA bias unit"}
    {pmos MT2 {BT2 VBP VDD VDD}      {w=4u l=1u ng=1}   "booster tail: matched to MT1"}
    {pmos MB1 {GP FP BT1 VDD}        {w=1u l=1u ng=1}   "booster input: PMOS, because FP sits near 0.16 V"}
    {pmos MB2 {GN FN BT2 VDD}        {w=1u l=1u ng=1}   "booster input: matched to MB1"}
    {pmos MR1 {BM1 VBNC BT1 VDD}     {w=1u l=1u ng=1}   "booster reference: VBNC is the sink drain target"}
    {pmos MR2 {BM2 VBNC BT2 VDD}     {w=1u l=1u ng=1}   "booster reference: matched to MR1"}
    {nmos ML1 {BM1 BM1 VSS VSS}      {w=1u l=4u ng=1}   "booster mirror: L 4u for booster gain"}
    {nmos ML2 {BM2 BM2 VSS VSS}      {w=1u l=4u ng=1}   "booster mirror: matched to ML1"}
    {nmos MK1 {GP BM1 VSS VSS}       {w=1u l=4u ng=1}   "booster mirror output: drives the cascode gate"}
    {nmos MK2 {GN BM2 VSS VSS}       {w=1u l=4u ng=1}   "booster mirror output: matched to MK1"}
    {cap  CB1 {GP VSS}               {w=4u l=4u}        "booster compensation: 25 fF at the cascode gate"}
    {cap  CB2 {GN VSS}               {w=4u l=4u}        "booster compensation: matched to CB1"}
    {nmos MN3 {FP CMFB VSS VSS} {w=96u l=2u ng=12} "sink: 32 uA near weak inversion, so a current error moves the CMFB level little"}
    {nmos MN4 {FN CMFB VSS VSS} {w=96u l=2u ng=12} "sink: matched to MN3"}
    {cap  CS1 {OUTP CMFB}            {w=10u l=10u}      "CMFB sense: 151 fF, sets the CM loop gain against the sink gates"}
    {cap  CS2 {OUTN CMFB}            {w=10u l=10u}      "CMFB sense: matched to CS1"}
    {cap  CR1 {RP RC}                {w=10u l=10u}      "CMFB refresh: equal to the sense cap, so a rail state is cleared within the 16 reset periods; the refresh runs through RST and nothing is forced"}
    {cap  CR2 {RN RC}                {w=10u l=10u}      "CMFB refresh: matched to CR1"}
    {nmos MS1 {RP P1 VCMO VSS}       {w=1u l=0.5u ng=1} "refresh to VCMO: tgate, L 0.5u for lower Vt at slow_cold"}
    {pmos MS2 {RP P1B VCMO VDD}      {w=2u l=0.5u ng=1} "refresh to VCMO: PMOS half"}
    {nmos MS3 {RN P1 VCMO VSS}       {w=1u l=0.5u ng=1} "refresh to VCMO: tgate"}
    {pmos MS4 {RN P1B VCMO VDD}      {w=2u l=0.5u ng=1} "refresh to VCMO: PMOS half"}
    {nmos MS5 {RP P2 OUTP VSS}       {w=1u l=0.5u ng=1} "refresh onto OUTP: tgate"}
    {pmos MS6 {RP P2B OUTP VDD}      {w=2u l=0.5u ng=1} "refresh: PMOS half"}
    {nmos MS7 {RN P2 OUTN VSS}       {w=1u l=0.5u ng=1} "refresh onto OUTN: tgate"}
    {pmos MS8 {RN P2B OUTN VDD}      {w=2u l=0.5u ng=1} "refresh: PMOS half"}
    {nmos MS9 {RC P1 VBN VSS}        {w=0.5u l=0.5u ng=1} "refresh inner plate to VBN: NMOS only, VBN near 0.25 V"}
    {nmos MS10 {RC P2 CMFB VSS}      {w=0.5u l=0.5u ng=1} "refresh inner plate onto CMFB: tgate, so a CMFB node held high is still refreshed"}
    {pmos MS11 {RC P2B CMFB VDD}     {w=1u l=0.5u ng=1} "refresh inner plate onto CMFB: PMOS half"}
}

# ------------------------------------------------------------------------------
# Variant for the booster loop bench
# ------------------------------------------------------------------------------

# Only the booster gates move, to ports of their own, so the bench can break
# each regulated-cascode loop where the booster senses.
set variants {
    ota_break {
        banner "ota_break.sch  --  OTA with the booster inputs as ports"
        pins   {ipin SENSEP  ipin SENSEN}
        rewire {MB1 G SENSEP  MB2 G SENSEN}
    }
}
