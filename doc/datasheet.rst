GOSHAWK-RCREF datasheet
=======================

GOSHAWK-RCREF is a 16 MHz RC frequency reference for SKY130 (sky130A,
1.8 V devices). It clocks timers and housekeeping logic while the crystal
oscillator and PLL of the chip are asleep, and its period is within 0.5%
of its settled value 1 us after each wake.

A frequency-locked loop holds a three-stage RC ring oscillator (the DCO)
at 32 times the square-wave null of a Wien bridge (R = 32 kohm
res_high_po, C = 10 pF cap_mim_m3_1). The bridge is driven by a
rail-to-rail square wave at the DCO frequency divided by 32, and a chopped
Gm-C phase-domain delta-sigma modulator decides once a drive period whether
the DCO runs above or below the bridge's null. The loop logic integrates
the decisions into the DCO's 10-bit code. The 8-bit trim word sets the
bitstream density at which the loop settles, and so moves the frequency
at which it locks. The technique follows "A 16 MHz RC Frequency Reference
With ±450 ppm Inaccuracy from -45 °C to 85 °C after Accelerated Aging"
(sections II.A and II.C).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Pin
     - Direction
     - Function
   * - vdda
     - supply
     - Analog supply, 1.62 to 1.98 V.
   * - vddd
     - supply
     - Logic supply, at the same voltage as vdda. It must stay on while
       the macro is disabled, because it holds the code.
   * - vss
     - supply
     - Ground.
   * - en
     - in
     - 1 runs the reference. 0 stops every analog block once the logic has
       parked at the next n = 16, and the code is kept.
   * - rst_n
     - in
     - Logic reset, asserted low asynchronously, released synchronously.
       Reset sets the code to 544 (coarse 8, fine 32).
   * - trim[7:0]
     - in
     - Two's complement trim word. The loop settles at the bitstream
       density (128 + trim)/256. It is synchronised and taken at n = 16
       when two samples agree, so it can be written at any time.
   * - test
     - in
     - Freezes the loop and resets the integrator.
   * - load, code_in[9:0]
     - in
     - In test mode, a rising load takes code_in as {coarse, fine}.
   * - force_alt
     - in
     - In test mode, the reference phase alternates every drive period.
   * - clk_out
     - out
     - DCO clock.
   * - bit_out, bit_strobe
     - out
     - One decision a drive period, and a strobe one DCO cycle long with
       each new decision.
   * - code_out[9:0]
     - out
     - Present code, {coarse, fine}.

Every input is synchronised to clk_out by two flip-flops, so en, test,
load and force_alt must be held for at least three DCO cycles. load is
taken on its rising edge while test is high, and must rise at least three
cycles after test.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - vdda, vddd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C

Every figure below comes from the clean-clone run of continuous
integration at commit b38146d unless another run is named. The corners are
typical (tt, 1.8 V, 27 C, typical resistors and capacitors), slow (ss,
1.62 V, -40 C, high resistors and capacitors) and fast (ff, 1.98 V, 85 C,
low resistors and capacitors). The integrator core is simulated from its
extracted layout wherever it appears. Every other analog block is
simulated from its schematic.

Results
-------

The table gives each row of the specification and of the blocks' own
benches at the three corners. Where a row has mismatch samples, the
sample farthest from zero is given. The model's rows use parameters from
block runs made in the same bench at the same corner (doc/model.rst).
The computed null is the square-wave null of the .ac from the driver's
rails to the bridge outputs, with the integrator attached, every
input-chopper switch open and 5 fF of wire on each output, so it lies below
the bridge cell's own null; that .ac put it at 514.04 kHz at tt,
418.77 kHz at ss and 652.77 kHz at ff in the model bench's runs at commit
690b6f7.

.. include:: datasheet_results.inc

Frequency and trim
------------------

