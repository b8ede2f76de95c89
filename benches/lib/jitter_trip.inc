* ==============================================================================
* jitter_trip.inc -- the channel's static trip from a slow DC sweep
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* reads      vddc            vector (.csparam), the supply (V)
*            i(vtr)          the bench sink's ammeter: current taken out
*                            of isum at each point, rising (A)
*            v(x1.isum)      the summing node
*            v(x1.dout)      the discriminator's output
*            current plot    finished DC sweep of the sink from 0 up
* rest       dout below vddc/10 at the sweep's first point
* trip       first point with dout above vddc/1000; the sink current and
*            isum's voltage interpolated on dout between that point and
*            the one before it: on the resting branch dout sits at
*            microvolts, and past the branch's end a DC sweep may land on
*            an unstable middle branch (dout ~10 mV, the hold-off half
*            on) that never reaches vddc/2 (jitter, ff_cold and ff 1.26 V
*            70 C: a trip read 4 to 6 uA late)
* leaves     jt_itrip        sink current at the trip (A)
*            jt_vtrip        isum's voltage at the trip (V)
*            jt_vrest        isum's voltage at the first point (V)
*            jt_trip_ok      1 when all three hold, else 0
* prints     nothing but a plain line saying why, when it fails
.control
* ---- inputs ------------------------------------------------------------------
unlet jt_itrip jt_vtrip jt_vrest jt_tr_d jt_tr_s jt_tr_v jt_tr_n jt_tr_k
unlet jt_tr_f jt_tr_vh
let jt_trip_ok = 0
set jt_tr_go = 1
set jt_tr_have = "$?&vddc"
if $jt_tr_have = 0
  echo "jitter_trip.inc: no vector vddc; no trip"
  set jt_tr_go = 0
end
if $jt_tr_go = 1
  set jt_tr_have = "$?&i(vtr)"
  if $jt_tr_have = 0
    echo "jitter_trip.inc: the current plot holds no sink ammeter i(vtr); no trip"
    set jt_tr_go = 0
  end
end
if $jt_tr_go = 1
  let jt_tr_s = i(vtr)
  let jt_tr_d = v(x1.dout)
  let jt_tr_v = v(x1.isum)
  let jt_tr_n = length(jt_tr_s)
  let jt_tr_vh = vddc/1000
  if jt_tr_n < 3
    echo "jitter_trip.inc: fewer than three sweep points; no trip"
    set jt_tr_go = 0
  end
end
* ---- rest --------------------------------------------------------------------
if $jt_tr_go = 1
  if jt_tr_d[0] > vddc/10
    echo "jitter_trip.inc: dout is not low at the sweep's start (fired at rest); no trip"
    set jt_tr_go = 0
  end
end
if $jt_tr_go = 1
  if jt_tr_s[jt_tr_n - 1] <= jt_tr_s[0]
    echo "jitter_trip.inc: the sink current does not rise along the sweep; no trip"
    set jt_tr_go = 0
  end
end
* ---- first point over vddc/1000 ----------------------------------------------
if $jt_tr_go = 1
  let jt_tr_k = 1
  while jt_tr_k < jt_tr_n
    if jt_tr_d[jt_tr_k] > jt_tr_vh
      break
    end
    let jt_tr_k = jt_tr_k + 1
  end
  if jt_tr_k >= jt_tr_n
    echo "jitter_trip.inc: dout never rises over the sweep; no trip"
    set jt_tr_go = 0
  end
end
* ---- interpolation -----------------------------------------------------------
if $jt_tr_go = 1
  let jt_tr_f = (jt_tr_vh - jt_tr_d[jt_tr_k - 1])/(jt_tr_d[jt_tr_k] - jt_tr_d[jt_tr_k - 1])
  let jt_itrip = jt_tr_s[jt_tr_k - 1] + jt_tr_f*(jt_tr_s[jt_tr_k] - jt_tr_s[jt_tr_k - 1])
  let jt_vtrip = jt_tr_v[jt_tr_k - 1] + jt_tr_f*(jt_tr_v[jt_tr_k] - jt_tr_v[jt_tr_k - 1])
  let jt_vrest = jt_tr_v[0]
  let jt_trip_ok = 1
end
unset jt_tr_go jt_tr_have
.endc
