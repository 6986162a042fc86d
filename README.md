# Galvex 10 GHz self-injected push-push oscillator

Galvex is a 10 GHz signal-source hard macro on IHP SG13G2 for a wearable vital-sign radar. An
NMOS cross-coupled LC oscillator runs at f0 near 5.1 GHz, and its 2f0 is taken at the centre tap
of the tank coil. A shared input stage feeds an output driver into 50 ohm and a loop driver into
a C-L-C pi delay, whose output is coupled onto the gate of the tail transistor. In "Phase-Noise
Reduction of X-Band Push-Push Oscillator With Second-Harmonic Self-Injection Techniques"
(Section II) this second-harmonic self-injection narrows the 2f0 phase noise while the loop phase
lies between 0 and 90 degrees. That narrowing is not reproduced on this design's transistors
(Results). A 4-bit switched MIM bank in the pi sets the loop phase. In test mode
an I/Q passive-mixer detector compares the tap with the tail gate and puts a DC level on
`pd_out`, from which the tester procedure picks the code nearest 45 degrees.

This release repairs the core's operating point. The coils are at Q of 12 with their metal
included, the tail runs at 3 mA so that the pair stays out of deep triode at the trough at every
corner, and the bias releases its filter bypass on its own error rather than on a timer, so
every settled window is read with the tail line on its replica. The iref pin is blocked when the
macro is off, the output driver is cascoded so that every device stays within the thin-oxide
rating from enable on, and the tester procedure picks a code on each corner's process at tester
conditions (27 C and 1.2 V). The core and
bank are drawn with klayout.db, DRC-clean, LVS-matched and extracted, and the whole macro is
simulated with them extracted and the other blocks as schematics. What misses stands in
`signoff/pending`, with the model, the control logic, its flow and the datasheet, which are not
built yet. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off.

```
            vdd
             |
      choke || R_tap              +--> output driver --> L-match --> out (50 ohm)
             |                    |
   +--L/2--ctap--L/2--+   ctap --> input stage
   |                  |                  |
 tank_p            tank_n                +--> loop driver --> lead T --> two C-L-C trims --+
   |  cross-coupled   |                                                                  |
   +----- pair -------+        detector (test mode): ctap (I and Q) x tail_gate          |
            | common node MIM   --> follower --> pd_out                                  |
           M1 <---- tail_gate <------------------- coupling MIM <-----------------------+
            |            ^
           vss       bias mirror (iref)
```

## Results

Figures from sign-off run SR13 of 2026-12-24, the clean-clone CI check of this release
(`taskset -c 0,1 .ci/run` on commit 6e703b3, with an empty HOME and the system Python first on
PATH, pinned to two cores of an 8-core machine). It ran ngspice with the drawn core and bank
extracted (Magic's extraction with each transistor's fingers merged, `make drawn`) and the other
blocks as schematics, which the sign-off report calls the schematic; every figure below is of
that kind unless it says extracted alone. Limits are the specification's, and every figure that
misses stands in `signoff/pending`. SR13 exited 0 in 71.7 minutes of wall time and 138
CPU-minutes (`/usr/bin/time`).

