# Stage-1 leak: where the anti-leak came from

Runs of the `stage1` bench (jurma_mod with the extracted first integrator, 20 bias clocks, then
clocks 24 to 63 fitted, input 0.53 FS, reltol 1e-4 and trtol 3.5), one change at a time, made with
`signoff sim signoff/jurma.toml stage1 --samples 0` on copies of the project at commit 2df7dd9
with the stage1 bench added. The fit is `jurma/stage1.py`: v1[n+1] = p1 v1[n] - a1 y1[n] + r chop[n]
+ b1, with chop[n] the chopper's state read at the end of PHI2. leak1 = 1 - p1, and the DC error is
(b1 - leak1 mean v1) / a1 - x. CPU time is that of the signoff process, with four to six runs
sharing the 8 cores.

| Variant | Corner | leak1 | alternating r (FS) | residual (FS) | DC error (%FS) | CPU s |
|---|---|---|---|---|---|---|
| as built: CMP1 on P1, chopper toggled as P1 falls | tt | -1.98e-3 | 1.8e-4 | 3.6e-5 | +0.082 | 324 |
| chopper held still (its clock tied off) | tt | +2.51e-4 | (no term) | 8.4e-6 | (no term) | 311 |
| chopper toggled as P2 falls | tt | +5.07e-4 | -3.1e-4 | 1.7e-5 | -0.061 | 355 |
| CMP1 on P2B (decides as P2 falls, resets as P2 rises) | tt | +2.01e-4 | 1.7e-4 | 2.0e-5 | -0.023 | 374 |
| CMP1 on P1D (resets a few ns after the swap), taken | tt | +6.5e-5 | 1.7e-4 | 5.3e-6 | -0.023 | 377 |
| CMP1 on P1D | ss_cold | +8.3e-5 | 1.3e-4 | 1.2e-5 | -0.020 | 421 |
| CMP1 on P1D | ff_hot | +2.33e-4 | 2.1e-4 | 3.9e-5 | -0.032 | 379 |
| CMP1 on P1D | ss_hot | +6.9e-5 | 1.5e-4 | 5.1e-5 | -0.030 | 362 |
| CMP1 on P1D | ff_cold | +2.3e-5 | 1.8e-4 | 9.5e-6 | -0.022 | 397 |
| CMP1 on P1D, the deck's own tolerances (no reltol, trtol) | tt | -4.4e-5 | 1.6e-4 | 1.2e-4 | -0.022 | 155 |

With the chopper held still, only a1/A is left (OTA1's gain of about 68 dB gives 2.5e-4). The
chopper as built turned that into -2e-3. Moving CMP1's reset out of the swap brings it back to
+2e-5 to +2.3e-4 at the five corners, well inside the ±6e-4 row, so the input pair was not shrunk.
The deck's own tolerances move leak1 by 1.1e-4 at tt and leave 20 times the residual.
