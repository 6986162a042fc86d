# Galvex 10 GHz self-injected push-push oscillator

Galvex is a 10 GHz signal-source hard macro on IHP SG13G2 for a wearable vital-sign radar. An
NMOS cross-coupled LC oscillator runs at f0 near 5.1 GHz, and its 2f0 is taken at the centre tap
of the tank coil. A shared input stage feeds an output driver into 50 ohm and a loop driver into
a C-L-C pi delay, whose output is coupled onto the gate of the tail transistor. This second-harmonic
self-injection narrows the 2f0 phase noise while the loop phase lies between 0 and 90 degrees, as
in "Phase-Noise Reduction of X-Band Push-Push Oscillator With Second-Harmonic Self-Injection
Techniques" (Section II). A 4-bit switched MIM bank in the pi sets the loop phase. In test mode
an I/Q passive-mixer detector compares the tap with the tail gate and puts a DC level on
`pd_out`, from which the tester procedure picks the code nearest 45 degrees.

This release is the first cut at the typical corner. Every analog block is in transistors, the
loop is closed, and the tester search chooses a code. The model, the control logic, the layout
and the datasheet are not built yet, and `signoff/pending` lists them.

```
            vdd
             |
      choke || R_tap              +--> output driver --> L-match --> out (50 ohm)
             |                    |
   +--L/2--ctap--L/2--+   ctap --> input stage
   |                  |                  |
 tank_p            tank_n                +--> loop driver --> pi delay (bank, L, bank) --+
   |  cross-coupled   |                                                                  |
   +----- pair -------+        detector (test mode): ctap (I and Q) x tail_gate          |
            | common node MIM   --> follower --> pd_out                                  |
           M1 <---- tail_gate <------------------- coupling MIM <-----------------------+
            |            ^
           vss       bias mirror (iref)
```

## Results

Figures from `signoff run signoff/oscillator.toml` (run `signoff-typical-1`, schematic with
estimated wire loads, no layout). The limit column is the specification's. A figure that misses
its limit stands in `signoff/pending`.

| Row | Corner | Figure | Limit |
|---|---|---|---|
| 2f0 | typical | RESULT_F2 | 9.5 to 10.5 GHz |
| 2f0 | all four | RESULT_F2_ALL | 9.0 to 11.0 GHz |
| Start-up to 90% | worst (slow_hot) | RESULT_STARTUP | at most 50 ns |
| Fundamental rejection | typical, 8 mismatch samples | RESULT_REJ | at least 20 dB |
| Supply power | typical | RESULT_POWER | at most 18 mW |
| Output power | worst (slow_hot) | RESULT_POUT | floor -20 dBm, stretch -15 dBm |
| Loop phase at the chosen code | typical | RESULT_LOOP | 25 to 65 deg |
| Kick settle | typical | RESULT_KICK | at most 20 ns |
| Phase noise, improvement, model 2f0 | | not built | |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply |
| iref | input | 50 uA into the mirror | bias reference |
| en | input | CMOS | enables bias, core and buffer |
| inj_en | input | CMOS | 1 closes the loop, 0 turns the loop driver off |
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
python3 -m pip install -r requirements.txt
make osc            # main job: the whole-macro bench at typical
make check          # the tests: pytest, then signoff run on every configuration in signoff/
```

Other targets run one bench at one corner (`make core delay bias detector tester CORNER=typical`)
and the stability sweep (`make stability CORNER=typical`), which writes `runs/stability_*.csv`
and a plot.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block |
| `benches/` | ngspice testbenches and their post-processing |
| `measure/` | DFT, frequency, envelope, phase, start-up and power measurements |
| `tester/` | tester procedure and its command bench |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | design notes and the design review table |
| `runs/` | recorded sweeps |

## CPU time

RESULT_CPU
