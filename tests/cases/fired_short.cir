* ==============================================================================
* fired_short -- transient stopping before the late window: no figure
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* The pulse of fired_ok.cir, but the transient ends at t0+40n: the late window
* [t0+60n, t0+65n] holds no data, where a max would "succeed" with 0 V.
* ---- expected ----------------------------------------------------------------
* expect: absent fired vrest_mv vfire_mv vlate_mv
* ---- netlist -----------------------------------------------------------------
.param t0=20n pe=1
.csparam t0={t0}
Vd vd   0 pwl(0 -0.08 {t0+1n} -0.08 {t0+2n} 0.12 {t0+30n} 0.12 {t0+31n} -0.08)
Bp outp 0 V = 0.6 + 0.5*V(vd)
Bn outn 0 V = 0.6 - 0.5*V(vd)
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
tran 10p 60n
.endc
* measurement under test
.include ../../benches/lib/fired.inc
* end mark
.control
echo "@case-end"
.endc
.end
