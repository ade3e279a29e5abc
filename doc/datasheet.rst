SCRIB datasheet
===============

SCRIB is a second-order switched-capacitor low-pass filter for the channel select of a narrowband
receiver baseband on IHP SG13G2. Its -3 dB frequency is 1 MHz, it is clocked at 100 MHz, and it
draws about 0.34 mA from a 1.2 V supply. The output is a sampled-data signal, valid at the end of
each phase 1. A power-down input stops the clock inside the block and opens every bias branch, and
the filter is back within 1 % of its final output about 1 us after it is enabled, so it suits
duty-cycled listening.

The filter is a Sallen-Key biquad whose two resistors are switched-capacitor branches (CR1 and
CR2) and whose op-amp is a low-gain source-degenerated voltage combiner. Without a virtual ground
the branches see every parasitic, so the capacitors were sized from the charge-conservation
transfer function and then corrected as C_comp = C_nom - CF*C_par on the extracted layout. No
figure below is trimmed.

.. code-block:: text

                    IBIAS (10 uA)                 EN            CLK (100 MHz)
                       |                          |              |
                +------v------+  bias_en   +------v--------------v----+
                | scrib_bias  |<-----------| scrib_seq: synchroniser, |
                | mirror, PD  |            | preset counter           |
                +------+------+            +---+--------------+-------+
                       | vbn                   | preset       | clk_en
      IN (1 kohm,      |                       |              v
      0.6 V)    +------v-----------------------v---+   +--------------+
      --------->| scrib_core (drawn)               |<==| scrib_clkgen |<-- CLK
                | CR1: phi1 IN,  phi2 A            |   | non-overlap  |
                | CR2: phi1 A,   phi2 B            |   | two phases   |
                | C1 A to OUT, C2 A to VSS,        |   +--------------+
                | CB B to VSS, preset switches     |
                | four bootstrapped switches,      |
                | voltage combiner B to OUT        |
                +----------------+-----------------+
                                 |
                                OUT (1 pF)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.2 V nominal, 1.14 to 1.26 V
   * - IN
     - analog input
     - signal at a 0.6 V common mode, driven from 1 kohm
   * - OUT
     - analog output
     - filtered signal, sampled at the end of phase 1, drives up to 1 pF
   * - CLK
     - digital input
     - 100 MHz, VDD levels; it may keep running in power-down
   * - EN
     - digital input
     - 1 runs the filter, 0 powers it down; asynchronous. Hold EN low until VDD is within 1.14
       to 1.26 V. Only a falling EN clears the sequencer, so with EN high at power-up the
       filter may never start.
   * - IBIAS
     - analog input
     - 10 uA reference from a source returned to VDD; sunk to VSS while running and held at VDD
       in power-down, so that the source carries no supply current

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 1.14 to 1.26 V
     -
   * - Temperature
     - -40 to 85 C
     -
   * - Process
     - tt, ss, ff
     - with the kit's wcs and bcs corners of the resistors and cap_cmim at ss and ff
   * - Clock
     - 100 MHz
     - the response scales with the clock
   * - Reference current
     - 10 uA
     -
   * - Source impedance at IN
     - 1 kohm
     - the input branch settles through it
   * - Load at OUT
     - 1 pF
     -

Input range
-----------

The voltage combiner follows B linearly only over part of the supply, and its output clips at the
low end first. The table gives the range of IN over which OUT follows B within 10 mV of its
offset at the 0.6 V common mode, from a slow ramp of IN (0.13 V/us, from 0.6 V down to 0.2 V and
up to 1.0 V) on the running filter. A bound marked "ramp end" was not reached.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - Lowest IN (V)
     - Highest IN (V)
     - Run and view
   * - tt, 1.2 V, 27 C
     - 0.19 (ramp end)
     - 0.84
     - ``make input-range``, commit e1aa18c, extracted core
   * - ss, 1.14 V, -40 C
     - 0.30
     - 0.79
     - same
   * - ff, 1.26 V, 85 C
     - 0.19 (ramp end)
     - 0.91
     - same

So IN must stay within 0.31 to 0.79 V at every corner, which is 0.6 V with about 190 mV of
swing each side. The function bench's 200 mVpp tone with a 200 mVpp blocker reaches 0.4 and
0.8 V at its peaks, just at that edge at ss, -40 C, 1.14 V.


