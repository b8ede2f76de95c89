* ==============================================================================
* settle_outside -- ends outside the band: no settle_us
* ==============================================================================
* ---- stand-in ----------------------------------------------------------------
* s ends at 0.51 V against 0.5 V with a 5 mV band: never settled.
* ---- expected ----------------------------------------------------------------
* expect: settle_end_mv = 10 +- 0.01
* expect: absent settle_us
* ---- netlist -----------------------------------------------------------------
Vs s 0 pwl(0 0 1u 0.6 5u 0.62 15u 0.49 25u 0.51 60u 0.51)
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
