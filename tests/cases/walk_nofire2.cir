* ==============================================================================
* walk_nofire2 -- 2 PE not fired: no delay2_ns, no walk_ns
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* vd = v(outp)-v(outn) rests at -100 mV and crosses zero rising at t0 + dly,
* a 0.2 ns ramp centred there; dly (and the pulse height amp, +100 mV
* unless given) depend on pe:
*   pe = 1: dly = 1.5 ns;  pe = 2: dly = 1.2 ns, amp = 0.02 V;  pe = 4: dly = 1.0 ns
* At pe = 2 the pulse tops out at vd = amp = +20 mV: it crosses zero, but the
* fire window's maximum stays below +50 mV, so that step has not fired.
* ---- expected ----------------------------------------------------------------
* expect: delay1_ns = 1.5 +- 0.002
* expect: delay4_ns = 1.0 +- 0.002
* expect: absent delay2_ns walk_ns
* ---- netlist -----------------------------------------------------------------
.param t0=5n pe=1
.param dly = {pe < 1.5 ? 1.5n : (pe < 3 ? 1.2n : 1.0n)}
.param amp = {pe < 1.5 ? 0.1 : (pe < 3 ? 0.02 : 0.1)}
.csparam t0={t0}
Voutp outp 0 pwl(0 0.55 {t0+dly-0.1n} 0.55 {t0+dly+0.1n} {0.65+amp} {t0+dly+4n} {0.65+amp} {t0+dly+4.2n} 0.55)
Voutn outn 0 0.65
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
set walk_step = 5p
set walk_stop = 20n
.endc
* measurement under test
.include ../../benches/lib/walk.inc
* end mark
.control
echo "@case-end"
.endc
.end