Operation
---------

With EN low every bias branch is open, the clock is stopped at the sequencer's flops and at the
clock generator's first gate, OUT is pulled to VSS, and the preset switches tie the filter's inner
nodes A and B to IN. Holding A and B at IN keeps the filter's state close to its running value, so
no natural settling from an arbitrary state is needed after enable.

A rising EN is taken on the next CLK edge, which raises bias_en and starts the amplifier and the
bias. The phases start 16 cycles later, once the amplifier has brought OUT up, so that the three
switches that take their bootstrap charge from OUT do not run with it near VSS. The preset is
released 32 cycles after bias_en, at the start of a phase 1, and the sequencer's clock is then
gated off. A falling EN resets the sequencer at once. Hold EN low until VDD is within 1.14 to
1.26 V. Only a falling EN clears the sequencer, so with EN high at power-up the filter may never
start.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Event after EN rises
     - Time
     - Note
   * - bias_en
     - 0 to 10 ns
     - first CLK edge
   * - phases start (clk_en)
     - 160 ns after bias_en
     - 16 clock cycles
   * - preset released
     - 320 ns after bias_en
     - 32 clock cycles, at the start of phase 1
   * - OUT within 1 % of its final value
     - 0.856 to 0.945 us, 0.875 us at tt
     - 100 mV held at IN; see the wake-up figure

Characteristics
---------------

Minimum and maximum are taken over the corner points of the specification (tt, ss and ff, each
at 1.14 and 1.26 V and at -40 and 85 C) and over the mismatch samples. Typical is tt, 1.2 V, 27 C.
The view is the extracted core with the bias and clock generator from their schematics, unless a
row says otherwise. "CI" is the CI run of commit 1fefe42, "sim" a signoff sim run of the same
bench on the same design, and "mismatch" ten fixed-seed samples at tt (CI) and at ff, 1.14 V,
85 C and ss, 1.26 V, -40 C (``make mismatch-corners``).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 14 26

   * - Figure
     - Min
     - Typ
     - Max
     - Limit
     - Run
   * - Gain at 10 kHz (dB)
     - -0.10
     - 0.07
     - 0.18
     - -0.5 to 0.5
     - impulse bench, CI and mismatch; typical from sim
   * - -3 dB frequency (MHz)
     - 0.967
     - 0.996
     - 1.040
     - 0.92 to 1.08
     - same
   * - Attenuation at 6 MHz (dB)
     - 30.39
     - 31.10
     - 31.64
     - at least 28
     - same
   * - Attenuation at 20 MHz (dB)
     - 51.1
     - 51.7
     - 52.4
     -
     - impulse bench, CI
   * - Attenuation at 40 MHz (dB)
     - 58.1
     - 58.7
     - 59.3
     -
     - same
   * - Ring 2 to 3 us after an impulse (%)
     - 0.034
     - 0.065
     - 0.225
     - at most 1
     - impulse bench, CI and mismatch
   * - Rejection of a 6 MHz blocker by a 390.625 kHz tone (dB)
     - 30.17
     - 30.81
     - 31.35
     - at least 28
     - function bench, CI
   * - Output offset, OUT - IN (mV)
     - -17.4
     - -10.8
     - -5.4
     -
     - impulse and function benches, CI
   * - Wake-up to 1 % with 100 mV at IN (us)
     - 0.856
     - 0.875
     - 0.945
     - at most 2
     - wake bench, CI, with six mismatch samples at tt
   * - Supply current while clocked (mA)
     -
     - 0.339
     -
     - at most 0.5
     - supply bench, CI; transistor sequencer
   * - Power-down current, clock static (uA)
     - 0.467
     -
     - 0.513
     - at most 2 at ff, 85 C
     - powerdown bench, CI at ff, 85 C, 1.14 and 1.26 V; transistor sequencer
   * - Power-down current, clock running (uA)
     - 1.66
     -
     - 1.86
     -
     - powerdown bench, CI run of commit 6d83292 at ff, 85 C, 1.14 and 1.26 V, the running
       window at chgtol 1e-14 with steps of at most 10 ps; transistor sequencer
   * - HD3, 200 mVpp at 390.625 kHz (dBc)
     -
     - 55.0
     -
     - at least 55 (stretch)
     - hd3 bench, CI, one period
   * - HD3 and HD2 of the model over 32 periods (dBc)
     -
     - 53.0, 38.9
     -
     -
     - ``make model-hd3``; model
   * - Output noise (uVrms), an estimate
     -
     - 124.0
     -
     -
     - noise bench, CI run of commit 6d83292: .noise of the schematic amplifier to 10 GHz (102.5), since OUT is
       sampled and carries its whole band folded, plus the branches' kT/C (69.9) shaped by H(z)
       of the nominal capacitors C_nom, from which the compensation takes the parasitics off;
       not a periodic noise analysis
   * - Wake-up in a duty-cycled record with the tone at IN (us)
     - 0.79
     - 1.11
     - 1.20
     -
     - ``make model-duty``, 20 wake-ups; model
   * - Model's 6 MHz attenuation less the transistors' (dB)
     - 0.013
     -
     - 0.294
     - at most 1
     - model bench at tt, ss and ff, CI (transistor run at trtol 7 and chgtol 1e-13, within
       0.34 dB of the impulse bench, runs/transistor_run.csv)