Untrimmed, the loop locks where the bitstream density is one half, at 32
times the bridge's square-wave null. The resistor's temperature
coefficient (+514 ppm/C) is not compensated, so the frequency falls by
about 6% from -40 to 85 C at every corner. The trim word moves the
locked frequency by about 0.2% a step near the null.

One-point trim at 27 C:

#. Hold the die at 27 C and run it with trim = 0 for 5 ms.
#. Set the trim word by successive approximation, most significant bit
   first, on the offset-binary word trim + 128. For each bit, write the
   trial word, wait 5 ms, then count clk_out against the tester's
   reference over at least 1 ms. Keep the bit if the frequency is at or
   below 16 MHz, or if code_out reads 0.
#. Compare the result with the next word up and keep the one nearer
   16 MHz at which code_out does not sit at 0 or 1023.
#. Hold the word on the trim pins from then on.

A new trim word restarts the loop's high gear for 2048 drive periods, so
each step settles well within the 5 ms wait. The loop dithers by up to two
fine codes (about 0.12%) about its lock, so the count must span at least
500 drive periods. code_out at 0 means that the loop asks for a lower
frequency than the DCO's range gives, so the bit must be kept to raise it.

The table comes from ``make datasheet``. At each corner and temperature
the model bench makes its block runs, the one-point trim is made on the
27 C parameters, and the model locks from code 512 at trim 0 and at that
corner's trim word. The block runs were made at ba5afd4, and the trim
search and lock runs were repeated on them at 38a1262, once the search
kept a bit where code_out sits at 0. A clamped code is marked as not
locked. The fast die's trimmed code sits at the clamp below 27 C, because
its DCO's range ends above 16 MHz (see Trimmable window).

.. include:: datasheet_frequency.inc

.. image:: datasheet_temperature.png
   :width: 90%

.. image:: datasheet_code.png
   :width: 90%

The plots are made by scripts/plots.tcl with gnuplot, in ``make
datasheet``.

Trimmable window
----------------

A die trims to 16 MHz at 27 C only where 16 MHz lies inside both the
trim's density window and the DCO's code range. The density window
reaches from 0.785 to 1.288 times the untrimmed lock at every corner (the
dco bench). At 27 C the DCO spans the frequencies below between codes 0
and 1023 of the model's table, and the trim reaches the frequency given.

.. list-table::
   :header-rows: 1

   * - Die at 27 C
     - Untrimmed (MHz)
     - DCO range (MHz)
     - Trim
     - Reached (MHz)
     - Code
   * - tt
     - 16.452
     - 13.88 to 21.23
     - -14
     - 16.007
     - 403
   * - ss process, 1.62 V, res and cap high
     - 13.019
     - 10.59 to 16.63
     - 104
     - 15.993
     - 981
   * - ff process, 1.98 V, res and cap low
     - 21.584
     - 18.39 to 27.22
     - -83
     - 18.407
     - 2
   * - tt, res and cap low
     - 21.757
     - 18.24 to 26.89
     - -92
     - 18.246
     - 1
   * - tt, res and cap high
     - 12.920
     - 10.80 to 17.07
     - 108
     - 15.996
     - 927

A die with low resistors and capacitors can't reach 16 MHz, because the
bottom of its DCO's range lies above it at 27 C, and the trim is then left
at the lowest word at which the loop still locks. Such a die runs about
14% fast. A die with high resistors and capacitors trims to 16 MHz with
its code 37 to 49 codes under the top of the range from -40 to 85 C at
the slow corner, inside the range but within one coarse step of its end.
The last two rows come from ``make dr8`` at 38a1262.

Period jitter
-------------

