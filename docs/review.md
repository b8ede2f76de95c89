# Design-review findings and what answers them

| id | answered by | status |
|---|---|---|
| R1 sign at isum | func fired at tt (function_tt) | range A fires at tt; range B open |
| R2 threshold drift | func ipe_ua at every corner; mc rows | ipe_ua printed; corners not read |
| R3 bias cancellation | servo pm_deg; mc spread | servo 93/88 deg at tt; spread not read |
| R4 range-B DC path, failed op | sensor.inc 1 Gohm per device, lib/sensor_check.inc in every deck, optran deselected in lib/setup.inc | in place |
| R5 noise point on hysteresis | jitter noise_ratio beside fwhm_ps | printed; not read |
| R6 stale measures | tests/run_tests.py, 36 cases in tests/cases | 36 passed, 0 failed (last run) |
| R7 real spike | func/delay on the 1-PE waveform | not read |
| R8 CI time | tools/bench_times.py in .ci/run | not yet run |
| R9 headroom at ss_cold | comments in circuits/sn_buffer.spice; every row at ss_cold | not read |
