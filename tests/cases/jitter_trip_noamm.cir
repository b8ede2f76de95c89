* ==============================================================================
* jitter_trip_noamm -- no sink ammeter i(vtr): no trip
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* the sink is swept without the deck's ammeter Vtr
* ---- expected ----------------------------------------------------------------
* expect: absent itrip_ua vtrip_mv vrest_mv
* ---- netlist -----------------------------------------------------------------
.csparam vddc = 1.2
Vref    ref 0 0.6
Rs      ref x1.isum 1k
Isk     x1.isum nsk dc 0
Vsk     nsk 0 0
Bd      x1.dout 0 V = max(0, min(1.2, (0.5925 - V(x1.isum))*1200 + 0.6))
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
dc Isk 0 20u 0.1u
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
