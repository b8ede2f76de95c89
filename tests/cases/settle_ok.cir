* ==============================================================================
* settle_ok -- overshoot, last out of the band below it
* ==============================================================================
* ---- stand-in ----------------------------------------------------------------
* s: 0 V at 0, 0.6 V at 1 us, 0.62 V at 5 us, 0.49 V at 15 us, 0.504 V at
* 25 us, then flat; reference 0.5 V, band 5 mV, judged from 1 us.  The fall
* leaves the upper edge at ~13.85 us; the last exit is the lower edge on the
* rise: 15 + 10 x 0.005/0.014 = 18.571 us, so settle_us = 17.571.
* ---- expected ----------------------------------------------------------------
* expect: settle_us     = 17.571 +- 0.02
* expect: settle_end_mv = 4      +- 0.01
* ---- netlist -----------------------------------------------------------------
Vs s 0 pwl(0 0 1u 0.6 5u 0.62 15u 0.49 25u 0.504 60u 0.504)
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
