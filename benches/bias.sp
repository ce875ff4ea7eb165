rcref_bias start-up, references and disabled current

* supply and enable
vsup vsupply 0 {vdd}
rsup vsupply vdda 1
ven enraw 0 pwl(0 0 2u 0 2.002u {vdd})
ren enraw en 1k
cen en 0 5f

xdut vdda 0 en vcm vcmo ib_int rcref_bias

* integrator input diode stands in as the load
vib ib_int ibload 0
xload ibload ibload 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1 ua drawn from vcm late in the run gives its output resistance
iprobe vcm 0 pwl(0 0 16u 0 16.01u 1u)

.control
save v(vcm) v(vcmo) i(vsup) i(vib)
tran 2n 22u uic
let ib = i(vib)*1e6
let isup = -i(vsup)*1e6

meas tran ib_end avg ib from=15u to=16u
let err = abs(ib/ib_end - 1)
meas tran t_settle when err=0.05 fall=last
meas tran ib_1us find ib at=3u
meas tran vcm_v find v(vcm) at=16u
meas tran vcmo_v find v(vcmo) at=16u
let vcm_err = abs(v(vcm)/vcm_v - 1)
meas tran t_vcm when vcm_err=0.01 fall=last from=2u to=16u
meas tran vcm_load find v(vcm) at=22u

meas tran idd_ua avg isup from=15u to=16u
meas tran off_ua avg isup from=1.5u to=1.95u

let ib_ua = ib_end
let startup_us = (t_settle - 2u)*1e6
let vcm_us = (t_vcm - 2u)*1e6
let vcm_kohm = (vcm_v - vcm_load)/1u/1e3
let off_na = off_ua*1e3
let wake_err_pct = (ib_1us/ib_end - 1)*100
print ib_ua startup_us vcm_v vcmo_v vcm_us vcm_kohm idd_ua off_na wake_err_pct
.endc
.end
