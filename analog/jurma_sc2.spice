.subckt jurma_sc2 V1P V1N VREFP VREFN VCM VCMI Y1 Y1B Y2 Y2B AP AN OUTP OUTN P1 P1D P1DB P2 P2D P2DB VDDA VSSA

* CAPACITORS
* Stage 1's 200 fF unit throughout. a2 = 0.25 with c = 1: Cs2v/Ci2 = a2/a1, Cs2y/Ci2 = Cs2d/Ci2 = a2
XCVP TOPP BVP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=2 mult=2 $ Cs2v 400 fF samples V1
XCVN TOPN BVN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=2 mult=2 $ Cs2v 400 fF
XCYP TOPP BYP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ Cs2y 200 fF subtracts y1
XCYN TOPN BYN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ Cs2y 200 fF
XCDP TOPP BDP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ Cs2d 200 fF, DAC of y2
XCDN TOPN BDN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ Cs2d 200 fF
XCIP AN OUTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=4 mult=4 $ Ci2 800 fF keeps V2 within 0.70 to 1.10 V
XCIN AP OUTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=4 mult=4 $ Ci2 800 fF

* V1 SAMPLING, LATE PHASE
XSVPN V1P P1D BVP VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of stage 1's, for half the capacitor
XSVPP V1P P1DB BVP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ V1 spans 0.45 to 1.3 V
XSVNN V1N P1D BVN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSVPN
XSVNP V1N P1DB BVN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XSVPP

* BOTTOM PLATES TO VCM
* Cs2v goes to VCM in PHI2; the DAC capacitors rest at VCM in PHI1
XMVPN VCM P2D BVP VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the V1 switch
XMVPP VCM P2DB BVP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the V1 switch
XMVNN VCM P2D BVN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the V1 switch
XMVNP VCM P2DB BVN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the V1 switch
XMYPN VCM P1D BYP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 200 fF at a fixed level
XMYPP VCM P1DB BYP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 200 fF at a fixed level
XMYNN VCM P1D BYN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMYPN
XMYNP VCM P1DB BYN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMYPP
XMDPN VCM P1D BDP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMYPN
XMDPP VCM P1DB BDP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMYPP
XMDNN VCM P1D BDN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMYPN
XMDNP VCM P1DB BDN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMYPP

* TOP PLATES
XTCP TOPP P1 VCMI VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.5 as in stage 1, 800 fF of top plates
XTCN TOPN P1 VCMI VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XTCP
XTSP TOPP P2 AN VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inside the OTA2 loop, 0.34 kOhm at 0.45 V but 2.1 kOhm at 0.75 V at ss_cold
XTSN TOPN P2 AP VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XTSP

* DAC SELECT GATES
XNY1U Y1UB P2D Y1 VDDA VSSA jurma_nand2
XIY1U Y1U Y1UB VDDA VSSA jurma_inv
XNY1D Y1DB P2D Y1B VDDA VSSA jurma_nand2
XIY1D Y1D Y1DB VDDA VSSA jurma_inv
XNY2U Y2UB P2D Y2 VDDA VSSA jurma_nand2
XIY2U Y2U Y2UB VDDA VSSA jurma_inv
XNY2D Y2DB P2D Y2B VDDA VSSA jurma_nand2
XIY2D Y2D Y2DB VDDA VSSA jurma_inv

* REFERENCE SWITCHES, LATE PHASE
* Y high puts VREFP on the P side, which lowers OUTP, the same sense as stage 1
XYPPN VREFP Y1U BYP VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with XYPPP 0.62 kOhm at VREFN and 1.7 kOhm at VREFP at ss_cold, 0.34 ns with 200 fF
XYPPP VREFP Y1UB BYP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VREFP at 1.3 V needs the pfet
XYNPN VREFN Y1D BYP VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XYPPN
XYNPP VREFN Y1DB BYP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XYPPP
XYNNN VREFN Y1U BYN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XYPPN
XYNNP VREFN Y1UB BYN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XYPPP
XYPNN VREFP Y1D BYN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XYPPN
XYPNP VREFP Y1DB BYN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XYPPP
XDPPN VREFP Y2U BDP VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XYPPN
XDPPP VREFP Y2UB BDP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XYPPP
XDNPN VREFN Y2D BDP VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XYPPN
XDNPP VREFN Y2DB BDP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XYPPP
XDNNN VREFN Y2U BDN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XYPPN
XDNNP VREFN Y2UB BDN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XYPPP
XDPNN VREFP Y2D BDN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XYPPN
XDPNP VREFP Y2DB BDN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XYPPP

* WIRE LOADS
CWTP TOPP VSSA 5f $ 50 um joining three top plates
CWTN TOPN VSSA 5f
CWVP BVP VSSA 10f $ Cs2v bottom plate and route
CWVN BVN VSSA 10f
CWYP BYP VSSA 6f
CWYN BYN VSSA 6f
CWDP BDP VSSA 6f
CWDN BDN VSSA 6f
CWAP AP VSSA 5f
CWAN AN VSSA 5f
CWOP OUTP VSSA 15f $ Ci2 bottom plate over substrate
CWON OUTN VSSA 15f
CWS1 Y1U VSSA 4f
CWS2 Y1UB VSSA 4f
CWS3 Y1D VSSA 4f
CWS4 Y1DB VSSA 4f
CWS5 Y2U VSSA 4f
CWS6 Y2UB VSSA 4f
CWS7 Y2D VSSA 4f
CWS8 Y2DB VSSA 4f
.ends jurma_sc2
