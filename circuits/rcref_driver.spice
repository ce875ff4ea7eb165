.subckt rcref_driver vdda vss clk en drv_d chin_d chout_d dp dn chin chinb chout choutb

* retiming on one clock net
xffdrv clk drv_d vss vss vdda vdda qdrv sky130_fd_sc_hd__dfxtp_1
xffchin clk chin_d vss vss vdda vdda qchin sky130_fd_sc_hd__dfxtp_1
xffchout clk chout_d vss vss vdda vdda qchout sky130_fd_sc_hd__dfxtp_1
cwclk clk vss 5f $ estimated wire load

* drv true and complement
xdrvbn drvbuf qdrv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unloads the flip-flop
xdrvbp drvbuf qdrv vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unloads the flip-flop
xdrvgn drvt drvbuf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fo4 into the nand
xdrvgp drvt drvbuf vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fo4 into the nand
xdrvtn drvc vdda drvbuf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay matched to the inverter
xdrvtp drvc vss drvbuf vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay matched to the inverter
cwbufdrv drvbuf vss 2f $ estimated wire load
xdrvkn1 drvc drvt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns the crossings
xdrvkp1 drvc drvt vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns the crossings
xdrvkn2 drvt drvc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns the crossings
xdrvkp2 drvt drvc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns the crossings
cwdrvt drvt vss 2f $ estimated wire load
cwdrvc drvc vss 2f $ estimated wire load

* drive gating, parks dp and dn low
xdrvatn1 drvgt drvt drvst vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fo4 into the output
xdrvatn2 drvst en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fo4 into the output
xdrvatp1 drvgt drvt vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fo4 into the output
xdrvatp2 drvgt en vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fo4 into the output
xdrvacn1 drvgc drvc drvsc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fo4 into the output
xdrvacn2 drvsc en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fo4 into the output
xdrvacp1 drvgc drvc vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fo4 into the output
xdrvacp2 drvgc en vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fo4 into the output

* drv outputs
xdrvon dp drvgt vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rout under 150 ohm
xdrvop dp drvgt vdda vdda sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ rout under 150 ohm
xdrvobn dn drvgc vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rout under 150 ohm
xdrvobp dn drvgc vdda vdda sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ rout under 150 ohm
cwdp dp vss 10f $ estimated wire load
cwdn dn vss 10f $ estimated wire load

* chin true and complement
xchinbn chinbuf qchin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unloads the flip-flop
xchinbp chinbuf qchin vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unloads the flip-flop
xchingn chint chinbuf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fo4 into the nand
xchingp chint chinbuf vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fo4 into the nand
xchintn chinc vdda chinbuf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay matched to the inverter
xchintp chinc vss chinbuf vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay matched to the inverter
cwbufchin chinbuf vss 2f $ estimated wire load
xchinkn1 chinc chint vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns the crossings
xchinkp1 chinc chint vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns the crossings
xchinkn2 chint chinc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns the crossings
xchinkp2 chint chinc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns the crossings
cwchint chint vss 2f $ estimated wire load
cwchinc chinc vss 2f $ estimated wire load

* gating, parks the chopper clocks low
xchinatn1 chingt chint chinst vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fo4 into the output
xchinatn2 chinst en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fo4 into the output
xchinatp1 chingt chint vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fo4 into the output
xchinatp2 chingt en vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fo4 into the output
xchinacn1 chingc chinc chinsc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fo4 into the output
xchinacn2 chinsc en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fo4 into the output
xchinacp1 chingc chinc vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fo4 into the output
xchinacp2 chingc en vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fo4 into the output

* chin outputs
xchinon chin chingt vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as dp for equal delay
xchinop chin chingt vdda vdda sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ same as dp for equal delay
xchinobn chinb chingc vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as dp for equal delay
xchinobp chinb chingc vdda vdda sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ same as dp for equal delay
cwchin chin vss 10f $ estimated wire load
cwchinb chinb vss 10f $ estimated wire load

* chout true and complement
xchoutbn choutbuf qchout vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unloads the flip-flop
xchoutbp choutbuf qchout vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unloads the flip-flop
xchoutgn choutt choutbuf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fo4 into the nand
xchoutgp choutt choutbuf vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fo4 into the nand
xchouttn choutc vdda choutbuf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay matched to the inverter
xchouttp choutc vss choutbuf vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay matched to the inverter
cwbufchout choutbuf vss 2f $ estimated wire load
xchoutkn1 choutc choutt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns the crossings
xchoutkp1 choutc choutt vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns the crossings
xchoutkn2 choutt choutc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns the crossings
xchoutkp2 choutt choutc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns the crossings
cwchoutt choutt vss 2f $ estimated wire load
cwchoutc choutc vss 2f $ estimated wire load

* gating, parks the chopper clocks low
xchoutatn1 choutgt choutt choutst vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fo4 into the output
xchoutatn2 choutst en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fo4 into the output
xchoutatp1 choutgt choutt vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fo4 into the output
xchoutatp2 choutgt en vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fo4 into the output
xchoutacn1 choutgc choutc choutsc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fo4 into the output
xchoutacn2 choutsc en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fo4 into the output
xchoutacp1 choutgc choutc vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fo4 into the output
xchoutacp2 choutgc en vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fo4 into the output

* chout outputs
xchouton chout choutgt vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as dp for equal delay
xchoutop chout choutgt vdda vdda sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ same as dp for equal delay
xchoutobn choutb choutgc vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as dp for equal delay
xchoutobp choutb choutgc vdda vdda sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ same as dp for equal delay
cwchout chout vss 10f $ estimated wire load
cwchoutb choutb vss 10f $ estimated wire load

.ends rcref_driver
