* ==============================================================================
* quiet_restmid -- a rest above -50 mV is not a low rest
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* vd rests at -30 mV and peaks at -10 mV: no zero crossing, but the
* rest is not low (the output stage sits near its trip)
* ---- expected ----------------------------------------------------------------
* expect: vrest_mv    = -30 +- 0.5
* expect: vfire_mv    = -10 +- 0.5
* expect: irest_ua    = 5 +- 0.05
* expect: idac_ua     = 15 +- 0.05
* expect: fires_0p3pe = 1
* ---- netlist -----------------------------------------------------------------
.param t0=20n pe=0.3
.csparam t0={t0}
Vd vd 0 pwl(0 -0.03 {t0+1n} -0.03 {t0+2n} -0.01 {t0+3n} -0.03)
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
