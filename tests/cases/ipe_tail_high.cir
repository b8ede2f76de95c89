* ==============================================================================
* ipe_tail_high -- spike 11 uA at 1.5 ns; a later, higher tail not taken
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* current through x1's ammeter Vam: 1 uA at rest; the spike, 12 uA at
* t0+1.5n; a dip to 8 uA at t0+2.5n; a tail of 21 uA at t0+4n, decaying to
* 10 uA at t0+10n (the window's maximum: 20 uA, the old figure)
* ---- expected ----------------------------------------------------------------
* expect: ipe_ua = 11  +- 0.01
* expect: tpk_ns = 1.5 +- 0.002
* ---- netlist -----------------------------------------------------------------
.param t0=20n
.csparam t0={t0}
.subckt probe
Ip 0 n pwl(0 1u {t0+0.5n} 1u {t0+1.5n} 12u {t0+2.5n} 8u {t0+4n} 21u
+ {t0+10n} 10u {t0+20n} 1u)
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
