# Model and modulator runs outside CI

This file is written by `python3 -m olive.model_runs report`, which `make model-runs` calls after it has run the benches of `tests/cases/model_runs.toml` with `signoff sim`, each at one corner. Every transistor run simulates bias, caps1, caps2, cmp, ota1, ota2, sw1, sw2 extracted, the other cells from their schematics, and the model takes its block figures from the block benches of the same run and corner. The data for the datasheet's plots stays in each run's folder under `build/model_runs` (`recovery_states.csv`, `dc_states.csv`, `sndr_vs_level.csv` and `spectrum_m6dbfs.csv`).

## Overload recovery

The transistor modulator converts 1.0 FS from enable for 64 cycles and then 0.5 FS, at tt (`model_recovery`), and the model takes the same input from the end of rst with the block figures of the same run, its output limits among them, and the transistors' first decision, on the tie that rst leaves: at 1.0 FS the loop either overloads or rests at x1 = 1 unit with v = +1 every clock, and which it does follows from its first decisions, where x2 lies at zero. An integrator is back in range when both differential outputs stay within 0.7 V, the OTAs' output room in the loop design, and the mean is right when every later 64-cycle sinc2-weighted mean is within 1% FS of 0.5 FS.

| figure | transistors | model |
|---|---|---|
| x1 peak during overload (V) | 0.599 | 0.599 |
| x2 peak during overload (V) | 1.131 | 1.135 |
| clocks until both integrators stay in range | 12 | 12 |
| clocks until the mean stays right | 17 | 16 |
| last 64-cycle mean (FS) | 0.4981 | 0.5000 |

The transient took 316974 Newton iterations and 90168 time points, with no restart.

## 0.9 FS at ss_cold

The transistor modulator and the model convert +0.27 V (0.9 FS) at ss_cold (`model_dc09`), over the window of model_agree.

| figure | transistors | model |
|---|---|---|
| sinc2-weighted mean (FS) | 0.8990 | 0.8990 |
| x1 peak in the window (V) | 0.493 | 0.445 |
| x2 peak in the window (V) | 0.481 | 0.298 |

The means differ by 0.000% FS. The transient took 233498 Newton iterations and 66542 time points, with no restart.

## SNDR against input level

The model converts a coherent tone at 105.5 Hz over 65536 clocks at tt (`model_levels`).

| level (dBFS) | SNDR (dB) |
|---|---|
| -80 | 4.0 |
| -75 | 9.2 |
| -70 | 14.2 |
| -65 | 19.0 |
| -60 | 24.2 |
| -55 | 29.2 |
| -50 | 33.6 |
| -45 | 39.0 |
| -40 | 43.9 |
| -35 | 48.7 |
| -30 | 54.0 |
| -25 | 59.2 |
| -20 | 64.3 |
| -15 | 69.2 |
| -10 | 74.1 |
| -6 | 78.0 |
| -5 | 78.8 |
| 0 | 47.2 |

0 dBFS lies beyond the input range of 0.8 FS.
