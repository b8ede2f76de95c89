* ==============================================================================
* delay_bad_start -- high at rest: later crossing is no delay (R6)
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* vd = v(outp)-v(outn) is +100 mV at rest, dips to -100 mV at t0+0.5n and
* crosses zero rising again at t0+1.5n: a crossing measure alone would pass
* 1.5 ns.
* ---- expected ----------------------------------------------------------------
* expect: delay_fired = 0
* expect: absent delay_ns
* ---- netlist -----------------------------------------------------------------
.param t0=12n pe=1
.csparam t0={t0}
Voutp outp 0 pwl(0 0.7 {t0+0.4n} 0.7 {t0+0.5n} 0.5 {t0+1.4n} 0.5 {t0+1.6n} 0.7)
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
