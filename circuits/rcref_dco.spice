.subckt rcref_dco vdda vss en c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 clk

* stage 1 sense with enable
xmp1a s1 n3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt and long, threshold near mid-rail, little crowbar
xmp1b s1 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pull-up
xmn1a s1 n3 e1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit crowbar on slow node
xmn1b e1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, adds little to the stack

* stage 1 odd inversion
xmp1m m1 s1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the stage 1 driver, long to cut leakage while disabled
xmn1m m1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sharpens sense edge, drives the stage 1 driver

* Stage 1 is stage 2 scaled by three: a third of its driver and resistor
* resistance, three times its node capacitance and three coarse units a
* step. Every node then keeps one waveform at every code, so the coarse step
* counted in fine steps stays a ratio of unit counts (36) over codes and
* corners.
* stage 1 driver and resistor
xmp1d d1 m1 vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three stage 2 drivers, see above
xmn1d d1 m1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three stage 2 drivers, see above
xr1 d1 n1 vss sky130_fd_pr__res_high_po_0p35 l=17.4 $ one segment of the stage 2 resistor, length places the code range over 0.9 to 1.1 times the null at ss and ff
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=6 $ with the fine bank at mid code, three times n2
cw1 n1 vss 4f $ estimated wire load

* stage 2
xmp2s s2 n1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt and long, threshold near mid-rail, little crowbar
xmn2s s2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit crowbar on slow node
xmp2d d2 s2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on-resistance well under ring resistor
xmn2d d2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on-resistance well under ring resistor
xr2a d2 r2a vss sky130_fd_pr__res_high_po_0p35 l=17.4 $ three stage 1 resistors
xr2b r2a r2b vss sky130_fd_pr__res_high_po_0p35 l=17.4 $ three stage 1 resistors
xr2c r2b n2 vss sky130_fd_pr__res_high_po_0p35 l=17.4 $ three stage 1 resistors
xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=19 $ node capacitance for 16.5 MHz at mid code
cw2 n2 vss 6f $ estimated wire load

* stage 3
xmp3s s3 n2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt and long, threshold near mid-rail, little crowbar
xmn3s s3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit crowbar on slow node
xmp3d d3 s3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on-resistance well under ring resistor
xmn3d d3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on-resistance well under ring resistor
xr3a d3 r3a vss sky130_fd_pr__res_high_po_0p35 l=17.4 $ three stage 1 resistors
xr3b r3a r3b vss sky130_fd_pr__res_high_po_0p35 l=17.4 $ three stage 1 resistors
xr3c r3b n3 vss sky130_fd_pr__res_high_po_0p35 l=17.4 $ three stage 1 resistors
xc3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=19 $ node capacitance for 16.5 MHz at mid code
cw3 n3 vss 4f $ estimated wire load

* coarse code inverters
xmpc0 gc0 c0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmnc0 gc0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmpc1 gc1 c1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmnc1 gc1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmpc2 gc2 c2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmnc2 gc2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmpc3 gc3 c3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmnc3 gc3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* bank retiming
* Each node's bank gates follow the code only while that node is low and a
* crossing away from its next edge, so a code change never moves a node near
* its threshold. A keeper, enabled only while the window is shut, holds each
* gate between windows, because a floating gate of an off switch is lifted
* by its plate's swing. The windows
* stay open while disabled, so the code reaches the banks and the precharge
* before the ring starts.
xopen1 d1 d3 en vss vss vdda vdda open1 sky130_fd_sc_hd__o21ai_1 $ n1: from n2 falling to n3 falling
xopen2 m1 d2 en vss vss vdda vdda open2 sky130_fd_sc_hd__o21ai_1 $ n2: from n3 falling to n1 rising
xinvd2 d2 vss vss vdda vdda d2b sky130_fd_sc_hd__inv_1
xopen3 d2b d3 en vss vss vdda vdda open3 sky130_fd_sc_hd__o21ai_1 $ n3: from n1 rising to n2 rising
xshut1 open1 vss vss vdda vdda shut1 sky130_fd_sc_hd__inv_1
xshut2 open2 vss vss vdda vdda shut2 sky130_fd_sc_hd__inv_1
xshut3 open3 vss vss vdda vdda shut3 sky130_fd_sc_hd__inv_1

