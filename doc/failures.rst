Design failures
===============

Each entry is a failure met while building SCRIB, with the run that showed it, its cause and
its fix. Figures are from schematic runs at typical (tt, 1.2 V, 27 C) unless an entry names
another corner.

Amplifier (scrib_amp) and bias (scrib_bias)
-------------------------------------------

Tail out of saturation
   The first amplifier had a 40 um, L 1 um tail and drew 268 uA, over its 250 uA budget, with
   the tail at Vds 0.224 V against a VDSAT of 0.206 V. The tail was too narrow and the input
   devices ran at too high a VGS. We widened the tail to 88 um (22 fingers) and moved the input
   pair to L 0.5 um near weak inversion, which has the threshold of L 1 um at less capacitance.

Unequal degeneration barely moved G
   A symmetric follower gave G = 0.941 (loop gain about 16). Narrowing the OUT leg's
   degeneration moved G only weakly, because the OUT device's gm falls and its output resistance
   rises together, and widening the B device or scaling the OUT half changed nothing, because the
   shared tail forces equal and opposite half currents. A strongly degenerated OUT leg (5.5 um
   triode device, about 350 ohm) gave G = 0.999, and a wider OUT input device cancels the 36 mV
   offset that the leg drop would leave (0.15 mV).

Slow settling tail from vbn
   The residual at the end of phase 1 was 0.138 % and A's charge error 0.308 % against 0.1 %. The
   tail node follows the input and kicks vbn through the tail's gate-drain capacitance, and vbn
   recovered through the 10 uA diode over several nanoseconds. A 2 pF cap_cmim on vbn in
   scrib_bias brought the residuals to 0.054 % and 0.017 %.

Switch (scrib_bsw)
------------------

