# Snitra

Snitra is a SiPM timing channel for a time-of-flight PET readout chip in IHP SG13G2 at 1.2 V:
a negative-feedback common-gate current buffer (with range switch and slow baseline servo), a
DC-coupled current discriminator, a 6-bit threshold DAC, bias mirrors and a scaled differential
driver. This is a first cut: every block is on transistors; the specification's rows are not yet met.

```
 SiPM / 2p4s array -> in -> sn_buffer ==> isum -> sn_disc -> dout/doutb -> sn_lvds -> outp/outn
                                ^           ^
                             sn_bias     sn_dac (code0..5, PMOS sources into isum)
```

## Results (schematic, `signoff sim signoff/snitra.toml BENCH --corner tt`)

| row | range A, tt | range B, tt | source |
|---|---|---|---|
| function_tt (func.fired) | 1 | operating point fails | schematic, func at tt |
| rin (rin.rin_ohm) | 10.3 ohm | 48.4 ohm | schematic, rin at tt (earlier disc stand-in) |
| pm_servo (servo.pm_deg) | 93.2 deg | 87.6 deg | schematic, servo at tt (earlier disc stand-in) |
| pm_driver (cmfb.pm_deg) | 75.6 deg | - | schematic, cmfb at tt |
| other rows | not yet read | not yet read | see signoff/pending |

Worst corners are not known yet: no whole run has been read.

## Pinout
`sn_channel in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd vss`

## Commands
- `make demo`: func and delay at tt in both ranges.
- `make test`: the measurement tests, then `signoff run` on each configuration, then signoff/pending.
- `make sim BENCH=jitter CORNER=ss_hot`: one bench at one corner.

The project needs the sign-off command `signoff` (installed on the machine). Only its last line
SIGNOFF PASS is a sign-off; SIGNOFF OPEN means every failure is on signoff/pending.

## CI time
One `.ci/run` on a clean clone (8 cores) took 630 s for `make test` and ended SIGNOFF OPEN.
Wall time per bench (tools/bench_times.py): mc 516 s (240 runs), func 606 s (with the fault's
rerun), walk 23 s, jitter 30 s, servo 18 s, cmfb 16 s, delay 16 s, pm 6 s, power 5 s, rin 5 s.
