* ==============================================================================
* delay_late_edge -- rising edge after the fire window: no delay
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* vd = v(outp)-v(outn) rests at -100 mV and crosses zero rising at t0+12.1n,
* after the fire window [t0, t0+10n]: nothing fires inside it.
* ---- expected ----------------------------------------------------------------
* expect: delay_fired = 0
* expect: absent delay_ns
* ---- netlist -----------------------------------------------------------------
.param t0=12n pe=1
.csparam t0={t0}
Voutp outp 0 pwl(0 0.5 {t0+12n} 0.5 {t0+12.2n} 0.7 {t0+16n} 0.7 {t0+16.2n} 0.5)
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
