ota_ref: supply transfer and corner of the VCMO and VCMI references
* ==============================================================================
* ota_ref.sp  --  reference filter corner and supply rejection
* ==============================================================================

Vdd     vdd    0      dc {vdd} ac 1
Ibias   vdd    ibias  10u
Rshunt  vdd    ibias  10meg
Xbias   ibias vdd 0 vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2
+       vbp3 vbpc3 vbnc3 vbn3 vbp4 vbpc4 vbnc4 vbn4 vcmo vcmi bias

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let ibias_all_ua = -i(vdd)*1e6
let vcmo_v = v(vcmo)
let vcmi_v = v(vcmi)
echo "vcmo_v = $&vcmo_v"
echo "vcmi_v = $&vcmi_v"
echo "bias_all_ua = $&ibias_all_ua"

* ------------------------------------------------------------------------------
* Supply to reference transfer
* ------------------------------------------------------------------------------
ac dec 40 1k 100meg
let ho = db(v(vcmo))
let hi = db(v(vcmi))
let ho_dc = ho[0]
let ho_corner = ho_dc - 3
let fco = -1
let ho_400k = 1000
let ho_1m = 1000
let hi_400k = 1000
let hi_1m = 1000
meas ac fco when ho=ho_corner fall=1
meas ac ho_400k find ho at=400k
meas ac ho_1m   find ho at=1meg
meas ac hi_400k find hi at=400k
meas ac hi_1m   find hi at=1meg
if fco > 0 and ho_400k < 999 and ho_1m < 999 and hi_400k < 999 and hi_1m < 999
  let fco_khz = fco/1e3
  let tau_us = 1/(2*pi*fco)*1e6
  let filt_400k = ho_400k - ho_dc
  let filt_1m = ho_1m - ho_dc
  echo "vcmo_corner_khz = $&fco_khz"
  echo "vcmo_tau_us = $&tau_us"
  echo "vcmo_from_vdd_db_400k = $&ho_400k"
  echo "vcmo_from_vdd_db_1m = $&ho_1m"
  echo "vcmo_filter_db_400k = $&filt_400k"
  echo "vcmo_filter_db_1m = $&filt_1m"
  echo "vcmi_from_vdd_db_400k = $&hi_400k"
  echo "vcmi_from_vdd_db_1m = $&hi_1m"
end
.endc
.end
