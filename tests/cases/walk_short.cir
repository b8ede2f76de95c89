* ==============================================================================
* walk_short -- transient too short for the fire window: no figure
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* vd = v(outp)-v(outn) rests at -100 mV and crosses zero rising at t0 + dly,
* a 0.2 ns ramp centred there; dly (and the pulse height amp, +100 mV
* unless given) depend on pe:
*   pe = 1: dly = 2.0 ns;  pe = 2: dly = 1.4 ns;  pe = 4: dly = 1.1 ns
* walk_stop = 12n < t0+10n = 15n: a max over the missing part of the window
* would "succeed" on what data there is; every pe must be refused.
* ---- expected ----------------------------------------------------------------
* expect: absent delay1_ns delay2_ns delay4_ns walk_ns
* ---- netlist -----------------------------------------------------------------
.param t0=5n pe=1
.param dly = {pe < 1.5 ? 2.0n : (pe < 3 ? 1.4n : 1.1n)}
.param amp = {pe < 1.5 ? 0.1 : (pe < 3 ? 0.1 : 0.1)}
.csparam t0={t0}
Voutp outp 0 pwl(0 0.55 {t0+dly-0.1n} 0.55 {t0+dly+0.1n} {0.65+amp} {t0+dly+4n} {0.65+amp} {t0+dly+4.2n} 0.55)
Voutn outn 0 0.65
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
set walk_step = 5p
set walk_stop = 12n
.endc
* measurement under test
.include ../../benches/lib/walk.inc
* end mark
.control
echo "@case-end"
.endc
.end
