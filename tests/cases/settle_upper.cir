* ==============================================================================
* settle_upper -- mirrored: last out of the band above it
* ==============================================================================
* ---- stand-in ----------------------------------------------------------------
* s: 0 V at 0, 0.4 V at 1 us, 0.38 V at 5 us, 0.51 V at 15 us, 0.497 V at
* 27 us, then flat; reference 0.5 V, band 5 mV, judged from 1 us.  The
* rise leaves the lower edge at ~13.85 us; the last exit is the upper edge
* on the fall: 15 + 12 x 0.005/0.013 = 19.615 us, so settle_us = 18.615.
* ---- expected ----------------------------------------------------------------
* expect: settle_us     = 18.615 +- 0.02
* expect: settle_end_mv = 3      +- 0.01
* ---- netlist -----------------------------------------------------------------
Vs s 0 pwl(0 0 1u 0.4 5u 0.38 15u 0.51 27u 0.497 60u 0.497)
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
