* ==============================================================================
* fired_no_t0 -- a deck without .csparam t0 gives no figure
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* A good pulse, but t0 is only a .param: the control code cannot see it.
* ---- expected ----------------------------------------------------------------
* expect: absent fired vrest_mv vfire_mv vlate_mv
* ---- netlist -----------------------------------------------------------------
.param t0=20n pe=1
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
