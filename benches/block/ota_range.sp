ota_range: OTA DC gain against differential output level
* ==============================================================================
* ota_range.sp  --  OTA DC gain over the output range
* ==============================================================================
* Gain is the slope of the differential output against the OTA's own input
* along a DC sweep of the servo's target level.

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
Cwop    outp   0      50f
Cwon    outn   0      50f

* ------------------------------------------------------------------------------
* Differential servo about VCMI
* ------------------------------------------------------------------------------
Vlevel  level  0      0
Bservo  servo  0      v = v(level) - (v(outp) - v(outn))
Rservo  servo  vd     1
Einp    inp    vcmi   vd  0  0.5
Einn    inn    vcmi   vd  0  -0.5

* ------------------------------------------------------------------------------
* Common-mode servo
* ------------------------------------------------------------------------------
* In steady state the switched-capacitor CMFB holds each sense capacitor at
* VCMO - VBN, so the CMFB node sits at VBN plus the output common-mode error.
* Vshift moves the output common mode for the range-centre search.
Vshift  shift  0      0
Bcm     cmset  0      v = v(vbn1) + (v(outp)+v(outn))/2 - v(vcmo) - v(shift)
Lcm     cmset  xota.cmfb  1e9

.option reltol=1e-6 abstol=1e-14 vntol=1e-10 gmin=1e-15
.control
set num_threads=1

* ------------------------------------------------------------------------------
* Gain against level, output common mode set by the CMFB
* ------------------------------------------------------------------------------
op
let ota_ua = i(vddota)*1e6
let outcm_v = (v(outp)+v(outn))/2
let vcmo_v = v(vcmo)
let vcmi_v = v(vcmi)
let vbnc_v = v(vbnc1)
let fold_v = v(xota.fp)
echo "ota_ua = $&ota_ua"
echo "outcm_v = $&outcm_v"
echo "vcmo_v = $&vcmo_v"
echo "vcmi_v = $&vcmi_v"
echo "vbnc_v = $&vbnc_v"
echo "fold_v = $&fold_v"

dc vlevel -0.70 0.70 0.01
let level = v(level)
let vod = v(outp) - v(outn)
let gain_db = db(deriv(vod)/deriv(v(vd)))
let outcm = (v(outp) + v(outn))/2
echo "level_v  vod_v  outcm_v  gain_db"
let k = 0
while k < length(vod)
  if (k % 5) = 0
    let row_level = level[k]
    let row_vod = vod[k]
    let row_cm = outcm[k]
    let row_gain = gain_db[k]
    echo "row $&row_level $&row_vod $&row_cm $&row_gain"
  end
  let k = k + 1
end
meas dc gain_mid_db find gain_db at=0
meas dc gain_lo_db  find gain_db at=-0.5
meas dc gain_hi_db  find gain_db at=0.5

* ------------------------------------------------------------------------------
* Common-mode window for 60 dB at 0.25 V a side
* ------------------------------------------------------------------------------
echo "shift_v  outcm_v  gain_hi_db  gain_lo_db"
foreach shift -0.20 -0.18 -0.16 -0.14 -0.12 -0.10 -0.08 -0.06 -0.04 -0.02 0.00 0.02 0.04 0.06 0.08 0.10 0.12 0.14 0.16 0.18 0.20
  alter vshift dc = $shift
  dc vlevel -0.52 0.52 0.02
  let vod = v(outp) - v(outn)
  let gain_db = db(deriv(vod)/deriv(v(vd)))
  let outcm = (v(outp) + v(outn))/2
  let last = length(vod) - 2
  let row_cm = outcm[1]
  let row_hi = gain_db[last]
  let row_lo = gain_db[1]
  echo "cmrow $shift $&row_cm $&row_hi $&row_lo"
end
.endc
.end
