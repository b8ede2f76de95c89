* ==============================================================================
* ipe_tail_low -- spike 20 uA at 1.5 ns ahead of a lower tail
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* current through x1's ammeter Vam: 1 uA at rest; the spike, 21 uA at
* t0+1.5n; a dip to 9 uA at t0+2.5n; a tail of 13 uA at t0+4n, decaying
* to 6 uA at t0+10n (the other order of ipe_tail_high)
* ---- expected ----------------------------------------------------------------
* expect: ipe_ua = 20  +- 0.01
* expect: tpk_ns = 1.5 +- 0.002
* ---- netlist -----------------------------------------------------------------
.param t0=20n
.csparam t0={t0}
.subckt probe
Ip 0 n pwl(0 1u {t0+0.5n} 1u {t0+1.5n} 21u {t0+2.5n} 9u {t0+4n} 13u
+ {t0+10n} 6u {t0+20n} 1u)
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
