* ==============================================================================
* jitter_trip_ok -- a known trip at 7.5 uA, isum 592.5 mV
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* isum = 0.6 V - 1 kohm x the sink; dout a steep ramp through vddc/1000
* at isum 592.5 mV (7.5 uA): interpolation is exact; 3.75 uA or 15 uA
* would read a factor of 2, a falling sink another trip
* ---- expected ----------------------------------------------------------------
* expect: itrip_ua = 7.5 +- 0.01
* expect: vtrip_mv = 592.5 +- 0.01
* expect: vrest_mv = 600 +- 0.01
* ---- netlist -----------------------------------------------------------------
.csparam vddc = 1.2
Vref    ref 0 0.6
Rs      ref x1.isum 1k
Itr x1.isum ntr dc 0
Vtr     ntr 0 0
Bd      x1.dout 0 V = max(0, min(1.2, (0.5925 - V(x1.isum))*1200 + 0.0012))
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
