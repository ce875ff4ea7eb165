# GOSHAWK-RCREF

GOSHAWK-RCREF is a 16 MHz RC frequency-reference macro in SKY130 (sky130A,
1.8 V devices, 1.62 to 1.98 V, -40 to 85 C). It clocks link-training timers
and housekeeping of a network or optical-link chip while the crystal and PLL
sleep, and runs within 1 us of each wake.

A frequency-locked loop locks a three-stage RC ring DCO to the square-wave
null of a Wien bridge (R = 32 kohm res_high_po, C = 10 pF cap_mim_m3_1)
driven at F/32. A chopped Gm-C phase-domain delta-sigma modulator reads the
bridge's phase once per drive period, and a digital integrator in rcref_ctrl
turns the bitstream into the DCO's 10-bit code. The technique follows "A 16
MHz RC Frequency Reference With ±450 ppm Inaccuracy from -45 °C to 85 °C
after Accelerated Aging" (sections II.A and II.C).

```
         +---------------- rcref_ctrl (SystemVerilog, DCO clock) ----------------+
 trim -->| /32 counter, drive and reference timing, chop, loop integrator, test |--> code_out
 test,   +--drv_d---chin_d, chout_d------smp-----rst_int-------coarse, fine--^--+     bit_out
 load,      |            |                |         |              |         | clk
 code_in    v            v                v         v              v         |
        rcref_driver -> rcref_bridge -> rcref_integrator -> rcref_latch   rcref_dco --> clk_out
        (retiming,      (ap, an)       (op, on)             (dec)
         dp, dn)           ^ vcm          ^ ib_int, vcmo
                           +-------- rcref_bias (beta multiplier) <-- en OR run
```

## Blocks

| Cell | File | Contents |
|---|---|---|
| rcref_bias | circuits/rcref_bias.spice | Beta multiplier (2 uA, res_high_po) with start-up, vcm and vcmo references, power-down |
| rcref_driver | circuits/rcref_driver.spice | Three matched kit flip-flops that retime drv, chin and chout on the DCO clock, complementary bridge drivers under 150 ohm, chopper clock drivers |
| rcref_bridge | circuits/rcref_bridge.spice | Two Wien bridges, one a side, and their 1/16 attenuators |
| rcref_integrator | circuits/rcref_integrator.spice, layout/rcref_integrator.tcl | Telescopic OTA with resistive degeneration, four folded-cascode gain boosters, triode CMFB, input chopper at the pair's gates and output chopper between the boosted cascodes and Cint = 8 pF a side, reset. Drawn in Magic from the PDK's device generators (doc/layout.rst) |
| rcref_latch | circuits/rcref_latch.spice | StrongARM comparator and SR latch |
| rcref_dco | circuits/rcref_dco.spice | Three-stage RC-loaded inverter ring with lvt sense and driver chains, MOS capacitors that hold it on the bridge over process and supply, stage 1 scaled from stage 2 by four, 4-bit coarse and 6-bit fine banks of identical MIM units on the ring nodes (a coarse step is 36 fine steps) held closed while disabled, whose gates take a new code only in a window that opens as their node turns upwards |
| rcref_analog | circuits/rcref_analog.spice | The cells above joined as on the macro, included by the whole-circuit benches |
| rcref_ctrl | rtl/rcref_ctrl.sv | Counter and timing, run and wake, test mode, decision register, synchronised trim, loop integrator with a two-step gear, described in Loop logic |

## Datasheet

doc/datasheet.rst is the macro's reference for integration: pins,
operating conditions, the table of results at every corner with the
netlist each figure comes from, the one-point trim at 27 C, frequency
from -40 to 85 C before and after trim, the trimmable window, period
jitter, the production-test procedure, wake and supply current.

## Results

Figures from the clean-clone run of .ci/run on 2026-12-22 at commit
b38146d (empty HOME, CI=true, 8 cores), whose `signoff run
signoff/rcref.toml` and `signoff run signoff/integrator.toml` both ended
SIGNOFF PASS (the run's spec/table.md). It took 39 minutes of wall time
and 258.6 CPU-minutes, 163.7 times its tt null transient, over the 30
minutes and 200 CPU-minutes that CI aims at (signoff/pending,
doc/ci-time.rst). Every row is met at its corners, and all four
planted faults are caught. The integrator core is drawn, and every bench that
holds it simulates its extracted netlist (capacitance only). Every other
block is simulated from its schematic. The booster and common-mode loops
are opened in the core's schematic parts, because the extracted core is
flat, and the wake period is read on the DCO alone (benches/wake.tcl). The
model's rows run the real-number model with parameters from block runs
that the model bench makes at the same corner (doc/model.rst). Margin is
the distance from the worst figure to the nearer limit.

The production test's codes reached +10.14% and -9.97% from 32 times the
computed null at tt, +9.04% and -10.01% at ss, and +9.98% and -10.17% at
ff, inside the bench's 8 to 12%. The least margin is one decision of
eight, at the high code at ss (doc/failures/prodtest-low-code.rst).

The enabled current is 109.20 uA of analog current on transistors and
64.70 uA of routed logic at the DCO's period of 57.44 ns in the same run
(doc/flow.rst). The routed logic leaks 3.72 uA at the fast corner, apart
from the 0.52 uA of disabled analog current.

The DCO's range holds every lock point a coarse step or more from its
ends at tt, ss and ff (least 1.299 steps at ss), and f(8,32) lies +3.11%,
+0.83% and +1.86% from 32 times the computed null at tt, ss and ff
(dco.tracking_pct). At ff no die can be trimmed to 16 MHz. Its 27 C null
needs 0.742 times itself, under the trim's density window of 0.785 to
1.288 (16.947 MHz, dco.trim_nearest_mhz), and its DCO's range ends above
that, so the one-point trim stops at 18.41 MHz on the model
(doc/datasheet.rst). At ss and tt 16 MHz lies inside the window. The
crossed corners are in doc/crossed-corners.rst.

The null rows measure the null against the computed null: the square-wave
null of the .ac from the driver's rails to the bridge outputs, with the
integrator attached, every input-chopper switch open and 5 fF of wire on
each output, so it lies below the bridge cell's own null (514.04 kHz at
tt, 418.77 kHz at ss and 652.77 kHz at ff in the model bench's runs at
690b6f7).

