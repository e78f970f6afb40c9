JURMA modulator, windowed DC code at one input level
.include analog/jurma_mod.spice

* TIMING
* 3 MHz: the clocks start after the 1 us supply ramp, the bias gets 20 clocks (6.7 us),
* then 32 settling clocks, the 255-clock triangular window and one clock more, the last one that the
* stage fit reads (dc_code refuses a record that ends before it)
.param period = 333.333n
.param start = 1u
.param clocks = 308
.param level = 0
.param incm = 0.9
.csparam period = {period}
.csparam start = {start}
.csparam clocks = {clocks}

.include benches/mod_drive.inc

.option klu

.control
set num_threads=1
save v(y1) v(y2) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) v(xmod.a1p) v(xmod.a1n) v(xmod.vcmi) v(xmod.ch)
+ v(vdda) v(vrefp) v(vrefn) v(vcm) i(Vdd) i(Vrp) i(Vrn) i(Vcm)
* The data grid is period / 16 while the largest step stays at period / 8.
let step = period / 16
let largest = period / 8
let stop = start + clocks * period
tran $&step $&stop 0 $&largest

* WINDOW
* clock n starts at start + n * period; settling clocks 20 to 51, window 52 to 306
let window_start = start + 52 * period
let window_stop = start + 307 * period
let delivered = -v(vdda) * i(Vdd) - v(vrefp) * i(Vrp) - v(vrefn) * i(Vrn) - v(vcm) * i(Vcm)
meas tran power_mean avg delivered from=$&window_start to=$&window_stop
let power_uw = power_mean * 1e6
echo "power_uw = $&power_uw"

* SWINGS
meas tran v1p_max max v(xmod.v1p) from=$&window_start to=$&window_stop
meas tran v1p_min min v(xmod.v1p) from=$&window_start to=$&window_stop
meas tran v1n_max max v(xmod.v1n) from=$&window_start to=$&window_stop
meas tran v1n_min min v(xmod.v1n) from=$&window_start to=$&window_stop
meas tran v2p_max max v(xmod.v2p) from=$&window_start to=$&window_stop
meas tran v2p_min min v(xmod.v2p) from=$&window_start to=$&window_stop
meas tran v2n_max max v(xmod.v2n) from=$&window_start to=$&window_stop
meas tran v2n_min min v(xmod.v2n) from=$&window_start to=$&window_stop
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

* BITSTREAMS
* on a grid of period / 16, so PHI2 rising is every sixteenth point from start + 0.5 period, the end
* of PHI1 is 7/16 and the end of PHI2 15/16 of a period into each clock
linearize v(y1) v(y2) v(xmod.vcmi) v(vdda) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) v(xmod.ch)
set wr_singlescale
set wr_vecnames
wrdata mod_dc.dat v(y1) v(y2) v(xmod.vcmi) v(vdda) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) v(xmod.ch)
echo "bitstream_file = 1"
.endc
.end
