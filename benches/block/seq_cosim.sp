seq_cosim  --  start-up sequencer in d_cosim, reset hold count
* ==============================================================================
* seq_cosim.sp  --  sequencer reset hold through Icarus co-simulation
* ==============================================================================


.include $ROOT/spice/sequencer.spice
.option method=gear reltol=1e-4

.param period=166.667n

* ------------------------------------------------------------------------------
* Supply, clock and reset through 50 Ohm
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vss   vss   0  0
vclk  clks  0  pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclk  clks  clk  50
vrst  rsts  0  pwl(0 0 {3.3*period} 0 {3.3*period+1n} {vdd})
rrst  rsts  rst_n  50

xseq  clk  rst_n  rst_int  ready  vdd  vss  sequencer

* about ten tgate gates on each output
crst    rst_int  vss  0.5p
cready  ready    vss  0.5p

.control
set noaskquit
save vdd clk rst_n rst_int ready
let period = 166.667n
let stop = 26*period
tran 0.1n $&stop

let half = 0.5*v(vdd)[0]

* levels while RST_N is low
meas tran t_release when v(rst_n)=$&half rise=1
let t_before = t_release - 10n
meas tran rst_int_held find v(rst_int) at=$&t_before
meas tran ready_held find v(ready) at=$&t_before
let held_ok = (rst_int_held gt 0.9*v(vdd)[0]) and (ready_held lt 0.1*v(vdd)[0])

* hold count from the first rising clock edge after release
meas tran t_edge1 when v(clk)=$&half rise=1 td=$&t_release
meas tran t_rst_int_fall when v(rst_int)=$&half fall=1 td=$&t_release
meas tran t_ready_rise when v(ready)=$&half rise=1 td=$&t_release
let rst_periods = floor((t_rst_int_fall - t_edge1)/period + 0.5)
let ready_rise_us = t_ready_rise/1u

echo "reset_held = $&held_ok"
echo "rst_periods = $&rst_periods"
echo "ready_rise_us = $&ready_rise_us"
.endc

.end
