* retimed bank gate: the code reaches q only while open is high, and a
* keeper holds q between windows, because a floating gate of an off switch
* is lifted by its plate's swing
.subckt rcref_dco_gate code open shut q vdda vss
xmtn code open q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtp code shut q vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmka qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
xmkc ku qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xmkd q open ku vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmke q shut kv vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper off while the window is open
xmkf kv qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
* 20 fF sets q's edge through the pass gate to about 1 ns, holds q against
* the plate's swing through the switch overlap (under 3 fF), and keeps q's
* charge above the simulator's charge tolerance, so a long time step cannot
* land the keeper in its other state
xch q vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF hold, see above
.ends rcref_dco_gate

* code sample: a pass gate onto 20 fF
.subckt rcref_dco_sample code open shut q vdda vss
xmtn code open q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmtp code shut q vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xch q vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF, holds the bit for half a period
.ends rcref_dco_sample

.subckt rcref_dco vdda vss en c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 clk

* The ring's period is the RC time of each node to the next sense threshold
* plus the inverters' own delay. Because no node settles within a period,
* inverter delay lengthens the period about 2.3 times as much as it would
* with full swings, so the chains are short and mostly lvt. The MOS capacitors
* on each node lose capacitance where the inverters slow down (high
* threshold, low supply) and hold the ring on the bridge over process,
* temperature and supply (doc/failures/dco-tracking.rst).

* stage 1 sense with enable
xmp1a s1 n3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold near mid-rail with the nfet below
xmp1b s1 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pull-up
xmn1a s1 n3 e1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gain at mid-rail down to ss, -40 C and 1.62 V
xmn1b e1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, adds little to the stack

* stage 1 driver
xmp1m m1 s1 vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ standard threshold and long, off and leaking little while disabled
xmn1m m1 s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, fanout of six into the driver
xmp1d d1 m1 vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ on-resistance about 2% of the stage resistor at ss
xmn1d d1 m1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ on-resistance about 2% of the stage resistor at ss

* Stage 1 is stage 2 scaled by four: a quarter of its resistance, four
* times its node capacitance and four coarse units a step. Every node then
* keeps one waveform at every code and corner, so the coarse step counted in
* fine steps stays a ratio of unit counts (36), and every node capacitor is
* made of the bank's 2 um unit for the same reason.
xr1 d1 n1 vss sky130_fd_pr__res_high_po_0p35 l=11.9 $ one segment of the stage 2 resistor
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=18 $ with the fine bank's fixed part, four times n2 at mid code
xmc1 vss n1 vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ four times n2's
xmd1 vdda n1 vdda vdda sky130_fd_pr__pfet_01v8 w=9 l=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ four times n2's
cw1 n1 vss 4f $ estimated wire load

* stage 2
xmp2s s2 n1 h2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1 sense
xmp2h h2 en_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ header, off while disabled, because the lvt sense pfet leaks 67 nA at ff
xmn2s s2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1 sense
xmp2a a2 s2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the sense
xmn2a a2 s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the sense
xmp2b b2 a2 vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ standard threshold and long, off and leaking little while disabled
xmn2b b2 a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, fanout of three
xmp2d d2 b2 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ on-resistance about 1.5% of the stage resistor at ss
xmn2d d2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance about 1.5% of the stage resistor at ss
xr2a d2 r2a vss sky130_fd_pr__res_high_po_0p35 l=11.9 $ four stage 1 resistors
xr2b r2a r2b vss sky130_fd_pr__res_high_po_0p35 l=11.9 $ four stage 1 resistors
xr2c r2b r2c vss sky130_fd_pr__res_high_po_0p35 l=11.9 $ four stage 1 resistors
xr2d r2c n2 vss sky130_fd_pr__res_high_po_0p35 l=11.9 $ four stage 1 resistors
xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ with the bank, sets the range
xmc2 vss n2 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=3 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ tracking, see above
xmd2 vdda n2 vdda vdda sky130_fd_pr__pfet_01v8 w=2.25 l=3 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ tracking, see above
cw2 n2 vss 6f $ estimated wire load

