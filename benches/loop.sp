loop: OTA differential and common-mode loop gain in biquad feedback
* ==============================================================================
* loop.sp  --  OTA loop gain in both switch states
* ==============================================================================
* Capacitors are plain C of the unit count times 6.32 fF (one 2u x 2u cap_cmim).

.param unit = 6.32f

.include benches/fixtures.spice

* ------------------------------------------------------------------------------
* Supply, bias and the four cases
* ------------------------------------------------------------------------------
Vdd     vdd    0      {vdd}
Ibias   vdd    ibias  10u
Rshunt  vdd    ibias  10meg
Xbias   ibias vdd 0 vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2
+       vbp3 vbpc3 vbnc3 vbn3 vbp4 vbpc4 vbnc4 vbn4 vcmo vcmi bias

* OTA1 transfer (P1): A, E and input caps on the summing node, light load
Xc1 vdd 0 vbp1 vbpc1 vbnc1 vbn1 vcmo vcmi loopcase
+   csum={86*unit} cfb={127*unit} cload=0 ph1=1
* OTA1 hold (P2): summing node isolated, C, E and ADC load plus switches
Xc2 vdd 0 vbp2 vbpc2 vbnc2 vbn2 vcmo vcmi loopcase
+   csum=0 cfb={127*unit} cload=1.5p ph1=0
* OTA2 transfer (P2): C on the summing node, light load
Xc3 vdd 0 vbp3 vbpc3 vbnc3 vbn3 vcmo vcmi loopcase
+   csum={52*unit} cfb={128*unit} cload=0 ph1=0
* OTA2 hold (P1): summing node isolated, A load
Xc4 vdd 0 vbp4 vbpc4 vbnc4 vbn4 vcmo vcmi loopcase
+   csum=0 cfb={128*unit} cload={52*unit} ph1=1

.control
set num_threads=1

* differential: voltage injection, then current injection
alter @v.xc1.vinjp[acmag] = 0.5
alter @v.xc1.vinjn[acmag] = -0.5
alter @v.xc2.vinjp[acmag] = 0.5
alter @v.xc2.vinjn[acmag] = -0.5
alter @v.xc3.vinjp[acmag] = 0.5
alter @v.xc3.vinjn[acmag] = -0.5
alter @v.xc4.vinjp[acmag] = 0.5
alter @v.xc4.vinjn[acmag] = -0.5
ac dec 40 100 1e10
alter @v.xc1.vinjp[acmag] = 0
alter @v.xc1.vinjn[acmag] = 0
alter @i.xc1.iinjp[acmag] = 0.5
alter @i.xc1.iinjn[acmag] = -0.5
alter @v.xc2.vinjp[acmag] = 0
alter @v.xc2.vinjn[acmag] = 0
alter @i.xc2.iinjp[acmag] = 0.5
alter @i.xc2.iinjn[acmag] = -0.5
alter @v.xc3.vinjp[acmag] = 0
alter @v.xc3.vinjn[acmag] = 0
alter @i.xc3.iinjp[acmag] = 0.5
alter @i.xc3.iinjn[acmag] = -0.5
alter @v.xc4.vinjp[acmag] = 0
alter @v.xc4.vinjn[acmag] = 0
alter @i.xc4.iinjp[acmag] = 0.5
alter @i.xc4.iinjn[acmag] = -0.5
ac dec 40 100 1e10
alter @i.xc1.iinjp[acmag] = 0
alter @i.xc1.iinjn[acmag] = 0
alter @i.xc2.iinjp[acmag] = 0
alter @i.xc2.iinjn[acmag] = 0
alter @i.xc3.iinjp[acmag] = 0
alter @i.xc3.iinjn[acmag] = 0
alter @i.xc4.iinjp[acmag] = 0
alter @i.xc4.iinjn[acmag] = 0

