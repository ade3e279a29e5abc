# SCRIB

SCRIB is a switched-capacitor channel-select biquad for the baseband of a narrowband receiver on
IHP SG13G2. It is a second-order low-pass with its -3 dB frequency at 1 MHz, clocked at 100 MHz,
drawing at most 0.5 mA, with a power-down mode and a wake-up within 2 us. The filter is a
Sallen-Key biquad whose two resistors are parallel switched-capacitor branches and whose op-amp is
replaced by a low-gain source-degenerated voltage combiner. Without a virtual ground the branches
see every parasitic, so the capacitors are sized from the charge-conservation transfer function
H(z) and then corrected as C_comp = C_nom - CF*C_par, with CF found by transient impulse-response
simulation. Every device is an sg13_lv MOS or a cap_cmim.

```
                 IBIAS (10 uA)                 EN            CLK (100 MHz)
                    |                          |              |
             +------v------+  bias_en   +------v--------------v----+
             | scrib_bias  |<-----------| scrib_seq (SystemVerilog,|
             | mirror, PD  |            | kit cells): sync, count  |
             +------+------+            +---+--------------+-------+
                    | vbn                   | preset       | clk_en
   IN (1 kohm,      |                       |              v
   0.6 V)    +------v-----------------------v---+   +--------------+
   --------->| scrib_core                       |<==| scrib_clkgen |<-- CLK
             | CR1: phi1 IN,  phi2 A            |   | buffer, NAND |
             | CR2: phi1 A,   phi2 B            |   | non-overlap, |
             | C1 A to OUT, C2 A to VSS,        |   | drivers      |
             | CB B to VSS, preset switches     |   +--------------+
             | scrib_bsw x4, scrib_amp B to OUT |   phi1 phi1b phi2 phi2b
             +----------------+-----------------+
                              |
                             OUT (1 pF)
```

## Results

Every whole-circuit figure below is from the CI run, `.ci/run` on a clean clone of commit d8c577d
(8 cores, empty HOME), whose runs are kept in `build/signoff/scrib/spec/BENCH/POINT/`. Its view is
the extracted core: the core's amplifier, switches, capacitor array and preset switches as drawn,
with Magic's wiring capacitance (`make extract`), and the bias, clock generator and sequencer from
their schematics. signoff prints "met on the schematic" for these rows because those three cells
have no layout. The simulator runs at reltol 1e-4 with trapezoidal steps and the KLU solver,
the impulse bench at trtol 3 and the function and hd3 benches at trtol 1. The specification's limits
are in `signoff/scrib.limits.toml`, and rows still open are in `signoff/pending`.

| Figure | Limit | tt | ss and ff | Run and view |
|---|---|---|---|---|
| Gain at 10 kHz (dB) | -0.5 to 0.5 | 0.13 to 0.38 | 0.09 to 0.44 | CI run, impulse bench, tt/ss/ff at 1.14 and 1.26 V, -40 and 85 C; extracted core |
| -3 dB frequency (MHz) | 0.92 to 1.08 | 0.995 to 1.017 | 0.981 to 1.025 | same |
| Attenuation at 6 MHz (dB) | at least 28 | 33.53 to 33.70 | 33.21 to 33.95 | same |
| Ring, 2 to 3 us after the impulse (%) | at most 1 | 0.036 to 0.139 | 0.054 to 0.232 | same |
| V(A) - V(IN), V(B) - V(IN) (mV) | printed | -8.1 to 3.9 | -9.2 to 4.3 | same |
| Gain, -3 dB, attenuation under mismatch | as above | 0.18 to 0.27 dB, 0.989 to 1.005 MHz, 33.51 to 33.76 dB | | CI run, impulse bench, 10 samples at tt; extracted core |
| Rejection of the 6 MHz blocker (dB) | at least 28 | 33.39 (1.2 V, 27 C); 33.38 to 33.42 | 33.04 to 33.78 | CI run, function bench; extracted core |
| Output DC offset, OUT - IN (mV) | printed | -3.8 (1.2 V, 27 C); -6.7 to 2.0 | -9.9 to 3.9 | same |
| Switch stress margin (mV) | at least 0 | -29.3 (1.2 V, 27 C); -35.5 to -24.4 | -42.7 to -20.6 | same (missed, on the pending list) |
| Gate-bulk maximum of boosted NMOS (V) | printed | 1.59 to 1.69 | 1.57 to 1.72 | same |
| Wake-up to 1 % (us) | at most 2 | 0.745 to 1.055; 0.775 under mismatch (6 samples) | 0.735 to 1.075 | CI run, wake bench; extracted core |
| Supply current (mA) | at most 0.5 | 0.339 (preset released at 0.3305 us) | | CI run, supply bench, 1.2 V, 27 C; extracted core, transistor sequencer |
| Power-down current (uA) | at most 2 (ff, 85 C) | | 0.454 to 0.499 (ff, 85 C, 1.14 and 1.26 V) | CI run, powerdown bench; extracted core |
| Power-down current with CLK running (uA) | printed (under 2 at ff, 85 C) | | 1.70 to 1.89 (ff, 85 C), 1.46 to 1.63 of it in the sequencer | same |
| HD3 at 390.625 kHz, 200 mVpp (dBc) | at least 55 (stretch) | 54.6 | | CI run, hd3 bench, one period; extracted core (missed, on the pending list) |
| Output noise, estimate (uVrms) | none (stretch) | 87.6 (amplifier 63.5, kT/C 60.3) | | CI run, noise bench (.noise of the amplifier plus kT/C, not a periodic noise analysis); schematic amplifier |