| Row | Where | Figure | Limit |
|---|---|---|---|
| 2f0 | typical | 10.08 GHz | 9.5 to 10.5 GHz |
| 2f0 | four corners | 9.63 to 10.58 GHz | 9.0 to 11.0 GHz |
| Start-up to 90% | four corners | 9.4 to 24.6 ns (slow_cold) | at most 50 ns |
| Fundamental rejection | typical, 8 mismatch samples | 57.8 dB worst | at least 20 dB |
| Supply power | typical | 14.93 mW | at most 18 mW |
| Output power | four corners | -10.7 (slow_hot) to -2.7 dBm | floor -20 dBm, stretch -15 dBm |
| Loop phase at the chosen code | four corners | 39.4 (slow_hot) to 45.8 deg (slow_cold) | 25 to 65 deg |
| Kick settle | four corners | 0.58 to 2.23 ns | at most 20 ns |
| Trim error | four corners | -6.00 (slow_hot) to +0.37 deg | within 12 deg |
| Phase noise, model 2f0 | | model not built | |
| Self-injection improvement at 1 MHz | typical, slow_hot, fast_cold, schematic (`make isf`: `runs/isf_typical_code5.csv` to `_code8.csv`, `isf_slow_hot_code9.csv`, `isf_fast_cold_code3.csv`, `isf_fast_cold_code5_tail3ma.csv`) | not reached on transistors: at loop phases of 28 to 56 deg, closing the loop moves the white-noise estimate by -0.27 to -0.45 dB and raises the pushing by 3.7 to 17.5 dB; the model is not built | at least 3 dB (out of reach after three recorded attempts) |
| Drawn core 2f0 (`signoff/core.toml`) | four corners, extracted | 9.65 to 10.59 GHz | 9.0 to 11.0 GHz |
| Trim span with the drawn banks (`signoff/core.toml`) | four corners, extracted | 120.7 (fast_cold) to 123.6 deg | at least 120 deg |

`signoff run signoff/core.toml` ends in `SIGNOFF PASS` (DRC, LVS, extraction, its rows and both
planted layout faults), and `signoff run signoff/oscillator.toml` in `SIGNOFF OPEN` (36 of 49
rows met): every failure stands in `signoff/pending`, and its planted fault is caught.

The same run gives these figures of the plan's budgets and of the project's own rows.

