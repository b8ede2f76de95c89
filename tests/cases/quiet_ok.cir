* ==============================================================================
* quiet_ok -- sub-threshold pulse: quiet; windows see their own features
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* vd = v(outp)-v(outn): rest -80 mV, -60 mV at t0-2n (the rest window's
* maximum), +200 mV bumps at t0-7n and t0+12n (outside the windows), -20 mV
* over t0+2n..t0+9n (the fire window's maximum); buffer ammeter 5 uA at
* rest, 20 uA at t0-8n (outside the rest window); DAC ammeter 15 uA
* ---- expected ----------------------------------------------------------------
* expect: vrest_mv    = -60 +- 0.5
* expect: vfire_mv    = -20 +- 0.5
* expect: irest_ua    = 5 +- 0.05
* expect: idac_ua     = 15 +- 0.05
* expect: fires_0p3pe = 0
* ---- netlist -----------------------------------------------------------------
.param t0=20n pe=0.3
.csparam t0={t0}
Vd vd 0 pwl(0 -0.08 {t0-8n} -0.08 {t0-7n} 0.2 {t0-6n} -0.08
+ {t0-3n} -0.08 {t0-2n} -0.06 {t0-1n} -0.08
+ {t0+1n} -0.08 {t0+2n} -0.02 {t0+9n} -0.02 {t0+9.5n} -0.08
+ {t0+11n} -0.08 {t0+12n} 0.2 {t0+13n} -0.08)
.subckt probe
Ia 0 na pwl(0 5u {t0-9n} 5u {t0-8n} 20u {t0-7n} 5u {t0+1n} 5u {t0+2n} 14u {t0+4n} 5u)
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
