* Breqo passband noise, an estimate
* ==============================================================================
* noise.sp  --  OTA noise in its transfer network
* ==============================================================================
* ngspice has no periodic noise analysis. This deck gives the total output
* noise of OTA1 in its transfer network (A, E and input capacitors on the
* summing node, D in feedback), which the sampling holds once a period. The
* post-processing adds the kT/C of every switched capacitor and shapes both
* with the filter. Plain C of the first-cut unit counts (A + E + G = 85, D 127).

.param unit=6.32f
.include benches/fixtures.spice

VDD   vdd   0     {vdd}
IBIAS vdd   ibias 10u
RBIAS vdd   ibias 10meg
XBIAS ibias vdd 0 vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2
+     vbp3 vbpc3 vbnc3 vbn3 vbp4 vbpc4 vbnc4 vbn4 vcmo vcmi bias

XOTA1 vdd 0 vbp1 vbpc1 vbnc1 vbn1 vcmo vcmi loopcase
+     csum={85*unit} cfb={127*unit} cload=0 ph1=1

.control
noise v(xota1.outp, xota1.outn) v.xota1.vinjp dec 20 1k 10g
setplot noise2
let ota_out_uv = onoise_total * 1e6
print ota_out_uv
.endc
.end