| Budget or own row | Figure (four corners) | Limit |
|---|---|---|
| Start-up to 90%, slow_hot | 22.3 ns | at most 25 ns |
| Tail-gate 2f0 at code 5 | 6.7 (slow_hot) to 10.6 mV | 50 to 100 mV (missed, pending) |
| Tail headroom, V_DS minus V_DSAT | 166 mV at slow_hot | at least 0 |
| Tail gate to tap excess phase, small signal | 82.1 to 85.8 deg | within 45 deg (missed, pending) |
| Largest step of the trim | 8.95 to 9.41 deg | at most 10 deg |
| Span of the trim | 122.1 to 124.7 deg | at least 120 deg |
| Gain tilt over the codes | 1.7 to 2.9 dB | within 3 dB |
| Broken-loop gain at the 0 degree crossings | -22.4 to -14.4 dB (fast_cold) | at most -6 dB |
| Loop phase margin at the chosen code | 39.4 to 45.8 deg | 30 to 60 deg |
| Worst bias branch against design | -19.3 (slow_cold) to +23.3% (fast_cold) | within 10% (missed, pending) |
| Bias start-up to 99% | 6.6 to 19.4 ns | at most 25 ns |
| Tail line against its replica, settled windows | within 0.57% (osc, tester and bias benches) | within 1% |
| Tail line within 1% of its replica for good, from enable | 29.5 (fast_cold) to 51.0 ns (slow_cold) | at most 25 ns (missed, out of reach after three attempts, pending) |
| Mean tail current, closed against open loop (tester kick runs) | +0.09 to +0.28% (SR14, the unpinned clean-clone run of the edge-interpolated mean; SR13's older mean read +0.10 to +0.28%) | within 10% |
| Off current, en low, test_en low, reference on | 2.1 to 4.9 uA | at most 10 uA (with test_en high it exceeds 10 uA on ff devices at 85 C, a case that the bias bench, with test_en low, does not run) |
| Tap 2f0, normal mode | 69.8 to 86.5 mV | at least 50 mV |
| Trough margin of the conducting pair device | 126 mV at fast_cold | at least 110 mV |
| Device stress, settled / from enable on | 1.47 / 1.53 V at fast_cold | at most 1.65 V |
| Device stress over the 8 samples, settled / from enable on | 1.36 / 1.36 V | at most 1.65 V |
| Supply power over the 8 samples, typical | 14.46 to 15.56 mW | at most 16.2 mW |
| Output window | -10.7 to -2.7 dBm, spread 8.0 dB | -12 to -7 dBm (missed, pending) |
| Detector settling after a pd_q step | 2.0 to 3.9 ns | at most 5 ns |
| Detector phase error | 0.27 to 3.57 deg | at most 4 deg |
| Detector zero state against no RF | 0.35 to 0.64 mV | at most 1 mV |

At typical the tester bench also prints an injected tail 2f0 current of 9.7% of the DC tail
current against a bound V_own / |Z| of 69% (SR13). The tail_noise bench
(`signoff sim signoff/oscillator.toml tail_noise --corner typical --samples 0` on tree 91210ff,
schematic bias, not part of CI because no row uses it) gives 435 pA/rtHz of tail current noise
at 1 MHz, 390 of it from the tail filter's resistor.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply |
| iref | input | 50 uA into the mirror | bias reference, blocked while en is low |
| en | input | CMOS | enables bias, core and buffer; raise en only after vdd has settled inside 1.08 to 1.32 V, since with en tied to vdd the start-up misses 50 ns (the benches hold vdd from time zero and raise en at 1 ns, and none ramps vdd); low, the macro draws at most 10 uA at the four corners with test_en low, and with test_en high it exceeds 10 uA on ff devices at 85 C |
| inj_en | input | CMOS | 1 closes the loop, 0 turns the loop driver off and, in test mode, puts the detector in its zero state |
| test_en | input | CMOS | turns the detector and its follower on |
| pd_q | input | CMOS | 0 puts the in-phase mixer on pd_out, 1 the quadrature mixer |
| code[3:0] | input | CMOS | bank code |
| out | output | 50 ohm | 2f0, AC-coupled on chip |
| pd_out | output | 0.2 to 1.0 V | detector level for the tester, loaded by 20 pF |

## Set-up and use

The project needs the sign-off command `signoff`, which is installed on the design machines
(`signoff help`). It judges every figure against the specification's locked limits, and only its
last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure stands in
`signoff/pending`. The other tools are ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`.

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
export PATH=$PWD/build/venv/bin:$PATH
make osc            # main job: the whole-macro bench at typical
make check          # the tests: pytest, then signoff run on every configuration in signoff/
```

The post scripts that signoff starts use the first `python3` on PATH, so the virtual
environment must come first. Other targets run one bench at one corner
(`make core delay bias detector loop_gain tail_noise tester CORNER=typical`) and the stability sweep
(`make stability CORNER=typical`), which runs through `signoff sim benches/sweeps.toml` and
writes `runs/stability_*.csv` and a plot. Note that `signoff sim` of the osc bench at typical
also runs its eight mismatch samples, eight ngspice processes at once, unless `--samples 0` is
given.

CI runs `.ci/run` on a fresh machine. It installs `python3-venv`, `make` and `patch` when they
are missing, installs `requirements.txt` into `build/venv`, runs the tests and then `signoff run`
on every configuration in `signoff/` even when the tests fail, and always prints
`signoff/pending`. It exits non-zero when a test or a configuration fails, and with a message
when `signoff` or `ngspice` is missing.

## Benches

Every deck includes `benches/pins.sp`, which holds the supply, the reference current, the
1 kohm resistors of the control pins and the pin loads (50 ohm on `out`, 20 pF on `pd_out`).
Each deck drives the pins' `*_src` nodes with its own levels or schedule. The reference is a
wide-swing PMOS cascode on the macro's own vdd, 50 uA within 2% down to 0.25 V below vdd and 3 to
6 Mohm at mid-rail. Its gate levels come from two ideal 50 uA sinks, whose current `Vbench`
carries so that supply power leaves it out.

Every whole-macro deck also includes `benches/startup.sp`, a seeded white noise current across
the tank at the tank's own thermal level for the first 50 ns, so that start-up grows from noise as
on silicon. `make startup_noise` writes it from its seed (`benches/make_startup.py`). The
`core` and `delay` benches find the corner's f0 where the tank's susceptance changes sign, and
work at twice it.

The osc bench takes 2f0 as twice the f0 of `tank_p` minus `tank_n`, and fails when the output
runs more than 0.5% away from it or when any figure is not finite. Tail headroom and the tail's
mean current come from `benches/tail.sp`, a copy of the core's tail driven by the labelled nets
`tail_gate` and `common`, so they hold on an extracted core. Its size must follow the core's tail,
which a test checks. The trough margin is the least voltage of the lower tank node above
`common`, which is the drain-to-source voltage of the conducting pair device at its trough.

Every bench that reads a settled window first checks that the bias has settled there.
`benches/settle.sp` holds one more copy of the tail, gated by the replica's level with its drain
on `common`, and the tail line's offset from the replica times the copy's gm over its current
is the share of tail current that the filter still owes. The osc bench reads it at the start of
its settled window (`tail_settle_pct`), the tester bench before its search and before each kick
(`tail_settle_open_pct` is the open-loop kick run's), and the bias bench at its end. A record
more than 1% off is refused, and each of its other figures fails with the reason. The osc bench
also reads it over 1 ns every 0.5 ns from enable to the record's end, and `tail_settled_ns` is
the time after which it stays within 1%. The osc bench, the search and each kick run refuse a
record whose tail line leaves 1% after its window has started.

For device stress the closed-loop run saves every terminal net of the macro's thin-oxide
devices, listed from the run's own netlist by `benches/stress_nets.py` (164 vectors, about
50 MB with the drawn cells extracted), and the post script finds those devices in the same
netlist. `device_stress_v` is the largest |V_GS|, |V_GD| or |V_DS| over the settled window
(the last 10 ns), and `device_stress_startup_v` the same from enable on, each at every corner and over the mismatch
samples. The osc bench runs the closed loop only, 70 ns on the nominal runs and the mismatch
samples alike, and the post script refuses a record that ends short of it. It also refuses a
settled window that the tail line leaves after its start (the fast path of the bias filter lets
go as late as 52 ns on one of the eight samples). The loop states are
compared in the tester bench's two kick runs, which settle both before their kick: the mean tail
current closed against open (`tail_rectification_pct`) and the injected tail 2f0 current.

`make isf CORNER=typical CODE=5` runs the impulse-sensitivity bench outside CI. It kicks the tank,
the tail gate, the common node and the loop's internal nodes at 12 points of the f0 cycle in both
loop states, measures the pushing by the tail's drain current, and writes `runs/isf_*.csv`. With
`PATCH=runs/isf/NAME.patch` it runs on a patched copy of the tree in `build/isf_tree`, and with
`NODES=tank_p` it kicks the tank only. `runs/README.md` lists the runs recorded: the three
attempts at the technique, the design's curve at typical over codes 5 to 9 (loop phase 28.1 to
66.8 deg), and one code at slow_hot and at fast_cold.

