JURMA stage 1 with its real loads, for the stage-1 fit
.include analog/jurma_mod.spice

* TIMING
* 3 MHz after the 1 us supply ramp: 12 bias clocks (the bias settles within 3.3 us, 10 clocks, at
* every corner), 2 more, then 32 fitted clocks and the one after them, whose V1 the last fitted
* clock integrates into. Fitted from clock 14 on 32 clocks, the runs of the clean-clone CI of 8fc74f4
* (clock 24 on 40) give leak1 within 2.5e-5 and a1 within 3e-5 of their own fits
* (doc/runs/stage1_window.md).
.param period = 333.333n
.param start = 1u
.param clocks = 48
.param level = 0.53
.param incm = 0.9
.csparam period = {period}
.csparam start = {start}
.csparam clocks = {clocks}

* CTIA MODEL
* At exactly +0.5 FS stage 1 idles in a period-4 cycle, where v1, y1, the chopper state and the
* constant span every sequence it can make, so the fit would be exact and its residual empty.
* 0.53 FS breaks the cycle and keeps V1 inside the same swing. Stage 2 stays in as V1's load.
.include benches/mod_drive.inc

* The leak row is finer than the whole-modulator deck's own error on it, so this bench runs at
* the reference run's tolerances.
.option klu reltol=1e-4 trtol=3.5

.control
set num_threads=1
save v(y1) v(vdda) v(xmod.v1p) v(xmod.v1n) v(xmod.ch)
let step = period / 16
let largest = period / 8
let stop = start + clocks * period
tran $&step $&stop 0 $&largest

linearize v(y1) v(vdda) v(xmod.v1p) v(xmod.v1n) v(xmod.ch)
set wr_singlescale
set wr_vecnames
wrdata stage1.dat v(y1) v(vdda) v(xmod.v1p) v(xmod.v1n) v(xmod.ch)
.endc
.end