The switch stress margin, the one binding row that SCRIB misses, is not a datasheet figure. No
terminal pair of a switch device should exceed VDD, and in the CI run of commit 1fefe42 the worst
pair exceeded it by 19.5 to 34.7 mV, each time at a midpoint device whose gate is phib. The
gate-bulk voltage of a conducting NMOS whose gate is boosted reaches 1.57 to 1.72 V (IN + VDD),
as in every bootstrapped switch in a bulk process, and the inverted channel shields its oxide.


Images around the clock
-----------------------

SCRIB samples IN at 100 MHz, so a tone near a multiple of the clock reaches OUT at its alias
with the filter's gain there. The model's sweep (``make model-sweep``, model view with the
parameters of the extracted core at each corner) reads -0.4 to -0.6 dB for 99.7 and 100.3 MHz,
-3.3 to -3.5 dB for 99 and 101 MHz, and -31.1 to -32.0 dB for 94 and 106 MHz, and the same
within 0.2 dB around 200 MHz. Between the images the floor lies below -51 dB (20 to 80 MHz and
120 to 180 MHz). An upstream filter must therefore remove whatever the receiver can present
within a few MHz of 100 and 200 MHz, because SCRIB passes it as if it were in band.

Curves
------

.. figure:: model_sweep.png

   Magnitude response from the model's impulse response (solid) over the transistors' impulse
   response on the extracted core (dashed) at tt, ss and ff, each at its own supply and
   temperature, and a sine at IN against its alias at OUT up to 210 MHz (model).
   ``make model-parameters`` then ``make model-sweep``.

.. figure:: wake_tt.png

   OUT at the end of each phase 1 after EN rises, with 100 mV held at IN (wake bench, extracted
   core, tt, 1.2 V, 27 C, ``make wake-plot``). OUT follows IN during the preset, dips when the
   preset is released and is within 1 % of its step by 0.88 us.

.. figure:: model_duty.png

   A 5 us wake-up of a duty-cycled record (EN high for 5 us in every 50 us over 1 ms) against a
   run with EN held high, with 100 mV held at IN and with a 390.625 kHz tone (model view at tt,
   ``make model-duty``). The model's preset is ideal and has no release kick, so its wake-up time
   with a held input (0.18 us) is shorter than the transistors'.

.. figure:: model_hd3.png

   Spectrum of OUT for 200 mVpp at 390.625 kHz over 32 periods (model view at tt,
   ``make model-hd3``).

.. figure:: scrib_core_layout.png

   The drawn core, 237.8 by 168.2 um (``make layout-picture``).


Open items
----------

The rows still open are listed in ``signoff/pending``. In short:

- The switch stress margin is missed by 21 to 37 mV (see above).
- The clock generator's edges reach 131 ps at ss, -40 C against their 100 ps budget.
- The amplifier misses its time constant and charge residual budgets at two crossings of the
  ranges, and the drawn switch's resistance reads 1.70 kohm at ss, 1.14 V, -40 C against
  1.5 kohm, while every whole-circuit row at those corners is met.
- signoff's LVS of the core cannot read the kit's isolbox, so the core's LVS stands on
  ``make core-lvs``.
- CI took 97 minutes on 8 cores in the CI run of commit 6d83292, over its ceiling of 80.
- The fully differential variant and the fourth-order cascade are not built.