| Row | Limit | Worst | Unit | Where | Margin | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Fine bank span in coarse steps, least over the coarse codes | at least 1.5 | 1.7203 | steps | ss | 0.2203 | schematic | met |
| Largest fine step | at most 0.15 | 0.1063 | % | ss | 0.0437 | schematic | met |
| DCO period error from 1 us after enable, retained code | at most 0.5 | 0.0011722 | % | ss | 0.4988 | schematic (DCO alone) | met |
| Bias current error 1 us after enable from a zero state | at most 5 | 0.5087 | % | ss | 4.491 | extracted core, other blocks schematic | met |
| Ones among the first 16 decisions after enable | at least 1, at most 15 | 9 |  | tt | 6 | extracted core, other blocks schematic | met |
| Bitstream mean, code about 10% above the null, at typical | at least 0.51 | 0.75 |  | tt | 0.24 | extracted core, other blocks schematic | met |
| Bitstream mean, code about 10% below the null, at typical | at most 0.49 | 0.25 |  | tt | 0.24 | extracted core, other blocks schematic | met |
| Bitstream mean, code about 10% above the null | at least 0.51 | 0.625 |  | ss | 0.115 | extracted core, other blocks schematic | met |
| Bitstream mean, code about 10% below the null | at most 0.49 | 0.25 |  | tt | 0.24 | extracted core, other blocks schematic | met |
| The loop locks on the model | at least 1 | 1 |  | tt | 0 | model, parameters from block runs (extracted core, other blocks schematic) | met |
| Settled code's distance from the nearer end of the range | at least 64 | 471 | codes | tt | 407 | model, parameters from block runs (extracted core, other blocks schematic) | met |
| Model null against the transistors' null | at least -0.3, at most 0.3 | -0.2412 | % | ss | 0.0588 | model against extracted core, other blocks schematic | met |
| Lock from code 512 to within ±0.2% on the model | at most 5 | 1.6526 | ms | ss | 3.347 | model, parameters from block runs (extracted core, other blocks schematic) | met (stretch) |
| Null against the computed square-wave null, before trim | at least -1, at most 1 | 0.30987 | % | ss | 0.6901 | extracted core, other blocks schematic | met |
| Null against the computed square-wave null, mismatch at typical | at least -1, at most 1 | 0.35025 | % | tt sample 2 | 0.6498 | extracted core, other blocks schematic | met |
| Enabled current, analog on transistors plus routed logic | at most 180 | 173.9 | uA | tt | 6.1 | extracted core, other blocks schematic, and the routed logic in OpenROAD | met |
| Disabled analog current | at most 1 | 0.52107 | uA | ff | 0.4789 | extracted core, other blocks schematic | met |
| OTA DC gain, least over a ±0.3 V differential output swing | at least 80 | 103.12 | dB | ff | 23.12 | extracted core | met |
| Phase margin of the NMOS-cascode gain booster loop | at least 55 | 83.281 | deg | ff | 28.28 | schematic (loops opened in the core's parts) | met |
| Phase margin of the PMOS-cascode gain booster loop | at least 55 | 77.817 | deg | ff | 22.82 | schematic (loops opened in the core's parts) | met |
| Phase margin of the integrator's common-mode loop | at least 45 | 85.614 | deg | ff | 40.61 | schematic (loops opened in the core's parts) | met |
| Failures of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | RTL and model | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | RTL | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 1.5603 | ns | tt | 1.56 | routed logic | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1805 | ns | tt | 0.1805 | routed logic | met |
| Routing violations of the routed logic | at most 0 | 0 |  | tt | 0 | routed logic | met |
| Bias current error 5 us after a supply dip to 1.0 V with en high | at most 5 | 0.01079 | % | ss | 4.989 | schematic | met |
| Bias current error 5 us after a supply dip to 0.4 V with en high | at most 5 | 0.062359 | % | ss | 4.938 | schematic | met |
| Start-up branch current once the bias runs | at most 100 | 59.201 | nA | ff | 40.8 | schematic | met |
| Skew between the bridge drive and the chopper clocks, either edge | at most 0.3 | 0.043 | ns | ss | 0.257 | schematic | met |
| Output resistance of the bridge drive, high or low | at most 150 | 83.64 | ohm | ss | 66.36 | schematic | met |
| Lowest voltage on the driver's outputs and output-stage gates | at least -0.3 | -0.089853 | V | ss | 0.2101 | schematic | met |
| Highest voltage above vdda on the driver's outputs and output-stage gates | at most 0.3 | 0.11301 | V | ss | 0.187 | schematic | met |
| Latch resolution of 1 mV of either sign at 0.7, 0.85 and 1.0 V common mode | at most 20 | 2.169 | ns | ss | 17.83 | schematic | met |
| Lowest voltage on any net of the latch | at least -0.3 | -0.20718 | V | ss | 0.09282 | schematic | met |
| Highest voltage above vdda on any net of the latch | at most 0.3 | 0.25998 | V | ff | 0.04002 | schematic | met |
| Shortest clock cycle over a code change against the settled period | at least 0.9 | 0.9969 |  | ff | 0.0969 | schematic | met |
| Lowest voltage on the DCO ring nodes over enable and code changes | at least -0.3 | 0.1634 | V | ss | 0.4634 | schematic | met |
| Highest voltage on the DCO ring nodes above vdda over enable and code changes | at most 0.3 | 0.0002 | V | ss | 0.2998 | schematic | met |
| Lowest voltage on the DCO's switched bank plates over enable and code changes | at least -0.3 | -0.1257 | V | ff | 0.1743 | schematic | met |
| Largest frequency jump of a coarse re-centre | at most 0.2 | 0.1535 | % | ss | 0.0465 | schematic | met |
| Distance of every lock point from the ends of the DCO range | at least 1 | 1.299 | steps | ss | 0.299 | schematic | met |

The drawn core on its own (signoff/integrator.toml): zero DRC errors, an
LVS match, 32,939 um2, and the OTA's least gain over ±0.3 V from 103.1 dB
(ff) to 106.65 dB on the extracted netlist.

Planted faults, each a patch in tests/cases/ applied to a copy of the
project:

| Fault | Caught by |
|---|---|
| One unit of the common-centroid pair on the wrong gate (layout) | LVS of the drawn core |
| The nmos-cascode booster's inputs swapped (circuit) | booster_n_pm |
| The DCO's stage 1 resistor at a tenth of its length (circuit, moves the model) | model_code_margin |
| trim zero-extended in the loop adder (logic) | logic_bench |

## Checks

The project's sign-off is `signoff`, a tool installed on the design
machines (read `signoff help`). It runs every bench of signoff/rcref.toml at
the locked corners and holds each figure to the specification's limits.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending with its figure and
reason.

Set-up and the test command:

```
make          # builds the logic image for ngspice's d_cosim, the integrator's GDS and the routed loop logic (doc/flow.rst)
make check    # measurement and logic tests, then signoff run on each configuration
```

Records outside CI, with their figures in doc/:

```
make wake-closed-loop   # closed-loop wake at tt, ss and ff (doc/wake-closed-loop.rst)
make crossed            # each block's shortest bench at crossed corners, the DCO's supply sensitivity (doc/crossed-corners.rst)
make profile            # CPU time of a short whole-circuit run under several settings (doc/ci-time.rst)
make dr1                # null with 30 fF behind the input chopper at tt and ss (doc/failures/dr1-chopper-capacitance.rst)
make offsets            # null with one known offset at a time (doc/null-error-paths.rst)
make mismatch           # null over 20 mismatch seeds at tt (doc/null-error-paths.rst)
make picture            # the layout picture doc/rcref_integrator_layout.png
make datasheet          # frequency from -40 to 85 C before and after the one-point trim on the model, with the plots (doc/datasheet.rst)
make jitter             # period jitter of the DCO, an estimate from .noise (doc/datasheet.rst)
make dr3                # the lock placed at fine 62 of coarse 8 on the typical model (doc/design_review.rst)
make dr8                # dies with res and cap low and high at 27 C, trimmed toward 16 MHz on the model (doc/design_review.rst)
make model-params       # tests/cases/model_tt.params, the logic bench's typical parameters, from the model bench at tt
```

`make check` is what continuous integration runs (.ci/run), which prints
its wall time, the CPU time of every child, and that CPU time as a
multiple of one null transient of the same run. It needs ngspice 45 with
d_cosim, Icarus Verilog 13, tclsh 8.6, Magic with the sky130A PDK under
$PDK_ROOT, OpenROAD, Yosys and OpenROAD-flow-scripts under $FLOW_HOME for
the loop logic, KLayout's Python module for the layout picture, and gnuplot
(Debian's gnuplot-nox) for the datasheet's plots.
