* ==============================================================================
* fired_early_t0 -- t0 too early for the rest window: no figure
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* t0 = 2n: the rest window [t0-5n, t0] starts before the transient does (and
* meas would read to=0 as "no end"); the include must refuse it.
* ---- expected ----------------------------------------------------------------
* expect: absent fired vrest_mv vfire_mv vlate_mv
* ---- netlist -----------------------------------------------------------------
.param t0=2n pe=1
.csparam t0={t0}
Vd vd   0 pwl(0 -0.08 {t0+1n} -0.08 {t0+2n} 0.12 {t0+30n} 0.12 {t0+31n} -0.08)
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
