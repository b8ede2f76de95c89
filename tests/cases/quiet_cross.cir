* ==============================================================================
* quiet_cross -- a pulse crossing zero below +50 mV fires; rest current negative
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* vd rests at -80 mV and peaks at +30 mV at t0+2n: a zero crossing
* that the firing test (+50 mV) would miss (H5); the buffer ammeter
* carries -3 uA (current into isum), the DAC ammeter 12 uA
* ---- expected ----------------------------------------------------------------
* expect: vrest_mv    = -80 +- 0.5
* expect: vfire_mv    = 30 +- 0.5
* expect: irest_ua    = -3 +- 0.05
* expect: idac_ua     = 12 +- 0.05
* expect: fires_0p3pe = 1
* ---- netlist -----------------------------------------------------------------
.param t0=20n pe=0.3
.csparam t0={t0}
Vd vd 0 pwl(0 -0.08 {t0+1n} -0.08 {t0+2n} 0.03 {t0+3n} -0.08)
.subckt probe
Ia 0 na pwl(0 -3u 40n -3u)
Vam na 0 0
Id 0 nd dc 12u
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
