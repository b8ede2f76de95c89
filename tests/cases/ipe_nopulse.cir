* ==============================================================================
* ipe_nopulse -- flat current: no pulse, no figure
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* current through x1's ammeter Vam: 1 uA throughout, with a small fall
* at t0+2n (no rise above the base)
* ---- expected ----------------------------------------------------------------
* expect: absent ipe_ua tpk_ns
* ---- netlist -----------------------------------------------------------------
.param t0=20n
.csparam t0={t0}
.subckt probe
Ip 0 n pwl(0 1u {t0+2n} 1u {t0+3n} 0.5u {t0+4n} 1u)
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
