.subckt jurma_bias IB1 IB2 VCMI VCMIS VDDA VSSA

* BETA MULTIPLIER
XMN1 VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.4 l=4 m=10 mult=10 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ gm/ID 15 at L 4, 10 uA in ten 2.4 um units
XMN2 VBP VBN VRES VSSA sky130_fd_pr__nfet_01v8 w=2.4 l=4 m=40 mult=40 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ K = 4 as 40 units of XMN1's width, gm/ID 21 at L 4, 10 uA
XMP1 VBN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm/ID 14 at L 1, 10 uA, |Vsg| 1.2 V at ss, -40 C
XMP2 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMP1
XR1 VRES VSSA VSSA sky130_fd_pr__res_high_po w=1 l=18 $ 6.2 kOhm sets IREF to 10 uA, 62 mV drop

* START-UP
* The sense inverter takes VBN on both gates, so its pull-up is only weakly on once the core runs
* and draws about 0.1 uA instead of a full saturation current.
XMS1 START VBN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 0.12 uA at 1.8 V
XMS2 START VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outsinks XMS1 once IREF passes about 3 uA
XMS3 VBP START VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls VBP low from zero current, below 10 pA once started

* OTA BIAS SINKS
XMO1 IB1 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.4 l=4 m=10 mult=10 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ gm/ID 15 at L 4, 10 uA, Vdsat 0.11 V, still saturated with the pin at 0.35 V
XMO2 IB2 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.4 l=4 m=7 mult=7 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ gm/ID 15 at L 4, 7 uA in seven units

* VCMI DIVIDER
* VCMI is 2/8 of VDDA, 0.45 V at 1.8 V. It moves by 25 mV either way over the supply range but
* not with process or temperature. It was raised to keep OTA1's lvt pair saturated with a 1.0 V
* input common mode, from 0.2 to 0.4 V for ff_hot and to 0.45 V for fs, 85 C, 1.7 V.
XRD1 VDDA DIV1 VSSA sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm unit, 1.1 uA through the string
XRD2 DIV1 DIV2 VSSA sky130_fd_pr__res_high_po w=0.35 l=200 $ unit
XRD3 DIV2 DIV3 VSSA sky130_fd_pr__res_high_po w=0.35 l=200 $ unit
XRD4 DIV3 DIV4 VSSA sky130_fd_pr__res_high_po w=0.35 l=200 $ unit
XRD5 DIV4 DIV5 VSSA sky130_fd_pr__res_high_po w=0.35 l=200 $ unit
XRD6 DIV5 TAP VSSA sky130_fd_pr__res_high_po w=0.35 l=200 $ unit
XRD7 TAP DIV7 VSSA sky130_fd_pr__res_high_po w=0.35 l=200 $ unit
XRD8 DIV7 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=200 $ two units of eight, 0.45 V at 1.8 V

* VCMI BUFFER
* The follower senses its output through VCMIS, which the level above ties to VCMI at the load. The
* separate pin lets a bench break the loop there.
* The input pair is lvt because its gates sit at 0.45 V and a standard pfet leaves the tail no room at ss, -40 C.
XMT TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 13 at L 1, 2 uA from VBP
XMA1 MIRROR TAP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 11 at L 4, 1 uA, long for gain
XMA2 VCMI VCMIS TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMA1
XMA3 MIRROR MIRROR VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 22 at L 4, keeps MIRROR near the 0.45 V output
XMA4 VCMI MIRROR VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMA3, sinks up to 2 uA

* VCMI DECOUPLING
XC1 VCMI VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, takes the top-plate charge in PHI1
XC2 VCMI VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* WIRE LOADS
CWVBN VBN VSSA 5f $ 50 um to the sinks and the start-up
CWVBP VBP VSSA 4f $ 40 um
CWRES VRES VSSA 1f
CWSTART START VSSA 1f
CWIB1 IB1 VSSA 2f $ 20 um to the block edge
CWIB2 IB2 VSSA 2f
CWVCMI VCMI VSSA 5f $ 50 um across the capacitors
CWTAP TAP VSSA 2f
CWTAIL TAIL VSSA 1f
CWMIRROR MIRROR VSSA 1f
.ends jurma_bias
