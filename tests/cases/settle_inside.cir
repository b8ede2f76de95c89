* ==============================================================================
* settle_inside -- inside the band from the start of judging
* ==============================================================================
* ---- stand-in ----------------------------------------------------------------
* s: 0.5 V throughout, a 50 mV step before 1 us only; judged from 1 us:
* no sample outside the band after it, settle_us = 0.
* ---- expected ----------------------------------------------------------------
* expect: settle_us     = 0 +- 1e-6
* expect: settle_end_mv = 0 +- 0.01
* ---- netlist -----------------------------------------------------------------
Vs s 0 pwl(0 0.55 0.9u 0.55 1u 0.5 60u 0.5)
Rs s 0 1k
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
tran 20n 60u 0 20n
let st_v    = v(s)
let st_ref  = 0.5
let st_band = 5e-3
let st_t0   = 1u
let st_tend = 60u
.endc
* measurement under test
.include ../../benches/lib/settle.inc
* end mark
.control
echo "@case-end"
.endc
.end
