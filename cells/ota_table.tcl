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
    {pmos MP5 {OUTP VBPC SP VDD} {w=24u l=0.5u ng=4} "PMOS cascode: 16 uA, bias unit density 3u/0.5u"}
    {pmos MP6 {OUTN VBPC SN VDD} {w=24u l=0.5u ng=4} "PMOS cascode: matched to MP5"}
    {nmos MN5 {OUTP GP FP VSS} {w=20u l=0.5u ng=4} "NMOS cascode: 16 uA, short L is fine because MB1 regulates it"}
    {nmos MN6 {OUTN GN FN VSS} {w=20u l=0.5u ng=4} "NMOS cascode: matched to MN5"}
    {nmos MB1 {GP FP VSS VSS}        {w=5u l=2u ng=1}   "cascode booster: 2 uA, its Vgs sets the sink Vds, small to keep the fold pole high"}
    {nmos MB2 {GN FN VSS VSS}        {w=5u l=2u ng=1}   "cascode booster: matched to MB1"}
    {pmos ML1 {GP VBP VDD VDD}       {w=4u l=1u ng=1}   "booster load: one 2 uA bias unit"}
    {pmos ML2 {GN VBP VDD VDD}       {w=4u l=1u ng=1}   "booster load: matched to ML1"}
    {cap  CB1 {GP VSS}               {w=8u l=8u}        "booster compensation: 97 fF dominant pole at the cascode gate"}
    {cap  CB2 {GN VSS}               {w=8u l=8u}        "booster compensation: matched to CB1"}
    {nmos MN3 {FP CMFB VSS VSS} {w=64u l=2u ng=8} "sink: 32 uA, L 2u for output resistance, gate is the CMFB node"}
    {nmos MN4 {FN CMFB VSS VSS} {w=64u l=2u ng=8} "sink: matched to MN3"}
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
