* ==============================================================================
* jitter_trip_never -- dout never rises: no trip
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* the ramp's centre lies beyond the sweep (isum 570 mV, 30 uA)
* ---- expected ----------------------------------------------------------------
* expect: absent itrip_ua vtrip_mv vrest_mv
* ---- netlist -----------------------------------------------------------------
.csparam vddc = 1.2
Vref    ref 0 0.6
Rs      ref x1.isum 1k
Itr x1.isum ntr dc 0
Vtr     ntr 0 0
Bd      x1.dout 0 V = max(0, min(1.2, (0.570 - V(x1.isum))*1200 + 0.6))
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
dc Itr 0 20u 0.1u
.endc
* measurement under test
.include ../../benches/lib/jitter_trip.inc
* figures of the test only
.control
if jt_trip_ok = 1
  let itrip_ua = jt_itrip*1e6
  let vtrip_mv = jt_vtrip*1e3
  let vrest_mv = jt_vrest*1e3
  echo "itrip_ua = $&itrip_ua"
  echo "vtrip_mv = $&vtrip_mv"
  echo "vrest_mv = $&vrest_mv"
end
echo "@case-end"
.endc
.end
