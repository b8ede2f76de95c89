* ==============================================================================
* delay_nocross -- a pulse that never crosses zero gives no delay
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* vd = v(outp)-v(outn) rests at -100 mV and rises only to -20 mV after t0.
* ---- expected ----------------------------------------------------------------
* expect: delay_fired = 0
* expect: absent delay_ns
* ---- netlist -----------------------------------------------------------------
.param t0=12n pe=1
.csparam t0={t0}
Voutp outp 0 pwl(0 0.5 {t0+1.2n} 0.5 {t0+1.4n} 0.58 {t0+6n} 0.58 {t0+6.2n} 0.5)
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
