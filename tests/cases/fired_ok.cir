* ==============================================================================
* fired_ok -- clean pulse fires; windows see only their own features
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* The differential output vd = v(outp)-v(outn) is the PWL below, split about a
* 0.6 V common mode.  Features placed to catch a wrong window:
*   t0-7n  +200 mV bump, just before the rest window [t0-5n, t0]
*   t0-2n  -60 mV: the rest window's maximum (rest elsewhere -80 mV)
*   t0+2n..t0+9n  +120 mV: the fire window's maximum
*   t0+11n..t0+40n +150 mV, just after the fire window [t0, t0+10n]
*   t0+58n +100 mV bump, just before the late window [t0+60n, t0+65n]
*   t0+62n -55 mV: the late window's maximum (elsewhere -70 mV)
*   t0+67n +200 mV bump, just after the late window
* ---- expected ----------------------------------------------------------------
* expect: vrest_mv = -60 +- 0.5
* expect: vfire_mv = 120 +- 0.5
* expect: vlate_mv = -55 +- 0.5
* expect: fired    = 1
* ---- netlist -----------------------------------------------------------------
.param t0=20n pe=1
.csparam t0={t0}
Vd vd 0 pwl(0 -0.08 {t0-8n} -0.08 {t0-7n} 0.2 {t0-6n} -0.08
+ {t0-3n} -0.08 {t0-2n} -0.06 {t0-1n} -0.08
+ {t0+1n} -0.08 {t0+2n} 0.12 {t0+10.5n} 0.12 {t0+11n} 0.15 {t0+40n} 0.15 {t0+41n} -0.07
+ {t0+57n} -0.07 {t0+58n} 0.1 {t0+59n} -0.07
+ {t0+61n} -0.07 {t0+62n} -0.055 {t0+63n} -0.07
+ {t0+66n} -0.07 {t0+67n} 0.2 {t0+68n} -0.07)
Bp outp 0    V = 0.6 + 0.5*V(vd)
Bn outn 0    V = 0.6 - 0.5*V(vd)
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
