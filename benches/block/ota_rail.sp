ota_rail: common-mode recovery from an output held at a rail
* ==============================================================================
* ota_rail.sp  --  reset recovery from rail states of outputs and CMFB
* ==============================================================================
* Same OTA1 network as ota_startup.sp with the supply up. Fixture switches
* hold the outputs and the CMFB node at a rail (vout0, vcmfb0 as fractions of
* VDD) until 5 ns, then reset runs for 16 clock periods and normal operation
* for 8 more.

.param unit   = 6.32f
.param period = 166.6667n
.param trst   = {16*period}
.param vout0  = 0
.param vcmfb0 = 0

* ------------------------------------------------------------------------------
* Supply, bias and phases
* ------------------------------------------------------------------------------
Vsup    sup    0      {vdd}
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
* Rail state held until 5 ns
* ------------------------------------------------------------------------------
Vhold   hold   0      pwl(0 1 5n 1 6n 0)
Vout0   fo     0      {vout0*vdd}
Vcmfb0  fc     0      {vcmfb0*vdd}
Sfop    outp   fo     hold   0    force
Sfon    outn   fo     hold   0    force
Sfc     xota.cmfb fc  hold   0    force
.model force sw vt=0.5 vh=0.1 ron=10 roff=1e14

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
.save v(vdd) v(vcmo) v(vcmi) v(outp) v(outn) v(vbn1) v(xota.cmfb)

.control
set num_threads=1
let tend = 24*166.6667n
let tmeas = tend - 0.1n
let tr = 16*166.6667n - 0.5*166.6667n
let worst_rst = 0
let worst_end = 0
set failed = 0
foreach vo 0 1
  foreach vc 0 1
    alterparam vout0 = $vo
    alterparam vcmfb0 = $vc
    reset
    tran 0.5n $&tend
    let ocm = (v(outp) + v(outn))/2
    let gap = ocm - v(vcmo)
    let sense_err = ocm - v(xota.cmfb) - v(vcmo) + v(vbn1)
    let ref_err = v(vcmo) - v(vdd)/2
    let g_rst = 1
    let g_end = 1
    let s_rst = 1
    let r_rst = 1
    meas tran g_rst find gap at=tr
    meas tran g_end find gap at=tmeas
    meas tran s_rst find sense_err at=tr
    meas tran r_rst find ref_err at=tr
    if g_rst < 0.999 and g_end < 0.999 and s_rst < 0.999 and r_rst < 0.999
      let g_rst_mv = g_rst*1e3
      let g_end_mv = g_end*1e3
      let s_rst_mv = s_rst*1e3
      let r_rst_mv = r_rst*1e3
      echo "case out=$vo cmfb=$vc: outcm_gap_mv_reset_end = $&g_rst_mv sense_err_mv_reset_end = $&s_rst_mv vcmo_err_mv_reset_end = $&r_rst_mv outcm_gap_mv_end = $&g_end_mv"
    else
      set failed = 1
    end
  end
end
if $failed = 0
  echo "rail cases done"
end
.endc
.end
