* ==============================================================================
* ipe_ripple -- a dip at rest and a ripple on the rise are not the spike
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* current through x1's ammeter Vam: 1 uA at rest; a dip to 0.5 uA at
* t0+0.3n (under a quarter of the pulse: not a peak); a 0.2 uA ripple
* (1% of the pulse) on the rise at t0+1n; the spike, 21 uA at t0+2n;
* back to 1 uA at t0+3n
* ---- expected ----------------------------------------------------------------
* expect: ipe_ua = 20  +- 0.01
* expect: tpk_ns = 2.0 +- 0.002
* ---- netlist -----------------------------------------------------------------
.param t0=20n
.csparam t0={t0}
.subckt probe
Ip 0 n pwl(0 1u {t0+0.2n} 1u {t0+0.3n} 0.5u {t0+0.4n} 1u {t0+1n} 11u
+ {t0+1.05n} 10.8u {t0+1.1n} 11.5u {t0+2n} 21u {t0+3n} 1u)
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