Discharge device drain on the boosted gate, bulk on the substrate
   With the midpoint of the discharge path held at VDD, the upper discharge NMOS still had its
   drain on the boosted gate and its bulk at VSS. The block bench gave a stress margin of
   -626 mV at tt, -641 mV at ss and -607 mV at ff (a = 0.8 V), set by that drain-bulk pair. The
   device now sits in an isolated p-well (the kit's isolbox) tied to the midpoint, after which it
   no longer sets the margin.

On-resistance too high
   A 40 fF bootstrap capacitor and a 1.2 um switch gave 1.26 kohm at a = 0.8 V because the gate
   reached only 1.56 V. The capacitor went to 85 fF.

Upper discharge device over VDD at turn-off
   Its drain-source voltage exceeded VDD by 104 mV because the midpoint fell before the bottom
   plate. The bottom-plate device was made stronger so that the plate reaches VSS first.

Input-side device over VDD at turn-off
   Its gate-source voltage exceeded VDD by 86 mV. The phase released the top-plate PMOS gate (x)
   too early, so the PMOS turned off with the gate still boosted while the bottom plate fell.
   x is now released by the falling gate. That costs a short fight with the top-plate PMOS at
   turn-off, which was trimmed from 36 fC to 26 fC of tap charge by the discharge and
   bottom-plate widths.

Phase edge kicked x above VDD
   The edge on the pull-down of x coupled x to 1.26 to 1.31 V. A series device with its gate at
   VDD now sits between them.

Gate rise at ss
   311 ps at ss, -40 C, 1.14 V and a = 0.8 V against 300 ps. Wider input-side and top-plate
   devices gave 292 ps.

Midpoint PMOS gated by x
   Tried to stop the gate precharge through the upper discharge device, it put 1.42 V across the
   top-plate PMOS at turn-on. Reverted.

No operating point in the switch bench at ss
   Once the switch bench took its phases from five clock generators, the run at ss, -40 C stopped
   with "Transient op failed, timestep too small", after gmin and source stepping had failed.
   The deck now searches by a 1 us transient with 1 ns steps and a 5 ns supply ramp (optran).
   A 20 ns search also converged, but left the tap amplifiers' bias (2 pF on vbn) unsettled, and
   the switch then read 15 kohm.

Clock generator (scrib_clkgen) and sequencer (scrib_seq)
--------------------------------------------------------

Non-overlap too long and edges too slow
   1.5/3 um drivers and an L 0.5 um feedback delay gave 604 ps non-overlap and 126.6 ps edges.
   Minimum-length delay inverters and larger gates and pre-drivers gave 319 ps and 90 ps.

Edges too slow at ss
   109.3 ps at ss into 35 fF. Drivers of 3.5/7 um and a 2.5 um NAND NMOS gave 86.7 ps, for about
   5 uA more current.

Overlap when clk_en changes near a clock edge
   Gating clk_en straight into the NAND3 gates made runt phases and 568 mV of overlap when
   clk_en rose 50 ps before a clock edge, because a runt shorter than the feedback delay leaves
   the other gate's feedback stale. clk_en now reaches each NAND3 through a latch that is open
   only while that gate is blocked by its own clock, and a NAND2 clears the latch at once when
   clk_en falls. The overlap is 1.1 to 1.5 mV at every corner.

Testbench reset not seen
   The first sequencer testbench run reported 152 failures, all unknown outputs, because EN
   started low and the asynchronous reset never saw a falling edge. The testbench now starts EN
   high and drops it at 0.5 ns.

Mapping merged the sequencer's latches
   When abc mapped the set-reset latches of the smaller sequencer freely, it merged them (one latch
   became a single a21o feeding itself, set from the wrong polarity of a counter bit), which
   brought back the races that the latch order avoids. Each latch gate is now its own module
   through abc, flattened afterwards, and read_slang keeps the hierarchy.

Preset glitch when EN falls late in the count
   The gate-level testbench reported "preset released while clk is low" when EN fell 50 ps before
   the release edge. The clearing counter set the last latch before that latch was cleared. The
   last latch now waits for the third counter bit to fall, and the preset is taken from the side
   that the synchronised enable forces high.

Counter clocked through the whole run
   The first synchronous sequencer gated its clock with EN alone, and the seq block bench read
   19.0 uA at tt once the preset was released, against 3.2 uA for the ripple counter, because
   every flop kept taking CLK. The clock gate is now closed by the release as well, and the same
   bench reads 2.5 uA.

Kit cell models rejected by Icarus
   iverilog stopped on the kit's Verilog cells with "sorry: ifnone with an edge-sensitive path is
   not supported". Their specify blocks hold only zero delays, so both the testbench and the
   event model are compiled with -gno-specify, which Icarus still notes in its log.

Event model outputs in the wrong order
   The first d_cosim run of the mapped netlist showed preset rising at 1 ns and bias_en toggling
   with CLK. d_cosim gives the first node of a vector its most significant bit, so CLK had gone to
   EN and the outputs were reversed. The wrapper now takes the bits from the top down.

Event model outputs scheduled before their inputs
   ngspice warned "output scheduled with impossible delay (-4.01e-12)" at power-up, because the
   wrapper's picosecond precision rounded the event times that the 1 fs bridges produce. The
   wrapper now runs at femtosecond precision.

Event model woke a cycle early
   The seq_event block bench released the preset 330.6 ns after EN against 340.6 ns for the
   transistors. EN crossed half the supply 150 ps before a CLK edge, which the kit's cell models
   (no setup time) took and the transistor clock gate missed. The seq_setup bench finds the setup
   time at each corner (212.5 ps at tt), and the event model's EN bridge delays a rising EN by it.

Testbench hung on a reset fault
   With the release flop left out of the reset (the planted fault of the logic tests), the
   testbench never finished. The release then closed the clock gate for good, so clk_en never
   rose and the wait for it never ended. A watchdog now fails the run at 100 us of simulated
   time (the sequence takes 42.3 us), and the planted fault reports unknown outputs from the
   first reset on.

Enclosure measure that could pass a broken phib
   The clock generator's bench took each phib edge as the first one after a point 1 ns ahead of
   its phase's edge. A phib that rose more than 1 ns before its phase fell would then have been
   measured against the next cycle's rise, and read as a large positive lag. The search now
   starts at the phase pulse's own rise for phib's rise and at its own fall for phib's fall, so
   such a phib reads negative. At tt phib falls 46.5 ps before its phase rises and rises 102.8 ps
   after it falls, and the crossings record, run again with the new measure, reads the same
   figures.

Phases started before OUT was up
   clk_en came from the second synchroniser flop, one clock after bias_en, while OUT reaches
   0.5 V only 57 ns (tt) and 80 ns (ss, -40 C, 1.14 V) after EN. The three switches that take
   their bootstrap charge from OUT then ran for 6 to 8 cycles with their tap near VSS, and x fell
   70 to 82 mV below VSS at each wake at ss. clk_en is now a registered output set at count 15,
   160 ns after bias_en, which leaves 16 preset cycles with the phases running. The function bench
   on the drawn core of commit 697f1eb, with only the sequencer changed, read -25.2 mV at tt,
   1.2 V, 27 C (from -29.3) and -32.8 mV at ss, 1.26 V, -40 C (from -42.7).

Event model edges out of date
   The new sequencer maps to other cells, and the event model's bridge at tt was then 33.5 ps
   late on bias_en. The seq block bench was run again at ss, tt and ff and the edge table of
   spice/scrib_seq_event.spice rewritten. The seq_event bench now reads -4.9 to 7.3 ps against the
   transistors.

Unknown outputs not seen in Icarus
   On this machine Icarus's $isunknown on a concatenation returns 1 even when every bit is known,
   so the logic bench's reset test counted failures on a clean run. It tests (^{...}) === 1'bx
   instead.

Edges over budget into the drawn core
   The clock generator's bench loaded each phase with 35 fF, while the drawn core's phase bus
   alone holds 38 to 50 fF of wiring before the switches' gates and bootstraps. With the
   extracted core itself as the load (benches/blocks/clkgen.sp), the edges read up to 110 ps at
   tt, 1.2 V, 27 C and 131 ps at ss, 1.14 V, -40 C (phib's rise) against 100 ps, and the
   non-overlap at ss, -40 C reads 496 ps against 500. Larger drivers would shorten the edges but
   push the phases further past the rails through the switches' gate-drain capacitance, which is
   what remains of the switch stress, so the drivers keep their size and the miss stands on the
   pending list as clkgen_edges.

Real-number model (scrib_model)
-------------------------------

Phase 2 ran every other cycle
   Phase 2 ends 0.39 ns after the next rising CLK, and an always block still waiting on its own
   delays missed that edge, so the first model ran phase 2 only in every other cycle. Each phase
   now runs in its own forked process.

Model too slow for the long records
   Icarus spent 3.8 ms a clock cycle in the 4 by 4 eliminations of the charge equations. Solving
   OUT's loop by superposition and keeping each switch arrangement's inverse brought it to 1.6 ms
   a cycle.

Duty-cycle record settled at once
   The first wake-up of the cycled run was the reference run's own wake-up, since both raised EN
   at 20 ns, so it read as settled at once. The reference now wakes at 20 ns and the cycled run
   from 20 us.

Sine at an alias of fs/2
   A 150 MHz sine aliases to exactly 50 MHz, where the sine fit can't separate it from its own
   image. That point is left out of the sweep, and the record refuses any such alias.

Whole circuit
-------------

No operating point
   The first whole-circuit run stopped with "timestep too small" before the transient, with
   every node at NaN. CR1 and CR2 are joined only through off switches in power-down, and the
   latches of the clock generator need source stepping. A 1 Tohm shunt on every node
   (rshunt=1e12, 0.6 pA at 0.6 V) lets ngspice find the operating point by source stepping.

No operating point at the other corners
   A 2 ns check of the whole circuit in power-down found no operating point at 11 of the 13
   corner and supply-temperature points, even with the shunt; a 1 Gohm shunt only moved the
   failures to 85 C. Nodes that are held only by charge (the branch capacitors, the amplifier's
   opened branches) leave the DC problem ill-posed. Every whole-circuit bench now starts from
   power-up (tran with uic, a 10 ns supply ramp, the filter nodes starting at 0.6 V), and the
   same check then passed at all 13 points.

Whole-circuit runs far over their CPU budget
   One clocked whole-circuit run costs about 2 to 3 s of CPU a clock cycle: about 230 timepoints a
   cycle at reltol 1e-4, five Newton iterations each, and every PSP device evaluated at every
   iteration. The first function run at tt took 20.5 CPU minutes against 2, and the first impulse
   run did not finish within signoff's 30 minutes. The sequencer was the largest part (366 of 505
   transistors) and was rewritten with a ripple counter in 218, and the records were shortened to
   what the rows need (impulse 0.5 us after EN, fits from 1.6 us). The budgets are still missed,
   so the long benches carry minutes = 90 and the per-bench CPU times are recorded in the README.

CI over its 120 minutes
   The CI run of the first landing took 143 minutes (1051 CPU minutes of benches on 8 cores), and
   CI stops at 120. ngspice's own accounting of a 100 ns whole-circuit run showed 92 % of the time
   in loading the devices, 3.6 Newton iterations a timepoint and 25 % of the timepoints rejected.
   Without the sequencer's 218 transistors the same run took 35 % of the time. Most steps are set
   by the truncation error of small charges, where ngspice's default chgtol of 10 fC, not reltol,
   is the bound. Trapezoidal integration, which keeps the charge of a floating node where the
   second-order Gear method lets it drift with the step, needs a quarter fewer iterations. The
   wake bench's companion run, which only gives the settled level at the common mode, now stops
   1.3 us after EN, where it is within about 1 mV of its end value (1 % of the 1 mV band).
   A chgtol of 1e-13 halved the iterations again and read well at tt, but in a CI run it broke the
   impulse figures at ff, 85 C, 1.14 V (gain 1.33 dB, f3db 0.783 MHz, ring 5.1 %), where each of
   the two runs wandered by about 100 uV, so CI keeps the default. runs/tolerance_check.csv holds
   the impulse, function and hd3 benches at tt under each setting tried, against references at
   reltol 1e-5. The CI run of commit 18a7753 then took 97 minutes (748 CPU minutes), under CI's
   120 but still far over the architecture's 30, and it would not fit on 2 cores.

Ring figure from the simulator
   The ring row reads the impulse response 2 to 3 us after the impulse, where a biquad with this
   Q has fallen below 1 uV. The CI run of the first landing read 0.41 to 0.63 % at tt (25 to
   35 uV), and trapezoidal steps with chgtol 3e-14 read 1.10 % at tt, over the limit. Each figure
   is the difference of two runs, and once the impulse has passed, the step control of each run
   follows its own waveform, so their time grids part and their integration errors no longer
   cancel. Trapezoidal integration at the default chgtol read 0.028 % at tt, as the references
   at reltol 1e-5 do (0.030 and 0.050 %). The other impulse figures carry the same residue.
   Between the settings tried at reltol 1e-4, the gain at 10 kHz read -0.11 to 0.20 dB and f3db
   0.991 to 1.021 MHz at tt, against 0.15 to 0.16 dB and 0.993 to 0.995 MHz in the references, so
   each impulse figure is uncertain by up to about 0.3 dB and 3 %. This is not mended yet.

Switch stress in the whole circuit (open)
   The first function run at tt gave a stress margin of -229 mV, set by the gate-source voltage
   of the x pull-down device (xmxk) of the switch between CR2 and B, against -53 mV in the switch's
   own bench, whose phases come from small bench drivers. The CI run gives -168 to -278 mV, always
   at that device of one of the three switches between floating nodes. The clock generator let
   phi rise about 25 ps before phib fell, so the gate was lifted while the bottom plate was held,
   and the plate then floated below VSS. The misses below are counted as the attempts on the
   limit, and the row stands on the pending list.

   Attempt 1. Each phib low pulse now encloses its phase at both edges (phib falls 35 to 63 ps
   before phi rises and rises 54 to 93 ps after phi falls, over tt, ss and ff), and the switch bench takes its phases from the clock generator.
   The function bench at tt, 1.2 V, 27 C then read -74.5 mV, set by the gate-drain pair of the
   charge device (xmchg) of the switch between A and CR2. The switch bench read -61.1 mV at tt
   and -66.5 mV at ff (the same pair) and -65.3 mV at ss (phi against VSS). The waveform at tt
   shows the cause. Once phib has released the bottom plate, the rising phi joins xk (near
   VDD - VT) and then x (at VDD) to it, and that charge lifts both plates together by about
   0.25 V, because nothing but a few femtofarads of junction holds the pair. The top plate then
   sits 60 mV above VDD over a gate that is still near VSS.

   Attempt 2. A charge device of 1.2 um (from 0.6 um) holds the top plate, so the dumped charge
   goes into the capacitor instead. The switch bench read -45.1 mV at tt, now set by the
   bottom-plate device (xmbot) with phib at VDD over a bottom plate at -48 mV after turn-off,
   and by phi and phib up to 42 mV above VDD at tt and 65 mV at ss. The overshoot comes just
   before a driver's output falls, as its input edge kicks it through the gate-drain capacitance.

   Attempt 3. The phase pre-drivers were made smaller (size 1.2 for the inverters, 1.8 for the
   NAND2, from 2 and 3), which slows the kick. The switch bench read -43.8 mV at tt and -53.1 mV
   at ss, still set by xmbot and the overshoot, and the clock generator's edges at ss went from
   80.6 ps to 95.3 ps against 100 ps. Halving the drivers instead made the overshoot worse
   (-69.1 mV at ss), since the same pre-driver then drives a lighter gate. What is left is a
   bottom plate that rings about 50 mV below VSS and phase outputs that overshoot the rails by
   35 to 55 mV. With attempts 2 and 3 in place the function bench read -67.8 mV at tt (1.2 V,
   27 C), -97.5 mV at ss (1.26 V, -40 C) and -46.0 mV at ff (1.26 V, 85 C), set in every run by
   the series device xmxc of a switch between floating nodes, with x or xk below VSS. A 2 um
   bottom-plate device took the switch bench at tt from -44.2 to -36.4 mV but cost 5 fC of tap
   charge a cycle, and was not kept.

   A probed copy of the ss run shows where the figure comes from. The worst point is at 95.7 ns,
   in the wake-up while OUT, the tap of the switch between A and CR2, is still near VSS. At
   turn-off the gate discharges through the top-plate device, which drags the top plate and with
   it the bottom plate to -70 mV before the bottom-plate device catches it, and x and xk follow to
   -97 mV. The same run has phi up to 44 mV and phib up to 52 mV above VDD. Neither cause is
   mended yet.

Simulator tolerance in the impulse figures
   The compensation search gave 0.9997 MHz at CF 1.000 and 0.9943 MHz at CF 1.006, and the gain
   at 10 kHz moved by up to 0.17 dB between trials whose DC gain cannot differ. The floating nodes
   integrate every Newton error of reltol 1e-4, and the two runs of the first impulse bench parted
   their time grids after the impulse. The bench is now one run whose impulse comes 2.5 us after
   EN, with its baseline from the same run before the impulse. runs/impulse_accuracy.csv (make
   accuracy, schematic core) holds its figures at tt, at ss -40 C 1.26 V and at ff 85 C 1.14 V for
   each reltol and trtol against a reference at reltol 1e-5: at CI's reltol 1e-4 with trtol 1 the
   errors are at most 0.018 dB in gain, 0.092 % in f3db and 0.009 dB in attenuation, against
   0.05 dB and 0.5 %, and the ring reads 0.04 to 0.06 % where the references read 0.03 to 0.04 %.

Wake companion run void with the event model
   The first wake run at tt with the event model gave no figure. After reset, the companion run's
   d_cosim instance found its Icarus run finished ("This VVP simulation has already run and can
   not be reused") and came up with no inputs or outputs, so its record was void. A VVP run
   can't be started twice in one ngspice process. The settled reference now comes from the same
   run, in which IN returns to the common mode 2.6 us after EN and the output's level over the
   record's last 0.3 us, 1.2 to 1.5 us later, is the reference. It is within about 0.4 mV of its
   end value, and the single 4.3 us record costs what the two runs did. The measurement first
   asked for 1.5 us after the return and refused the run, because the last phase-1 end falls a
   fraction of a period short of the record's end. It asks for 1.4 us now.

Event model runs at twice the cost of fixed sources
   In the 400 ns wake-up of the whole circuit at tt (runs/sequencer_share.csv), the event model
   took 45 s of CPU against 20 s with fixed sources in place of the sequencer and 96 s with its
   transistors. ngspice lowers trtol from 7 to 1 in any circuit that holds an XSPICE device,
   which tightens the step control of every analog node. With the control variable xtrtol set
   to 7 the same run took 22 s and read the same release time and current. The accuracy record
   then showed that trtol 7 misses the impulse figures at reltol 1e-4: f3db 1.8 % high and gain
   0.24 dB low at tt, 4.5 % and 0.46 dB at ss -40 C 1.26 V, f3db 1.2 % low at ff 85 C 1.14 V. So
   the impulse, function and hd3 benches keep trtol 1 and pay the cost, and only the wake bench
   sets xtrtol 7: its settle time moves by one clock period at tt (1.185 against 1.175 us, 5.0
   against 7.9 CPU minutes), a tenth of the row's margin.

Time reversal in the Icarus shim at reltol 1e-5
   The references of the accuracy record, at reltol 1e-5, printed two or three "time reversal"
   messages of the d_cosim shim each, where ngspice steps back after a rejected timepoint past an
   event that Icarus has already run. signoff takes no figures from such a run, so the record
   measures each run's own waveform with the bench's post-processing and counts the messages. No
   message came in about 22 runs at reltol 3e-5 and above, and CI runs at 1e-4. Should one come in
   CI, that run fails rather than reads.

Benches over their CPU budgets (open) and CI over its time
   At tt the supply bench took 7.9 CPU minutes against 4, and the wake bench 7.9 against 3.5,
   with six to eight runs going on the machine. Four fifths of a supply run go to the sequencer's
   transistors, which the bench keeps because their current and the preset's release are part of
   its figures. The wake bench now runs at trtol 7 (above). In the CI run of commit 5bb9b7b on the
   extracted core every bench but noise and stability was still over its budget (impulse 10.6 to
   12.2 minutes against 9, function 7.4 to 9.0 against 3.5, wake 4.0 to 5.0 against 3.5, hd3 8.5
   against 5, supply 8.6 against 4), 463 CPU minutes in all, and the run took 64.5 minutes on 8
   cores against 60. The impulse, function and hd3 benches pay for trtol 1, which the accuracy
   record needs. On the machine of the CI run of commit e35ee11 every whole-circuit run took
   longer than in the CI run of commit d8c577d, with up to eighteen runs sharing eight cores, and
   that CI run was stopped before it finished. The model bench's transistor run now takes
   trtol 7, which saves a third of it. The settings that would halve every run (chgtol 1e-13 in
   runs/tolerance_check.csv) missed the accuracy rule on the schematic and have not been
   recorded on the drawn core.

   ngspice solves with Sparse 1.3 unless told otherwise. With KLU (the configuration's `klu`
   option) a pair of 0.6 us function runs started together took 61 s against 72 s with the same
   number of time points, and the figures move only as far as two trapezoidal grids part: the
   impulse figures at three points by up to 0.031 dB and 0.34 %, HD3 by 0.02 dB, and the
   rejection, supply and power-down figures by under 0.1 %. The noise deck turns KLU off,
   because .noise does not work with it. The powerdown bench now averages the current with CLK
   running over 20 cycles instead of 40. With eight runs at once the saving shrank, and the CI
   run of commit f6987d1 took 3600 s, with 437 CPU minutes (impulse 9.7 to 11.4 minutes a run,
   function 7.6 to 8.7, wake 4.4 to 5.2). The supply run, which the locked row order puts after
   every wake run, started at 50.8 minutes and ran alone for its last three.

   Two further changes followed. The accuracy record on the extracted core with KLU
   (runs/impulse_accuracy_ci.csv, make accuracy-ci) holds the impulse bench at reltol 1e-4 with
   trtol 1, 2 and 3, and at reltol 3e-5 with trtol 7, against references at reltol 1e-5 and
   trtol 1 at tt, at ss -40 C 1.26 V and at ff 85 C 1.14 V. Trtol 3 meets the rule at all three
   points (at most 0.006 dB, 0.15 % and 0.031 dB) and took 466 to 536 s against 588 to 662 s at
   trtol 1, with seven runs going in each batch. Reltol 3e-5 with trtol 7, which met the rule on
   the schematic core, misses it on the extracted core by up to 1.6 % in f3db. The impulse deck
   now sets trtol 3 itself, and the function and hd3 benches stay at trtol 1, because the stress
   margin is a peak that coarser steps could miss. The function bench now fits its tones from
   1.2 us instead of 1.6 us and ends at 3.81 us. Between those starts, the tone's fitted
   amplitude moves by 0.2 %, while the rejection moves by up to 0.46 dB at either start as the
   window slides, because the fit holds only the two tones. The hd3 bench keeps its 1.6 us start,
   since that 0.2 % is as large as the third harmonic.

   A wake bench that returned IN to the common mode 2.0 us after EN instead of 2.6 us gave the
   same settle time within one clock period on the CI run's records, but it was not kept. Its
   held record would end 2.0 us after EN, so with the 0.5 us hold that the measurement asks for,
   a settle time between 1.5 and 2.0 us, which meets the 2 us row, could not be measured.

   An earlier impulse was measured on the same records and not taken. The baseline's drift over
   the 0.3 us before the impulse must stay under 10 uV. It reads up to 207 uV for an impulse at
   1.5 us, up to 43 uV at 1.8 us and up to 11 uV at 2.0 to 2.2 us, where the wake-up tail still
   swings slowly, so the impulse stays at 2.5 us.

   The CI run of commit 35456cf then took 3281 s (54.7 minutes) with 391 CPU minutes, and the
   impulse bench 7.2 to 8.1 minutes at tt, within its 9. The function bench (7.6 to 9.0
   minutes against 3.5), wake (4.5 to 5.4 against 3.5), hd3 (7.6 against 5) and supply (8.1
   against 4) are still over their budgets, and the powerdown bench took 0.7 and 1.1 minutes at
   ff. These stay open. The CI run of commit d8c577d, with the shielded phase bus, took 3247 s
   (54.1 minutes) with 380 CPU minutes: impulse 7.5 to 8.5 minutes at tt, function 6.6 to 7.9,
   wake 4.5 to 5.7, hd3 7.6, supply 8.6 and powerdown 0.8 at ff, within its 1.

   The landing CI run of commit 387f829 took 6258 s. On the machine of the CI run of commit 456580a
   an impulse run took 13.0 to 17.8 CPU minutes with eight runs going, against 7.5 to 8.5 in the CI
   run of commit d8c577d, and three more cuts were tried. The impulse bench at trtol 5 misses the
   accuracy rule at tt by 0.59 % in f3db and 0.08 dB in the 6 MHz attenuation
   (runs/impulse_accuracy_ci.csv, now on the present core), so it stays at trtol 3. The function
   bench now runs at trtol 3. Its rejection moves by under 0.01 dB and its stress margin by at most
   0.52 mV, toward less stress, at tt, ss and ff (runs/function_accuracy.csv, make
   function-accuracy), and with each point's two runs side by side it took 22 to 25 % less CPU. The
   stress row is missed by more than 20 mV at every point, so its verdict does not turn on that
   half millivolt. The supply bench averages the current over 50 cycles from 0.3 us after the
   release instead of 100 cycles from 0.5 us. That reads 0.3388 mA against 0.33867 to 0.33895 mA
   over four later and longer windows (runs/supply_windows.csv, make supply-windows), and the run
   ends at 1.25 us instead of 1.95 us. The CI run of commit 456580a then took 6146 s, with 5374 s
   for the whole-circuit rows (683 CPU minutes of ngspice, 7.6 cores' worth), 692 s for its three
   faults and about 80 s for the rest. No further cut is known that keeps the figures' accuracy, so
   CI stays over its 80 minutes.

   The doubling was the machine's, not the design's: run alone on this machine, the first
   microsecond of the impulse deck at tt, 1.14 V, -40 C took about the same CPU time for the
   designs of commits d8c577d and 456580a. A clock period took 240 timepoints, 175 of them within a
   nanosecond after one of its two clock edges, and ngspice's own accounting gave 89 % of the time
   to loading the devices (runs/step_profile.csv, make step-profile). ngspice bounds a step's
   truncation error by reltol times the larger of a capacitor's charge and chgtol, 1e-14 C by
   default, and most nodes hold less charge than that, so chgtol rather than reltol set most steps.
   With chgtol 1e-13 in the configuration the function, wake and hd3 benches take 41 to 45 % fewer
   timepoints, and against the settings of the CI run of commit 456580a the rejection moves by
   under 0.01 dB, the wake-up time by one clock period, HD3 by 0.03 dB and the supply current by
   0.14 %, while the stress margin reads up to 2.1 mV less negative (runs/settings_check.csv, make
   settings-check). The impulse figures miss the accuracy rule at chgtol 1e-13 (2.1 % in f3db at
   tt) and at 3e-14 (1.9 %), because the branch capacitors hold about 3e-14 C
   (runs/impulse_accuracy_ci.csv), so the impulse deck sets 1e-14 on its own .option line, which
   comes after the configuration's; its figures at tt are those of the earlier deck to the last
   printed digit. At chgtol 1e-13, 30 of the 131 timepoints of a clock period were set by the
   0.2 ns largest step in the quiet part of each phase. The function, wake and supply benches now
   take 0.5 ns, which saves a further 13 to 21 % of their timepoints; against chgtol 1e-13 alone
   the rejection moves by under 0.01 dB, the stress margin by up to 0.9 mV and the wake-up time by
   one clock period. The hd3 bench keeps 0.2 ns, because at 0.5 ns HD3 reads 0.14 dB lower, and so
   does the impulse bench, whose 6 MHz attenuation at tt then misses the rule by 0.072 dB. The
   model bench's transistor run now takes the configuration's chgtol and ends 2 us after the
   impulse, which halves its timepoints, and runs beside the block runs. Its 6 MHz attenuation lies
   within 0.34 dB of the impulse bench's at tt, ss and ff (runs/transistor_run.csv, make
   transistor-run), against the model row's 1 dB. An option changed in a run stopped halfway (stop,
   option chgtol, resume) did not reach the running analysis, so the impulse deck can't run its
   wake-up at the looser setting. The CI run of commit 1fefe42 then took 3717 s (62 minutes) with
   447 CPU minutes of ngspice: 3407 s for the whole-circuit rows, 238 s for the three faults and
   about 72 s for the rest, within the 80 minutes. The long benches are still over their per-run
   budgets at tt (impulse 11.6 to 14.6 minutes against 9, function 3.9 to 4.5 against 3.5, wake up
   to 4.7 against 3.5, hd3 8.0 against 5 and supply 4.3 against 4), and the architecture's aim of
   30 minutes for CI is not reached.

   The CI run of commit 6d83292 took 5833 s (97 minutes) with 686 CPU minutes of ngspice, over the
   80. Its decks were those of the CI run of commit 1fefe42 but for the powerdown and noise
   benches, and each of its other runs took about 1.3 to 1.8 times its CPU time there, so the
   machine and its load made the difference. The powerdown bench's clock-running run now takes
   steps of at most 10 ps from the power-down operating point and took 5.5 to 5.8 CPU minutes a
   point, against 1 for the whole bench.

Drawn core (scrib_core)
-----------------------

Inline comments read as nodes by the kit's LVS reader
   The first run of the kit's KLayout LVS deck on the core compared against an empty schematic.
   KLayout's SPICE reader takes the amplifier's inline "$" comments as nodes and makes a
   subcircuit of every device call, so no circuit of ours held a device. The LVS schematic
   (build/lvs/scrib_core.spice, written by layout/scrib_core.py) now drops the comments and writes
   every kit device as an element (m, c and d for the isolbox) instead of an x line.

Substrate taps and the isolbox ring in the kit's deck
   With the schematic read, the deck still did not match. It extracts each ptap1 as a device
   between the tie and the substrate, where the schematic has one net, and it never joins nBuLay
   to NWell, so the ring terminal of every isolbox came out as a net of its own ($2, $4, $5 and
   $6) instead of VDD. layout/lvs.py (make core-lvs) takes taps as wires, as signoff does, and
   ties each ring terminal to the net that its ring contacts are on, found by probing the drawn
   layout, so that an unconnected ring still fails. The core then matches with 78 devices after
   the dummies are dropped. A wrong capacitor side and a wrong switch width planted in a copy of
   the schematic were both reported.

signoff refuses the isolbox in a schematic (tool)
   signoff's LVS of the core stops before the comparison with "in the schematic, xs1/Xdxiso uses
   isolbox, which is neither a defined subcircuit nor a device of the kit", for each switch. It
   extracts the layout with the kit's KLayout deck, as its note says, so only the schematic side
   is refused. We tried every form that the kit's own netlists use for the instance, each in a
   copy of the LVS schematic run with --only lvs: the xschem netlist line (an x line with l and
   w), the qucs-s line (w first), the xschem LVS line (a d element), a d element with the a and
   p that the kit's LVS reader takes, the bipolar form that the reader also takes (a q element),
   an x line with the kit's own isolbox subcircuit from its ngspice diode models pasted in
   (signoff drops that subcircuit from its copy), and an x line after an include of those
   models. All were refused with the same message. The one-switch test cell
   (tests/cases/bsw_extract.toml) shows that its extraction asks for the project's own netlist,
   as documented. The core's LVS through signoff stands on the pending list with a "tool:"
   reason, and make core-lvs is the check until signoff takes the isolbox.

Negative capacitance in Magic's hierarchical extraction
   Magic's hierarchical netlist of the core holds -13.5 fF of correction capacitance between the
   core and nets inside the switches and the amplifier, which no subcircuit of one switch can
   hold. layout/extract.py takes the capacitance from Magic's flat extraction instead (912 fF, all
   positive) and gives each switch and the amplifier its own copy of its subcircuit
   (scrib_bsw_xs1 and so on), with an added port for each core net that couples into it, so
   that every net keeps its schematic path (xcore.xs1.g).

