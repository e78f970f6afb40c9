.subckt jurma_sc1 INP INN VREFP VREFN VCMI Y1 Y1B AP AN OUTP OUTN P1 P1D P1DB P2 P2D P2DB VDDA VSSA

* CAPACITORS
* One 200 fF unit (2 fF/um2 with 0.15 um edge growth) for all four, so that a1 = 0.5 is a count
* of units and the common-centroid array is what is simulated
XCSP TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=4 mult=4 $ Cs1 800 fF, kT/C 20 uV in band at 85 C
XCSN TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=4 mult=4 $ Cs1 800 fF
XCIP AN OUTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=8 mult=8 $ Ci1 1.6 pF, twice Cs1
XCIN AP OUTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=8 mult=8 $ Ci1 1.6 pF

* INPUT SAMPLING, LATE PHASE
* lvt gates pass 0.4 to 1.4 V at ss, -40 C, 1.7 V. 4/0.15 and 8/0.35 measure 0.26 kOhm at 0.45 V,
* 2.2 kOhm at 0.9 to 0.95 V and 0.8 kOhm at 1.3 V there, and at most 0.96 kOhm at tt.
XSIPN INP P1D BOTP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ at worst under half the CTIA's 5 kOhm
XSIPP INP P1DB BOTP VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet_lvt L floor 0.35 um, 2x width for mobility
XSINN INN P1D BOTN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XSIPN
XSINP INN P1DB BOTN VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XSIPP

* TOP PLATES TO VCMI, EARLY PHASE
* standard nfet with L 0.5 so the summing-node kick below ground leaks little through it
XTCP TOPP P1 VCMI VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.7 kOhm at 0.45 V at ss_cold, tau 1.3 ns with Cs1
XTCN TOPN P1 VCMI VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XTCP

* TOP PLATES TO THE SUMMING NODES, EARLY PHASE
* Cs1 on INP feeds AN, whose Ci1 goes to OUTP, so V1 = OUTP - OUTN follows INP - INN
XTSP TOPP P2 AN VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.34 kOhm at 0.45 V but 2.1 kOhm at 0.75 V at ss_cold, against the OTA loop's 10 ns tau
XTSN TOPN P2 AP VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XTSP

* DAC SELECT GATES
* UP = P2D and Y1 puts VREFP on the INP side, DOWN = P2D and Y1B puts VREFN there. The gates are
* drawn inside the cell, so they are transistors here rather than jurma_nand2 and jurma_inv.
XGUPNA UPB P2D UPM VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice minimum
XGUPNB UPM Y1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XGUPPA UPB P2D VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 fF select line in under 1 ns
XGUPPB UPB Y1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XGUPPA
XGUPIN UP UPB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four switch gates, 30 fF
XGUPIP UP UPB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility
XGDNNA DOWNB P2D DNM VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XGUPNA
XGDNNB DNM Y1B VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XGUPNB
XGDNPA DOWNB P2D VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XGUPPA
XGDNPB DOWNB Y1B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XGUPPA
XGDNIN DOWN DOWNB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XGUPIN
XGDNIP DOWN DOWNB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XGUPIP

* REFERENCE SWITCHES, LATE PHASE
XRPPN VREFP UP BOTP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the input gates, VREFP settles through 100 Ohm
XRPPP VREFP UPB BOTP VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries VREFP at 1.3 V where the nfet is weak
XRNPN VREFN DOWN BOTP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries VREFN at 0.5 V
XRNPP VREFN DOWNB BOTP VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XRPPP
XRNNN VREFN UP BOTN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of XRNPN
XRNNP VREFN UPB BOTN VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror of XRNPP
XRPNN VREFP DOWN BOTN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of XRPPN
XRPNP VREFP DOWNB BOTN VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror of XRPPP

.ends jurma_sc1
