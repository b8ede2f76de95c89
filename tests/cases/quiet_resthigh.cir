* ==============================================================================
* quiet_resthigh -- a channel resting high is not quiet
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* vd rests at +100 mV (fired at rest) and dips to -20 mV in the window;
* the fire window's maximum is the rest level at t0
* ---- expected ----------------------------------------------------------------
* expect: vrest_mv    = 100 +- 0.5
* expect: vfire_mv    = 100 +- 0.5
* expect: irest_ua    = 5 +- 0.05
* expect: idac_ua     = 15 +- 0.05
* expect: fires_0p3pe = 1
* ---- netlist -----------------------------------------------------------------
.param t0=20n pe=0.3
.csparam t0={t0}
Vd vd 0 pwl(0 0.1 {t0+1n} 0.1 {t0+2n} -0.02 {t0+9n} -0.02 {t0+9.5n} 0.1)
.subckt probe
Ia 0 na pwl(0 5u 40n 5u)
Vam na 0 0
Id 0 nd dc 15u
Vdm nd 0 0
.ends probe
X1 probe
Bp outp 0 V = 0.6 + 0.5*V(vd)
Bn outn 0 V = 0.6 - 0.5*V(vd)
Rl outp outn 100
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
tran 10p 40n
.endc
* measurement under test
.include ../../benches/lib/quiet.inc
* end mark
.control
echo "@case-end"
.endc
.end
