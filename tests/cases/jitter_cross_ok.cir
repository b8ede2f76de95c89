* ==============================================================================
* jitter_cross_ok -- known crossing, slope and spike peak
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* isum rests at 590 mV (a +10 mV bump at t0-2.5n, before the base window);
* from t0 it falls 10 mV/ns to 570 mV at t0+2n (the spike), is back by
* t0+3n, and a deeper slow tail (550 mV at t0+5.5n) starts after the
* peak window. Trip 582 mV: crossing at t0+0.8n, falling
* ---- expected ----------------------------------------------------------------
* expect: tx_ns = 0.8 +- 0.005
* expect: vpeak_mv = 20 +- 0.05
* expect: slope_mvns = 10 +- 0.05
* ---- netlist -----------------------------------------------------------------
.param t0=5n
.csparam t0={t0}
Vi      x1.isum 0 pwl(0 0.59 {t0-2.6n} 0.59 {t0-2.5n} 0.6 {t0-2.4n} 0.59 {t0} 0.59 {t0+2n} 0.57 {t0+3n} 0.59 {t0+4.2n} 0.59 {t0+5.5n} 0.55 {t0+7n} 0.59)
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
