.subckt jurma_mod INP INN VREFP VREFN VCM PHI1 PHI2 Y1 Y2 VDDA VSSA

* CLOCKS AND BIAS
XPH PHI1 PHI2 P1 P1B P1D P1DB P2 P2B P2D P2DB VDDA VSSA jurma_phases
XBIAS IB1 IB2 VCMI VCMI VDDA VSSA jurma_bias

* STAGE 1
XSC1 INP INN VREFP VREFN VCMI Y1 Y1B A1P A1N V1P V1N P1 P1D P1DB P2 P2D P2DB VDDA VSSA jurma_sc1
XCH1 A1P A1N G1P G1N O1P O1N V1P V1N CHI CHBI CH CHN CHB CHBN VDDA VSSA jurma_chop
XCK P1B P1 CHI CHBI CH CHN CHB CHBN VDDA VSSA jurma_chopclk
XOTA1 G1P G1N O1P O1N CMC1 VCM IB1 P1 P1B P2 P2B VDDA VSSA jurma_ota
XCMP1 V1P V1N P1D Y1 Y1B VDDA VSSA jurma_comparator

* STAGE 2
XSC2 V1P V1N VREFP VREFN VCM VCMI Y1 Y1B Y2 Y2B A2P A2N V2P V2N P1 P1D P1DB P2 P2D P2DB VDDA VSSA jurma_sc2
XOTA2 A2P A2N V2P V2N CMC2 VCM IB2 P1 P1B P2 P2B VDDA VSSA jurma_ota
XCMP2 V2P V2N P1 Y2 Y2B VDDA VSSA jurma_comparator

* WIRE LOADS
* 20 fF on every net between blocks
CWP1 P1 VSSA 20f
CWP1B P1B VSSA 20f
CWP1D P1D VSSA 20f
CWP1DB P1DB VSSA 20f
CWP2 P2 VSSA 20f
CWP2B P2B VSSA 20f
CWP2D P2D VSSA 20f
CWP2DB P2DB VSSA 20f
CWIB1 IB1 VSSA 20f
CWIB2 IB2 VSSA 20f
CWVCMI VCMI VSSA 20f
CWA1P A1P VSSA 20f
CWA1N A1N VSSA 20f
CWG1P G1P VSSA 20f
CWG1N G1N VSSA 20f
CWO1P O1P VSSA 20f
CWO1N O1N VSSA 20f
CWCHI CHI VSSA 20f
CWCHBI CHBI VSSA 20f
CWCH CH VSSA 20f
CWCHB CHB VSSA 20f
CWCHN CHN VSSA 20f
CWCHBN CHBN VSSA 20f
CWV1P V1P VSSA 20f
CWV1N V1N VSSA 20f
CWY1 Y1 VSSA 20f
CWY1B Y1B VSSA 20f
CWA2P A2P VSSA 20f
CWA2N A2N VSSA 20f
CWV2P V2P VSSA 20f
CWV2N V2N VSSA 20f
CWY2 Y2 VSSA 20f
CWY2B Y2B VSSA 20f
.ends jurma_mod
