* ==============================================================================
* thr_wide -- 2.6 PE unfired: the bracket widens to 5.2 PE
* ==============================================================================
* ---- stand-in ----------------------------------------------------------------
* Behavioural stand-in for the channel (test deck only): the output crosses
* zero when pe exceeds thr.  s(t) is 0 at rest and 1 from t0+1n to t0+5n;
*   vd = v(outp)-v(outn) = vrest + (vpk - vrest) s(t),  vpk = 0.4 V (pe - thr)
* q(t) = pe s(t) is the pulse source that thr.inc scales (thr_pwl), so
*   vd = vrest + (-0.4 V thr - vrest) s(t) + 0.4 V q(t)
* The window's maximum is max(vrest, vpk), above zero exactly when pe > thr.
* Here thr = 3.1, vrest = -0.1 V, code 63.
* ---- expected ----------------------------------------------------------------
* 0.02 quiet, 2.6 quiet, 5.2 fires: bracket 2.6 to 5.2; steps 3.9 f, 3.25 f,
* 2.925, 3.0875, 3.16875 f, 3.128125 f, 3.107812 f, 3.097656
* expect: thr_pe     = 3.1027344 +- 0.0002
* expect: thr_err_pe = 1.1339844 +- 0.0002
* expect: code       = 63
* expect: thr_lo_pe  = 3.0976563 +- 0.0002
* expect: thr_hi_pe  = 3.1078125 +- 0.0002
* ---- netlist -----------------------------------------------------------------
.param t0=5n pe=1 thr=3.1 vrest=-0.1
.csparam t0={t0}
.csparam thr_pe0={pe}
.csparam thr_code=63
Vs s    0 pwl(0 0 {t0+0.5n} 0 {t0+1n} 1 {t0+5n} 1 {t0+6n} 0)
Vq q    0 pwl(0 0 {t0+0.5n} 0 {t0+1n} {pe} {t0+5n} {pe} {t0+6n} 0)
Bp outp 0 V = 0.6 + 0.5*(vrest + (-0.4*thr - vrest)*V(s) + 0.4*V(q))
Bn outn 0 V = 0.6 - 0.5*(vrest + (-0.4*thr - vrest)*V(s) + 0.4*V(q))
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
set thr_step = 5p
set thr_stop = 15n
set thr_pwl = "@vq[pwl]"
.endc
* measurement under test
.include ../../benches/lib/thr.inc
* end mark
.control
echo "@case-end"
.endc
.end
