* ==============================================================================
* ipe_ok -- 1 uA base, 21 uA peak: I_pe 20 uA; a later peak ignored
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* current through x1's ammeter Vam: 1 uA at rest, 21 uA at t0+2n,
* 0.5 uA dip at t0-8n (before the base window), 40 uA at t0+15n
* (after the peak window [t0, t0+10n])
* ---- expected ----------------------------------------------------------------
* expect: ipe_ua = 20 +- 0.01
* expect: tpk_ns = 2.0 +- 0.002
* ---- netlist -----------------------------------------------------------------
.param t0=20n
.csparam t0={t0}
.subckt probe
Ip 0 n pwl(0 1u {t0-9n} 1u {t0-8n} 0.5u {t0-7n} 1u {t0+1n} 1u {t0+2n} 21u {t0+3n} 1u
+ {t0+14n} 1u {t0+15n} 40u {t0+16n} 1u)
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
