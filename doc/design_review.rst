Design review
=============

The plan was reviewed before the circuits were built by readers who worked concrete cases through
it by hand, and a second reading of the plan added R10. The table keeps each finding with its
failing case, its severity, the fix and the run or test that covers it. Figures in the last
column name their run; "tt" means the schematic at tt, 1.2 V and 27 C.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bootstrap tapped at its own floating node takes 2 to 3 fC a cycle from it, which at
       CR = 50 fF puts B about 200 mV below IN and costs 0.9 dB of DC gain.
     - blocking
     - The input switch's bootstrap taps IN, the other three tap OUT. CR1 = CR2 = 100 fF. The
       switch bench measures the tap charge, and the design model takes the switch parasitics.
     - scrib_bsw bench (tap_charge_fc, 26 fC at tt, about ten times the plan's estimate); impulse
       bench printing a_minus_in_mv and b_minus_in_mv (CI run: A and B sit 13 to 30 mV below IN,
       not the few millivolts of the plan); gain_10k rows.
   * - R2
     - The closed-form seeds (CB = 563 fF, C1 = 1125 fF at CR = 50 fF) give 0.897 MHz and
       Q = 0.678.
     - costs work
     - H(z) is solved numerically; the seeds only start the solver.
     - tests/test_design.py: 0.897 MHz from the seeds and 1.000 MHz within 0.2 % from the solved
       values.
   * - R3
     - The gate-bulk voltage of the boosted NMOS devices reaches IN + VDD, about 1.9 V by hand
       (1.57 to 1.72 V over the corner points in the CI run of commit d8c577d).
     - costs work
     - The stress figure counts every terminal pair of every switch device except the
       gate-bulk voltage of a conducting NMOS with a boosted gate, which is printed on its own.
     - function bench (stress_margin_mv, gate_bulk_max_v), probes written by scrib/stress.py.
   * - R4
     - The midpoint of the two-NMOS discharge path only rises to about 0.59 V, so the upper
       device holds 1.24 to 1.34 V at ss, -40 C, 1.14 V.
     - blocking
     - A small PMOS holds the midpoint at VDD in the on phase, and the bottom plate is pulled
       to VSS before the midpoint falls.
     - scrib_bsw bench at tt, ss and ff; function bench stress figure.
   * - R5
     - The 10 uA reference and its 1 Mohm flow in power-down, 11.3 uA at 1.26 V.
     - blocking
     - The bench source returns to VDD; in power-down a series switch opens the pin, vbn is held
       at VSS and a PMOS holds the pin at VDD.
     - powerdown bench (ibias_pin_ua, the reference returning into VDD through the pin); supply bench counting the reference in idd_ma.
   * - R6
     - Long low-threshold sinks leak 0.7 to 1.7 uA at ff, 85 C with their gates grounded.
     - costs margin
     - Every amplifier and bias branch is opened by a minimum-length series device.
     - powerdown bench, each block's share.
   * - R7
     - A 200 mV impulse gives a 5.8 mV peak, so a baseline taken before the impulse carries the
       wake-up tail, and the default reltol allows 0.6 mV.
     - figures wrong
     - A companion run without the impulse gives the baseline, subtracted sample by sample, and
       reltol is 1e-4.
     - tests/test_measure.py (a response on a decaying 1 mV tail); make baseline-check, recorded
       in runs/baseline_check.csv: at reltol 1e-5 the impulse 1.5 us and 4 us after EN agree
       within 0.001 dB, 0.01 % and 0.005 dB. At reltol 1e-4 they differ by 0.04 dB, 0.9 % and
       0.17 dB, so f3db carries about 1 % of simulator error at the tolerance CI uses.
       runs/tolerance_check.csv (make tolerance-check) holds the whole-circuit impulse bench at tt
       under eight simulator settings. The figures spread by 0.3 dB and 3 % between settings at
       reltol 1e-4, and CI's trapezoidal setting lies within 0.05 dB and 0.6 % of the two
       references at reltol 1e-5.
   * - R8
     - 0.1 % settling of OUT within each phase needs 20 to 47 % more gm than the budget.
     - costs work
     - OUT within 0.1 % by the end of phase 1 and A's charge error below 0.1 % at the end of
       phase 2, with the time constant at most 0.7 ns.
     - scrib_amp bench (residual_phi1_pct, residual_phi2_pct, tau_ns).
   * - R9
     - With hd3 started last and long per-run times, CI overran 120 minutes on two cores.
     - blocks CI
     - Longest benches first, hd3 as one period in CI and a longer make target, per-run CPU
       budgets, faults aimed at short benches.
     - CPU time of each bench at tt and the wall clock of the CI run, in the README. Not met:
       one impulse run at tt takes about 25 CPU minutes against 2.5, and CI took 97 minutes on
       8 cores (748 CPU minutes), which would not fit on 2. The first landing's CI took 143
       minutes and did not finish within CI's limit.
   * - R10
     - Even with the midpoint at VDD, the upper discharge NMOS has its drain on the boosted gate
       (about 1.8 V) and its bulk at VSS, a stress margin near -0.5 V at every corner.
     - blocking
     - The upper discharge NMOS sits in an isolated p-well (the kit's isolbox) with its body on
       the midpoint; the well's junctions are in the switch netlist.
     - scrib_bsw bench: -626 mV at tt with the body at VSS; with the isolated well that device no
       longer sets the margin.
   * - R11
     - The 218-transistor sequencer took about two thirds of every whole-circuit run: 56 s of
       CPU for 400 ns at tt against 19 s with fixed sources in its place.
     - blocks CI
     - In the impulse, function, wake and hd3 benches the sequencer is an event-driven model of
       its own mapped netlist (Icarus through d_cosim), with bridges at the kit cells' edges into
       the transistor cells that drive its pins. The supply and powerdown benches keep the
       transistors.
     - runs/sequencer_share.csv (make sequencer-share): 400 ns at tt took 96.2 s of CPU with the transistor sequencer, 45.0 s with the event model and 19.7 s with fixed sources. Each bench's CPU time against
       the first landing's in the README.
   * - R12
     - At reltol 1e-4 the impulse figures spread by 0.3 dB and 3 % between settings, and the
       ring read up to 0.8 % where references read 0.03 to 0.05 %, because the bench's two runs
       parted their time grids.
     - figures wrong
     - One run whose impulse comes 2.5 us after EN, once the wake-up tail has died out, with its
       baseline from the 0.3 us before the impulse in the same run.
     - runs/impulse_accuracy.csv (make accuracy): at reltol 1e-4 with trtol 1 the gain, f3db and attenuation are within 0.018 dB, 0.092 % and 0.009 dB of the reltol 1e-5 references at tt, ss -40 C 1.26 V and ff 85 C 1.14 V, and the ring reads 0.04 to 0.06 %; trtol 7 misses by up to 4.5 % in f3db, so the impulse, function and hd3 benches keep trtol 1
   * - R13
     - With EN low and CLK running the filter drew 8.1 uA at tt, from the synchroniser's flops
       and the clock generator's input buffer.
     - costs margin
     - The sequencer's flops get no clock while EN is low, and clk_en gates the clock
       generator's first stage.
     - powerdown bench, ipd_clock_running_ua (the datasheet's figure).
   * - R14
     - signoff refuses to extract a cell that holds the kit's isolbox.
     - blocks the drawn core
     - layout/extract.py takes the wiring capacitance from Magic with the kit's tech files and
       adds the isolbox instances as the kit's KLayout deck reads them.
     - signoff/scrib_core.toml, its pex and LVS items: the core's run passes DRC and the extraction; its LVS stands as a tool: row, and make core-lvs matches 78 devices in the kit's KLayout deck
   * - R15
     - The ripple counter and set-reset latches of the first sequencer escape timing analysis,
       and an event model of them can race where the transistors do not.
     - costs work
     - A plain synchronous sequencer: a two-flop synchroniser and a 5-bit preset counter, every
       flop on CLK and cleared by EN low, with its clock stopped while EN is low.
     - make logic-test: EN moved to 40 points of the clock period and to 10 and 50 ps either side
       of each edge, EN pulses of 0.2, 9.9 and 19.9 ns, on the RTL and the mapped netlist;
       tests/test_logic.py plants a release flop that EN low does not clear. The flow's slack row
       comes with the flow.
   * - R16
     - The voltage combiner's own loop (gain about 16) was never shown stable.
     - figure missing
     - A stability bench on the core alone, preset on and phases held off, reads the peaking of
       OUT against B.
     - core_stability in signoff/scrib_core.toml: peaking 0 to 0.10 dB and 1 dB bandwidth 89 to
       148 MHz at tt, ss and ff, 1.14 and 1.26 V, -40 and 85 C, in the CI run of commit d8c577d
   * - R17
     - CI's setting read f3db 0.52 to 0.64 % away from the reltol 1e-5 references at tt, and
       reltol 1e-5 doubles the run.
     - blocks CI
     - The single-run impulse of R12, with its accuracy recorded at ss, tt and ff.
     - runs/impulse_accuracy.csv, as R12, and runs/impulse_accuracy_ci.csv on the extracted core
       with the KLU solver: at CI's trtol 3 and the deck's own chgtol 1e-14, at most 0.019 dB,
       0.18 % and 0.035 dB from the references on the present core
   * - R18
     - The per-run budgets add up to more than the CI target.
     - blocks CI
     - Recounted at about 390 CPU minutes at the budgets, and the layout fault is aimed at LVS.
     - Each bench's CPU time and CI's wall clock in the README: the CI run of commit 1fefe42 took
       447 CPU minutes of ngspice analysis and 62 minutes on 8 cores, within the ceiling of 80.
       The impulse, function, wake, hd3 and supply benches are over their CPU budgets at tt, and
       bench_budgets stands on the pending list
   * - R19
     - With the event model in the long benches, a transistor sequencer that never releases the
       preset would pass every row.
     - hides a failure
     - The supply bench measures the preset's release on the transistor sequencer, prints it and
       averages the current from 0.5 us after it, so a missing release voids the run. The
       seq_event block bench shows the event model's outputs known from power-up.
     - supply bench at tt (release 0.3305 us, 0.2935 mA); with the bias_en flop's pins swapped in
       a copy of the netlist the run reports that the preset was never released and the row is
       not measured. seq_event at tt, ss and ff.
   * - R20
     - phib fell about 25 ps after phi rose, so the bottom plate floated and followed the top
       plate below VSS, which put VDD plus 0.25 V across xmxk.
     - blocking
     - Each phib low pulse encloses its phase's high pulse at both edges, with the margin before
       and after printed; the switch bench runs from the clock generator with the amplifier on
       the tap.
     - five attempts in the failures list; the function bench reads -67.8 mV at tt on the
       schematic, and -20.6 to -42.7 mV over the corner points and -29.3 mV at tt on the
       extracted core in the CI run of commit d8c577d (-164.5 mV at tt before the fifth), and
       switch_stress stays on the pending list
   * - R21
     - A flat extraction of the core would lose the nets that the benches probe by path.
     - voids runs
     - The extraction keeps the schematic's hierarchy and net names, with A, B, R1 and R2
       labelled in the GDS.
     - every whole-circuit bench of the CI run probes xdut.xcore.a, b and the switches' nets on the extracted core

Review of the drawn core
------------------------

The drawn core was then read as netlists, layout and waveforms, run from a fresh clone and run
under held-out conditions, and a fresh reader worked cases through the last step of the plan (the
model, the logic bench and flow, and the datasheet). Figures in the last column name their run
and view.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The extraction held 5.5 fF from IN to B, 6.1 fF from IN to A and 1.6 fF from R1 to B,
       which put a zero near 12 MHz and a floor at -42 dB from 20 to 50 MHz into the response.
     - stopband floor
     - IN and R1 are shielded from A and B, and the preset switches are split so that no
       conducting strip of IN faces A or B. Every coupling from IN or R1 to A or B is below
       0.5 fF, and the capacitors were compensated again on the new extraction.
     - ``make couplings`` (IN to A 0.002 fF, IN to B 0.013 fF, R1 to A 0.35 fF, R1 to B 0.25 fF);
       atten_20m_db and atten_40m_db printed by the impulse bench at every point.
   * - R23
     - clk_en followed bias_en by one clock, so three switches that take their bootstrap charge
       from OUT ran for 6 to 8 cycles with OUT near VSS.
     - costs stress margin
     - clk_en is a registered output set at count 15, 160 ns after bias_en, which leaves 16
       preset cycles with the phases running.
     - rtl/tb_scrib_seq.sv and the logic bench; function bench on the drawn core of commit
       697f1eb with only the sequencer changed: stress margin -29.3 to -25.2 mV at tt, 1.2 V,
       27 C and -42.7 to -32.8 mV at ss, 1.26 V, -40 C. On the present core signoff sim reads
       -25.6 and -33.4 mV there, and the function runs of the CI run of commit e35ee11, whose
       event model had been rebuilt from the earlier sequencer, read -69.1 and -140.3 mV;
       switch_stress stays pending.
   * - R24
     - The preset gates read 10.9 kohm at tt and 74.8 kohm at ss, -40 C, 1.14 V, not the
       5 kohm of their comment, and C1 dragged A from 0.70 to 0.92 V as OUT came up.
     - wake budget on a false figure
     - Two transmission gates in series for each node, with the tee held at VSS while running,
       4.1 kohm at ss, -40 C, 1.14 V.
     - preset block bench (benches/blocks/preset.sp) at tt and ss; wake rows at every point.
   * - R25
     - The clock generator's bench loaded each phase with 35 fF, while the extracted phase bus
       alone holds 38 to 50 fF before the switches' gates.
     - edges over budget
     - The bench now drives the extracted core itself. The drivers keep their size, because
       larger ones push the phases further past the rails.
     - clkgen block bench: edges at most 110 ps at tt and 131 ps at ss, 1.14 V, -40 C, 92 ps at
       ff, 1.26 V, 85 C (100 ps budget, clkgen_edges on the pending list).
   * - R26
     - The LU.b measure counted the p+ strip inside each isolbox as a substrate tie, and the rule
       tests covered 4 of 11 wide-metal cases.
     - check passes a broken layout
     - Ties on nBuLay no longer count. Each rule has a breaking case, a keeping case and a run
       just short of its threshold.
     - tests/test_rules.py.
   * - R27
     - The 10 kHz gain read 0.443 dB at ff, 1.14 V, 85 C against 0.5 dB, with mismatch run
       only at tt.
     - costs margin
     - Ten mismatch samples at ff, 1.14 V, 85 C and at ss, 1.26 V, -40 C, recorded.
     - ``make mismatch-corners`` (runs/mismatch_corners.csv, extracted core): every sample meets
       every row, with the gain at 0.02 to 0.11 dB at ff, 1.14 V, 85 C and -0.03 to 0.04 dB at
       ss, 1.26 V, -40 C, so G was not centred again.
   * - R28
     - With IN's common mode at 0.4 or 0.8 V, OUT clipped at VSS once B fell below about 0.3 V
       and flattened at 1.06 V at ss, -40 C, 1.14 V.
     - datasheet gap
     - The input range is measured and given in the datasheet.
     - ``make input-range`` (runs/input_range.csv, extracted core): OUT follows B within 10 mV
       for IN from 0.30 to 0.79 V at ss, 1.14 V, -40 C, and from below 0.2 V to 0.84 V at tt and
       0.91 V at ff.
   * - R29
     - A slip in a block or capacitor that the model reads moves model and transistors together,
       so the model row could not catch it.
     - fault not catchable
     - The model's block runs read the drawn subcircuits of the extracted core, and the planted
       fault is a wiring slip (xs3 on phase 2) built through ``make extract``.
     - the model fault in CI; on a patched copy at tt the model read 29.92 dB and the
       transistors 13.17 dB at 6 MHz.
   * - R30
     - A model fault rerun at every corner would add two waves of about 10 minutes after the main
       run.
     - CI time
     - The fault is aimed at a project row on the same figure at tt alone.
     - CI's wall clock in the README.
   * - R31
     - signoff fills in $ROOT only in deck benches, so a command bench's decks got a literal path.
     - void runs
     - The model bench writes its own decks with the path filled in and includes
       $SIGNOFF_NETLIST ahead of anything from spice/.
     - the model bench at tt, ss and ff.
   * - R32
     - Capacitances read from netlist lines miss the corner's cap_cmim density and every device
       capacitance (about 81 fF on B).
     - model error up to half its 1 dB
     - Node capacitances and couplings come from one .op and .ac of the extracted core at each
       corner.
     - model row at tt, ss and ff (errors of 0.013 to 0.294 dB in the CI run of commit 1fefe42,
       whose transistor run lies within 0.34 dB of the impulse bench, runs/transistor_run.csv).
   * - R33
     - With a tone at IN, OUT never stays within 1 % of a final value, so the duty-cycle record
       had no settling figure.
     - record without a result
     - Each duty-cycle record runs against a second run with EN held high, first with 100 mV
       held and then with a tone.
     - ``make model-duty`` (runs/model_duty.csv).
   * - R44
     - Datasheet: EN's power-up rule missing; noise and clock-running power-down current low.
     - integration hazard
     - EN low until VDD is in range; noise to 10 GHz, kT/C through nominal H(z); running window
       at 10 ps.
     - noise and powerdown benches.