The `loop_gain` bench breaks the 2f0 loop at the tail gate, loads the return with a second
core, detector input and bias impedance as the tail gate sees them, and sweeps 5 to 20 GHz over
the 16 codes. Its row holds the gain at every crossing of 0 modulo 360 degrees. The
`tail_noise` bench prints the tail current noise at 1 MHz from `.noise` with its largest
contributors, resistors included.

The drawn cells have their own configuration, `signoff/core.toml` (kind analog): `make layout`
runs `layout/draw.py`, which draws the core and the bank from the kit's PCells into
`build/layout/`, and the `tank` and `pi` benches hold the drawn core's 2f0 and the trim's span,
steps and tilt on the extracted netlists. `doc/core_layout.png` and `doc/bank_layout.png` come
from `make layout_png`. `make drawn` also takes Magic's extraction of both cells
(`signoff extract signoff/core.toml core bank`) and writes each transistor's parallel fingers
as one instance of one finger with `m` set to their count (`layout/merge_fingers.py`). The
whole-macro configuration and the sweeps simulate that netlist, which signoff holds to the
schematic and to Magic's capacitance: it gives the same figures as Magic's own netlist at a
quarter of the CPU time (design notes, Simulation time of the extracted macro).

Outside CI, `make calibrate` rewrites `tester/calibration.py` from a search in the macro at
typical: the Q mixer's gain and skew against the I mixer and the offset, fitted against the
product of the tail gate's and the tap's 2f0 measured directly (`make calibrate_records` takes
them again from the records of its last run, without simulating), and `make crossings` runs
each block's shortest bench at the crossings of the specification's ranges
(`benches/crossings.toml`), and the osc and tester benches at the two crossings where the bias
once missed (ss with bcs passives at 1.08 V, ff with wcs passives at 1.32 V), and records them in
`runs/crossings.*`; `make crossings ONLY=tester:slow_bcs` runs named jobs again and replaces
their sections and rows in those records. `runs/tail_candidates.csv` holds the tail currents compared on the repaired
coils.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block |
| `benches/` | ngspice testbenches and their post-processing |
| `measure/` | DFT, frequency, envelope, phase, start-up and power measurements |
| `tester/` | tester procedure and its command bench |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `layout/` | klayout.db script of the drawn core and bank, and its picture script |
| `doc/` | design notes, the design review table and pictures of the drawn cells |
| `runs/` | recorded sweeps |

