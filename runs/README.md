# Recorded sweeps

Files here are generated and committed with their generator, whose command line is the first
line of each CSV. They are schematic results unless a row says otherwise.

| File | Generator | Run |
|---|---|---|
| `stability_typical.csv`, `stability_slow_hot.csv`, `stability_fast_cold.csv` and their `.png` | `benches/stability.py` (`make stability CORNER=<corner> JOBS=3`) | schematic, tree `c722dda`, all 24 points at each corner |
| `isf_typical_code5_firstcut.csv`, `isf_typical_code2_firstcut.csv` | `benches/isf.py` (`make isf`) | the first cut's circuit, typical, codes 5 and 2, every node |
| `isf_typical_code5_firstcut_common_node.csv` | `benches/isf.py` on a copy with `isf/firstcut_common_node.patch` | the common-node attempt, typical, code 5, tank_p and pushing |
| `isf_typical_code15_firstcut_doubler.csv` | `benches/isf.py` on a copy with `isf/firstcut_doubler.patch` | the doubler attempt, typical, code 15, tank_p and pushing |
| `isf_typical_code5.csv` to `isf_typical_code9.csv` | `benches/isf.py` (`make isf CORNER=typical CODE=<code> NODES=tank_p`) | the design that goes on, typical, codes 5 to 9 (loop phase 28.1 to 66.8 deg), tank_p and pushing, schematic, tree `c22d647` |
| `isf_slow_hot_code9.csv` | `benches/isf.py` (`make isf CORNER=slow_hot CODE=9 NODES=tank_p`) | the design that goes on, slow_hot, code 9 (loop phase 34.8 deg), tank_p and pushing, schematic, tree `e8449b6` |
| `isf_fast_cold_code3.csv` | `benches/isf.py` (`make isf CORNER=fast_cold CODE=3 NODES=tank_p`) | the design that goes on, fast_cold, code 3 (loop phase 34.1 deg), tank_p and pushing, schematic, tree `43694b8` |
| `isf_fast_cold_code5_tail3ma.csv`, `isf_slow_hot_code5_tail3ma.csv` | `benches/isf.py` (`make isf CORNER=<corner> CODE=5 NODES=tank_p`) | the 3 mA tail with the timer-released bias, fast_cold and slow_hot, code 5 (loop phase 52.5 and 6.9 deg), tank_p and pushing, schematic, tree `081031b` |
| `crossings.csv`, `crossings.md` | `benches/crossings.py` (`make crossings`, and `make crossings ONLY=BENCH:CORNER` for a job run again) | the core, delay, bias, detector and loop_gain benches at ss/-20 C/1.32 V, ff/85 C/1.08 V, ss with bcs passives at 1.08 V and ff with wcs passives at 1.32 V, and the osc and tester benches at the last two; the block benches on the circuit of tree `6daa7ea`, the osc and tester benches run again on commit `6e703b3`, core and bank extracted; each section gives its run's own output |
| `isf/*_kicks.csv` | the same runs | the shift of every kick |
| `tail_settled/*.patch` | the patches themselves; their runs were `signoff sim signoff/oscillator.toml bias` at slow_cold, slow_hot and typical on patched copies | the three attempts at `tail_settled_ns`, not adopted; each patch's first lines give its figures, and no CSV was written |
| `detector/lo_amplifier.patch` | the patch itself; its runs were `signoff sim signoff/oscillator.toml detector` and `tester` on a patched copy | the third attempt at the detector signal at fast_cold, not adopted (design notes, Detector signal at fast_cold under the floor); its figures are in the design notes, and no CSV was written |

Each row of a table is one closed-loop run of the whole macro: a code, or code 15 with a number
of bench-side extension sections, and a 0.5 pC kick into one tank node at 100 ns. A point whose
status is not `ok` failed to settle or to run, and is kept.
