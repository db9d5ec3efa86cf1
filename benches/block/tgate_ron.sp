tgate_ron  --  tgate on-resistance against signal voltage
* ==============================================================================
* tgate_ron.sp  --  tgate on-resistance sweep, candidate sizes
* ==============================================================================


.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and sweep source
* ------------------------------------------------------------------------------
vdd   vdd  0  {vdd}
vss   vss  0  0
vsig  sig  0  0.6

* 1 mV across every switch, so Ron = 1 mV / I
* ------------------------------------------------------------------------------
* Signal-side candidates (0.30 to 0.90 V)
* ------------------------------------------------------------------------------
vds1  sig  b1  1m
xs1   sig  b1  vdd vss vdd vss  tgate  wnmos=4u  lnmos=0.5u  wpmos=8u   lpmos=0.5u
vds2  sig  b2  1m
xs2   sig  b2  vdd vss vdd vss  tgate
vds3  sig  b3  1m
xs3   sig  b3  vdd vss vdd vss  tgate  wnmos=5u  lnmos=0.4u  wpmos=10u  lpmos=0.4u
vds4  sig  b4  1m
xs4   sig  b4  vdd vss vdd vss  tgate  wnmos=8u  lnmos=2u    wpmos=16u  lpmos=2u
vds5  sig  b5  1m
xs5   sig  b5  vdd vss vdd vss  tgate  wnmos=2u  lnmos=0.13u wpmos=4u   lpmos=0.13u

* ------------------------------------------------------------------------------
* OTA-side candidates (0.20 to 0.40 V)
* ------------------------------------------------------------------------------
vdo1  sig  c1  1m
xo1   sig  c1  vdd vss vdd vss  tgate  wnmos=3u  lnmos=0.13u wpmos=1u   lpmos=0.13u
vdo2  sig  c2  1m
xo2   sig  c2  vdd vss vdd vss  tgate  wnmos=2u  lnmos=0.13u wpmos=0.5u lpmos=0.13u

.control
set noaskquit

* signal side
dc vsig 0.30 0.90 0.01
let ron_4u_0p5u   = vecmax(-1m/i(vds1))/1k
let ron_6u_0p5u   = vecmax(-1m/i(vds2))/1k
let ron_5u_0p4u   = vecmax(-1m/i(vds3))/1k
let ron_8u_2u     = vecmax(-1m/i(vds4))/1k
let ron_2u_0p13u  = vecmax(-1m/i(vds5))/1k
let ron_signal_at_0p6 = -1m/i(vds2)[30]/1k
echo "ron_sig_4u_0p5u_kohm = $&ron_4u_0p5u"
echo "ron_sig_6u_0p5u_kohm = $&ron_6u_0p5u"
echo "ron_sig_5u_0p4u_kohm = $&ron_5u_0p4u"
echo "ron_sig_8u_2u_kohm = $&ron_8u_2u"
echo "ron_sig_2u_0p13u_kohm = $&ron_2u_0p13u"
echo "ron_signal_max_kohm = $&ron_6u_0p5u"
echo "ron_signal_mid_kohm = $&ron_signal_at_0p6"

* OTA side
dc vsig 0.20 0.40 0.01
let ron_ota_3u = vecmax(-1m/i(vdo1))/1k
let ron_ota_2u = vecmax(-1m/i(vdo2))/1k
echo "ron_ota_3u_0p13u_kohm = $&ron_ota_3u"
echo "ron_ota_2u_0p13u_kohm = $&ron_ota_2u"
echo "ron_ota_max_kohm = $&ron_ota_3u"
.endc

.end
