* ==============================================================================
* jitter_cross_wrongway -- a trip on the other side of rest
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* the falling spike of jitter_cross_ok against a trip 8 mV above rest
* ---- expected ----------------------------------------------------------------
* expect: absent tx_ns vpeak_mv slope_mvns
* ---- netlist -----------------------------------------------------------------
.param t0=5n
.csparam t0={t0}
Vi      x1.isum 0 pwl(0 0.59 {t0-2.6n} 0.59 {t0-2.5n} 0.6 {t0-2.4n} 0.59 {t0} 0.59 {t0+2n} 0.57 {t0+3n} 0.59 {t0+4.2n} 0.59 {t0+5.5n} 0.55 {t0+7n} 0.59)
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
tran 2p 12n
let jt_vtrip = 0.598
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