The output level is set by the charge that each switch leaves on the floating nodes when it turns
off: the channel charge of the NMOS switch and the charge that the phase edges couple through the
device and wiring capacitances, each a step of Q/C on a node of capacitance C, plus the
amplifier's offset from B to OUT. In the first landing's CI run on the schematic, A and B sat 13
to 29 mV below IN and OUT 26 to 34 mV below it. On the extracted core of the CI run of commit
35456cf they sat 5 to 17 mV above it: the drawing changes those couplings, and a VDD track runs
between each switch's far side and its phase track (see `doc/failures.rst`). With the phase bus
shielded and each switch's tracks in their new order, OUT sits between 9.9 mV below and 3.9 mV
above IN over the corner points. Which coupling sets the sign has not been probed. The function
bench prints OUT - IN as `dc_offset_mv` at every point.

The impulse bench runs at reltol 1e-4 with trtol 3, set in its own deck. On the extracted core
with the KLU solver its figures agree with references at reltol 1e-5 and trtol 1 within
0.006 dB, 0.15 % and 0.031 dB at tt, at ss -40 C 1.26 V and at ff 85 C 1.14 V
(`runs/impulse_accuracy_ci.csv`, `make accuracy-ci`, which also holds trtol 1 and 2 and the
miss of reltol 3e-5 with trtol 7). The earlier record on the schematic core with Sparse 1.3 is
`runs/impulse_accuracy.csv` (`make accuracy`, commit d46486b). The bench is one run whose
impulse comes 2.5 us after EN, with its baseline from the same run. The hd3 bench reads
53.60 dBc at CI's setting and 53.57 dBc at reltol 1e-5 (`runs/hd3_reference.csv`,
`make hd3-reference`, extracted core, tt), so the HD3 miss does not come from the simulator's
tolerance.

The magnitude response of one impulse run (tt, 1.2 V, 27 C, trapezoidal steps, the `trap_1e-14`
run of `make tolerance-check`, schematic core of the first landing) is in `doc/response_tt.png`.
`make response` redraws it from the extracted core as `build/response_tt.png`.

### Simulation time

One ngspice thread a run. "This CI run" is ngspice's analysis time of each run in the CI run
above, which had eight runs going at once on eight cores, so it is close to each run's CPU time.
"First landing" is the same bench of commit 1a6d52e on the schematic, measured on this machine
with other runs going, as ngspice's analysis time at tt.

| Bench | Budget at tt on the extracted core (CPU min) | First landing (min) | This CI run (min) |
|---|---|---|---|
| impulse (both runs then, one run now) | 9 | 10.2 | 7.5 to 8.5 at tt, 7.3 to 8.5 over all 22 |
| function | 3.5 | 11.2 | 7.0 to 7.8 at tt, 6.6 to 7.9 over all 13 |
| wake (both runs then, one run now) | 3.5 | 3.6 | 4.5 to 4.8 at tt, 4.5 to 5.7 over all 18 |
| hd3 (one period) | 5 | 11.2 | 7.6 |
| supply | 4 | 4.2 | 8.6 |
| powerdown (three clock states) | 1 | 0.1 | 0.8 at ff |
| noise | 1 | 0.0003 | 0.0003 |
| stability (core alone) | 1 | not built | under 0.1 for all 12 |
| model | 4 | not built | |

