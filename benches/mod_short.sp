JURMA modulator, short run for the stage fits at the project's own corners
.include analog/jurma_mod.spice

* TIMING
* 3 MHz after the 1 us supply ramp: 20 bias clocks, 4 more, 60 fitted clocks and the one after them
.param period = 333.333n
.param start = 1u
.param clocks = 85
.param level = 0.5
.param incm = 0.9
.csparam period = {period}
.csparam start = {start}
.csparam clocks = {clocks}

.include benches/mod_drive.inc

.option klu

.control
set num_threads=1
save v(y1) v(y2) v(vdda) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) v(xmod.a1p) v(xmod.a1n) v(xmod.ch)
let step = period / 16
let largest = period / 8
let stop = start + clocks * period
tran $&step $&stop 0 $&largest

* SUMMING NODES
let window_start = start + 24 * period
let window_stop = start + clocks * period
meas tran sum1p_min min v(xmod.a1p) from=$&window_start to=$&window_stop
meas tran sum1n_min min v(xmod.a1n) from=$&window_start to=$&window_stop
meas tran sum1p_max max v(xmod.a1p) from=$&window_start to=$&window_stop
meas tran sum1n_max max v(xmod.a1n) from=$&window_start to=$&window_stop
let summing_min = sum1p_min
if sum1n_min < sum1p_min
  let summing_min = sum1n_min
end
let summing_max = sum1p_max
if sum1n_max > sum1p_max
  let summing_max = sum1n_max
end
echo "summing_min = $&summing_min"
echo "summing_max = $&summing_max"

linearize v(y1) v(y2) v(vdda) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) v(xmod.ch)
set wr_singlescale
set wr_vecnames
wrdata mod_short.dat v(y1) v(y2) v(vdda) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) v(xmod.ch)
.endc
.end
