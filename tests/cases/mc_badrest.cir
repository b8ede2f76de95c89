* ==============================================================================
* mc_badrest -- high at rest: not fired at 1 PE, not quiet at 0.3
* ==============================================================================
* ---- stand-in ----------------------------------------------------------------
* Behavioural stand-in for one mismatch sample (test deck only): the output
* fires when pe exceeds thr.  s(t) is 0 at rest and 1 from t0+1n to t0+5n;
*   vd = v(outp)-v(outn) = vrest + (vpk - vrest) s(t),  vpk = 50 mV + 0.4 V (pe - thr)
* q(t) = pe s(t) is the pulse source that mc.inc scales (mc_pwl), so
*   vd = vrest + (50 mV - 0.4 V thr - vrest) s(t) + 0.4 V q(t)
* The fire window's maximum is max(vrest, vpk), above +50 mV exactly when
* pe > thr.  Here thr = 0.62, vrest = 0.1 V.  The expected bisection is worked
* out beside each figure.
* ---- expected ----------------------------------------------------------------
* vpk at 1 PE is +202 mV, but the rest window sees +100 mV: not fired at any pe,
* and a sample resting high is not quiet at 0.3 PE either (H5)
* expect: fires_1pe   = 0
* expect: fires_0p3pe = 1
* expect: vfire1_mv   = 202 +- 0.5
* expect: vfire03_mv  = 100 +- 0.5
* expect: absent thr_pe
* ---- netlist -----------------------------------------------------------------
.param t0=5n pe=1 thr=0.62 vrest=0.1
.csparam t0={t0}
.csparam mc_pe0={pe}
Vs s    0 pwl(0 0 {t0+0.5n} 0 {t0+1n} 1 {t0+5n} 1 {t0+6n} 0)
Vq q    0 pwl(0 0 {t0+0.5n} 0 {t0+1n} {pe} {t0+5n} {pe} {t0+6n} 0)
Bp outp 0 V = 0.6 + 0.5*(vrest + (0.05 - 0.4*thr - vrest)*V(s) + 0.4*V(q))
Bn outn 0 V = 0.6 - 0.5*(vrest + (0.05 - 0.4*thr - vrest)*V(s) + 0.4*V(q))
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
set mc_step = 5p
set mc_stop = 15n
set mc_pwl = "@vq[pwl]"
.endc
* measurement under test
.include ../../benches/lib/mc.inc
* end mark
.control
echo "@case-end"
.endc
.end
