# SCRIB

SCRIB is a switched-capacitor channel-select biquad for the baseband of a narrowband receiver on
IHP SG13G2. It is a second-order low-pass with its -3 dB frequency at 1 MHz, clocked at 100 MHz,
drawing at most 0.5 mA, with a power-down mode and a wake-up within 2 us. The filter is a
Sallen-Key biquad whose two resistors are parallel switched-capacitor branches and whose op-amp is
replaced by a low-gain source-degenerated voltage combiner. Without a virtual ground the branches
see every parasitic, so the capacitors are sized from the charge-conservation transfer function
H(z) and then corrected as C_comp = C_nom - CF*C_par, with CF found by transient impulse-response
simulation. Every device is an sg13_lv MOS or a cap_cmim. The datasheet for a receiver designer who
integrates SCRIB is `doc/datasheet.rst`.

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

The figures below are from the CI run of commit 1fefe42, `.ci/run` on a clean clone (8 cores,
empty HOME), whose runs are kept in `build/signoff/scrib/spec/BENCH/POINT/`,
unless a row names another run. Their view is the extracted core: the core's amplifier, switches,
capacitor array and preset switches as drawn, with Magic's wiring capacitance (`make extract`), and
the bias and clock generator from their schematics. The impulse, function, wake and hd3 benches run
the sequencer as an event model of its gate netlist (ngspice's d_cosim with Icarus), and the supply
and powerdown benches run its transistors. signoff prints "met on the schematic" for these rows
because the bias, clock generator and sequencer have no layout. The simulator runs at reltol 1e-4
with trapezoidal steps, the KLU solver and a charge tolerance (chgtol) of 1e-13, but for the
impulse deck, which sets ngspice's default 1e-14 on its own .option line, and the powerdown bench's
clock-running run, which takes 1e-14 and steps of at most 10 ps. The impulse and function
benches run at trtol 3, the wake bench and the model bench's transistor run at trtol 7 and the hd3
bench at trtol 1. The function, wake and supply benches take steps of at most 0.5 ns, the impulse
and hd3 benches 0.2 ns. The specification's limits are in `signoff/scrib.limits.toml`, and rows
still open are in `signoff/pending`.

| Figure | Limit | tt | ss and ff | Run and view |
|---|---|---|---|---|
| Gain at 10 kHz (dB) | -0.5 to 0.5 | -0.02 to 0.17 | -0.10 to 0.18 | CI run of commit 1fefe42, impulse bench, tt/ss/ff at 1.14 and 1.26 V, -40 and 85 C; extracted core |
| -3 dB frequency (MHz) | 0.92 to 1.08 | 0.988 to 1.014 | 0.967 to 1.038 | same |
| Attenuation at 6 MHz (dB) | at least 28 | 31.02 to 31.09 | 30.40 to 31.64 | same |
| Attenuation at 20 and 40 MHz (dB) | printed | 51.7 to 51.8, 58.4 to 59.3 | 51.1 to 52.4, 58.1 to 59.2 | same |
| Ring, 2 to 3 us after the impulse (%) | at most 1 | 0.041 to 0.084 | 0.048 to 0.132 | same |
| V(A) - V(IN), V(B) - V(IN), V(OUT) - V(IN) (mV) | printed | -8.2 to -2.3, -14.9 to -7.1, -13.6 to -8.2 | -13.7 to -1.7, -23.0 to -6.4, -17.4 to -6.2 | same |
| Gain, -3 dB, attenuation under mismatch | as above | 0.01 to 0.07 dB, 0.989 to 1.001 MHz, 31.01 to 31.11 dB | ff 1.14 V 85 C: 0.02 to 0.11 dB, 1.030 to 1.040 MHz, 30.39 to 30.52 dB; ss 1.26 V -40 C: -0.03 to 0.04 dB, 0.967 to 0.976 MHz, 31.47 to 31.58 dB | CI run of commit 1fefe42, 10 samples at tt; `make mismatch-corners` (commit c34147d), 10 samples at each of the two other points; extracted core |
| Rejection of the 6 MHz blocker (dB) | at least 28 | 30.80 to 30.82; 30.81 at 1.2 V, 27 C | 30.17 to 31.35 | CI run of commit 1fefe42, function bench, all 13 points; extracted core |
| Output DC offset, OUT - IN (mV) | printed | -13.4 to -7.5; -10.8 at 1.2 V, 27 C | -17.3 to -5.4 | same |
| Switch stress margin (mV) | at least 0 | -29.4 to -22.0; -24.8 at 1.2 V, 27 C | -34.7 to -19.5 | same (missed, on the pending list; up to 2.1 mV less negative than at the settings of the CI run of commit 456580a, `runs/settings_check.csv`) |
| Gate-bulk maximum of boosted NMOS (V) | printed | 1.59 to 1.69 | 1.56 to 1.72 | same |
| Wake-up to 1 % (us) | at most 2 | 0.875 to 0.885 | 0.856 to 0.945 | CI run of commit 1fefe42, wake bench, 12 points, and 0.875 to 0.885 over 6 mismatch samples at tt; extracted core |
| Supply current (mA) | at most 0.5 | 0.339 (preset released at 0.3306 us) | | CI run of commit 1fefe42, supply bench, tt, 1.2 V, 27 C; extracted core, transistor sequencer |
| Power-down current (uA) | at most 2 (ff, 85 C) | | 0.467 to 0.513 (ff, 85 C, 1.14 and 1.26 V) | CI run of commit 1fefe42, powerdown bench; extracted core, transistor sequencer |
| Power-down current with CLK running (uA) | printed | | 1.66 to 1.86 (ff, 85 C) | CI run of commit 6d83292, powerdown bench, its running window at chgtol 1e-14 with steps of at most 10 ps; extracted core, transistor sequencer |
| HD3 at 390.625 kHz, 200 mVpp (dBc) | at least 55 (stretch) | 55.03 | | CI run of commit 1fefe42, hd3 bench, one period; extracted core |
| Output noise, estimate (uVrms) | none (stretch) | 124.0 (amplifier 102.5, kT/C 69.9) | | CI run of commit 6d83292, noise bench: .noise of the amplifier to 10 GHz, plus the branches' kT/C shaped by H(z) of the nominal capacitors C_nom, not a periodic noise analysis; schematic amplifier |
| Model's 6 MHz attenuation less the transistors' (dB) | at most 1 | 0.294 | 0.013 (ss), 0.154 (ff) | CI run of commit 1fefe42, model bench with its transistor impulse run at trtol 7 and chgtol 1e-13, ending 2 us after the impulse (its 6 MHz attenuation within 0.34 dB of the impulse bench's, `runs/transistor_run.csv`); model against the extracted core |
| Model's attenuation at 6 and 40 MHz (dB) | 40 MHz at least 55 (stretch) | 31.06, 58.7 | 31.54 and 59.1 (ss), 30.50 and 58.2 (ff) | same; model |
| Logic bench failures | 0 | 0 | | CI run of commit 1fefe42, logic bench; RTL and model in Icarus |
| Flow violations, worst slack (ns) | 0, at least 0 | 0, 0.179 (hold at the fast corner) | | CI run of commit 1fefe42, flow bench; the kit's OpenROAD flow, slow and fast corners, 5 % derate |

The output level is set by the charge that each switch leaves on the floating nodes when it turns
off and by the amplifier's offset from B to OUT. On the drawn core of the CI run of commit d8c577d,
OUT sat between 9.9 mV below and 3.9 mV above IN over the corner points. With IN and R1 shielded
and the preset gates split, A, B and OUT sit lower (OUT 6.2 to 17.4 mV below IN), and which
coupling sets the level has not been probed (`doc/failures.rst`).

The impulse bench runs at reltol 1e-4 with trtol 3 and chgtol 1e-14, both set in its own deck. On
the present extracted core its figures agree with references at reltol 1e-5 and trtol 1 within
0.019 dB, 0.18 % and 0.035 dB at tt, at ss -40 C 1.26 V and at ff 85 C 1.14 V
(`runs/impulse_accuracy_ci.csv`, `make accuracy-ci`). Trtol 5 misses by 0.59 % in f3db at tt,
chgtol 1e-13 by 2.1 % and 3e-14 by 1.9 % there, and a 0.5 ns largest step by 0.072 dB in the 6 MHz
attenuation. The bench is one run whose impulse comes 2.5 us after EN, with its baseline from the
same run. The function bench also runs at trtol 3, where its rejection and stress margin lie within
0.01 dB and 0.52 mV of runs at trtol 1 at the same three points (`runs/function_accuracy.csv`,
`make function-accuracy`, at chgtol 1e-14 and a 0.2 ns step). With the configuration's chgtol 1e-13
and a 0.5 ns largest step, the function, wake and supply benches take about half the timepoints;
against the settings of the CI run of commit 456580a, the rejection moves by under 0.01 dB, the
stress margin by up to 2.1 mV toward less stress, the wake-up time at tt by 0.01 ns and the supply
current by 0.16 %, and HD3, at chgtol 1e-13 and 0.2 ns, by 0.03 dB (`runs/settings_check.csv`,
`make settings-check`). The model bench's transistor run, at the configuration's chgtol and ending
2 us after the impulse, reads the 6 MHz attenuation within 0.34 dB of the impulse bench's at tt, ss
and ff (`runs/transistor_run.csv`, `make transistor-run`).

`doc/response_tt.png` is the magnitude response of the impulse bench at tt, 1.2 V, 27 C on the
extracted core of commit c553592 (`make response` draws the same as `build/response_tt.png`).

### Simulation time

One ngspice thread a run. The table gives the architecture's budget for one run at tt, and the
CPU time of each run in the CI runs of commits 456580a, 1fefe42 and 6d83292, each on the machine
of its session. Between the first two, the configuration took chgtol 1e-13, the function, wake and supply
benches a 0.5 ns largest step, and the model bench's transistor run the configuration's chgtol and
a record ending 2 us after the impulse (`doc/failures.rst`, the entry on CPU budgets and CI time).

| Bench | Budget at tt on the extracted core (CPU min) | CI run of commit 456580a (min a run) | CI run of commit 1fefe42 (min a run) | CI run of commit 6d83292 (min a run) |
|---|---|---|---|---|
| impulse | 9 | 13.0 to 17.8 (22 runs) | 11.6 to 14.6 (22 runs) | 18.4 to 21.7 (22 runs) |
| function | 3.5 | 8.8 to 11.1 (13 runs) | 3.9 to 4.8 (13 runs) | 6.4 to 8.5 (13 runs) |
| wake | 3.5 | 7.1 to 10.1 (18 runs) | 3.4 to 4.7 (18 runs) | 4.7 to 6.2 (18 runs) |
| hd3 (one period) | 5 | 14.0 | 8.0 | 12.2 |
| supply | 4 | 7.4 | 4.3 | 5.6 |
| powerdown (three clock states) | 1 | 1.3 at ff | 0.9 at ff | 5.5 to 5.8 at ff for the clock-running run, at 10 ps steps |
| noise | 1 | under 0.1 | under 0.1 | under 0.1 |
| stability (core alone) | 1 | under 0.1 for all 12 | under 0.1 for all 12 | not read |
| model (block runs, model and a transistor impulse run) | 10 | 11.3 to 13.4 for the transistor run | 5.4 to 5.8 for the transistor run | 7.9 to 8.8 for the transistor run |
| logic | none | under 0.1 | under 0.1 | not read |
| flow | none | about 1.5 | about 1.3 | not read |

The CI run of commit 1fefe42 took 3717 s (62 minutes) on 8 cores, within the architecture's
ceiling of 80: the whole-circuit rows took 3407 s with 447 CPU minutes of ngspice, the
whole-circuit configuration's three faults 238 s, and installing, `make test`, `make extract` and
the core's configuration about 72 s. The CI run of commit 456580a took 6146 s, with 683 CPU
minutes. The impulse, function, wake, hd3 and supply benches are still over their budgets at tt,
which stands on the pending list as `bench_budgets`, and the architecture's aim of 30 minutes is
not reached.

The CI run of commit 6d83292 took 5833 s (97 minutes) on 8 cores, over the ceiling of 80 and within
CI's 120: the whole-circuit rows took 5354 s with 686 CPU minutes of ngspice, and its faults
345 s. Its decks were those of the CI run of commit 1fefe42 but for the powerdown and noise
benches, and its impulse, function, wake, hd3, supply and model runs took about 1.3 to 1.8 times
their CPU time there, so the difference is the machine's and its load, not the decks'. The powerdown bench's
clock-running run, now at steps of at most 10 ps, took 11.3 of the 686 minutes and is over its
budget of 1 a run.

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
`build/response_tt.png`. It takes about 15 minutes on one core. `make test` takes about a minute.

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
| `function-accuracy`, `supply-windows` | the function bench at trtol 3 against trtol 1, and the supply bench's averaging window against later and longer ones |
| `settings-check`, `step-profile`, `transistor-run` | the function, wake, hd3 and supply benches at CI's chgtol and largest step against the settings of the CI run of commit 456580a, where the timepoints of a clock period fall, and the model bench's transistor run against the impulse bench |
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
extracted core. In the CI run of commit 1fefe42 it passed DRC, extraction, the stability row and
its planted layout fault, and ended in `SIGNOFF OPEN` with the LVS item pending on the tool.

| Figure | Limit | Extracted core | Run |
|---|---|---|---|
| Closed-loop peaking of OUT against B (dB) | at most 1 | 0 to 2.4e-8 | CI run of commit 1fefe42, stability bench, tt/ss/ff at 1.14 and 1.26 V, -40 and 85 C |
| 1 dB bandwidth of OUT against B (MHz) | printed | 38 to 122 | same |

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: `scrib_bias`, `scrib_amp`, `scrib_bsw`, `scrib_clkgen`, `scrib_core` and the top level `scrib` |
| `rtl/` | the sequencer `scrib_seq`, the real-number model `scrib_model` and their self-checking testbenches |
| `synth/` | Yosys script and the writer of the sequencer's transistor netlist (`build/scrib_seq.spice`) |
| `benches/` | whole-circuit ngspice decks, one a row group, `benches/blocks/` for the blocks, `benches/records/` for the record targets and `benches/model/` for the model's testbench |
| `scrib/` | design model of H(z), compensation search, sizing tables, measurements, the model and logic command benches and the records |
| `tables/` | gm/ID and gate delay tables written by `make tables` |
| `runs/` | records of the design steps and of longer runs |
| `layout/` | the core's drawing script, its extraction, its KLayout LVS and our geometry figures |
| `doc/` | datasheet, design review, port note, failure log and the datasheet's pictures |
| `flow/` | the sequencer's OpenROAD flow script and its settings |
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
