rcref_bridge differential response at the fundamental

* driver outputs as ideal differential drive around mid-rail
vdp dp 0 dc {vdd/2} ac 0.5
vdn dn 0 dc {vdd/2} ac 0.5 180
vcm vcm 0 0.95

xdut dp dn vcm ap an 0 rcref_bridge

.control
save v(ap) v(an)
ac dec 2000 100k 3Meg
let vd = v(ap) - v(an)
let ph = 180/pi*cph(vd)
let mag = abs(vd)
meas ac null_hz when ph=0
meas ac gain_at_null find mag at=null_hz
let null_khz = null_hz/1e3
print null_khz gain_at_null
.endc
.end
