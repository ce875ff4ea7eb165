common-mode loop gain, broken at the cmfb sense gates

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
xbn1 vdda 0 vbp ib vbnc x1 xref gn1 rcref_integrator_boostn
xbn2 vdda 0 vbp ib vbnc x2 xref gn2 rcref_integrator_boostn
xbp1 vdda 0 vbp ib vbpc y1 yref gp1 rcref_integrator_boostp
xbp2 vdda 0 vbp ib vbpc y2 yref gp2 rcref_integrator_boostp
xcm vdda 0 en enb vbp spb snb vcmo vtc rcref_integrator_cmfb

* latch input gates on the outputs
clp op 0 5f
cln on 0 5f

* loop break: dc through the inductors, the same ac on both sense gates
lsp op spb 1e12
lsn on snb 1e12
csp spb tc 1
csn snb tc 1
vtest tc 0 dc 0 ac 1

* sense gates taken off the outputs, put back as estimated loads
cgp op 0 2f
cgn on 0 2f

* a whole cell, disabled, gives the disabled supply current and brings in
* the subcircuits above, which are supplied only with the cell
vsoff vdoff 0 {vdd}
xoff vdoff 0 0 0 vcmo 0 0 0 vdoff 0 vdoff 0 opoff onoff rcref_integrator

.control
op
let idis_na = -i(vsoff) * 1e9
let vocm = (v(op) + v(on)) / 2
print idis_na vocm
ac dec 40 1 1g
let loop = -(v(op) + v(on)) / (v(spb) + v(snb))
let mag = db(loop)
let ph = 180 / pi * cph(loop)
meas ac ugf find frequency when mag=0
meas ac phase find ph when mag=0
meas ac dc_db find mag at=10
meas ac ph0 find ph at=10
let pm_deg = 180 + phase - 360 * floor(ph0 / 360 + 0.5)
let ugf_khz = ugf / 1e3
print pm_deg ugf_khz
.endc
.end
