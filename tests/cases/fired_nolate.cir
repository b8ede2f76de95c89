* ==============================================================================
* fired_nolate -- still high at t0+60n (slow release): not fired
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* vd = v(outp)-v(outn): rest -80 mV, +120 mV from t0+2n, +150 mV from t0+11n
* until t0+70n, so the late window [t0+60n, t0+65n] sees +150 mV.
* ---- expected ----------------------------------------------------------------
* expect: vrest_mv = -80 +- 0.5
* expect: vfire_mv = 120 +- 0.5
* expect: vlate_mv = 150 +- 0.5
* expect: fired    = 0
* ---- netlist -----------------------------------------------------------------
.param t0=20n pe=1
.csparam t0={t0}
Vd vd 0 pwl(0 -0.08 {t0+1n} -0.08 {t0+2n} 0.12 {t0+10.5n} 0.12 {t0+11n} 0.15
+ {t0+70n} 0.15 {t0+71n} -0.08)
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
