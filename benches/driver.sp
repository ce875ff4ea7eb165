rcref_driver output resistance, edge skew and supply current

* supplies, stimulus logic on its own rail
vsup vsupply 0 {vdd}
rsup vsupply vdda 1
vlog vlog 0 {vdd}
vmid mid 0 {vdd/2}

* 16 mhz clock and data through real edges
vclk clkraw 0 pulse(0 {vdd} 0 0.5n 0.5n 30.75n 62.5n)
rclk clkraw clkin 1k
xclkinv clkin 0 0 vlog vlog clk sky130_fd_sc_hd__inv_2
vdat datraw 0 pulse({vdd} 0 1u 0.5n 0.5n 1u 2u)
rdat1 datraw dat1 1k
rdat2 datraw dat2 1k
rdat3 datraw dat3 1k
xdatinv1 dat1 0 0 vlog vlog drv_d sky130_fd_sc_hd__inv_1
xdatinv2 dat2 0 0 vlog vlog chin_d sky130_fd_sc_hd__inv_1
xdatinv3 dat3 0 0 vlog vlog chout_d sky130_fd_sc_hd__inv_1
ven enraw 0 pwl(0 0 0.5u 0 0.502u {vdd})
ren enraw en 1k
cen en 0 5f

xdut vdda 0 clk en drv_d chin_d chout_d dp dn chin chinb chout choutb rcref_driver

* bridge, and the chopper switches' gates as in rcref_integrator
vcm vcm 0 0.95
xbridge dp dn vcm ap an 0 rcref_bridge
xinn1 vcm chin vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn2 vcm chin vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp1 vcm chin vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinp2 vcm chin vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinbn1 vcm chinb vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinbn2 vcm chinb vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinbp1 vcm chinb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinbp2 vcm chinb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoutn1 vcm chout vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn2 vcm chout vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutp1 vcm chout vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutp2 vcm chout vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutbn1 vcm choutb vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutbn2 vcm choutb vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutbp1 vcm choutb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutbp2 vcm choutb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load steps for the output resistance
iload dp 0 pwl(0 0 3.8u 0 3.801u 100u 3.9u 100u 3.901u 0 4.8u 0 4.801u -100u 4.9u -100u 4.901u 0)

.control
save v(dp) v(dn) v(chin) v(chinb) v(chout) v(choutb) v(mid) v(vdda) i(vsup)
save v(xdut.drvgt) v(xdut.drvgc) v(xdut.chingt) v(xdut.chingc) v(xdut.choutgt) v(xdut.choutgc)
tran 0.5n 7.2u
meas tran park_dp find v(dp) at=0.45u
meas tran park_dn find v(dn) at=0.45u
let park_mv = 1000*max(abs(park_dp), abs(park_dn))

meas tran vh0 find v(dp) at=3.79u
meas tran vh1 find v(dp) at=3.85u
meas tran vl0 find v(dp) at=4.79u
meas tran vl1 find v(dp) at=4.85u
let rout_high = (vh0 - vh1)/100u
let rout_low = (vl1 - vl0)/100u
let rout_ohm = max(rout_high, rout_low)

meas tran ta1 when v(dp)=v(mid) rise=1 from=2.9u
meas tran ta2 when v(dn)=v(mid) fall=1 from=2.9u
meas tran ta3 when v(chin)=v(mid) rise=1 from=2.9u
meas tran ta4 when v(chinb)=v(mid) fall=1 from=2.9u
meas tran ta5 when v(chout)=v(mid) rise=1 from=2.9u
meas tran ta6 when v(choutb)=v(mid) fall=1 from=2.9u
meas tran tb1 when v(dp)=v(mid) fall=1 from=3.9u
meas tran tb2 when v(dn)=v(mid) rise=1 from=3.9u
meas tran tb3 when v(chin)=v(mid) fall=1 from=3.9u
meas tran tb4 when v(chinb)=v(mid) rise=1 from=3.9u
meas tran tb5 when v(chout)=v(mid) fall=1 from=3.9u
meas tran tb6 when v(choutb)=v(mid) rise=1 from=3.9u
let amax = max(max(max(ta1, ta2), max(ta3, ta4)), max(ta5, ta6))
let amin = min(min(min(ta1, ta2), min(ta3, ta4)), min(ta5, ta6))
let bmax = max(max(max(tb1, tb2), max(tb3, tb4)), max(tb5, tb6))
let bmin = min(min(min(tb1, tb2), min(tb3, tb4)), min(tb5, tb6))
let skew_ns = 1e9*max(amax - amin, bmax - bmin)
let dpdn_ns = 1e9*max(abs(ta1 - ta2), abs(tb1 - tb2))

let isup = -i(vsup)
meas tran iavg avg isup from=5u to=7u
let idd_ua = iavg*1e6

* outputs and the gates of the output stages against the cell's rails
let node_min_v = 10
let node_max_over_v = -10
foreach node dp dn chin chinb chout choutb xdut.drvgt xdut.drvgc xdut.chingt xdut.chingc xdut.choutgt xdut.choutgc
  let node_min_v = min(node_min_v, vecmin(v($node)))
  let node_max_over_v = max(node_max_over_v, vecmax(v($node) - v(vdda)))
end
print rout_ohm rout_high rout_low skew_ns dpdn_ns idd_ua park_mv node_min_v node_max_over_v
.endc
.end
