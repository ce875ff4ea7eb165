Logic current over its budget
=============================

The first power run of the routed rcref_ctrl, with the trim synchroniser
merged, gave 69.8 uA at the DCO's typical period of 57.45 ns, against the
logic's budget of 35 uA, and an enabled total of 179.28 uA against 180. The
tree builder had chosen nine clkbuf_16 for 86 flip-flops, and every
flip-flop is clocked on every DCO cycle. A per-instance report of the same
run put 35.0 uA in the 86 flip-flops' own cells and 12.5 uA in the 32 that
hold trim (trim_meta, trim_s, trim_last, trim_q), clock tree excluded.

Fix: the clock tree is built from clkbuf_2 and clkbuf_4 (CTS_BUF_LIST),
which brought the logic to 57.0 uA with the same workload and period and
left setup and hold met. The rest of the excess lies in the flip-flops'
clock pins, which only gating registers that change once a drive period
would remove.
