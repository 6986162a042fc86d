# Recorded sweeps

Files here are generated and committed with their generator. They are schematic results.

| File | Generator | Run |
|---|---|---|
| `stability_typical.csv`, `stability_typical.png` | `benches/stability.py` (`make stability CORNER=typical`) | 2026-12-22, first cut before the bias block got its wire loads |

Each row of a table is one closed-loop run of the whole macro: a code, or code 15 with a number
of bench-side extension sections, and a 0.5 pC kick into one tank node at 100 ns. A point whose
status is not `ok` failed to settle or to run, and is kept.
