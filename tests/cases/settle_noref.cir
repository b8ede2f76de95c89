* ==============================================================================
* settle_noref -- no reference vector: no figures
* ==============================================================================
* ---- stand-in ----------------------------------------------------------------
* the deck defines no st_ref.
* ---- expected ----------------------------------------------------------------
* expect: absent settle_us settle_end_mv
* ---- netlist -----------------------------------------------------------------
Vs s 0 pwl(0 0 1u 0.6 5u 0.62 15u 0.49 25u 0.504 60u 0.504)
Rs s 0 1k
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
tran 20n 60u 0 20n
let st_v    = v(s)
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
