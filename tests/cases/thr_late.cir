* ==============================================================================
* thr_late -- every crossing after the window: no figures
* ==============================================================================
* ---- stand-in ----------------------------------------------------------------
* Behavioural stand-in for the channel (test deck only): the output crosses
* zero when pe exceeds thr.  s(t) is 0 at rest and 1 from t0+10.5n to t0+11n;
*   vd = v(outp)-v(outn) = vrest + (vpk - vrest) s(t),  vpk = 0.4 V (pe - thr)
* q(t) = pe s(t) is the pulse source that thr.inc scales (thr_pwl), so
*   vd = vrest + (-0.4 V thr - vrest) s(t) + 0.4 V q(t)
* The window's maximum is max(vrest, vpk), above zero exactly when pe > thr.
* Here thr = 0.62, vrest = -0.1 V, code 21.
* ---- expected ----------------------------------------------------------------
* the pulse starts at t0+10.5n, after the window [t0, t0+10n] has closed
* (the transient runs to 17 ns to show it): no pe crosses inside the window,
* no bracket, no figure
* expect: absent thr_pe thr_err_pe code thr_lo_pe thr_hi_pe
* ---- netlist -----------------------------------------------------------------
.param t0=5n pe=1 thr=0.62 vrest=-0.1
.csparam t0={t0}
.csparam thr_pe0={pe}
.csparam thr_code=21
Vs s    0 pwl(0 0 {t0+10n} 0 {t0+10.5n} 1 {t0+11n} 1 {t0+12n} 0)
Vq q    0 pwl(0 0 {t0+10n} 0 {t0+10.5n} {pe} {t0+11n} {pe} {t0+12n} 0)
Bp outp 0 V = 0.6 + 0.5*(vrest + (-0.4*thr - vrest)*V(s) + 0.4*V(q))
Bn outn 0 V = 0.6 - 0.5*(vrest + (-0.4*thr - vrest)*V(s) + 0.4*V(q))
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
set thr_step = 5p
set thr_stop = 17n
set thr_pwl = "@vq[pwl]"
.endc
* measurement under test
.include ../../benches/lib/thr.inc
* end mark
.control
echo "@case-end"
.endc
.end
