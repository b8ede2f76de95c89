* ==============================================================================
* jitter_cross_tail -- an excursion that never turns inside the window
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* isum falls 10 mV/ns from t0 for 5 ns (a tail, no spike); trip 582 mV
* ---- expected ----------------------------------------------------------------
* expect: absent tx_ns vpeak_mv slope_mvns
* ---- netlist -----------------------------------------------------------------
.param t0=5n
.csparam t0={t0}
Vi      x1.isum 0 pwl(0 0.59 {t0} 0.59 {t0+5n} 0.54 {t0+7n} 0.59)
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
tran 2p 12n
let jt_vtrip = 0.582
.endc
* measurement under test
.include ../../benches/lib/jitter_peak.inc
.include ../../benches/lib/jitter_cross.inc
* figures of the test only
.control
if jt_cross_ok = 1
  let slope_mvns = jt_slope*1e-6
  echo "slope_mvns = $&slope_mvns"
end
echo "@case-end"
.endc
.end