* coarse gates of n1
xmtc10n gc0 open1 q1c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtc10p gc0 shut1 q1c0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmkc10a q1c0b q1c0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc10b q1c0b q1c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc10c q1c0u q1c0b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkc10d q1c0 open1 q1c0u vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc10e q1c0 shut1 q1c0v vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc10f q1c0v q1c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmtc11n gc1 open1 q1c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtc11p gc1 shut1 q1c1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmkc11a q1c1b q1c1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc11b q1c1b q1c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc11c q1c1u q1c1b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkc11d q1c1 open1 q1c1u vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc11e q1c1 shut1 q1c1v vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc11f q1c1v q1c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmtc12n gc2 open1 q1c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtc12p gc2 shut1 q1c2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmkc12a q1c2b q1c2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc12b q1c2b q1c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc12c q1c2u q1c2b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkc12d q1c2 open1 q1c2u vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc12e q1c2 shut1 q1c2v vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc12f q1c2v q1c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmtc13n gc3 open1 q1c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtc13p gc3 shut1 q1c3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmkc13a q1c3b q1c3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc13b q1c3b q1c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc13c q1c3u q1c3b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkc13d q1c3 open1 q1c3u vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc13e q1c3 shut1 q1c3v vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc13f q1c3v q1c3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper

* coarse gates of n2
xmtc20n gc0 open2 q2c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtc20p gc0 shut2 q2c0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmkc20a q2c0b q2c0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc20b q2c0b q2c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc20c q2c0u q2c0b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkc20d q2c0 open2 q2c0u vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc20e q2c0 shut2 q2c0v vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc20f q2c0v q2c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmtc21n gc1 open2 q2c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtc21p gc1 shut2 q2c1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmkc21a q2c1b q2c1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc21b q2c1b q2c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc21c q2c1u q2c1b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkc21d q2c1 open2 q2c1u vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc21e q2c1 shut2 q2c1v vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc21f q2c1v q2c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmtc22n gc2 open2 q2c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtc22p gc2 shut2 q2c2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmkc22a q2c2b q2c2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc22b q2c2b q2c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc22c q2c2u q2c2b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkc22d q2c2 open2 q2c2u vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc22e q2c2 shut2 q2c2v vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc22f q2c2v q2c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmtc23n gc3 open2 q2c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtc23p gc3 shut2 q2c3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmkc23a q2c3b q2c3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc23b q2c3b q2c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc23c q2c3u q2c3b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkc23d q2c3 open2 q2c3u vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc23e q2c3 shut2 q2c3v vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc23f q2c3v q2c3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper

* coarse gates of n3
xmtc30n gc0 open3 q3c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtc30p gc0 shut3 q3c0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmkc30a q3c0b q3c0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc30b q3c0b q3c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc30c q3c0u q3c0b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkc30d q3c0 open3 q3c0u vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc30e q3c0 shut3 q3c0v vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc30f q3c0v q3c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmtc31n gc1 open3 q3c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtc31p gc1 shut3 q3c1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmkc31a q3c1b q3c1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc31b q3c1b q3c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc31c q3c1u q3c1b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkc31d q3c1 open3 q3c1u vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc31e q3c1 shut3 q3c1v vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc31f q3c1v q3c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmtc32n gc2 open3 q3c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtc32p gc2 shut3 q3c2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmkc32a q3c2b q3c2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc32b q3c2b q3c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc32c q3c2u q3c2b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkc32d q3c2 open3 q3c2u vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc32e q3c2 shut3 q3c2v vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc32f q3c2v q3c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmtc33n gc3 open3 q3c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtc33p gc3 shut3 q3c3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmkc33a q3c3b q3c3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc33b q3c3b q3c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc33c q3c3u q3c3b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkc33d q3c3 open3 q3c3u vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc33e q3c3 shut3 q3c3v vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkc33f q3c3v q3c3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper

