latch resolve time at 1 mV

vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}

* clock from a kit buffer, rising at 100 ns and every 400 ns after
vclock clk_s 0 pulse(0 {vddd} 100n 0.2n 0.2n 100n 400n)
rclock clk_s clk_r 1k
xbclock clk_r 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* integrator outputs through 1 kohm into 8 pF, 1 mV of either sign
* cycles 1 to 3 at 0.85 V, 4 and 5 at 0.7 V, 6 and 7 at 1.0 V
vinp inp_s 0 pwl(0 0.8505 250n 0.8505 251n 0.8495 650n 0.8495 651n 0.8505
+ 1050n 0.8505 1051n 0.6995 1450n 0.6995 1451n 0.7005 1850n 0.7005 1851n 0.9995 2250n 0.9995 2251n 1.0005)
vinn inn_s 0 pwl(0 0.8495 250n 0.8495 251n 0.8505 650n 0.8505 651n 0.8495
+ 1050n 0.8495 1051n 0.7005 1450n 0.7005 1451n 0.6995 1850n 0.6995 1851n 1.0005 2250n 1.0005 2251n 0.9995)
rinp inp_s inp 1k
rinn inn_s inn 1k
cinp inp 0 8p
cinn inn 0 8p

xdut vdda 0 clk inp inn q rcref_latch
xload q 0 0 vddd vddd q_l sky130_fd_sc_hd__buf_2

.options reltol=1e-4 method=gear trtol=1

.control
save v(clk) v(q) v(vdda) v(inp) v(inn)
save v(xdut.tail) v(xdut.dp) v(xdut.dn) v(xdut.xp) v(xdut.xn) v(xdut.ip) v(xdut.in) v(xdut.sq) v(xdut.sb) v(xdut.qb)
tran 0.1n 2.9u
let clkn = v(clk) / v(vdda)
let qn = v(q) / v(vdda)

* q must settle to 10% of the rail from the clock's midpoint
let worst = 0
let ok = 1
let k = 2
while k <= 7
  let tclk = 100e-9 + 400e-9 * (k - 1)
  let tfrom = tclk - 20e-9
  meas tran tc when clkn=0.5 rise=1 from=$&tfrom
  let tq = tclk + 90e-9
  if k % 2 = 1
    meas tran ts when qn=0.9 rise=1 from=$&tfrom
    meas tran qend find qn at=$&tq
    if qend < 0.5
      let ok = 0
    end
  else
    meas tran ts when qn=0.1 fall=1 from=$&tfrom
    meas tran qend find qn at=$&tq
    if qend > 0.5
      let ok = 0
    end
  end
  let delay = ts - tc
  if delay > worst
    let worst = delay
  end
  let k = k + 1
end

* the first decision has no known earlier state
meas tran q1 find qn at=190e-9
if q1 < 0.5
  let ok = 0
end

* differential kick on the 8 pF inputs during one decision
let diff = v(inp) - v(inn)
meas tran base find diff at=495e-9
let kick = abs(diff - base)
meas tran kick_peak max kick from=495e-9 to=600e-9
let kickback_uv = kick_peak * 1e6

* every net of the cell against its rails
let node_min_v = 10
let node_max_over_v = -10
foreach node q xdut.tail xdut.dp xdut.dn xdut.xp xdut.xn xdut.ip xdut.in xdut.sq xdut.sb xdut.qb
  let node_min_v = min(node_min_v, vecmin(v($node)))
  let node_max_over_v = max(node_max_over_v, vecmax(v($node) - v(vdda)))
end

let t_resolve_ns = worst * 1e9
let offset_ok = ok
print t_resolve_ns offset_ok kickback_uv node_min_v node_max_over_v
.endc

.end
