ota dc gain with static choppers

vsup vdda 0 {vdd}
ven en 0 {vdd}
xbiascell vdda 0 en vcm vcmo ib rcref_bias

* differential input around vcm
vid nvid 0 0
eap apd vcm nvid 0 0.5
ean and vcm nvid 0 -0.5
rap apd ap 60k
ran and an 60k

* choppers held
vchin chin 0 {vdd}
vchinb chinb 0 0
vchout chout 0 {vdd}
vchoutb choutb 0 0
vrst rst 0 0

xdut vdda 0 en ib vcmo ap an chin chinb chout choutb rst op on rcref_integrator

.options reltol=1e-4
.control

* zoom in on the linear range, widening by one step each time
* because a step can jump rail to rail
let a = -30m
let b = 30m
let st = 1.2m
repeat 4
  dc vid $&a $&b $&st
  let vod = v(op) - v(on)
  meas dc lo find v(nvid) when vod=-0.45
  meas dc hi find v(nvid) when vod=0.45
  let a = lo - st
  let b = hi + st
  let st = (b - a) / 25
end

let st = (b - a) / 60
dc vid $&a $&b $&st
let vod = v(op) - v(on)
let slope = deriv(vod)
meas dc gn find slope when vod=-0.3
meas dc g0 find slope when vod=0
meas dc gp find slope when vod=0.3
meas dc vos find v(nvid) when vod=0
let offset_uv = vos * 1e6
let gmin = min(gn, min(g0, gp))
let gain_min_db = 20 * log10(gmin)
let gain_n_db = 20 * log10(gn)
let gain_0_db = 20 * log10(g0)
let gain_p_db = 20 * log10(gp)
print gain_min_db gain_n_db gain_0_db gain_p_db offset_uv
.endc
.end
