* ==============================================================================
* delay_swapped -- outp, outn swapped: high at rest, so no delay
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* The waveform of delay_rise.cir with the two output nodes exchanged: vd is
* +0.1 V at rest, the rest window fails, and its rising crossings (the fall of
* delay_rise at t0+6.1n) must not become a delay.
* ---- expected ----------------------------------------------------------------
* expect: delay_fired = 0
* expect: absent delay_ns
* ---- netlist -----------------------------------------------------------------
.param t0=12n pe=1
.csparam t0={t0}
Voutp outn 0 pwl(0 0.5 {t0-9n} 0.5 {t0-8.5n} 0.7 {t0-7.5n} 0.7 {t0-7n} 0.5
+ {t0+1.2n} 0.5 {t0+1.4n} 0.7 {t0+6n} 0.7 {t0+6.2n} 0.5
+ {t0+8n} 0.5 {t0+8.2n} 0.7 {t0+9n} 0.7 {t0+9.2n} 0.5)
Voutn outp 0 0.6
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
tran 10p 40n
.endc
* measurement under test
.include ../../benches/lib/delay.inc
* end mark
.control
echo "@case-end"
.endc
.end
