* bias mirrors and booster references, all from ib
.subckt rcref_integrator_bias vdda vss en enb ib vbp vbnc vbpc yref

* power-down clamps
xoffn ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ min size clamp
xoffp vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ min size clamp
xoffc vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ min size clamp

* input diode, two 1 ua units
xdn ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ nmos unit

* pmos reference
xmp vbp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
xdp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit

* nmos fold cascode gate, 0.5 ua
xvbnc1 nc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked units halve the current
xvbnc2 vbnc vbp nc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked units halve the current
xdbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak device sets fold headroom

* pmos fold cascode gate, 0.5 ua
xvbpc1 pc ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked units halve the current
xvbpc2 vbpc ib pc vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked units halve the current
xdbpc vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak device sets fold headroom

* pmos cascode source reference, 1 ua
xryref vdda yref vss sky130_fd_pr__res_high_po_0p35 l=280 $ load vsd about 0.3 v
xyref yref ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
.ends rcref_integrator_bias

* gain booster for the nmos cascode, pmos input folded cascode
.subckt rcref_integrator_boostn vdda vss vbp vbn vbnc in ref out
xtail ts vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ua tail
xinr f1 ref ts ts sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for low input level
xinp f2 in ts ts sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for low input level
xsk1 f1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua fold sink
xsk2 f2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua fold sink
xcs1 o1 vbnc f1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fold cascode
xcs2 out vbnc f2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fold cascode
xld1 o1 o1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xld2 out o1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xcc out vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ sets booster unity gain
.ends rcref_integrator_boostn

* gain booster for the pmos cascode, nmos input folded cascode
.subckt rcref_integrator_boostp vdda vss vbp vbn vbpc in ref out
xtail ts vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua tail
xinr f1 ref ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps tail headroom
xinp f2 in ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps tail headroom
xsk1 f1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ua fold source
xsk2 f2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ua fold source
xcs1 o1 vbpc f1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fold cascode
xcs2 out vbpc f2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fold cascode
xld1 o1 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xld2 out o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xcc out vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ sets booster unity gain
.ends rcref_integrator_boostp

* triode common-mode sense, drives the ota tails
.subckt rcref_integrator_cmfb vdda vss en enb vbp sp sn vcmo vtc

* replica at vcmo, 0.5 ua
xrs1 rm vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked units halve the current
xrs2 vbc vbp rm vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked units halve the current
xrc vbc vbc tr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches sense cascode
xrt1 tr vcmo vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ triode at 0.25 ua
xrt2 tr vcmo vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ triode at 0.25 ua

* sense
xst1 ts sp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ triode at 0.25 ua
xst2 ts sn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ triode at 0.25 ua
xsc vps vbc ts vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds triode vds
xsd1 dm vps vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked units, matches replica
xsd2 vps vps dm vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked units, matches replica

* turnaround to the tail gate
xtm1 tm vps vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked units, 1:1
xtm2 vtc vps tm vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked units, 1:1
xtd1 vtc vtc td vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked units, tails are 1:8
xtd2 td vtc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked units, tails are 1:8

* power-down clamps
xoff1 vtc enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ min size clamp
xoff2 vbc enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ min size clamp
xoff3 vps en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ min size clamp
.ends rcref_integrator_cmfb

* telescopic core with choppers, cint and reset
.subckt rcref_integrator_ota vdda vss ib vbp vtc xref ap an chin chinb chout choutb rst rstb gn1 gn2 gp1 gp2 x1 x2 y1 y2 op on

* input chopper
* At ss vcm sits near 0.9 V and the nmos halves are off, so the pmos halves
* alone must stay well under the attenuator's 60 kohm and linear.
xcin1 g1 chin ap vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on at tt and ff
xcip1 g1 chinb ap vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the switch at ss
xcin2 g2 chin an vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on at tt and ff
xcip2 g2 chinb an vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the switch at ss
xcin3 g2 chinb ap vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on at tt and ff
xcip3 g2 chin ap vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the switch at ss
xcin4 g1 chinb an vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on at tt and ff
xcip4 g1 chin an vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the switch at ss

* degenerated input pair, one tail a side
xin1 x1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near weak inversion
xin2 x2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near weak inversion
xrdg1 s1 sm vss sky130_fd_pr__res_high_po_0p35 l=22 $ sets gm near 25 us
xrdg2 sm s2 vss sky130_fd_pr__res_high_po_0p35 l=22 $ sets gm near 25 us
xtl1 s1 vtc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ 4 ua, cmfb controlled
xtl2 s2 vtc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ 4 ua, cmfb controlled

* nmos cascode source reference, a fixed step above the source midpoint
xxrp xref vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit
xrxref xref sm vss sky130_fd_pr__res_high_po_0p35 l=170 $ about 0.18 v over the sources
xxrn sm ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit takes the same current back

* boosted cascodes and loads
* Every booster holds a node on the pair's side of the output chopper, so
* its offset current is chopped with the signal.
xcn1 o1 gn1 x1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, booster headroom
xcn2 o2 gn2 x2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, booster headroom
xcp1 o1 gp1 y1 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, output swing
xcp2 o2 gp2 y2 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, output swing
xld1 y1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ 4 ua load
xld2 y2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ 4 ua load

* output chopper between the cascodes and cint
* It carries only the net output current, so small lvt gates suffice at
* the output common mode.
xcon1 o1 chout on vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ net current only
xcop1 o1 choutb on vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ net current only
xcon2 o2 chout op vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ net current only
xcop2 o2 choutb op vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ net current only
xcon3 o1 choutb op vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ net current only
xcop3 o1 chout op vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ net current only
xcon4 o2 choutb on vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ net current only
xcop4 o2 chout on vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ net current only

* integrating capacitors
xcintp op vss sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2 $ 8 pf
xcintn on vss sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2 $ 8 pf

* reset
xrsn op rst on vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, conducts at mid level on 1.62 v
xrsp op rstb on vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, conducts at mid level on 1.62 v
.ends rcref_integrator_ota

.subckt rcref_integrator vdda vss en ib vcmo ap an chin chinb chout choutb rst op on

* local inverters
xienp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ min logic
xienn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min logic
xirp rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ min logic
xirn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min logic

xbias vdda vss en enb ib vbp vbnc vbpc yref rcref_integrator_bias
xota vdda vss ib vbp vtc xref ap an chin chinb chout choutb rst rstb gn1 gn2 gp1 gp2 x1 x2 y1 y2 op on rcref_integrator_ota
xbn1 vdda vss vbp ib vbnc x1 xref gn1 rcref_integrator_boostn
xbn2 vdda vss vbp ib vbnc x2 xref gn2 rcref_integrator_boostn
xbp1 vdda vss vbp ib vbpc y1 yref gp1 rcref_integrator_boostp
xbp2 vdda vss vbp ib vbpc y2 yref gp2 rcref_integrator_boostp
xcm vdda vss en enb vbp op on vcmo vtc rcref_integrator_cmfb
.ends rcref_integrator