* stage 3
xmp3s s3 n2 h3 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1 sense
xmp3h h3 en_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ header, off while disabled, because the lvt sense pfet leaks 67 nA at ff
xmn3s s3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1 sense
xmp3a a3 s3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the sense
xmn3a a3 s3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the sense
xmp3b b3 a3 vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ standard threshold and long, off and leaking little while disabled
xmn3b b3 a3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, fanout of three
xmp3d d3 b3 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ on-resistance about 1.5% of the stage resistor at ss
xmn3d d3 b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance about 1.5% of the stage resistor at ss
xr3a d3 r3a vss sky130_fd_pr__res_high_po_0p35 l=11.9 $ four stage 1 resistors
xr3b r3a r3b vss sky130_fd_pr__res_high_po_0p35 l=11.9 $ four stage 1 resistors
xr3c r3b r3c vss sky130_fd_pr__res_high_po_0p35 l=11.9 $ four stage 1 resistors
xr3d r3c n3 vss sky130_fd_pr__res_high_po_0p35 l=11.9 $ four stage 1 resistors
xc3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ as n2
xmc3 vss n3 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=3 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ as n2
xmd3 vdda n3 vdda vdda sky130_fd_pr__pfet_01v8 w=2.25 l=3 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ as n2
cw3 n3 vss 4f $ estimated wire load

* Every bank switch is held closed while disabled, so every plate sits at
* ground, and the code reaches each node's switches in that node's first
* window after enable. code_en reaches the code gates after the windows
* have shut, because a window still open as the code changes would pass
* the new code outside it.
xmpe1 en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow edge into the hold capacitor
xmne1 en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow edge into the hold capacitor
xche en_b vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ about 1 ns after the windows
xmpe2 code_en en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmne2 code_en en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* The code is sampled while m1 is high, when every window is shut, so the
* code that a window passes never changes while it is open, and a switch
* always moves as its node turns upwards. The sample is open while
* disabled. Each sampled bit is held on 20 fF for at most half a period.
xsampleb m1 vss vss vdda vdda m1b sky130_fd_sc_hd__inv_1
xsample m1b en vss vss vdda vdda sample sky130_fd_sc_hd__nand2_1
xsampled sample vss vss vdda vdda sample_b sky130_fd_sc_hd__inv_1
xsc0 c0 sample sample_b cs0 vdda vss rcref_dco_sample
xsc1 c1 sample sample_b cs1 vdda vss rcref_dco_sample
xsc2 c2 sample sample_b cs2 vdda vss rcref_dco_sample
xsc3 c3 sample sample_b cs3 vdda vss rcref_dco_sample
xsf0 f0 sample sample_b fs0 vdda vss rcref_dco_sample
xsf1 f1 sample sample_b fs1 vdda vss rcref_dco_sample
xsf2 f2 sample sample_b fs2 vdda vss rcref_dco_sample
xsf3 f3 sample sample_b fs3 vdda vss rcref_dco_sample
xsf4 f4 sample sample_b fs4 vdda vss rcref_dco_sample
xsf5 f5 sample sample_b fs5 vdda vss rcref_dco_sample

* code gates, high (switch closed) while disabled
xcodec0 cs0 code_en vss vss vdda vdda gc0 sky130_fd_sc_hd__nand2_1
xcodec1 cs1 code_en vss vss vdda vdda gc1 sky130_fd_sc_hd__nand2_1
xcodec2 cs2 code_en vss vss vdda vdda gc2 sky130_fd_sc_hd__nand2_1
xcodec3 cs3 code_en vss vss vdda vdda gc3 sky130_fd_sc_hd__nand2_1
xcodef0 fs0 code_en vss vss vdda vdda gf0 sky130_fd_sc_hd__nand2_1
xcodef1 fs1 code_en vss vss vdda vdda gf1 sky130_fd_sc_hd__nand2_1
xcodef2 fs2 code_en vss vss vdda vdda gf2 sky130_fd_sc_hd__nand2_1
xcodef3 fs3 code_en vss vss vdda vdda gf3 sky130_fd_sc_hd__nand2_1
xcodef4 fs4 code_en vss vss vdda vdda gf4 sky130_fd_sc_hd__nand2_1
xcodef5 fs5 code_en vss vss vdda vdda gf5 sky130_fd_sc_hd__nand2_1

* Windows. Each node's window opens as its driver turns it upwards, at its
* lowest point, and shuts once it has crossed its sense threshold, so a
* plate opened there starts level with its node and swings inside the
* rails, and no switch moves near the node's edge. The code moves just
* after clk rises, outside every window. Every window is open while
* disabled.
xopen1 m1 a2 en vss vss vdda vdda open1 sky130_fd_sc_hd__o21ai_1 $ n1: d1 high and n1 below its threshold
xopen2 b2 a3 en vss vss vdda vdda open2 sky130_fd_sc_hd__o21ai_1 $ n2: d2 high and n2 below its threshold
xopen3 b3 m1 en vss vss vdda vdda open3 sky130_fd_sc_hd__o21ai_1 $ n3: d3 high and n3 below its threshold
xshut1 open1 vss vss vdda vdda shut1 sky130_fd_sc_hd__inv_1
xshut2 open2 vss vss vdda vdda shut2 sky130_fd_sc_hd__inv_1
xshut3 open3 vss vss vdda vdda shut3 sky130_fd_sc_hd__inv_1

