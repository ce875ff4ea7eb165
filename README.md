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
| rcref_dco | circuits/rcref_dco.spice | Three-stage RC-loaded inverter ring, 4-bit coarse and 6-bit fine MIM banks whose gates take a new code only while their node is low |
| rcref_analog | circuits/rcref_analog.spice | The cells above joined as on the macro, included by the whole-circuit benches |
| rcref_ctrl | rtl/rcref_ctrl.sv | Counter and timing, run and wake, test mode, decision register, loop integrator |

## Macro pins

| Pin | Direction | Function |
|---|---|---|
| vdda, vddd, vss | supply | Both 1.62 to 1.98 V. vddd stays on while disabled |
| en | in | 1 runs the reference. 0 stops every analog block once the logic has parked, and the code is kept |
| rst_n | in | Logic reset, asynchronous assert, synchronous release |
| test | in | Freezes the loop and resets the integrator |
| load, code_in[9:0] | in | In test mode, load takes code_in as {coarse, fine} |
| force_alt | in | In test mode, the reference alternates every period |
| clk_out | out | DCO clock |
| bit_out, bit_strobe | out | One decision per drive period, and its strobe |
| code_out[9:0] | out | Present code, {coarse, fine} |

## Results

Figures from `signoff run signoff/rcref.toml` in a clean clone on 2026-12-20 (the run's spec/table.md), all on the schematic: no layout is drawn yet. Rows not met stand in signoff/pending with their reason. The run ended SIGNOFF OPEN rcref (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults (3724 s wall).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bitstream mean, code about 10% above the null, at typical | at least 0.51 | 0.75 |  | tt | 0.75 | 0.75 | met on the schematic |
| Bitstream mean, code about 10% below the null, at typical | at most 0.49 | 0.25 |  | tt | 0.25 | 0.25 | met on the schematic |
| Bitstream mean, code about 10% above the null | at least 0.51 | 0.625 |  | ss | 0.625 | 0.75 | met on the schematic |
| Bitstream mean, code about 10% below the null | at most 0.49 | 0.375 |  | ff | 0.25 | 0.375 | met on the schematic |
| Null against the computed square-wave null, before trim | at least -1, at most 1 | 0.70932 | % | ss | 0.15625 | 0.70932 | met on the schematic |
| Null against the computed square-wave null, mismatch at typical | at least -1, at most 1 | -3.3326 | % | tt sample 5 | -3.3326 | 1.0559 | missed on the schematic |
| OTA DC gain, least over a ±0.3 V differential output swing | at least 80 | 103.82 | dB | ff | 103.82 | 106.62 | met on the schematic |
| Phase margin of the NMOS-cascode gain booster loop | at least 55 | 82.977 | deg | ff | 82.977 | 85.038 | met on the schematic |
| Phase margin of the PMOS-cascode gain booster loop | at least 55 | 76.366 | deg | ff | 76.366 | 79.049 | met on the schematic |
| Phase margin of the integrator's common-mode loop | at least 45 | 85.547 | deg | ff | 85.547 | 87.2 | met on the schematic |
| Fine bank span in coarse steps, least over the coarse codes | at least 1.5 | 1.6341 | steps | ss | 1.6341 | 1.8854 | met on the schematic |
| Largest fine step | at most 0.15 | 0.1448 | % | ff | 0.1261 | 0.1448 | met on the schematic |
| DCO period error from 1 us after enable, retained code | at most 0.5 | 0.23461 | % | ff | 0.11624 | 0.23461 | met on the schematic |
| Bias current error 1 us after enable from a zero state | at most 5 | 0.00080177 | % | ff | 0.00026706 | 0.00080177 | met on the schematic |
| Ones among the first 16 decisions after enable | at least 1, at most 15 | 10 |  | ss | 7 | 10 | met on the schematic |
| Enabled current, analog on transistors plus routed logic | at most 180 |  | uA |  |  |  | not measured |
| Disabled analog current | at most 1 | 0.50751 | uA | ff | 0.50751 | 0.50751 | met on the schematic |
| The loop locks on the model | at least 1 |  |  |  |  |  | not measured |
| Settled code's distance from the nearer end of the range | at least 64 |  | codes |  |  |  | not measured |
| Model null against the transistors' null | at least -0.3, at most 0.3 |  | % |  |  |  | not measured |
| Lock from code 512 to within ±0.2% on the model | at most 5 |  | ms |  |  |  | not measured (stretch) |
| Failures of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the routed logic | at most 0 |  |  |  |  |  | not measured |

## Checks

The project's sign-off is `signoff`, a tool installed on the design
machines (read `signoff help`). It runs every bench of signoff/rcref.toml at
the locked corners and holds each figure to the specification's limits.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending with its figure and
reason.

Set-up and the test command:

```
make          # builds the logic image for ngspice's d_cosim and the integrator's GDS
make check    # measurement and logic tests, then signoff run on each configuration
```

Records outside CI, with their figures in doc/:

```
make wake-closed-loop   # closed-loop wake at tt, ss and ff (doc/wake-closed-loop.rst)
make crossed            # each block's shortest bench at crossed corners (doc/crossed-corners.rst)
make profile            # CPU time of a short whole-circuit run under several settings (doc/ci-time.rst)
make dr1                # null with 30 fF behind the input chopper at tt and ss (doc/failures/dr1-chopper-capacitance.rst)
make offsets            # null with one known offset at a time (doc/null-error-paths.rst)
make mismatch           # null over 20 mismatch seeds at tt (doc/null-error-paths.rst)
make picture            # the layout picture doc/rcref_integrator_layout.png
```

`make check` is what continuous integration runs (.ci/run), which prints
its wall time and the CPU time of every child. It needs ngspice 45 with
d_cosim, Icarus Verilog 13, tclsh 8.6, Magic with the sky130A PDK under
$PDK_ROOT, and KLayout's Python module for the layout picture.
