* ==============================================================================
* walk_novars -- a deck that sets no walk_step gives no figure
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* The pulse of walk_slow1.cir, but only walk_stop is set.
* ---- expected ----------------------------------------------------------------
* expect: absent delay1_ns delay2_ns delay4_ns walk_ns
* ---- netlist -----------------------------------------------------------------
.param t0=5n pe=1
.param dly = {pe < 1.5 ? 2.0n : (pe < 3 ? 1.4n : 1.1n)}
.csparam t0={t0}
Voutp outp 0 pwl(0 0.55 {t0+dly-0.1n} 0.55 {t0+dly+0.1n} 0.75 {t0+dly+4n} 0.75 {t0+dly+4.2n} 0.55)
Voutn outn 0 0.65
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
set walk_stop = 20n
* the deck's own checks ran an analysis before the include
op
.endc
* measurement under test
.include ../../benches/lib/walk.inc
* end mark
.control
echo "@case-end"
.endc
.end
