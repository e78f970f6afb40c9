# Whole-modulator sweep

These are the `mod_dc` runs that CI leaves out. At ff_cold and ss_hot the whole DC window is run at -0.5, 0 and +0.5 FS with a 0.9 V input common mode, and at ss_cold and ff_hot both ends of the input common-mode range (0.8 and 1.0 V) at -0.5 and +0.5 FS. The stage fit cannot separate v1 from y1 at 0 FS, where stage 1 idles at fs/2, so it is refused there.

The runs were made by `make sweep` at commit 06b85d2, at most 7 at once. The CPU time is that of `signoff sim` and every process it started, the post script among them.

| Corner | Level (FS) | Input CM (V) | DC code error (%FS) | Summing node min (V) | Summing node max (V) | leak1 | a1 | Code of 1/c | Residual 1 (FS) | Residual 2 (FS) | Power (uW) | CPU (min) | Note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | -0.5 | 0.9 | +0.0122 | 0.184 | 0.720 | +1.50e-04 | 0.49966 | 16 | 4.96e-05 | 1.07e-04 | 478 | 19.0 |  |
| ff_cold | 0 | 0.9 | +0.0122 | 0.288 | 0.642 | refused | refused | refused | refused | refused | 479 | 19.6 | stage fit refused |
| ff_cold | +0.5 | 0.9 | +0.0000 | 0.187 | 0.718 | +4.76e-04 | 0.49955 | 16 | 4.37e-05 | 8.84e-05 | 478 | 19.0 |  |
| ss_hot | -0.5 | 0.9 | +0.0122 | 0.125 | 0.679 | +6.20e-05 | 0.49945 | 16 | 1.02e-04 | 7.91e-05 | 411 | 10.9 |  |
| ss_hot | 0 | 0.9 | +0.0245 | 0.229 | 0.591 | refused | refused | refused | refused | refused | 412 | 11.3 | stage fit refused |
| ss_hot | +0.5 | 0.9 | -0.0122 | 0.124 | 0.682 | +1.51e-04 | 0.49939 | 16 | 1.15e-04 | 7.85e-05 | 411 | 10.9 |  |
| ss_cold | -0.5 | 0.8 | +0.0367 | 0.196 | 0.756 | +3.05e-04 | 0.49943 | 16 | 1.24e-04 | 1.26e-04 | 296 | 12.4 |  |
| ss_cold | +0.5 | 0.8 | +0.0000 | 0.195 | 0.756 | +1.29e-04 | 0.49955 | 16 | 1.01e-04 | 1.50e-04 | 296 | 13.1 |  |
| ss_cold | -0.5 | 1.0 | -0.0122 | 0.007 | 0.592 | +1.95e-04 | 0.49954 | 16 | 8.29e-05 | 1.46e-04 | 296 | 13.2 |  |
| ss_cold | +0.5 | 1.0 | +0.0000 | 0.003 | 0.595 | +3.45e-04 | 0.49942 | 16 | 1.04e-04 | 1.17e-04 | 296 | 13.3 |  |
| ff_hot | -0.5 | 0.8 | +0.0122 | 0.303 | 0.810 | +4.54e-04 | 0.49926 | 16 | 8.51e-05 | 1.47e-04 | 663 | 12.0 | rows missed at this corner: power |
| ff_hot | +0.5 | 0.8 | +0.0000 | 0.303 | 0.812 | +4.43e-04 | 0.49924 | 16 | 7.99e-05 | 1.43e-04 | 663 | 11.9 | rows missed at this corner: power |
| ff_hot | -0.5 | 1.0 | +0.0122 | 0.113 | 0.625 | +5.18e-04 | 0.49898 | 16 | 8.60e-05 | 1.60e-04 | 664 | 11.5 | rows missed at this corner: power |
| ff_hot | +0.5 | 1.0 | -0.0245 | 0.112 | 0.627 | +7.72e-04 | 0.49879 | 16 | 1.34e-04 | 2.05e-04 | 664 | 11.6 | rows missed at this corner: power |