* fine gates
xmtf0n gf0 open1 qf0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtf0p gf0 shut1 qf0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmkf0a qf0b qf0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkf0b qf0b qf0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkf0c qf0u qf0b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkf0d qf0 open1 qf0u vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkf0e qf0 shut1 qf0v vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkf0f qf0v qf0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmtf1n gf1 open1 qf1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtf1p gf1 shut1 qf1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmkf1a qf1b qf1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkf1b qf1b qf1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkf1c qf1u qf1b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkf1d qf1 open1 qf1u vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkf1e qf1 shut1 qf1v vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkf1f qf1v qf1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmtf2n gf2 open1 qf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtf2p gf2 shut1 qf2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmkf2a qf2b qf2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkf2b qf2b qf2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkf2c qf2u qf2b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkf2d qf2 open1 qf2u vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkf2e qf2 shut1 qf2v vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkf2f qf2v qf2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmtf3n gf3 open1 qf3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtf3p gf3 shut1 qf3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmkf3a qf3b qf3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkf3b qf3b qf3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkf3c qf3u qf3b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkf3d qf3 open1 qf3u vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkf3e qf3 shut1 qf3v vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkf3f qf3v qf3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmtf4n gf4 open1 qf4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtf4p gf4 shut1 qf4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmkf4a qf4b qf4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkf4b qf4b qf4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkf4c qf4u qf4b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkf4d qf4 open1 qf4u vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkf4e qf4 shut1 qf4v vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkf4f qf4v qf4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmtf5n gf5 open1 qf5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtf5p gf5 shut1 qf5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmkf5a qf5b qf5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkf5b qf5b qf5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkf5c qf5u qf5b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkf5d qf5 open1 qf5u vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkf5e qf5 shut1 qf5v vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkf5f qf5v qf5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper

* hold capacitors on the retimed bank gates: 20 fF each sets the gate's edge
* through the pass gate to about 1 ns and holds the gate against the plate's
* 1.4 V swing through the switch overlap (under 3 fF), and it keeps each
* gate's charge above the simulator's charge tolerance, so a long time step
* cannot land the keeper in its other state
xch1c0 q1c0 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above
xch1c1 q1c1 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above
xch1c2 q1c2 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above
xch1c3 q1c3 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above
xch2c0 q2c0 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above
xch2c1 q2c1 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above
xch2c2 q2c2 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above
xch2c3 q2c3 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above
xch3c0 q3c0 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above
xch3c1 q3c1 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above
xch3c2 q3c2 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above
xch3c3 q3c3 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above
xchf0 qf0 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above
xchf1 qf1 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above
xchf2 qf2 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above
xchf3 qf3 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above
xchf4 qf4 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above
xchf5 qf5 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above

* a switched-out bottom plate is precharged to vdda while disabled, so it starts
* level with its node and never swings below ground to forward-bias the switch drain

* coarse bank on n1
xcc10 n1 bc10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 $ copies of the 2 um unit, exactly binary
xcc11 n1 bc11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=6 $ copies of the 2 um unit, exactly binary
xcc12 n1 bc12 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=12 $ copies of the 2 um unit, exactly binary
xcc13 n1 bc13 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=24 $ copies of the 2 um unit, exactly binary
xmsc10 bc10 q1c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsc11 bc11 q1c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsc12 bc12 q1c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsc13 bc13 q1c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmqc10 bc10 en hc10 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while running, scaled with unit count
xmhc10 hc10 q1c0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while disabled
xmqc11 bc11 en hc11 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while running, scaled with unit count
xmhc11 hc11 q1c1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while disabled
xmqc12 bc12 en hc12 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while running, scaled with unit count
xmhc12 hc12 q1c2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while disabled
xmqc13 bc13 en hc13 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while running, scaled with unit count
xmhc13 hc13 q1c3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while disabled

