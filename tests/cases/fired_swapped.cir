* ==============================================================================
* fired_swapped -- outp and outn swapped must not fire
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* The waveform of fired_ok.cir with the two output nodes exchanged: the
* differential output is its negative, high at rest, so it must not fire.
* Maxima of -vd: rest window +80 mV, fire window +80 mV (t0 to t0+1n), late
* window +70 mV.
* ---- expected ----------------------------------------------------------------
* expect: vrest_mv = 80 +- 0.5
* expect: vfire_mv = 80 +- 0.5
* expect: vlate_mv = 70 +- 0.5
* expect: fired    = 0
* ---- netlist -----------------------------------------------------------------
.param t0=20n pe=1
.csparam t0={t0}
Vd vd 0 pwl(0 -0.08 {t0-8n} -0.08 {t0-7n} 0.2 {t0-6n} -0.08
+ {t0-3n} -0.08 {t0-2n} -0.06 {t0-1n} -0.08
+ {t0+1n} -0.08 {t0+2n} 0.12 {t0+10.5n} 0.12 {t0+11n} 0.15 {t0+40n} 0.15 {t0+41n} -0.07
+ {t0+57n} -0.07 {t0+58n} 0.1 {t0+59n} -0.07
+ {t0+61n} -0.07 {t0+62n} -0.055 {t0+63n} -0.07
+ {t0+66n} -0.07 {t0+67n} 0.2 {t0+68n} -0.07)
Bp outn 0    V = 0.6 + 0.5*V(vd)
Bn outp 0    V = 0.6 - 0.5*V(vd)
Rl outp outn 100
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
