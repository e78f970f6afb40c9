# Numerical error of the DC code

We measure how far the time step moves the whole-modulator bench's results. Every run is `mod_dc` (308 clocks, extracted first integrator) at +0.5 FS with a 0.9 V input common mode, at tt and ff_cold, and the runs differ only in their `[spice] options`. The reference runs with `reltol=1e-4 trtol=3.5`. A distance is the run's figure less the reference's at the same corner.

An option is acceptable when at every corner it stays within 0.02 %FS of the reference on the windowed DC code, 1e-4 on leak1 and 1e-3 on c. The distance in a1 is recorded and not judged.

The runs were made by `make numerics` at commit b9bb789, at most 3 at once. The CPU time is that of `signoff sim` and every process it started, the post script among them. It depends on what else runs on the machine, so it compares best within one record. Each run's deck was checked for its options.

## Runs

| Options | Corner | Code error (%FS) | a1 | leak1 | c | Code of 1/c | CPU (min) | Code distance (%FS) | a1 distance | leak1 distance | c distance | Within bounds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| reference (reltol=1e-4 trtol=3.5) | tt | -0.0245 | 0.49942 | +5.663e-05 | 0.99764 | 16 | 30.2 | 0 | 0 | 0 | 0 | reference |
| reference (reltol=1e-4 trtol=3.5) | ff_cold | -0.0245 | 0.49932 | +5.409e-06 | 0.99657 | 16 | 31.7 | 0 | 0 | 0 | 0 | reference |
| the deck's own | tt | -0.0236 | 0.49961 | -4.948e-05 | 0.99896 | 16 | 10.9 | +0.0009 | +1.8e-04 | -1.1e-04 | +1.3e-03 | no, leak1 and c |
| the deck's own | ff_cold | -0.0358 | 0.49958 | -6.181e-06 | 0.99911 | 16 | 16.4 | -0.0113 | +2.6e-04 | -1.2e-05 | +2.5e-03 | no, c |
| trtol=14 | tt | -0.0359 | 0.49965 | -1.353e-04 | 0.99929 | 16 | 7.1 | -0.0114 | +2.2e-04 | -1.9e-04 | +1.7e-03 | no, leak1 and c |
| trtol=14 | ff_cold | +0.0001 | 0.49959 | +8.909e-05 | 0.99977 | 16 | 15.6 | +0.0246 | +2.7e-04 | +8.4e-05 | +3.2e-03 | no, code and c |
| bypass=1 | tt | -0.0122 | 0.49965 | -1.114e-04 | 1.00046 | 15 | 7.9 | +0.0123 | +2.3e-04 | -1.7e-04 | +2.8e-03 | no, leak1 and c |
| bypass=1 | ff_cold | -0.0245 | 0.49979 | -9.021e-04 | 1.00039 | 15 | 10.9 | +0.0000 | +4.7e-04 | -9.1e-04 | +3.8e-03 | no, leak1 and c |
| trtol=14 bypass=1 | tt | -0.0486 | 0.49965 | -4.254e-04 | 1.00023 | 15 | 6.0 | -0.0241 | +2.2e-04 | -4.8e-04 | +2.6e-03 | no, code and leak1 and c |
| trtol=14 bypass=1 | ff_cold | -0.0122 | 0.49950 | -3.113e-04 | 0.99915 | 16 | 10.0 | +0.0123 | +1.8e-04 | -3.2e-04 | +2.6e-03 | no, leak1 and c |
| trtol=10 | tt | -0.0366 | 0.49956 | +3.784e-04 | 0.99985 | 16 | 8.1 | -0.0121 | +1.3e-04 | +3.2e-04 | +2.2e-03 | no, leak1 and c |
| trtol=10 | ff_cold | -0.0122 | 0.49966 | -8.772e-05 | 0.99853 | 16 | 16.2 | +0.0123 | +3.4e-04 | -9.3e-05 | +2.0e-03 | no, c |
| chgtol=1e-13 | tt | +0.1211 | 0.49706 | +5.987e-04 | 0.85169 | 42 | 6.0 | +0.1456 | -2.4e-03 | +5.4e-04 | -1.5e-01 | no, code and leak1 and c |
| chgtol=1e-13 | ff_cold | -0.0490 | 0.49962 | +2.638e-05 | 1.00152 | 15 | 16.5 | -0.0245 | +3.0e-04 | +2.1e-05 | +5.0e-03 | no, code and c |

## Options

| Options | CPU time over the deck's, tt | CPU time over the deck's, ff_cold | Acceptable |
|---|---|---|---|
| the deck's own | 1.00 | 1.00 | no |
| trtol=14 | 0.65 | 0.95 | no |
| bypass=1 | 0.72 | 0.67 | no |
| trtol=14 bypass=1 | 0.55 | 0.61 | no |
| trtol=10 | 0.74 | 0.99 | no |
| chgtol=1e-13 | 0.56 | 1.01 | no |

No option is acceptable.