## CPU time

CPU of each run in SR13, the two-core run, read every 5 seconds from each ngspice process's
own user and system time (runs shorter than that, such as the core bench's, are not counted).
The machine's other six cores ran `make crossings` and tester runs of the design notes for the
first 40 minutes.

| Bench | CPU a run (CPU-minutes) | Four corners (and samples) | What runs |
|---|---|---|---|
| tester | search 8.3 to 9.9, each kick run 2.7 to 5.3 | 65.9 | one 240 ns search of the 16 codes at tester conditions, then two 100 ns kick runs side by side |
| osc | 2.4 to 3.3 | 34.0 (12 runs) | 70 ns closed loop, whole macro, at the four corners and on eight mismatch samples at typical |
| detector | 4.4 to 4.7 | 18.1 | eight RF phases, the zero state, the true zero and a pd_q step, 20 ns each at a 2 ps step |
| bias | 1.1 to 1.6 | 5.3 | 40 ns start-up, whole macro, loop open |
| tank (`signoff/core.toml`) | 1.0 to 2.0 | 5.3 | drawn core extracted, a 30 ns transient |
| delay, loop_gain, pi | 0.2 to 0.6 | 5.0 | AC at 2f0 or 5 to 20 GHz over the 16 codes |

The ngspice runs took 134 of SR13's 138 CPU-minutes, and SR13 took 71.7 minutes on two cores,
inside the 75 that the plan allows before the model (design review, RV6). The cuts from SR10
(84.8 minutes, 164 CPU-minutes, commit 14d9745) are the search in one sweep each way with 5 ns
code steps (240 ns instead of 353) and the 70 ns osc record (design notes, Search in one sweep
each way). The longest single run is the search at fast_cold, 9.9 CPU-minutes.

Magic writes every finger of the drawn cells as a transistor of its own, 66 in the core and 106
in each of the four banks. Written as one instance a finger group with `m`, the same netlist
runs 3.7 times faster at the same figures (design notes, Simulation time of the extracted
macro). The search ran as four sessions of four codes until an earlier release (600 ns a
corner), then as one of 353 ns, and now as one of 240 ns. The tester bench is allowed 60
minutes. `make isf` runs on the schematics, as its recorded runs did when the extracted banks cost three times as much; one run at one code costs about 60 to 80
CPU-minutes there.
