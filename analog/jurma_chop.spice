.subckt jurma_chop AP AN GP GN OP ON VP VN CHI CHBI CH CHN CHB CHBN VDDA VSSA

* INPUT CHOPPER
* CHI high: GP from AP and GN from AN. CHBI high: crossed. The charge-transfer kick lifts the
* summing nodes to 0.77 V at ss_cold with INCM 0.8 V, where a standard nfet is cut off (5.5 kOhm at
* 0.75 V, 45 kOhm at 0.85 V at ss, -40 C, 1.7 V), so the switches are lvt, and the pair's gates
* draw no DC current. The stage-1 leak holds them to 4 um, because it grows by about 1e-4 per um
* of width at tt (6.3e-4 at 8 um, 1.6e-3 at 16 um). Each one moves 6.4 fC of gate charge per edge
* at ss_cold, twice the standard 2/0.15 nfet.
XIAP GP CHI AP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.26 kOhm at 0.45 V, 0.87 kOhm at 0.77 V, 2.2 kOhm at 0.85 V at ss_cold
XIAN GN CHI AN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XIAP
XIBP GP CHBI AN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XIAP, same size so the feedthrough of CHI and CHBI cancels
XIBN GN CHBI AP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XIAP

* OUTPUT CHOPPER
* V1 swings 0.56 to 1.24 V a side, so each switch is an lvt transmission gate. It sits inside the
* integrator loop. At ss, -40 C, 1.7 V it measures 0.13 kOhm at 0.45 V but 1.1 kOhm at 0.9 to 0.95 V,
* where V1 rests, against 0.29 kOhm at 0.9 V at tt.
* Each pfet takes the inverse of its own phase (CHN, CHBN), so that in the gap between the phases
* every switch is open.
XOAPN VP CH OP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two fingers of 4 um, twice the sampling gates of stage 1
XOAPP VP CHN OP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=4 mult=4 ad=0.58 as=0.87 pd=4.29 ps=6.435 $ four fingers of 4 um on shared diffusion, pfet_lvt L floor 0.35 um, 2x width for mobility
XOANN VN CH ON VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XOAPN
XOANP VN CHN ON VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=4 mult=4 ad=0.58 as=0.87 pd=4.29 ps=6.435 $ as XOAPP
XOBPN VP CHB ON VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XOAPN
XOBPP VP CHBN ON VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=4 mult=4 ad=0.58 as=0.87 pd=4.29 ps=6.435 $ as XOAPP
XOBNN VN CHB OP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XOAPN
XOBNP VN CHBN OP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=4 mult=4 ad=0.58 as=0.87 pd=4.29 ps=6.435 $ as XOAPP

.ends jurma_chop
