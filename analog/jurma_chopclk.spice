.subckt jurma_chopclk CLK CLKB CHI CHBI CH CHN CHB CHBN VDDA VSSA

* TOGGLE
* A static master-slave flip-flop with its inverted output fed back, so the chopper changes state at
* every rising edge of CLK. The master is transparent while CLK is low.
XTMN MA CLKB SA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum transmission gate
XTMP MA CLK SA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XIMN MB MA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XIMP MB MA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XKMN MK MB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, L 1 so the input gate overrides it
XKMP MK MB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XFMN MA CLK MK VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper closes while the master holds
XFMP MA CLKB MK VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XFMN
XTSN SA CLK MB VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave transparent while CLK is high
XTSP SA CLKB MB VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTSN
XISN SB SA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XISP SB SA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XKSN SK SB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XKSP SK SB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XFSN SA CLKB SK VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper closes while the slave holds
XFSP SA CLK SK VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XFSN

* PHASES
* Each input phase (CHI, CHBI) is the NOR of the flip-flop state and the other output phase, and
* each output phase (CH with CHN, CHB with CHBN) follows its input phase through two inverters.
* So the input switches open before the output switches and close before them, and nothing of
* either side is closed in both states at once. The summing nodes are then switched while they
* are quiet, before the output swap kicks them through Ci1.
XNAP1 NA SA VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=6.7 ps=6.7 $ series pair, four times the nfet
XNAP2 CHI CHB NA VDDA sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=6.7 ps=6.7 $ as XNAP1
XNAN1 CHI SA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 30 fF of input switch gates and wire in about 0.5 ns
XNAN2 CHI CHB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNAN1
XDANN CHN CHI VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weaker than the pfet, so that CHN falls (output pfets close) 0.1 ns or more after CHI has closed the input switches at ff_cold
XDANP CHN CHI VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns edge into the 100 fF of four pfet gates as the input switches open
XDAPN CH CHN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of nfet gates and wire
XDAPP CH CHN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
XNBP1 NB SB VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=6.7 ps=6.7 $ as XNAP1
XNBP2 CHBI CH NB VDDA sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=6.7 ps=6.7 $ as XNAP1
XNBN1 CHBI SB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNAN1
XNBN2 CHBI CH VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNAN1
XDBNN CHBN CHBI VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XDANN
XDBNP CHBN CHBI VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XDANP
XDBPN CHB CHBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XDAPN
XDBPP CHB CHBN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XDAPP

* WIRE LOADS
CWMA MA VSSA 1f
CWMB MB VSSA 1f
CWSA SA VSSA 1f
CWSB SB VSSA 1f
CWNA NA VSSA 0.5f
CWNB NB VSSA 0.5f
.ends jurma_chopclk
