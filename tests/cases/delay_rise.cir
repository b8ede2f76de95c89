* ==============================================================================
* delay_rise -- the first rising zero crossing after t0
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* not the fall, not an earlier rise
* vd = v(outp)-v(outn), outn held at 0.6 V:
*   t0-8.75n  a rising crossing before the rest window (a measure without
*             td = t0 would return it: -8.75 ns)
*   t0+1.3n   the rising crossing sought (ramp -0.1 to +0.1 V over 0.2 ns)
*   t0+6.1n   the falling crossing (fall = 1 would give 6.1 ns)
*   t0+8.1n   a second rising crossing (rise = 2 would give 8.1 ns)
* ---- expected ----------------------------------------------------------------
* expect: delay_fired = 1
* expect: delay_ns    = 1.3 +- 0.002
* ---- netlist -----------------------------------------------------------------
.param t0=12n pe=1
.csparam t0={t0}
Voutp outp 0 pwl(0 0.5 {t0-9n} 0.5 {t0-8.5n} 0.7 {t0-7.5n} 0.7 {t0-7n} 0.5
+ {t0+1.2n} 0.5 {t0+1.4n} 0.7 {t0+6n} 0.7 {t0+6.2n} 0.5
+ {t0+8n} 0.5 {t0+8.2n} 0.7 {t0+9n} 0.7 {t0+9.2n} 0.5)
Voutn outn 0 0.6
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
