JURMA whole modulator for the model's stage fits
.include analog/jurma_mod.spice

* TIMING
* As the stage1 bench: 3 MHz after the 1 us supply ramp, 12 bias clocks, 2 more, then 32 fitted
* clocks and the one after them.
.param period = 333.333n
.param start = 1u
.param clocks = 48
.param level = 0.53
.param incm = 0.9
.csparam period = {period}
.csparam start = {start}
.csparam clocks = {clocks}

* CTIA MODEL
* 0.53 FS, off the period-4 cycle of exactly +0.5 FS, so that both fits can tell their regressors apart
.include benches/mod_drive.inc

* The model bench runs at every corner and mismatch sample, so this deck keeps the whole-modulator
* tolerances (stage1 runs at the reference's). At tt they moved leak1 by 4.4e-5 and a1 by 1.4e-4.
.option klu

.control
set num_threads=1
save v(y1) v(y2) v(vdda) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) v(xmod.ch)
let step = period / 16
let largest = period / 8
let stop = start + clocks * period
tran $&step $&stop 0 $&largest

linearize v(y1) v(y2) v(vdda) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) v(xmod.ch)
set wr_singlescale
set wr_vecnames
wrdata model_stages.dat v(y1) v(y2) v(vdda) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) v(xmod.ch)
.endc
.end
