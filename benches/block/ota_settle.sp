ota_settle: OTA step settling and slew in the OTA1 transfer network
* ==============================================================================
* ota_settle.sp  --  OTA settling in the integrator transfer phase
* ==============================================================================
* Capacitors are plain C of the unit count times 6.32 fF. The input charge is
* delivered by stepping the far plates of A, E and the input capacitor
* (86 units per side) with a 1 ns edge, as a closing switch would.

.param unit  = 6.32f
.param vstep = 0.74
.param tstep = 20n

* ------------------------------------------------------------------------------
* Supply, bias and OTA in the P1 state
* ------------------------------------------------------------------------------
Vdd     vdd    0      {vdd}
Ibias   vdd    ibias  10u
Rshunt  vdd    ibias  10meg
Xbias   ibias vdd 0 vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2
+       vbp3 vbpc3 vbnc3 vbn3 vbp4 vbpc4 vbnc4 vbn4 vcmo vcmi bias

Vp1     p1     0      {vdd}
Vp1b    p1b    0      0
Vp2     p2     0      0
Vp2b    p2b    0      {vdd}
Vrst    rst    0      0
Vrstb   rstb   0      {vdd}
Xota    sp sn outp outn vdd 0 vbp1 vbpc1 vbnc1 vbn1 vcmo p1 p1b p2 p2b rst rstb ota

* ------------------------------------------------------------------------------
* Transfer network and load
* ------------------------------------------------------------------------------
Cdp     outp   sn     {127*unit}
Cdn     outn   sp     {127*unit}
Cinp    sp     drvp   {86*unit}
Cinn    sn     drvn   {86*unit}
Cwsp    sp     0      20f
Cwsn    sn     0      20f
Cwop    outp   0      50f
Cwon    outn   0      50f
Ebase   base   0      vcmo 0 1
Vdrvp   drvp   base   pulse(0  {vstep/2}  {tstep} 1n 1n 1 2)
Vdrvn   drvn   base   pulse(0 {-vstep/2}  {tstep} 1n 1n 1 2)

* Operating-point fixtures through large inductors, as in the loop bench.
Bdp     dcp    0      v = v(vcmi) - 0.5*(v(outp)-v(outn))
Bdn     dcn    0      v = v(vcmi) + 0.5*(v(outp)-v(outn))
Ldp     dcp    sp     1e9
Ldn     dcn    sn     1e9
Bcm     dccm   0      v = max(0, min({vdd}, v(vbn1) + 20*((v(outp)+v(outn))/2 - v(vcmo))))
Lcm     dccm   xota.cmfb  1e9

* KLU, a gmin of 1e-11 and a 1 TOhm shunt avoid a timestep stop in the bias
* cell at t = 0 (the sparse solver stops there at some corners).
.option klu method=gear reltol=1e-4 gmin=1e-11 rshunt=1e12
.control
set num_threads=1
* 3 clock periods of 166.67 ns
tran 0.05n 500n
let vod = v(outp) - v(outn)
let t20 = -1
let t80 = -1
meas tran v0    find vod at=19n
meas tran v70   find vod at=90n
meas tran vend  find vod at=500n
let swing = vend - v0
let eps_pct = 100*abs(v70 - vend)/abs(swing)
let v20 = v0 + 0.2*swing
let v80 = v0 + 0.8*swing
meas tran t20 when vod=v20 rise=1
meas tran t80 when vod=v80 rise=1
let slew_v_us = 0.6*swing/(t80 - t20)/1e6
if t20 > 0 and t80 > t20
  echo "swing_large = $&swing"
  echo "eps_pct_large = $&eps_pct"
  echo "slew_v_us_large = $&slew_v_us"
end

alterparam vstep=0.15
reset
tran 0.05n 500n
let vod = v(outp) - v(outn)
let t20 = -1
let t80 = -1
meas tran v0    find vod at=19n
meas tran v70   find vod at=90n
meas tran vend  find vod at=500n
let swing = vend - v0
let eps_pct = 100*abs(v70 - vend)/abs(swing)
let v20 = v0 + 0.2*swing
let v80 = v0 + 0.8*swing
meas tran t20 when vod=v20 rise=1
meas tran t80 when vod=v80 rise=1
let slew_v_us = 0.6*swing/(t80 - t20)/1e6
if t20 > 0 and t80 > t20
  echo "swing_small = $&swing"
  echo "eps_pct_small = $&eps_pct"
end

.endc
.end
