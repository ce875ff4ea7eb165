gain booster loop gains, side 1 broken at each cascode gate

vsup vdda 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
xbiascell vdda 0 en vcm vcmo ib rcref_bias
rap vcm ap 60k
ran vcm an 60k
vchin chin 0 {vdd}
vchinb chinb 0 0
vchout chout 0 {vdd}
vchoutb choutb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}

* blocks of rcref_integrator, wired as in the cell
xbias vdda 0 en enb ib vbp vbnc vbpc yref rcref_integrator_bias
xota vdda 0 ib vbp vtc xref ap an chin chinb chout choutb rst rstb gn1 gn2 gp1 gp2 x1 x2 y1 y2 op on rcref_integrator_ota
xbn1 vdda 0 vbp ib vbnc x1 xref bn rcref_integrator_boostn
xbn2 vdda 0 vbp ib vbnc x2 xref gn2 rcref_integrator_boostn
xbp1 vdda 0 vbp ib vbpc y1 yref bp rcref_integrator_boostp
xbp2 vdda 0 vbp ib vbpc y2 yref gp2 rcref_integrator_boostp
xcm vdda 0 en enb vbp op on vcmo vtc rcref_integrator_cmfb

* a whole cell, disabled, gives the disabled supply current and brings in
* the subcircuits above, which are supplied only with the cell
vsoff vdoff 0 {vdd}
xoff vdoff 0 0 0 vcmo 0 0 0 vdoff 0 vdoff 0 opoff onoff rcref_integrator

* loop breaks: dc through the inductor, ac through the capacitor
lbn bn gn1 1e12
cbn gn1 tn 1
vtn tn 0 dc 0 ac 0
lbp bp gp1 1e12
cbp gp1 tp 1
vtp tp 0 dc 0 ac 0

* cascode gates taken off the booster outputs, put back as estimated loads
cgn bn 0 30f
cgp bp 0 30f

.control
op
let idis_na = -i(vsoff) * 1e9
print idis_na
alter vtn ac = 1
ac dec 40 1k 10g
let loopn = -v(bn) / v(gn1)
let magn = db(loopn)
let phn = 180 / pi * cph(loopn)
meas ac ugf_n find frequency when magn=0
meas ac phase_n find phn when magn=0
meas ac dc_n_db find magn at=1k
meas ac ph0_n find phn at=1k
let pm_n_deg = 180 + phase_n - 360 * floor(ph0_n / 360 + 0.5)
let ugf_n_mhz = ugf_n / 1e6
print pm_n_deg ugf_n_mhz

alter vtn ac = 0
alter vtp ac = 1
ac dec 40 1k 10g
let loopp = -v(bp) / v(gp1)
let magp = db(loopp)
let php = 180 / pi * cph(loopp)
meas ac ugf_p find frequency when magp=0
meas ac phase_p find php when magp=0
meas ac dc_p_db find magp at=1k
meas ac ph0_p find php at=1k
let pm_p_deg = 180 + phase_p - 360 * floor(ph0_p / 360 + 0.5)
let ugf_p_mhz = ugf_p / 1e6
print pm_p_deg ugf_p_mhz
.endc
.end
