clkgen  --  non-overlap, lag, skew, edges and supply current with 6 pF loads
* ==============================================================================
* clkgen.sp  --  clock generator timing bench, 6 pF loads
* ==============================================================================


* The phase loop has no easy operating point at slow_cold (Newton and gmin
* stepping fail on the PSP models), so every node gets a 1 TOhm shunt to ground.
.option method=gear reltol=1e-4 rshunt=1e12

.param period=166.667n
.param cload=6p

* ------------------------------------------------------------------------------
* Supply, clock through 50 Ohm, reset
* ------------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vss     vss   0  0
vclk    clks  0  pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
rclk    clks  clk  50
vrst    rsts  0  pulse(0 {vdd} {0.6*period} 1n 1n {1.9*period} {10*period})
rrst    rsts  rstin  50

xdut clk rstin vdd vss p1 p1b p2 p2b p1d p1db p2d p2db rst rstb clkgen

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
cp1    p1    vss  {cload}
cp1b   p1b   vss  {cload}
cp2    p2    vss  {cload}
cp2b   p2b   vss  {cload}
cp1d   p1d   vss  {cload}
cp1db  p1db  vss  {cload}
cp2d   p2d   vss  {cload}
cp2db  p2db  vss  {cload}
crst   rst   vss  {cload}
crstb  rstb  vss  {cload}

.control
set noaskquit
save vdd clk p1 p1b p2 p2b p1d p1db p2d p2db rst rstb vdd#branch
tran 20p 667n

let supply = v(vdd)[0]
let half = 0.5*supply
let low  = 0.1*supply
let high = 0.9*supply
let t0   = 2*166.667n

* non-overlap: delayed phase falls, other advanced phase rises
meas tran t_p2d_fall when v(p2d)=$&half fall=1 td=$&t0
meas tran t_p1_rise  when v(p1)=$&half  rise=1 td=$&t0
meas tran t_p1_fall  when v(p1)=$&half  fall=1 td=$&t0
meas tran t_p1d_fall when v(p1d)=$&half fall=1 td=$&t0
meas tran t_p2_rise  when v(p2)=$&half  rise=1 td=$&t0
meas tran t_p2_fall  when v(p2)=$&half  fall=1 td=$&t0
let gap_12 = (t_p1_rise - t_p2d_fall)/1n
let gap_21 = (t_p2_rise - t_p1d_fall)/1n

* lag of the delayed phases
meas tran t_p2d_fall0 when v(p2d)=$&half fall=1 td=$&t0
meas tran t_p2_fall0  when v(p2)=$&half  fall=1 td=$&t0
let lag_1 = (t_p1d_fall - t_p1_fall)/1n
let lag_2 = (t_p2d_fall0 - t_p2_fall0)/1n

* complement skew, both edges of every pair
meas tran s1r  when v(p1)=$&half   rise=1 td=$&t0
meas tran s1rb when v(p1b)=$&half  fall=1 td=$&t0
meas tran s1f  when v(p1)=$&half   fall=1 td=$&t0
meas tran s1fb when v(p1b)=$&half  rise=1 td=$&t0
meas tran s2r  when v(p2)=$&half   rise=1 td=$&t0
meas tran s2rb when v(p2b)=$&half  fall=1 td=$&t0
meas tran s2f  when v(p2)=$&half   fall=1 td=$&t0
meas tran s2fb when v(p2b)=$&half  rise=1 td=$&t0
meas tran d1r  when v(p1d)=$&half  rise=1 td=$&t0
meas tran d1rb when v(p1db)=$&half fall=1 td=$&t0
meas tran d1f  when v(p1d)=$&half  fall=1 td=$&t0
meas tran d1fb when v(p1db)=$&half rise=1 td=$&t0
meas tran d2r  when v(p2d)=$&half  rise=1 td=$&t0
meas tran d2rb when v(p2db)=$&half fall=1 td=$&t0
meas tran d2f  when v(p2d)=$&half  fall=1 td=$&t0
meas tran d2fb when v(p2db)=$&half rise=1 td=$&t0
meas tran rr   when v(rst)=$&half  rise=1
meas tran rrb  when v(rstb)=$&half fall=1
meas tran rf   when v(rst)=$&half  fall=1
meas tran rfb  when v(rstb)=$&half rise=1
let skews = abs(vector(10))
let skews[0] = abs(s1r - s1rb)
let skews[1] = abs(s1f - s1fb)
let skews[2] = abs(s2r - s2rb)
let skews[3] = abs(s2f - s2fb)
let skews[4] = abs(d1r - d1rb)
let skews[5] = abs(d1f - d1fb)
let skews[6] = abs(d2r - d2rb)
let skews[7] = abs(d2f - d2fb)
let skews[8] = abs(rr - rrb)
let skews[9] = abs(rf - rfb)
let skew_max = vecmax(skews)/1p

* 10-90% edges of every output
let edges = vector(20)
let k = 0
foreach node p1 p1b p2 p2b p1d p1db p2d p2db
  meas tran tr trig v($node) val=$&low rise=1 td=$&t0 targ v($node) val=$&high rise=1 td=$&t0
  meas tran tf trig v($node) val=$&high fall=1 td=$&t0 targ v($node) val=$&low fall=1 td=$&t0
  let edges[k] = tr
  let edges[k+1] = tf
  let k = k + 2
end
foreach node rst rstb
  meas tran tr trig v($node) val=$&low rise=1 targ v($node) val=$&high rise=1
  meas tran tf trig v($node) val=$&high fall=1 targ v($node) val=$&low fall=1
  let edges[k] = tr
  let edges[k+1] = tf
  let k = k + 2
end
let edge_max = vecmax(edges[0,19])/1n

* supply current over two whole periods
meas tran idd_avg avg vdd#branch from=$&t0 to=667n
let idd_ua = -idd_avg/1u

echo "clkgen_gap_12_ns = $&gap_12"
echo "clkgen_gap_21_ns = $&gap_21"
echo "clkgen_lag_1_ns = $&lag_1"
echo "clkgen_lag_2_ns = $&lag_2"
echo "clkgen_skew_max_ps = $&skew_max"
echo "clkgen_edge_max_ns = $&edge_max"
echo "clkgen_idd_avg_ua = $&idd_ua"
.endc

.end
