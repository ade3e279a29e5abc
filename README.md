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

Every figure below is from the schematic (transistor netlists with junction areas and estimated wire
loads), and those of the extracted core are under "Core layout". "CI run" is the `signoff run` of
`.ci/run` on a clean clone of commit 18a7753, whose runs are kept in
`build/signoff/scrib/spec/BENCH/POINT/`. The simulator integrates with trapezoidal steps at reltol
1e-4 (see `runs/tolerance_check.csv`). The specification's limits are in
`signoff/scrib.limits.toml`, and rows still open are in `signoff/pending`.

| Figure | Limit | tt | ss and ff | Run |
|---|---|---|---|---|
| Gain at 10 kHz (dB) | -0.5 to 0.5 | 0.02 to 0.29 | 0.05 to 0.40 | CI run, impulse bench, tt/ss/ff at 1.14 and 1.26 V, -40 and 85 C |
| -3 dB frequency (MHz) | 0.92 to 1.08 | 0.984 to 1.014 | 0.976 to 1.011 | same |
| Attenuation at 6 MHz (dB) | at least 28 | 30.93 to 31.01 | 30.85 to 31.25 | same |
| Ring, 2 to 3 us after the impulse (%) | at most 1 | 0.01 to 0.58 | 0.02 to 0.80 | same (simulator residue, see below) |
| V(A) - V(IN), V(B) - V(IN) (mV) | (printed, design review R1) | -14.8 to -26.9 | -12.7 to -29.1 | same |
| Gain, -3 dB, attenuation under mismatch | as above | 0.00 to 0.25 dB, 0.969 to 1.005 MHz, 30.74 to 31.07 dB | | CI run, impulse bench, 10 samples at tt |
| Rejection of the 6 MHz blocker (dB) | at least 28 | 30.97 (1.2 V, 27 C); 30.92 to 31.09 | 30.90 to 31.12 | CI run, function bench |
| Switch stress margin (mV) | at least 0 | -225 (1.2 V, 27 C); -202 to -248 | -168 to -278 | CI run, function bench (open) |
| Gate-bulk maximum of boosted NMOS (V) | printed | 1.71 to 1.81 | 1.68 to 1.84 | CI run, function bench |
| Wake-up to 1 % (us) | at most 2 | 1.11 to 1.21; 1.16 to 1.19 under mismatch (6 samples) | 0.79 to 1.24 | CI run, wake bench |
| Supply current (mA) | at most 0.5 | 0.296 | | CI run, supply bench, 1.2 V, 27 C |
| Power-down current (uA) | at most 2 (ff, 85 C) | | 0.31 to 0.34 (ff, 85 C, 1.14 and 1.26 V) | CI run, powerdown bench |
| HD3 at 390.625 kHz, 200 mVpp (dBc) | at least 55 (stretch) | 54.5 (55.2 with Gear steps) | | CI run, hd3 bench, one period; `runs/tolerance_check.csv` |
| Output noise, estimate (uVrms) | none (stretch) | 84 (amplifier 64, kT/C 55) | | CI run, noise bench (.noise of the amplifier plus kT/C, not a periodic noise analysis) |

Each impulse figure is the difference of the impulse run and its companion run, and the two runs'
time grids part after the impulse. The true ring of this biquad is below 1 uV 2 us after the
impulse, and the references at reltol 1e-5 read 0.03 and 0.05 %, so the ring figures above are
mostly simulator residue. At tt the settings tried at reltol 1e-4 spread by 0.3 dB in gain and
3 % in f3db (`runs/tolerance_check.csv`), and the figures above carry that uncertainty. It stands
on the pending list.

The magnitude response of one impulse run (tt, 1.2 V, 27 C, trapezoidal steps, the `trap_1e-14`
run of `make tolerance-check`) is in `doc/response_tt.png`. It falls below -55 dB near 40 MHz,
where its small ripple is the simulator's, not the filter's.

### Simulation time

One ngspice thread a run. The times are the wall clock of each run in the CI run, which had eight
runs going at once on eight cores, so they are close to each run's CPU time. Every whole-circuit
bench is far over the budget of the architecture, because each clock cycle costs about 140
timepoints of about 350 PSP devices, 218 of them in the sequencer (see `doc/failures.rst`).