No operating point in the stability bench at -40 C
   The first run of the stability bench on the extracted core at tt failed at -40 C with
   "Transient op failed, timestep too small". With the phases held off, R1 and R2 are held only
   by capacitors and off switches. The core's configuration now takes the whole circuit's
   simulator options, whose 1 Tohm shunt (rshunt=1e12) gives those nodes a DC path, and the row
   then ran at all 12 points.

-3 dB frequency too high on the extracted core
   The impulse bench on the extracted core (tt, 1.2 V, 27 C) gave 1.102 MHz against at most
   1.08 MHz, where the schematic gives 0.996 MHz at the same point. The gain at 10 kHz moved from
   0.13 to -0.39 dB and the attenuation at 6 MHz from 30.99 to 29.35 dB. The extraction puts
   29 fF of wiring on R1 and 34 fF on R2 at the core level (16 fF of each to VSS, most of the rest
   to OUT, PHI1 and IN), where the schematic has 2 fF estimates, and the compensation search took
   its node parasitics from the schematic. CR1 and CR2 are one 95 fF unit each, so that wiring is
   about a third of each branch capacitor. With those capacitors of R1 and R2 taken out of a copy
   of the extraction, the same run gives 0.898 MHz, which confirms that f3db follows the branch
   nodes' wiring. The fix has two parts. The gain, below, came from the phase tracks. Then
   `make compensate-extracted` measures the node parasitics of the extracted and the schematic
   core in the same AC run, takes k times their difference off the capacitors (the wiring
   between A and OUT off C1, the rest of A's off C2), and searches k with impulse runs of the
   extracted core at tt (runs/compensation_extracted.csv). It chose k = 1.035: CR1 65.9 fF, CR2
   60.4 fF, C2 24.1 fF, CB 782.5 fF and C1 2193.5 fF, from 95.5, 95.5, 92.3, 864.6 and 2223.3 fF.
   After the redraw the impulse bench on the new extraction read 0.9956 MHz, 0.156 dB and
   33.71 dB at tt, 1.2 V, 27 C.

Gain lost to the phase tracks on the extracted core
   With the wiring capacitance of the first drawing the gain at 10 kHz read -0.39 dB at tt where
   the schematic reads 0.13 dB. In each switch the phase track ran beside the switch's far side,
   4.5 fF to R1, R2, A and B each. The phase edge lands on the floating node while the switch
   turns off, at an instant that moves with the signal, so the charge it leaves follows the
   signal and took about 6 % off the DC gain. A VDD track now runs between each switch's far side
   and its phase track, and the same run read 0.11 dB (f3db 1.155 MHz before the capacitors were
   compensated again).

Trimmed unit joined B to VSS
   The first drawing with the compensated capacitors failed make core-lvs (B joined to VSS and IN)
   and the kit's DRC (TopMetal1 width). CB's ninth unit, now trimmed to a 3.475 um side, was
   chosen to take its group's line down to the array's floor at the largest of the four offsets.
   On a unit that narrow, that put the Metal5 island beyond the top plate and onto the strap that
   joins the unit's bottom plate (VSS) to the one below, and the TopMetal1 island beyond the top
   plate's edge. Each choice of unit and offset must now keep the island on its own top plate and
   0.21 um clear of that strap, or the line from below on its own bottom plate, and the script
   stops where no unit fits. Whole units are still tried first, which keeps the drawing of the CI
   run; with the check alone, a copy of the script chose the trimmed unit at a fitting offset and
   matched in make core-lvs too.

IN coupled straight to A and B
   The first drawing held 5.5 fF from IN to B and 6.1 fF from IN to A, which put a zero near
   12 MHz and a floor at -42 dB from 20 to 50 MHz into the response (the schematic fell to
   -60 dB). All of it came from the preset block, which sat at the far right, so IN's track ran
   the whole channel, and whose A, IN and B ports and tracks lay side by side. The preset block
   now sits beside xs1, with A, B and IN in separate stretches of it, and a VSS guard track on
   Metal3 runs between IN and R1 and the other signals. IN to A and B now read 0.002 and
   0.013 fF (make couplings).

R1 coupled to A and B
   CR1's Metal4 line ran 2.4 um from CB's line, and CR1 sat between two CB units, which gave
   1.6 fF from R1 to B. VSS lines on Metal4 now run beside R1's line, the CB slot above CR1 holds a
   dummy, and C2 sits on the far side of CR2. The switch alone held 0.51 fF between its two
   sides, because the main switch's near-side stub on Metal2 ran beside the far side's, so R1 to
   A could not get under 0.5 fF. The near side now rises on Metal3 (0.23 fF in the switch, R1 to
   A 0.35 fF and R1 to B 0.25 fF in the core). The new Metal3 stub's landing broke M2.d (area),
   which a 0.72 um Metal2 patch at that via mends.

Preset gates far weaker than their comment
   The 0.5 and 1 um transmission gates read 11.0 kohm at tt and 83.3 kohm at ss, -40 C, 1.14 V at
   0.6 V (preset block bench), not 5 kohm, and C1 dragged A from 0.70 to 0.92 V while OUT came up.
   One gate strong enough would have coupled IN to its node through its own source and drain
   strips (about 6 fF in Magic's extraction of a 4/16 um gate). Each node now reaches IN through
   two gates in series with their tee held at VSS while running, 4.1 kohm at ss, -40 C, 1.14 V.
   Grounding the tee with preset_b switched it on while the node-side PMOS still conducted and
   pulled A and B down at release, so the hold device has its own slow inverter.

Compensation run twice took the wiring off twice
   make compensate-extracted started from the capacitors in the netlist, which were already the
   extracted step's, so a second run took the drawing's wiring off again and drove C2 below zero.
   It now starts from the capacitors that the schematic step chose (runs/compensation.csv).

DC levels lower on the shielded core
   With the shields and the new preset gates, A, B and OUT sit lower against IN at tt, 1.2 V,
   27 C: A - IN went from -0.8 to -4.7 mV, B - IN from -2.9 to -10.2 mV and OUT - IN from -4.1 to
   -11.3 mV (impulse and function benches). No limit is broken, and the cause has not been probed.
   The smaller CR1 (52.8 fF against 65.9 fF) raises each cycle's charge step, and the near side of
   every switch now rises on Metal3, so either can move the charge that each switch leaves on its
   floating node.

Stress figure of a CI run made with the earlier sequencer
   The function bench at ss, 1.26 V, -40 C read a stress margin of -33.4 mV (set by xs2's xmmid)
   in a signoff sim run, and -140.3 mV (set by xs2's xmxc, gate to source) in the CI run of commit
   e35ee11 on the same deck. At tt, 1.2 V, 27 C the two read -25.6 and -69.1 mV. The cause was not
   in the simulator. While that CI run was going, a profiling copy of the impulse deck of commit
   697f1eb was built in the CI run's clone, and its make rewrote the clone's
   build/scrib_seq_cosim.vvp from the sequencer before clk_en moved to count 15. The clone's file
   is the same, but for its addresses, as one built from commit 697f1eb. Every function and wake
   run of that CI run started after the rewrite (the first function run at 11:58, the file at
   11:56), so their figures are those of the earlier sequencer on the present core. The impulse,
   hd3 and model runs had started before it. The function bench at trtol 3 in signoff sim, with
   the present event model, read -25.4 mV at tt, 1.2 V, 27 C and -32.9 mV at ss, 1.26 V, -40 C,
   beside the -25.6 and -33.4 mV of the trtol 1 runs, and the CI run of commit 456580a read -20.8
   to -36.7 mV over its 13 points. Probes are now built in a folder of their own, never inside a
   clone that a CI run is using.

Switch stress on the extracted core (open)
   The function bench on the extracted core at tt, 1.2 V, 27 C read a stress margin of -164.5 mV,
   set by the gate-drain pair of the charge device (xmchg) of the switch between A and CR2, where
   the schematic reads -67.8 mV at the same point. That is the pair of attempt 1 above, where the
   top plate is lifted over VDD at turn-on. The CI run of commit 5bb9b7b read -144.7 to -176.4 mV
   over the twelve corner points, always at that pair. The
   extracted switch holds 2.7 fF from its top plate (ct) to phi and 3.3 fF to x, whose tracks lie
   beside ct's in the channel, and both rise at turn-on. A copy of the drawing with ct's track
   moved between the tap's and the bottom plate's took ct's coupling to phi and x under 0.5 fF
   each, but put 3.6 fF to the tap and 2.6 fF to the gate, and the function bench at tt (1.2 V,
   27 C, compensation unchanged) read -202.7 mV, set by the gate-drain pair of the top-plate device
   (xmtop), so it was not kept. A supply track on each side of ct has not been tried, and
   switch_stress stays on the pending list.

   A probed copy of the function bench at tt, 1.2 V, 27 C (1.2 us, the same -164.5 mV, which it
   reaches in the first clocked cycles after EN and then in every cycle) shows the turn-on of
   that switch. With phi1b down to 0.18 V and phi1 at 0.46 V, ct is already at 1.235 V while the
   bottom plate has not moved (27 mV): phi's rise through the 2.7 fF of ct to phi gives about
   35 mV. The gate is at -0.10 V, pushed down by phib's fall through 3.9 fF from the gate to
   phib. Then xk falls from 0.96 to 0.33 V into the bottom plate within 0.1 ns and lifts both
   plates (bottom plate 0.20 V), while x falls more slowly (0.97 V then, 0.60 V 0.1 ns later), so
   the top-plate device and the gate follow only about 0.15 ns later. The worst instant has ct at
   1.330 V over a gate at -0.035 V: about 35 mV from phi, about 95 mV from xk's charge lifting
   the plates faster than the 1.2 um charge device drains them, and 35 mV of gate below VSS
   from phib. Shielding ct from phi and the gate from phib would take off about 70 mV of the
   165; the rest asks for xk's charge to go elsewhere than the floating plates, or for a faster
   hold of the top plate, which adds load to the boosted gate while the switch's resistance
   already misses its budget at one crossing. Attempt 5 below tried the faster hold only in a
   probed copy.

   Attempt 5 moved tracks rather than devices. Copies of the 1.2 us probed deck at tt, with the
   extracted netlist edited by hand, showed each coupling's share first. Moving ct's 2.7 fF to phi
   and the gate's 3.9 fF to phib onto VSS gave -112.4 mV; a 3 um charge device and a 0.6 um
   midpoint PMOS together gave -103.3 mV; with both, the margin stopped at -100.0 mV, set by phib
   100 mV below VSS. Its phase put it there through 17.1 fF between the two tracks of each pair in
   the core's phase bus, four Metal5 tracks side by side (8.2 fF more from phi1b to phi2). A drawn
   copy with the switch's tracks in a new order (with phi no longer beside ct, nor phib beside the
   gate, nor the midpoint beside x) read -102.4 mV on its own, set by phib below VSS, and -32.2 mV
   with the phase bus couplings moved onto VSS by hand as well. The drawing now does both. The
   phase bus has a VSS track on Metal5 on each side of every phase, tied by each switch's VSS stub
   on its way through: 1.9 and 2.1 fF remain between a phase and its complement, and each phase has
   34 to 45 fF to VSS. In each switch every track lies beside tracks that move with it or away from
   the rail it sits on at that edge (the order and its reasons are in layout/scrib_core.py). The
   first such order put phi beside the tap, which coupled each phase 4.5 fF to OUT or IN; the order
   kept has at most 1.9 fF there. Last, the x pull-down device (xmxk) went from 1.0 to 0.6 um,
   since its channel charge at turn-off put x and xk about 50 mV below VSS in the cycles after
   power-up, while OUT is still near VSS (-52.7 mV at ss, 1.26 V, -40 C before, -38.5 mV after).
   With less load on the bottom plate the gate rises higher, and the switch's block bench at the
   crossing of ss MOS, 1.14 V, -40 C and bcs passives reads 1.48 kohm at 0.8 V, from 1.565 kohm,
   within its 1.5 kohm (make crossings). Probed copies of the kept order, with xmxk set to 0.6 um
   in the extracted netlist, read -20.5 to -38.5 mV over the twelve corner points of the
   switch_stress row, against -144.8 to -176.4 mV in the CI run of commit 35456cf. The CI run of
   commit d8c577d, on the drawn core, reads -20.6 mV (ff, 1.14 V, 85 C) to -42.7 mV (ss, 1.26 V,
   -40 C) and -29.3 mV at tt (1.2 V, 27 C), from -164.5 mV. Six mismatch samples of the function
   bench at tt (1.2 V, 27 C), run outside CI, read -28.8 to -33.2 mV. Two causes remain. The phase
   drivers overshoot the rails by about 20 mV at 1.2 V and 27 mV at 1.26 V: phi1 rises 22 mV while
   its driver's input rises from VSS to 0.5 V, through the channel of the PMOS that still holds the
   line. A copy of the clock generator with drivers twice as wide read 17.7 mV instead of 22.6 mV
   alone into 70 fF, one with pre-drivers two thirds as wide 18.5 mV, so neither was kept. And in
   the cycles after power-up, when OUT is still near VSS, phi's fall still takes the bottom plate,
   x and xk about 40 mV below VSS at ss, 1.26 V, -40 C. A wider x hold device (xmxg at 0.6 um) read
   -54.4 to -73.5 mV, and xmxk at 0.4 um read up to 2 mV worse than at 0.6 um. switch_stress stays
   on the pending list.
