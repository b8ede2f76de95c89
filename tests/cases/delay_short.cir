* ==============================================================================
* delay_short -- transient ending inside the fire window: no figure
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* The edge of delay_rise.cir, but the transient stops at t0+8n < t0+10n.
* ---- expected ----------------------------------------------------------------
* expect: absent delay_fired delay_ns
* ---- netlist -----------------------------------------------------------------
.param t0=12n pe=1
.csparam t0={t0}
Voutp outp 0 pwl(0 0.5 {t0+1.2n} 0.5 {t0+1.4n} 0.7 {t0+6n} 0.7 {t0+6.2n} 0.5)
Voutn outn 0 0.6
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
tran 10p 20n
.endc
* measurement under test
.include ../../benches/lib/delay.inc
* end mark
.control
echo "@case-end"
.endc
.end