* coarse bank on n2
xcc20 n2 bc20 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ copies of the 2 um unit, exactly binary
xcc21 n2 bc21 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ copies of the 2 um unit, exactly binary
xcc22 n2 bc22 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ copies of the 2 um unit, exactly binary
xcc23 n2 bc23 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ copies of the 2 um unit, exactly binary
xmsc20 bc20 q2c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsc21 bc21 q2c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsc22 bc22 q2c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsc23 bc23 q2c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmqc20 bc20 en hc20 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while running, scaled with unit count
xmhc20 hc20 q2c0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while disabled
xmqc21 bc21 en hc21 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while running, scaled with unit count
xmhc21 hc21 q2c1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while disabled
xmqc22 bc22 en hc22 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while running, scaled with unit count
xmhc22 hc22 q2c2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while disabled
xmqc23 bc23 en hc23 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while running, scaled with unit count
xmhc23 hc23 q2c3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while disabled

* coarse bank on n3
xcc30 n3 bc30 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ copies of the 2 um unit, exactly binary
xcc31 n3 bc31 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ copies of the 2 um unit, exactly binary
xcc32 n3 bc32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ copies of the 2 um unit, exactly binary
xcc33 n3 bc33 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ copies of the 2 um unit, exactly binary
xmsc30 bc30 q3c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsc31 bc31 q3c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsc32 bc32 q3c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsc33 bc33 q3c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmqc30 bc30 en hc30 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while running, scaled with unit count
xmhc30 hc30 q3c0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while disabled
xmqc31 bc31 en hc31 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while running, scaled with unit count
xmhc31 hc31 q3c1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while disabled
xmqc32 bc32 en hc32 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while running, scaled with unit count
xmhc32 hc32 q3c2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while disabled
xmqc33 bc33 en hc33 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while running, scaled with unit count
xmhc33 hc33 q3c3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while disabled

* Fine bank on n1. Three units from each unit's bottom plate to vss leave a
* quarter of the unit switched, so a fine step is a twelfth of a coarse unit
* on n2. A switched-out plate swings a quarter of n1's swing and stays inside
* the rails.
xmpf0 gf0 f0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmnf0 gf0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmpf1 gf1 f1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmnf1 gf1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmpf2 gf2 f2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmnf2 gf2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmpf3 gf3 f3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmnf3 gf3 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmpf4 gf4 f4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmnf4 gf4 f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmpf5 gf5 f5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmnf5 gf5 f5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xcf0 n1 bf0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ copies of the 2 um unit, exactly binary
xgf0 bf0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 $ three units a fine unit
xcf1 n1 bf1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ copies of the 2 um unit, exactly binary
xgf1 bf1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=6 $ three units a fine unit
xcf2 n1 bf2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ copies of the 2 um unit, exactly binary
xgf2 bf2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=12 $ three units a fine unit
xcf3 n1 bf3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ copies of the 2 um unit, exactly binary
xgf3 bf3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=24 $ three units a fine unit
xcf4 n1 bf4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ copies of the 2 um unit, exactly binary
xgf4 bf4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=48 $ three units a fine unit
xcf5 n1 bf5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32 $ copies of the 2 um unit, exactly binary
xgf5 bf5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=96 $ three units a fine unit
xmsf0 bf0 qf0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsf1 bf1 qf1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsf2 bf2 qf2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsf3 bf3 qf3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsf4 bf4 qf4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsf5 bf5 qf5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmqf0 bf0 en hf0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while running, scaled with unit count
xmhf0 hf0 qf0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while disabled
xmqf1 bf1 en hf1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while running, scaled with unit count
xmhf1 hf1 qf1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while disabled
xmqf2 bf2 en hf2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while running, scaled with unit count
xmhf2 hf2 qf2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while disabled
xmqf3 bf3 en hf3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while running, scaled with unit count
xmhf3 hf3 qf3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while disabled
xmqf4 bf4 en hf4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while running, scaled with unit count
xmhf4 hf4 qf4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while disabled
xmqf5 bf5 en hf5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while running, scaled with unit count
xmhf5 hf5 qf5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while disabled

* clock buffer
xmpk1 k1 m1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on m1
xmnk1 k1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on m1
xmpk2 clk k1 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sub-ns edges into 30 fF, long to cut leakage while disabled
xmnk2 clk k1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sub-ns edges into 30 fF
cwk clk vss 5f $ estimated wire load

.ends rcref_dco
