* ==============================================================================
* jitter_trip_middle -- a middle branch at 12 mV: the trip is where it starts
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* isum = 0.6 V - 1 kohm x the sink; dout leaves its rest at isum 592.5 mV
* (7.5 uA) through vddc/1000, then stays at 12 mV down to 585 mV (15 uA),
* where it jumps to 1.2 V: the unstable branch that a DC sweep can follow
* past the resting branch's end; a vddc/2 test would read 15 uA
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
Bd      x1.dout 0 V = min(0.012, max(0, (0.5925 - V(x1.isum))*1200 + 0.0012))
+ + (V(x1.isum) < 0.585 ? 1.188 : 0)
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