| Bench | Budget at tt (CPU min) | One run (min) | Run |
|---|---|---|---|
| impulse (both of its runs) | 2.5 | 23.7 to 26.8 at tt, 17.5 to 26.8 over all 22 | CI run |
| function | 2 | 9.0 at 1.2 V, 27 C | CI run, tt |
| wake (both of its runs) | 2 | 8.6 to 9.1 at tt | CI run, tt at the four points |
| hd3 (one period) | 3 | 14.0 | CI run, tt |
| supply | 1 | 3.0 | CI run, tt |
| powerdown | 1 | 0.1 | CI run, ff |
| noise | 1 | 0.01 | CI run, tt |
| model | 4 | not built | |

The whole CI run (`.ci/run` on a clean clone of commit 18a7753, 8 cores, empty HOME) took 5829 s
(97 minutes) of wall clock, with 748 minutes of bench runs, against the 30 minutes the
architecture aims at and CI's limit of 120. It ended in `SIGNOFF OPEN` with the planted fault
caught. The run of the first landing took 143 minutes (1051 CPU minutes). On a 2-core machine
the present benches would take about six hours, so CI fits only on 8 cores.
The commits after 18a7753 change documents, `signoff/pending`, `runs/tolerance_check.csv`
and its generator's list of hd3 cases. `make hd3-long` has not been run yet, so
`runs/hd3_long.txt` does not exist.

## Set-up and use

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, Python 3 with pip, GNU make,
patch, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) and the sign-off command
`signoff`. Two commands do all the set-up on a fresh machine:

```
make response    # the filter's impulse response and its table at typical, with its plot
make test        # design-model and measurement tests and the sequencer testbench
```

`.ci/run` installs what it uses, runs `make test` and then `signoff run` on each configuration in
`signoff/`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which CI prints.

Other targets: `make blocks` runs the block benches at typical, `make tables` rebuilds the gm/ID
and gate delay tables, `make compensate` repeats the CF search and rewrites the core's capacitors,
`make layout`, `make extract` and `make core-lvs` draw, extract and check the core,
`make function-extracted` runs the function bench on its extraction, `make baseline-check` records the impulse at two delays and two tolerances, `make tolerance-check`
records the impulse, function and hd3 benches at tt under several simulator settings, and
`make hd3-long` records HD3 over eight periods.

## Core layout

The core (`scrib_core`) is drawn from the kit's PCells by `make layout`, which writes the GDS and
the LVS netlist under `build/` and the picture `doc/scrib_core_layout.png` (drawn layout of the
GDS from `make layout`). It measures 205 by 164 um. `make extract` writes the core's extracted
netlist, which keeps the schematic's instances and net names (`xcore.xs1.g`) and adds Magic's
wiring capacitance (912 fF), and `make core-lvs` compares the layout with the schematic in the
kit's KLayout deck, because signoff's schematic reader refuses the isolbox.

The core has its own configuration, `signoff/scrib_core.toml`, with the stability row on the
extracted core. Its whole run takes 29 s of wall clock and ends in `SIGNOFF OPEN`, with the LVS item
pending on the tool.

| Figure | Limit | Extracted core | Run |
|---|---|---|---|
| Closed-loop peaking of OUT against B (dB) | at most 1 | 0 to 0.37 (worst at ss, -40 C, 1.26 V) | scrib_core run, tt/ss/ff at 1.14 and 1.26 V, -40 and 85 C |
| 1 dB bandwidth of OUT against B (MHz) | printed | 88 to 145 | same |

`make function-extracted` runs the function bench at typical on the extracted core, from
`tests/cases/scrib_extracted.toml`, a copy of the whole-circuit configuration with the drawn core
in place of its amplifier and switches. At tt, 1.2 V and 27 C it compares with the schematic as
follows.

| Figure | Schematic | Extracted core |
|---|---|---|
| Rejection of the 6 MHz blocker (dB) | 30.97 | 29.24 |
| Switch stress margin (mV) | -226.7 | -250.8 |
| Gate-bulk maximum of boosted NMOS (V) | 1.76 | 1.59 |
| Output DC offset against IN (mV) | -21.9 | -47.2 |
| Gain at 10 kHz (dB), impulse bench | 0.13 | -0.39 |
| -3 dB frequency (MHz), impulse bench | 0.996 | 1.102 |
| Attenuation at 6 MHz (dB), impulse bench | 30.99 | 29.35 |

The -3 dB frequency on the extracted core is above its limit of 1.08 MHz, because the wiring on
R1 and R2 adds to the one-unit branch capacitors (see `doc/failures.rst`), so the capacitors
must be compensated again on the extraction.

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
| `doc/` | design review, port note and failure log |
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
