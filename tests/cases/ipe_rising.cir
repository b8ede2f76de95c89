* ==============================================================================
* ipe_rising -- still rising at t0+10n: no peak, no figure
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* current through x1's ammeter Vam: 1 uA at rest, a ramp from t0+0.5n
* to 21 uA at t0+12n: no local maximum falls back inside the window
* ---- expected ----------------------------------------------------------------
* expect: absent ipe_ua tpk_ns
* ---- netlist -----------------------------------------------------------------
.param t0=20n
.csparam t0={t0}
.subckt probe
Ip 0 n pwl(0 1u {t0+0.5n} 1u {t0+12n} 21u {t0+14n} 1u)
Vam n 0 0
.ends probe
X1 probe
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
tran 10p 40n
.endc
* measurement under test
.include ../../benches/lib/ipe.inc
* end mark
.control
echo "@case-end"
.endc
.end