* common mode: drive the CMFB node, then drive the outputs
alter c.xc1.ccmt = 1
alter @v.xc1.vcmt[acmag] = 1
alter c.xc2.ccmt = 1
alter @v.xc2.vcmt[acmag] = 1
alter c.xc3.ccmt = 1
alter @v.xc3.vcmt[acmag] = 1
alter c.xc4.ccmt = 1
alter @v.xc4.vcmt[acmag] = 1
ac dec 40 100 1e10
alter c.xc1.ccmt = 1e-18
alter @v.xc1.vcmt[acmag] = 0
alter c.xc1.ccop = 1
alter c.xc1.ccon = 1
alter @v.xc1.vcmo[acmag] = 1
alter c.xc2.ccmt = 1e-18
alter @v.xc2.vcmt[acmag] = 0
alter c.xc2.ccop = 1
alter c.xc2.ccon = 1
alter @v.xc2.vcmo[acmag] = 1
alter c.xc3.ccmt = 1e-18
alter @v.xc3.vcmt[acmag] = 0
alter c.xc3.ccop = 1
alter c.xc3.ccon = 1
alter @v.xc3.vcmo[acmag] = 1
alter c.xc4.ccmt = 1e-18
alter @v.xc4.vcmt[acmag] = 0
alter c.xc4.ccop = 1
alter c.xc4.ccon = 1
alter @v.xc4.vcmo[acmag] = 1
ac dec 40 100 1e10

let pm_worst = 1000
let cm_worst = 1000
set failed = 0

* ota1 transfer
setplot ac1
let tv = -(v(xc1.ap) - v(xc1.an)) / (v(xc1.bp) - v(xc1.bn))
setplot ac2
let iy = i(v.xc1.vinjp) - i(v.xc1.vinjn)
let ti = iy / (1 - iy)
let tt = (ac1.tv*ti - 1) / (ac1.tv + ti + 2)
let tmag = db(tt)
let tph = cph(tt)*180/pi
let ugf = -1
let phu = 1000
meas ac ugf when tmag=0 cross=1
meas ac phu find tph at=ugf
let a0 = tmag[0]
if ugf > 0 and phu < 999
  let pmcase = 180 + phu
  let ugfm = ugf/1e6
  echo "ugf_mhz_ota1_transfer = $&ugfm"
  echo "a0_loop_db_ota1_transfer = $&a0"
  echo "pm_deg_ota1_transfer = $&pmcase"
  setplot ac4
  if ac2.pmcase < pm_worst
    let pm_worst = ac2.pmcase
  end
else
  set failed = 1
end
setplot ac3
let gfw = -((v(xc1.outp) + v(xc1.outn))/2)
setplot ac4
let hret = v(xc1.xota.cmfb) / ((v(xc1.outp) + v(xc1.outn))/2)
let tc = ac3.gfw*hret
let cmag = db(tc)
let cphs = cph(tc)*180/pi
let ugfc = -1
let phc = 1000
meas ac ugfc when cmag=0 cross=1
meas ac phc find cphs at=ugfc
let a0c = cmag[0]
if ugfc > 0 and phc < 999
  let cpm = 180 + phc
  let ugfcm = ugfc/1e6
  echo "cm_ugf_mhz_ota1_transfer = $&ugfcm"
  echo "cm_a0_loop_db_ota1_transfer = $&a0c"
  echo "cm_pm_deg_ota1_transfer = $&cpm"
  if cpm < cm_worst
    let cm_worst = cpm
  end
else
  set failed = 1
end

* ota1 hold
setplot ac1
let tv = -(v(xc2.ap) - v(xc2.an)) / (v(xc2.bp) - v(xc2.bn))
setplot ac2
let iy = i(v.xc2.vinjp) - i(v.xc2.vinjn)
let ti = iy / (1 - iy)
let tt = (ac1.tv*ti - 1) / (ac1.tv + ti + 2)
let tmag = db(tt)
let tph = cph(tt)*180/pi
let ugf = -1
let phu = 1000
meas ac ugf when tmag=0 cross=1
meas ac phu find tph at=ugf
let a0 = tmag[0]
if ugf > 0 and phu < 999
  let pmcase = 180 + phu
  let ugfm = ugf/1e6
  echo "ugf_mhz_ota1_hold = $&ugfm"
  echo "a0_loop_db_ota1_hold = $&a0"
  echo "pm_deg_ota1_hold = $&pmcase"
  setplot ac4
  if ac2.pmcase < pm_worst
    let pm_worst = ac2.pmcase
  end
else
  set failed = 1
end
setplot ac3
let gfw = -((v(xc2.outp) + v(xc2.outn))/2)
setplot ac4
let hret = v(xc2.xota.cmfb) / ((v(xc2.outp) + v(xc2.outn))/2)
let tc = ac3.gfw*hret
let cmag = db(tc)
let cphs = cph(tc)*180/pi
let ugfc = -1
let phc = 1000
meas ac ugfc when cmag=0 cross=1
meas ac phc find cphs at=ugfc
let a0c = cmag[0]
if ugfc > 0 and phc < 999
  let cpm = 180 + phc
  let ugfcm = ugfc/1e6
  echo "cm_ugf_mhz_ota1_hold = $&ugfcm"
  echo "cm_a0_loop_db_ota1_hold = $&a0c"
  echo "cm_pm_deg_ota1_hold = $&cpm"
  if cpm < cm_worst
    let cm_worst = cpm
  end