Period jitter is an estimate from .noise, because ngspice has no periodic
noise analysis and its devices are silent in a transient. Each ring node's
voltage noise comes from a .noise of the ring parked with en low, every
node held at vdda through its resistor and every bank unit on its node.
Each node crosses its sense stage's threshold twice a period, and each
crossing moves by that noise over the node's slope there, read from a
transient of the running ring at code 8,32. The six crossings are taken
as uncorrelated. The kit's poly resistor is a behavioural element that
ngspice leaves silent in .noise (a test divider gave zero output noise),
so the noise decks put a plain resistor of the segment's measured value
in its place. The parked node holds its whole kT/C, which bounds the noise
built up over a half period from above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Period (ns)
     - Node noise, n2 (uV rms)
     - Slope at n2 (V/ns)
     - Period jitter (ps rms)
     - Period jitter (ppm)
   * - tt
     - 58.97
     - 116.9
     - 0.054
     - 4.58
     - 77.6
   * - ss
     - 74.01
     - 96.8
     - 0.041
     - 5.07
     - 68.5
   * - ff
     - 47.00
     - 135.7
     - 0.073
     - 3.96
     - 84.2

The figures come from ``make jitter`` (benches/jitter.tcl) at dc1ff73.
The loop's own dither, up to two fine codes about the lock, is not in
them.

Production test
---------------

The test pin freezes the loop and requests an integrator reset. In test
mode a rising load writes code_in to the banks and requests another reset,
which comes in the next drive period. bit_out then gives one decision a
drive period, with bit_strobe high for one DCO cycle as each is taken.

#. Assert test, then raise load with a code about 10% above the computed
   null (the DCO's frequency at code_in is 1.1 times 32 times the null).
#. Discard the first decision after the reset, which the reference alone
   sets, and average the next eight. The mean must exceed 0.5.
#. Repeat with a code about 10% below the null. The mean must be under
   0.5.

force_alt makes the reference alternate every period in test mode, which
is how the null itself is measured in characterisation. Release test to
return to closed-loop operation from the loaded code.

In the production-test bench, codes 10.14% above and 9.97% below 32 times
the computed null gave means of 0.75 and 0.25 at tt. At ss the means
were 0.625 and 0.25 (+9.04% and -10.01%), and at ff 0.75 and 0.25
(+9.98% and -10.17%). The high code at ss is one decision inside its
limit.

Wake and disable
----------------

A low en is synchronised, and the logic parks at the next n = 16 with
every register enable off, then stops the ring and every analog block.
The code, trim and loop state are kept while vddd stays on. When en rises
the ring starts at once from the kept code, the loop holds for four drive
periods, and the integrator is reset in the first. The DCO's period lies
within 0.5% of its settled value 1 us after enable at every corner
(the wake rows). In closed loop the code moved by at most 2 codes over
the first 8 drive periods after a wake at tt, ss and ff
(doc/wake-closed-loop.rst).

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Current (uA)
     - Source
   * - Enabled, tt, 1.8 V, 27 C, analog blocks
     - 109.20
     - transient of the whole circuit, extracted core
   * - Enabled, tt, routed logic at the DCO's period of 57.44 ns
     - 64.70
     - OpenROAD power of the routed logic, activity from a gate-level run of a locked loop
   * - Enabled, total
     - 173.90
     - limit 180
   * - Disabled, ff, 1.98 V, 85 C, analog blocks
     - 0.52
     - transient of the whole circuit, limit 1
   * - Disabled, ff, routed logic leakage
     - 3.72
     - OpenROAD leakage at ff_100C_1v95, the kit's nearest Liberty

The logic's leakage is reported apart from the analog current. It holds
the code and trim while the macro sleeps, and vddd must stay on for it.
The logic's Liberty corner is 1.95 V and 100 C, against the row's 1.98 V
and 85 C, and the figure is divided by 1.95 V (doc/flow.rst).

Layout
------

The integrator core is drawn in Magic from the PDK's device generators
(doc/layout.rst). It is 149.3 um wide and 220.7 um high (32,939 um2), and
passes DRC and LVS in signoff/integrator.toml. The loop logic is placed
and routed by the stock OpenROAD flow on a 14,042 um2 core
(doc/flow.rst). The other blocks are schematics.

.. image:: rcref_integrator_layout.png
   :width: 60%