* retimed gates
xq1c0 gc0 open1 shut1 q1c0 vdda vss rcref_dco_gate
xq1c1 gc1 open1 shut1 q1c1 vdda vss rcref_dco_gate
xq1c2 gc2 open1 shut1 q1c2 vdda vss rcref_dco_gate
xq1c3 gc3 open1 shut1 q1c3 vdda vss rcref_dco_gate
xq2c0 gc0 open2 shut2 q2c0 vdda vss rcref_dco_gate
xq2c1 gc1 open2 shut2 q2c1 vdda vss rcref_dco_gate
xq2c2 gc2 open2 shut2 q2c2 vdda vss rcref_dco_gate
xq2c3 gc3 open2 shut2 q2c3 vdda vss rcref_dco_gate
xq3c0 gc0 open3 shut3 q3c0 vdda vss rcref_dco_gate
xq3c1 gc1 open3 shut3 q3c1 vdda vss rcref_dco_gate
xq3c2 gc2 open3 shut3 q3c2 vdda vss rcref_dco_gate
xq3c3 gc3 open3 shut3 q3c3 vdda vss rcref_dco_gate
xqf0 gf0 open1 shut1 qf0 vdda vss rcref_dco_gate
xqf1 gf1 open1 shut1 qf1 vdda vss rcref_dco_gate
xqf2 gf2 open1 shut1 qf2 vdda vss rcref_dco_gate
xqf3 gf3 open1 shut1 qf3 vdda vss rcref_dco_gate
xqf4 gf4 open1 shut1 qf4 vdda vss rcref_dco_gate
xqf5 gf5 open1 shut1 qf5 vdda vss rcref_dco_gate

* coarse bank on n1
xcc10 n1 bc10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ copies of the 2 um unit, exactly binary
xcc11 n1 bc11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ copies of the 2 um unit, exactly binary
xcc12 n1 bc12 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ copies of the 2 um unit, exactly binary
xcc13 n1 bc13 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32 $ copies of the 2 um unit, exactly binary
xmsc10 bc10 q1c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsc11 bc11 q1c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsc12 bc12 q1c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsc13 bc13 q1c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count

* coarse bank on n2
xcc20 n2 bc20 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ copies of the 2 um unit, exactly binary
xcc21 n2 bc21 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ copies of the 2 um unit, exactly binary
xcc22 n2 bc22 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ copies of the 2 um unit, exactly binary
xcc23 n2 bc23 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ copies of the 2 um unit, exactly binary
xmsc20 bc20 q2c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsc21 bc21 q2c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsc22 bc22 q2c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsc23 bc23 q2c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count

* coarse bank on n3
xcc30 n3 bc30 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ copies of the 2 um unit, exactly binary
xcc31 n3 bc31 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ copies of the 2 um unit, exactly binary
xcc32 n3 bc32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ copies of the 2 um unit, exactly binary
xcc33 n3 bc33 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ copies of the 2 um unit, exactly binary
xmsc30 bc30 q3c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsc31 bc31 q3c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsc32 bc32 q3c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsc33 bc33 q3c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count

* Fine bank on n1. Two units from each unit's bottom plate to vss leave a
* third of the unit switched, so a fine step is a twelfth of a coarse unit
* on n2. A switched-out plate swings a third of n1's swing.
xcf0 n1 bf0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ copies of the 2 um unit, exactly binary
xcg0 bf0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ two units a fine unit
xcf1 n1 bf1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ copies of the 2 um unit, exactly binary
xcg1 bf1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ two units a fine unit
xcf2 n1 bf2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ copies of the 2 um unit, exactly binary
xcg2 bf2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ two units a fine unit
xcf3 n1 bf3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ copies of the 2 um unit, exactly binary
xcg3 bf3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ two units a fine unit
xcf4 n1 bf4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ copies of the 2 um unit, exactly binary
xcg4 bf4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32 $ two units a fine unit
xcf5 n1 bf5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32 $ copies of the 2 um unit, exactly binary
xcg5 bf5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=64 $ two units a fine unit
xmsf0 bf0 qf0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsf1 bf1 qf1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsf2 bf2 qf2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsf3 bf3 qf3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsf4 bf4 qf4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count
xmsf5 bf5 qf5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with unit count

* clock buffer
xmpk1 k1 m1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on m1
xmnk1 k1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on m1
xmpk2 clk k1 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sub-ns edges into 30 fF, long to cut leakage while disabled
xmnk2 clk k1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sub-ns edges into 30 fF
cwk clk vss 5f $ estimated wire load

.ends rcref_dco
