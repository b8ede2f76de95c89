* ==============================================================================
* pulses_short -- transient ends before t0+70n: no figures
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* vd rests at -80 mV; features placed to catch a wrong count:
*   t0-15n  +200 mV pulse, before the window [t0-10n, t0+70n]
*   t0+1n..t0+20n +100 mV: the one pulse
*   t0+10n  dip to -40 mV inside it: not low enough to re-arm
*   t0+30n  glitch to +30 mV: not high enough to count
* ---- expected ----------------------------------------------------------------
* expect: absent vstart_mv vend_mv pulses
* ---- netlist -----------------------------------------------------------------
.param t0=30n
.csparam t0={t0}
Vd vd 0 pwl(0 -0.08 {t0-16n} -0.08 {t0-15.5n} 0.2 {t0-14n} 0.2 {t0-13.5n} -0.08
+ {t0+1n} -0.08 {t0+1.5n} 0.1 {t0+9n} 0.1 {t0+10n} -0.04 {t0+11n} 0.1
+ {t0+20n} 0.1 {t0+20.5n} -0.08 {t0+29n} -0.08 {t0+30n} 0.03 {t0+31n} -0.08)
Bp outp 0    V = 0.6 + 0.5*V(vd)
Bn outn 0    V = 0.6 - 0.5*V(vd)
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
tran 10p 90n
.endc
* measurement under test
.include ../../benches/lib/pulses.inc
* end mark
.control
echo "@case-end"
.endc
.end
