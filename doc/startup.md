# Start-up from enable

The modulator was started with en rising at several phases of clk, as a fraction of the period after a rising edge, and converted +0.15 V from enable. Each run is the transistor modulator of the cm_start row (bias, caps1, caps2, cmp, ota1, ota2, sw1, sw2 extracted, the other cells from their schematics), simulated by `signoff sim` on `tests/cases/startup.toml` through `make startup`, outside CI. The figures are those of cm_start: the common mode of OTA1's summing nodes and the headroom of its tail at the end of the first p2 after rst, and the largest output common-mode error from clock 20 to clock 40. Limits are those of the project's rows.

| corner | en after a rising clk edge (periods) | summing_cm_v (0.15 to 0.45 V) | tail_headroom_v (at least 0.1 V) | cm_error_mv (at most 50 mV) |
|---|---|---|---|---|
| ff_hot | 0.05 | 0.4072 | 0.6888 | 8.13 |
| ff_hot | 0.3 | 0.4072 | 0.6888 | 8.13 |
| ff_hot | 0.55 | 0.4072 | 0.6888 | 8.13 |
| ff_hot | 0.8 | 0.4072 | 0.6888 | 8.13 |
| ff_hot | 0.998 | 0.4072 | 0.6888 | 8.13 |
| ss_cold | 0.05 | 0.3661 | 0.3104 | 6.962 |
| ss_cold | 0.3 | 0.366 | 0.3104 | 6.962 |
| ss_cold | 0.55 | 0.366 | 0.3104 | 6.962 |
| ss_cold | 0.8 | 0.366 | 0.3105 | 6.962 |
| ss_cold | 0.998 | 0.366 | 0.3105 | 6.962 |

Largest difference between the phases of a corner: ff_hot 0.00 mV of summing_cm_v, ss_cold 0.09 mV of summing_cm_v.

Written by `olive/startup_report.py` from the runs' log.