else
  set failed = 1
end

* ota2 transfer
setplot ac1
let tv = -(v(xc3.ap) - v(xc3.an)) / (v(xc3.bp) - v(xc3.bn))
setplot ac2
let iy = i(v.xc3.vinjp) - i(v.xc3.vinjn)
let ti = iy / (1 - iy)
let tt = (ac1.tv*ti - 1) / (ac1.tv + ti + 2)
let tmag = db(tt)
let tph = cph(tt)*180/pi
let ugf = -1
let phu = 1000
meas ac ugf when tmag=0 cross=1
meas ac phu find tph at=ugf
let a0 = tmag[0]
if ugf > 0 and phu < 999
  let pmcase = 180 + phu
  let ugfm = ugf/1e6
  echo "ugf_mhz_ota2_transfer = $&ugfm"
  echo "a0_loop_db_ota2_transfer = $&a0"
  echo "pm_deg_ota2_transfer = $&pmcase"
  setplot ac4
  if ac2.pmcase < pm_worst
    let pm_worst = ac2.pmcase
  end
else
  set failed = 1
end
setplot ac3
let gfw = -((v(xc3.outp) + v(xc3.outn))/2)
setplot ac4
let hret = v(xc3.xota.cmfb) / ((v(xc3.outp) + v(xc3.outn))/2)
let tc = ac3.gfw*hret
let cmag = db(tc)
let cphs = cph(tc)*180/pi
let ugfc = -1
let phc = 1000
meas ac ugfc when cmag=0 cross=1
meas ac phc find cphs at=ugfc
let a0c = cmag[0]
if ugfc > 0 and phc < 999
  let cpm = 180 + phc
  let ugfcm = ugfc/1e6
  echo "cm_ugf_mhz_ota2_transfer = $&ugfcm"
  echo "cm_a0_loop_db_ota2_transfer = $&a0c"
  echo "cm_pm_deg_ota2_transfer = $&cpm"
  if cpm < cm_worst
    let cm_worst = cpm
  end
else
  set failed = 1
end

* ota2 hold
setplot ac1
let tv = -(v(xc4.ap) - v(xc4.an)) / (v(xc4.bp) - v(xc4.bn))
setplot ac2
let iy = i(v.xc4.vinjp) - i(v.xc4.vinjn)
let ti = iy / (1 - iy)
let tt = (ac1.tv*ti - 1) / (ac1.tv + ti + 2)
let tmag = db(tt)
let tph = cph(tt)*180/pi
let ugf = -1
let phu = 1000
meas ac ugf when tmag=0 cross=1
meas ac phu find tph at=ugf
let a0 = tmag[0]
if ugf > 0 and phu < 999
  let pmcase = 180 + phu
  let ugfm = ugf/1e6
  echo "ugf_mhz_ota2_hold = $&ugfm"
  echo "a0_loop_db_ota2_hold = $&a0"
  echo "pm_deg_ota2_hold = $&pmcase"
  setplot ac4
  if ac2.pmcase < pm_worst
    let pm_worst = ac2.pmcase
  end
else
  set failed = 1
end
setplot ac3
let gfw = -((v(xc4.outp) + v(xc4.outn))/2)
setplot ac4
let hret = v(xc4.xota.cmfb) / ((v(xc4.outp) + v(xc4.outn))/2)
let tc = ac3.gfw*hret
let cmag = db(tc)
let cphs = cph(tc)*180/pi
let ugfc = -1
let phc = 1000
meas ac ugfc when cmag=0 cross=1
meas ac phc find cphs at=ugfc
let a0c = cmag[0]
if ugfc > 0 and phc < 999
  let cpm = 180 + phc
  let ugfcm = ugfc/1e6
  echo "cm_ugf_mhz_ota2_hold = $&ugfcm"
  echo "cm_a0_loop_db_ota2_hold = $&a0c"
  echo "cm_pm_deg_ota2_hold = $&cpm"
  if cpm < cm_worst
    let cm_worst = cpm
  end
else
  set failed = 1
end

if $failed = 0
  echo "pm_deg = $&pm_worst"
  echo "cm_pm_deg = $&cm_worst"
end
.endc
.end
