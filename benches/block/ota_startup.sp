ota_startup: OTA and references through the supply ramp and reset
* ==============================================================================
* ota_startup.sp  --  supply ramp, reset and common-mode recovery
* ==============================================================================
* One OTA in the OTA1 network of the biquad. Capacitors are plain C of the unit
* count times 6.32 fF, switches are kit transistors. The clock runs from t = 0
* and its phases follow the supply, as the clock generator's would.

.param unit   = 6.32f
.param period = 166.6667n
.param tramp  = 10u
.param trst   = {tramp + 18*period}

* ------------------------------------------------------------------------------
* Supply, bias and phases
* ------------------------------------------------------------------------------
Vsup    sup    0      pwl(0 0 {tramp} {vdd})
Rsup    sup    vdd    1
Ibias   sup    ibias  10u
Rshunt  sup    ibias  10meg
Xbias   ibias vdd 0 vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2
+       vbp3 vbpc3 vbnc3 vbn3 vbp4 vbpc4 vbnc4 vbn4 vcmo vcmi bias

Vph1    ph1    0      pulse(0 1 3n 0.5n 0.5n {period/2-5n} {period})
Vph2    ph2    0      pulse(0 1 {period/2+3n} 0.5n 0.5n {period/2-5n} {period})
Vphr    phr    0      pwl(0 1 {trst} 1 {trst+1n} 0)
Bp1     p1     0      v = v(vdd)*v(ph1)
Bp1b    p1b    0      v = v(vdd)*(1-v(ph1))
Bp2     p2     0      v = v(vdd)*v(ph2)
Bp2b    p2b    0      v = v(vdd)*(1-v(ph2))
Brst    rst    0      v = v(vdd)*v(phr)
Brstb   rstb   0      v = v(vdd)*(1-v(phr))

* ------------------------------------------------------------------------------
* OTA with its reference pins metered
* ------------------------------------------------------------------------------
Vmo     vcmo   vcmota 0
Vmb     vbn1   vbnota 0
Xota    sp sn outp outn vdd 0 vbp1 vbpc1 vbnc1 vbnota vcmota p1 p1b p2 p2b rst rstb ota

* ------------------------------------------------------------------------------
* OTA1 network
* ------------------------------------------------------------------------------
* integrating capacitor D and its reset
Cdp     outp   sn     {127*unit}
Cdn     outn   sp     {127*unit}
XRdpn   outp   rst    sn    0    sg13_lv_nmos w=4u l=0.5u
XRdpp   outp   rstb   sn    vdd  sg13_lv_pmos w=8u l=0.5u
XRdnn   outn   rst    sp    0    sg13_lv_nmos w=4u l=0.5u
XRdnp   outn   rstb   sp    vdd  sg13_lv_pmos w=8u l=0.5u

* A, E and input capacitor: summing node in P1, VCMI in P2, far plate at VCMO
Cip     tp     vcmo   {86*unit}
Cin     tn     vcmo   {86*unit}
XSip1   tp     p1     sp    0    sg13_lv_nmos w=3u l=0.13u
XSip2   tp     p2     vcmi  0    sg13_lv_nmos w=3u l=0.13u
XSin1   tn     p1     sn    0    sg13_lv_nmos w=3u l=0.13u
XSin2   tn     p2     vcmi  0    sg13_lv_nmos w=3u l=0.13u

* output load: sampled in P2, returned to VCMO in P1
Clp     lp     0      1.1p
Cln     ln     0      1.1p
XLp1n   lp     p2     outp  0    sg13_lv_nmos w=4u l=0.5u
XLp1p   lp     p2b    outp  vdd  sg13_lv_pmos w=8u l=0.5u
XLp2n   lp     p1     vcmo  0    sg13_lv_nmos w=4u l=0.5u
XLp2p   lp     p1b    vcmo  vdd  sg13_lv_pmos w=8u l=0.5u
XLn1n   ln     p2     outn  0    sg13_lv_nmos w=4u l=0.5u
XLn1p   ln     p2b    outn  vdd  sg13_lv_pmos w=8u l=0.5u
XLn2n   ln     p1     vcmo  0    sg13_lv_nmos w=4u l=0.5u
XLn2p   ln     p1b    vcmo  vdd  sg13_lv_pmos w=8u l=0.5u
Cwop    outp   0      50f
Cwon    outn   0      50f

.option method=gear reltol=1e-4 gmin=1e-12 rshunt=1e12
.save v(vdd) v(vcmo) v(vcmi) v(outp) v(outn) v(sp) v(sn) v(vbn1) v(xota.cmfb) i(vmo) i(vmb)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Ramp of 10 us, reset to 13 us, read at 120 clock periods (20 us)
* ------------------------------------------------------------------------------
* The working common mode is the mean over periods 168 to 180.
let tend = 180*166.6667n
tran 0.5n $&tend uic
let tmeas = 120*166.6667n - 0.1n
let tfin = 168*166.6667n
let tr1 = 10u + 18*166.6667n - 4*166.6667n
let tr2 = 10u + 18*166.6667n - 0.5*166.6667n
let ocm = (v(outp) + v(outn))/2
let ocm_err = ocm - v(vdd)/2
let ref_err = v(vcmo) - v(vdd)/2
let vsense = ocm - v(xota.cmfb)
let vtarget = v(vcmo) - v(vbn1)
let sense_err = vsense - vtarget
let icmo = i(vmo)
let icbn = i(vmb)
let e_end = 1
let r_end = 1
let ocm_fin = 1
let vcmo_fin = 1
let s_rst = 1
let i_mo = 1
let i_bn = 1
let e_rst = 1
meas tran ocm_fin avg ocm from=tfin to=tend
meas tran vcmo_fin avg v(vcmo) from=tfin to=tend
meas tran e_end find ocm at=tmeas
meas tran r_end find v(vcmo) at=tmeas
meas tran e_rst find ocm_err at=tr2
meas tran s_rst find sense_err at=tr2
meas tran i_mo avg icmo from=tr1 to=tr2
meas tran i_bn avg icbn from=tr1 to=tr2
if ocm_fin < 0.999 and vcmo_fin < 0.999 and e_end < 0.999 and r_end < 0.999 and s_rst < 0.999 and i_mo < 0.999 and i_bn < 0.999
  let e_end_mv = (e_end - ocm_fin)*1e3
  let r_end_mv = (r_end - vcmo_fin)*1e3
  let vdd_half = v(vdd)[length(v(vdd))-1]/2
  let ocm_off_mv = (ocm_fin - vdd_half)*1e3
  let vcmo_off_mv = (vcmo_fin - vdd_half)*1e3
  let e_rst_mv = e_rst*1e3
  let s_rst_mv = s_rst*1e3
  let i_mo_na = i_mo*1e9
  let i_bn_na = i_bn*1e9
  echo "outcm_err_mv_20us = $&e_end_mv"
  echo "vcmo_err_mv_20us = $&r_end_mv"
  echo "outcm_working_mv_from_vdd_half = $&ocm_off_mv"
  echo "vcmo_working_mv_from_vdd_half = $&vcmo_off_mv"
  echo "outcm_err_mv_reset_end = $&e_rst_mv"
  echo "sense_err_mv_reset_end = $&s_rst_mv"
  echo "ota_vcmo_na_reset = $&i_mo_na"
  echo "ota_vbn_na_reset = $&i_bn_na"
end
wrdata startup.txt v(vdd) v(vcmo) ocm v(xota.cmfb) v(outp) v(outn)
.endc
.end