The whole CI run took 3247 s (54.1 minutes) of wall clock against the 60 minutes that this step
aims at and CI's limit of 120, with 380 CPU minutes of ngspice analysis. The CI run of commit
35456cf took 54.7 minutes, that of 5bb9b7b 64.5, that of 18a7753 97 and the first landing's 143. It
ended in `SIGNOFF OPEN` on both configurations, with the planted faults caught. The function,
wake, hd3 and supply benches are still over their budgets. The function and hd3 benches fit a
whole 2.56 us period of the tone after the filter has settled and run at trtol 1, the supply
bench keeps the sequencer's transistors, which cost four fifths of its run, and the extracted
core carries 1009.5 fF of wiring capacitance. Those misses stand on the pending list as
`run_time`, and `doc/failures.rst` says what was tried.

## Set-up and use

The project needs these tools, all on the machine image that it is built on:

| Tool | Used for |
|---|---|
| ngspice 45, with its XSPICE code models and the Icarus code model `ivlng` of `d_cosim` | every bench; the long benches run the sequencer's event model through `d_cosim` |
| Icarus Verilog (`iverilog`, `vvp`) | the sequencer's testbench, its event model, the real-number model and the logic bench |
| Yosys with read_slang | the sequencer's gate netlist on the kit's cells |
| OpenROAD-flow-scripts under `$FLOW_HOME` | the sequencer's flow (`make flow`, the `flow` bench) |
| Magic | the drawn core's wiring capacitance (`make extract`) |
| KLayout with its Python module (`$PYTHON_EXE`) | the kit's PCells, DRC and LVS of the core |
| Python 3 with pip | measurements, the design model and the layout script; `make deps` installs numpy, pytest, matplotlib and gdstk |
| GNU make, patch | the build and the planted faults |
| IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) | models, PCells, cells and rule decks |
| `signoff` | the sign-off command; only a run whose last line is `SIGNOFF PASS` is signed off |

Two commands do all the set-up on a fresh machine:

```
make response    # the filter's impulse response and its table at typical, with its plot
make test        # design-model, measurement, model and layout-rule tests and the sequencer testbench
```

`make response` draws and extracts the core, runs the impulse bench at tt, 1.2 V and 27 C
through `signoff sim`, prints its figures and writes the magnitude plot to
`build/response_tt.png`. It takes about 8 minutes on one core. `make test` takes under a minute.

