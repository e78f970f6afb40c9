.subckt jurma_chop AP AN GP GN OP ON VP VN CHI CHBI CH CHN CHB CHBN VDDA VSSA

* INPUT CHOPPER
* CHI high: GP from AP and GN from AN. CHBI high: crossed. The summing nodes sit at 0.3 to 0.5 V, so
* plain nfets pass them, and the pair's gates draw no DC current.
XIAP GP CHI AP VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 kOhm into the pair's 0.5 pF, pole near 500 MHz
XIAN GN CHI AN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XIAP
XIBP GP CHBI AN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XIAP, same size so the feedthrough of CHI and CHBI cancels
XIBN GN CHBI AP VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XIAP

* OUTPUT CHOPPER
* V1 swings 0.56 to 1.24 V a side, so each switch is an lvt transmission gate. It sits inside the
* integrator loop and is sized for about 0.2 kOhm, a pole near 400 MHz with the integrator load.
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
