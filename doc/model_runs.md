# Model and modulator runs outside CI

This file is written by `python3 -m olive.model_runs report`, which `make model-runs` calls after it has run the benches of `tests/cases/model_runs.toml` with `signoff sim`, each at one corner. Every transistor run simulates OTA1 and caps1 from their extracted layouts and every other cell from its schematic, and the model takes its block figures from the block benches of the same run and corner. The data for the datasheet's plots stays in each run's folder under `build/model_runs` (`recovery_states.csv`, `dc_states.csv`, `sndr_vs_level.csv` and `spectrum_m6dbfs.csv`).

## Overload recovery

The transistor modulator converts 1.0 FS from enable for 64 cycles and then 0.5 FS, at tt (`model_recovery`), and the model takes the same input from the end of rst with the block figures of the same run, its output limits among them. An integrator is back in range when both differential outputs stay within 0.7 V, the OTAs' output room in the loop design, and the mean is right when every later 64-cycle sinc2-weighted mean is within 1% FS of 0.5 FS.

| figure | transistors | model |
|---|---|---|
| x1 peak during overload (V) | 0.598 | 0.599 |
| x2 peak during overload (V) | 1.114 | 1.123 |
| clocks until both integrators stay in range | 12 | 12 |
| clocks until the mean stays right | 17 | 15 |
| last 64-cycle mean (FS) | 0.5000 | 0.5019 |

The transient took 318532 Newton iterations and 86952 time points, with no restart.

## 0.9 FS at ss_cold

The transistor modulator and the model convert +0.27 V (0.9 FS) at ss_cold (`model_dc09`), over the window of model_agree.

| figure | transistors | model |
|---|---|---|
| sinc2-weighted mean (FS) | 0.8976 | 0.8986 |
| x1 peak in the window (V) | 0.483 | 0.491 |
| x2 peak in the window (V) | 0.544 | 0.589 |

The means differ by 0.096% FS. The transient took 224908 Newton iterations and 60413 time points, with 1 restart.

## SNDR against input level

The model converts a coherent tone at 105.5 Hz over 65536 clocks at tt (`model_levels`).

| level (dBFS) | SNDR (dB) |
|---|---|
| -80 | 3.6 |
| -75 | 8.9 |
| -70 | 14.0 |
| -65 | 18.9 |
| -60 | 24.2 |
| -55 | 29.1 |
| -50 | 33.7 |
| -45 | 38.7 |
| -40 | 44.2 |
| -35 | 49.0 |
| -30 | 54.3 |
| -25 | 59.3 |
| -20 | 64.5 |
| -15 | 69.3 |
| -10 | 74.5 |
| -6 | 78.0 |
| -5 | 78.6 |
| 0 | 47.3 |

0 dBFS lies beyond the input range of 0.8 FS.
