* ==============================================================================
* mc_low -- threshold 0.32 PE, near the bracket's lower end
* ==============================================================================
* ---- stand-in ----------------------------------------------------------------
* Behavioural stand-in for one mismatch sample (test deck only): the output
* fires when pe exceeds thr.  s(t) is 0 at rest and 1 from t0+1n to t0+5n;
*   vd = v(outp)-v(outn) = vrest + (vpk - vrest) s(t),  vpk = 50 mV + 0.4 V (pe - thr)
* q(t) = pe s(t) is the pulse source that mc.inc scales (mc_pwl), so
*   vd = vrest + (50 mV - 0.4 V thr - vrest) s(t) + 0.4 V q(t)
* The fire window's maximum is max(vrest, vpk), above +50 mV exactly when
* pe > thr.  Here thr = 0.32, vrest = -0.1 V.  The expected bisection is worked
* out beside each figure.
* ---- expected ----------------------------------------------------------------
* expect: fires_1pe   = 1
* expect: fires_0p3pe = 1
* 0.3 PE reaches +42 mV: below the +50 mV firing line, so the bracket is
* [0.3, 1.0], but above zero: not quiet (H5)
* expect: vfire1_mv   = 322       +- 0.5
* expect: vfire03_mv  = 42        +- 0.5
* steps 0.65 f, 0.475 f, 0.3875 f, 0.34375 f, 0.321875 f: bracket 0.3 to 0.321875
* expect: thr_pe      = 0.3109375 +- 0.0001
* ---- netlist -----------------------------------------------------------------
.param t0=5n pe=1 thr=0.32 vrest=-0.1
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
