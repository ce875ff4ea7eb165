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
| rcref_integrator | circuits/rcref_integrator.spice | Telescopic OTA with resistive degeneration, four folded-cascode gain boosters, triode CMFB, input and output choppers, Cint = 8 pF a side, reset |
| rcref_latch | circuits/rcref_latch.spice | StrongARM comparator and SR latch |
| rcref_dco | circuits/rcref_dco.spice | Three-stage RC-loaded inverter ring, 4-bit coarse and 6-bit fine MIM banks |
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

RESULTS_TABLE

## Checks

The project's sign-off is `signoff`, a tool installed on the design
machines (read `signoff help`). It runs every bench of signoff/rcref.toml at
the locked corners and holds each figure to the specification's limits.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending with its figure and
reason.

Set-up and the test command:

```
make          # builds the logic image for ngspice's d_cosim
make check    # measurement and logic tests, then signoff run on each configuration
```

`make check` is what continuous integration runs (.ci/run). It needs
ngspice 45 with d_cosim, Icarus Verilog 13, tclsh 8.6 and the sky130A PDK
under $PDK_ROOT.
