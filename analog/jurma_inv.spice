.subckt jurma_inv Y A VDDA VSSA
XN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four switch gates, 30 fF
XP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* WIRE LOADS
CWY Y VSSA 1f $ 10 um to the switch gates, which the caller loads
.ends jurma_inv
