.subckt rcref_bias vdda vss en vcm vcmo ib_int

* enable inverter
xinvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic level only
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic level only

* beta multiplier core
xn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit, near weak inversion
xn2a pdiode nbias nsrc vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, k = 4
xn2b pdiode nbias nsrc vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, k = 4
xn2c pdiode nbias nsrc vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, k = 4
xn2d pdiode nbias nsrc vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, k = 4
xrs nsrc vss vss sky130_fd_pr__res_high_po w=0.69 l=55 $ sets 2 ua
xp3 nbias pdiode vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low lambda
xp4 pdiode pdiode vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low lambda

* start-up, fires whenever the core is dead
* pdiode rises toward vdda when the core stops, with en high too, so the
* stack on pdiode pulls sense down and the kick fires again. While the core
* runs, pdiode sits too low for the stack to beat the quarter copy.
xpen kick enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xpst nbias sense kick vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ limits the kick
xp5 sense pdiode vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter copy lifts sense
xdead1 sense pdiode dead1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three in series, under 60 na at ff
xdead2 dead1 pdiode dead2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l = 20 fails the ss operating point
xdead3 dead2 pdiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l = 20 fails the ss operating point
xnrs sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
cwsense sense vss 2f $ estimated wire load

* power-down
xpdp pdiode en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xpdn nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only

* integrator bias
xpib ib_int pdiode vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of xp4

* common-mode references
xpcm vcm pdiode vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of xp4
xrtop vcm vcmo vss sky130_fd_pr__res_high_po w=0.35 l=50 $ sets vcm above vcmo
xrbot vcmo nref vss sky130_fd_pr__res_high_po w=0.35 l=135 $ sets vcmo above nref
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tracks the input pair vt
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pf, bridge common-mode charge
xccmo vcmo vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pf, keeps vcmo quiet
cwvcm vcm vss 10f $ estimated wire load
cwvcmo vcmo vss 5f $ estimated wire load
cwpd pdiode vss 5f $ estimated wire load

.ends rcref_bias
