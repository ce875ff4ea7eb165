rcref_bias start-up, references and disabled current

* supply with two dips while en stays high, 1.0 V at 24 us and 0.4 V at 34 us
vsup vsupply 0 pwl(0 {vdd} 24u {vdd} 24.1u 1.0 26.1u 1.0 26.2u {vdd} 34u {vdd} 34.1u 0.4 36.1u 0.4 36.2u {vdd})
rsup vsupply vdda 1
ven enraw 0 pwl(0 0 2u 0 2.002u {vdd})
ren enraw en 1k
cen en 0 5f

xdut vdda 0 en vcm vcmo ib_int rcref_bias

* integrator input diode stands in as the load
vib ib_int ibload 0
xload ibload ibload 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1 ua drawn from vcm from 16 to 22 us gives its output resistance
iprobe vcm 0 pwl(0 0 16u 0 16.01u 1u 22u 1u 22.01u 0)

.control
save v(vcm) v(vcmo) i(vsup) i(vib) @m.xdut.xp5.msky130_fd_pr__pfet_01v8[id]
tran 2n 42u uic
let ib = i(vib)*1e6
let isup = -i(vsup)*1e6

meas tran ib_end avg ib from=15u to=16u
let err = abs(ib/ib_end - 1)
meas tran t_settle when err=0.05 fall=last from=2u to=16u
meas tran ib_1us find ib at=3u
meas tran vcm_v find v(vcm) at=16u
meas tran vcmo_v find v(vcmo) at=16u
let vcm_err = abs(v(vcm)/vcm_v - 1)
meas tran t_vcm when vcm_err=0.01 fall=last from=2u to=16u
meas tran vcm_load find v(vcm) at=21.9u
meas tran ib_dip find ib at=31.2u
meas tran ib_deep_dip find ib at=41.2u

meas tran idd_ua avg isup from=15u to=16u
meas tran startup_a avg @m.xdut.xp5.msky130_fd_pr__pfet_01v8[id] from=15u to=16u
meas tran off_ua avg isup from=1.5u to=1.95u

let ib_ua = ib_end
let startup_us = (t_settle - 2u)*1e6
let vcm_us = (t_vcm - 2u)*1e6
let vcm_kohm = (vcm_v - vcm_load)/1u/1e3
let off_na = off_ua*1e3
let startup_na = abs(startup_a)*1e9
let dip_error_pct = abs(ib_dip/ib_end - 1)*100
let deep_dip_error_pct = abs(ib_deep_dip/ib_end - 1)*100
let wake_err_pct = (ib_1us/ib_end - 1)*100
print ib_ua startup_us vcm_v vcmo_v vcm_us vcm_kohm idd_ua off_na wake_err_pct dip_error_pct deep_dip_error_pct startup_na
.endc
.end
