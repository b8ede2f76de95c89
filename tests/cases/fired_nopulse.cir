* ==============================================================================
* fired_nopulse -- nothing in the fire window: output never leaves rest
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* vd = v(outp)-v(outn) stays at -80 mV except a rise to -20 mV at t0+3n: it
* moves, but never above +50 mV.
* ---- expected ----------------------------------------------------------------
* expect: vrest_mv = -80 +- 0.5
* expect: vfire_mv = -20 +- 0.5
* expect: vlate_mv = -80 +- 0.5
* expect: fired    = 0
* ---- netlist -----------------------------------------------------------------
.param t0=20n pe=1
.csparam t0={t0}
Vd vd   0 pwl(0 -0.08 {t0+2n} -0.08 {t0+3n} -0.02 {t0+6n} -0.02 {t0+8n} -0.08)
Bp outp 0 V = 0.6 + 0.5*V(vd)
Bn outn 0 V = 0.6 - 0.5*V(vd)
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
tran 10p 90n
.endc
* measurement under test
.include ../../benches/lib/fired.inc
* end mark
.control
echo "@case-end"
.endc
.end
