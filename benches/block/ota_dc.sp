ota_dc: OTA open-loop DC gain over the output swing
* ==============================================================================
* ota_dc.sp  --  OTA DC gain over the output swing
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, bias and references
* ------------------------------------------------------------------------------
Vdd     vdd    0      {vdd}
Ibias   vdd    ibias  10u
Rshunt  vdd    ibias  10meg
Xbias   ibias vdd 0 vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2
+       vbp3 vbpc3 vbnc3 vbn3 vbp4 vbpc4 vbnc4 vbn4 vcmo vcmi bias

* ------------------------------------------------------------------------------
* OTA, P1 state, reset released
* ------------------------------------------------------------------------------
Vp1     p1     0      {vdd}
Vp1b    p1b    0      0
Vp2     p2     0      0
Vp2b    p2b    0      {vdd}
Vrst    rst    0      0
Vrstb   rstb   0      {vdd}
Vddota  vdd    vddota 0
Xota    inp inn outp outn vddota 0 vbp1 vbpc1 vbnc1 vbn1 vcmo p1 p1b p2 p2b rst rstb ota

* ------------------------------------------------------------------------------
* Differential input about VCMI
* ------------------------------------------------------------------------------
Vdiff   vd     0      0
Einp    inp    vcmi   vd  0  0.5
Einn    inn    vcmi   vd  0  -0.5

* The switched-capacitor CMFB has no DC path, so an ideal common-mode loop
* holds its node through a large inductor for the operating point only.
Bcm     cmset  0      v = max(0, min({vdd}, v(vbn1) + 20*((v(outp)+v(outn))/2 - v(vcmo))))
Lcm     cmset  xota.cmfb  1meg

.control
set num_threads=1
dc vdiff -0.8m 0.8m 2u
let vod   = v(outp) - v(outn)
let gain  = deriv(vod)
let inside = abs(v(outp) - v(vcmo)) le 0.25
let masked = gain*inside + 1e9*(1 - inside)
let a0_min = vecmin(masked)
let a0_mid = vecmax(gain)
let a0_min_db = db(a0_min)
let a0_mid_db = db(a0_mid)
let vod_lo = vecmin(vod)
let vod_hi = vecmax(vod)
print a0_mid_db a0_min_db vod_lo vod_hi
op
let vcm_out = (v(outp)+v(outn))/2
let idd_ua = -i(vdd)*1e6
let iota_ua = i(vddota)*1e6
let ibias_ua = idd_ua - iota_ua
print vcm_out v(vcmo) v(vcmi) v(vbp1) v(vbpc1) v(vbnc1) v(vbn1) v(xota.cmfb) v(xota.tail) v(xota.fp) v(xota.sp) idd_ua iota_ua ibias_ua
.endc
.end