`.ci/run` installs what it uses, runs `make test`, draws and extracts the core, and then runs
`signoff run` on each configuration in `signoff/`. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`, which CI prints.

| Target | What it does |
|---|---|
| `all` | the sequencer's netlists and the extracted core |
| `deps` | installs the Python packages of `requirements.txt` |
| `netlists` | the sequencer's gate and transistor netlists, its event model and the stress probes |
| `logic-test` | the sequencer's testbench on the RTL and on the gate netlist |
| `signoff` | `signoff run` on the whole-circuit configuration |
| `blocks` | the block benches at typical |
| `tables` | the gm/ID and gate delay tables |
| `compensate`, `compensate-extracted` | the CF search on the schematic core and on the extracted core, which rewrites the core's capacitors |
| `layout`, `layout-picture`, `extract`, `core-lvs`, `couplings` | draw the core, redraw its committed picture, extract it, check its LVS with the kit's KLayout deck, print the couplings of IN and R1 to A and B |
| `flow` | the sequencer's OpenROAD flow, as the `flow` bench runs it |
| `model-parameters`, `model-sweep`, `model-duty`, `model-hd3` | the real-number model's parameters from block runs, its magnitude sweep with the images around fs, its duty-cycle record and its long HD3 record |
| `wake-plot` | the wake-up waveform of the datasheet |
| `accuracy`, `accuracy-ci` | the impulse figures against references at reltol 1e-5, on the schematic core and on the extracted core |
| `mismatch-corners` | ten mismatch samples of the impulse bench at ff 1.14 V 85 C and at ss 1.26 V -40 C |
| `input-range` | the range of IN over which OUT follows B within 10 mV, at tt, ss and ff |
| `crossings` | each block's bench at the crossings of the specification's ranges |
| `hd3-long`, `hd3-reference` | HD3 over eight periods, and the hd3 bench against reltol 1e-5 |
| `baseline-check`, `tolerance-check`, `sequencer-share` | earlier records of the impulse baseline, the simulator settings and the sequencer's share of a run |
| `clean` | removes `build/` |

Every record target writes a file under `runs/` whose first line names the target that
generated it.

## Core layout

The core (`scrib_core`) is drawn from the kit's PCells by `make layout`, which writes the GDS and
the LVS netlist under `build/`. `make layout-picture` redraws the committed picture
`doc/scrib_core_layout.png` from that GDS. The core measures 237.8 by 168.2 um. The four phases
run on Metal5 with a VSS track on that metal on each side of each, and the tracks inside each
switch lie in an order chosen so that, at each edge, a node's neighbours move with it or away
from the rail it sits on (the switch stress entry of `doc/failures.rst`). IN and R1 are kept
away from A and B: the preset switches sit beside the input switch with A, B and IN in separate
stretches, a VSS guard track on Metal3 runs between IN and R1 and the other signals, and VSS
lines on Metal4 run beside R1's line in the array. `make couplings` prints every coupling among
IN, R1, R2, A, B and OUT in the extraction and fails if one from IN or R1 to A or B reaches
0.5 fF (the largest is 0.35 fF, R1 to A).

`make extract` writes the core's extracted netlist, which keeps the schematic's instances and net
names (`xcore.xs1.g`) and adds Magic's wiring capacitance (1146.4 fF), and `make core-lvs`
compares the layout with the schematic in the kit's KLayout deck (86 devices match), because
signoff's schematic reader refuses the isolbox.

The capacitors were compensated twice: first on the schematic (`make compensate`,
`runs/compensation.csv`), then on the extracted core, where the wiring that the drawing adds
comes off the first step's capacitors (`make compensate-extracted`,
`runs/compensation_extracted.csv`, k = 0.961): CR1 52.8 fF, CR2 58.2 fF, C2 28.7 fF, CB 767.9 fF
and C1 2195.1 fF.

The core has its own configuration, `signoff/scrib_core.toml`, with the stability row on the
extracted core. In the CI run it passed DRC, extraction, the stability row and its planted
layout fault, and ended in `SIGNOFF OPEN` with the LVS item pending on the tool.

| Figure | Limit | Extracted core | Run |
|---|---|---|---|
| Closed-loop peaking of OUT against B (dB) | at most 1 | 0 to 0.10 (worst at ss) | CI run, scrib_core, tt/ss/ff at 1.14 and 1.26 V, -40 and 85 C |
| 1 dB bandwidth of OUT against B (MHz) | printed | 89 to 148 | same |

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: `scrib_bias`, `scrib_amp`, `scrib_bsw`, `scrib_clkgen`, `scrib_core` and the top level `scrib` |
| `rtl/` | the sequencer `scrib_seq` and its self-checking testbench |
| `synth/` | Yosys script and the writer of the sequencer's transistor netlist (`build/scrib_seq.spice`) |
| `benches/` | whole-circuit ngspice decks, one a row group, and `benches/blocks/` for the blocks |
| `scrib/` | design model of H(z), compensation search, sizing tables, measurements |
| `tables/` | gm/ID and gate delay tables written by `make tables` |
| `runs/` | records of the design steps and of longer runs |
| `layout/` | the core's drawing script, its extraction, its KLayout LVS and our geometry figures |
| `doc/` | design review, port note, failure log and the layout picture |
| `signoff/` | sign-off configuration, the locked limits and the pending list |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.14 to 1.26 V |
| IN | analog input | signal at 0.6 V common mode, driven from 1 kohm |
| OUT | analog output | filtered signal, sampled at the end of phase 1, drives 1 pF |
| CLK | digital input | 100 MHz, VDD levels |
| EN | digital input | 1 runs the filter, 0 powers it down |
| IBIAS | analog input | 10 uA reference from a source returned to VDD; held at VDD in power-down |
