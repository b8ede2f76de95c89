* ==============================================================================
* jitter_try.inc -- one try of a code for the jitter noise point
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* reads      jt_go jt_ok     variables: runs only when 1 and 0
*            jt_codes        variable, the code to try
*            jt_ipes         variable, I_pe (A): the 1-PE buffer peak
*            vddc            vector (.csparam), the supply (V)
* runs       op at the code: dout must be low (a failed op is an Error
*            line), then the trip sweep and lib/jitter_trip.inc
* sets       jt_gaps         variable, Itrip / I_pe at the code (PE),
*                            0 when it rests fired or no trip is found
*            jt_douts        variable, v(x1.dout) at the op (V)
*            jt_ok           1 when resting and 0.1 <= gap <= 0.2 PE
* skipped    the trip include still reads the plot left current, and
*            its result is not used
.control
* ---- operating point at the code ---------------------------------------------
set jt_run = 0
if ($jt_go = 1) & ($jt_ok = 0)
  set jt_run = 1
end
if $jt_run = 1
  set jt_gaps = "0"
  alterparam code=$jt_codes
  reset
  set jt_prev = "$curplot"
  op
  strcmp jt_same $curplot $jt_prev
  if $jt_same = 0
    echo "Error: jitter: the operating point at code $jt_codes failed"
    set jt_go = 0
    set jt_run = 0
  end
end
if $jt_run = 1
  let jt_x = v(x1.dout)
  set jt_douts = "$&jt_x"
  if jt_x > vddc/10
    echo "jitter: code $jt_codes rests fired (dout $jt_douts V)"
    set jt_run = 0
  else
    dc Itr 0 20u 0.1u
  end
end
.endc
.include jitter_trip.inc
.control
* ---- distance to the trip ----------------------------------------------------
if $jt_run = 1
  if jt_trip_ok = 1
    let jt_x = jt_itrip/$jt_ipes
    set jt_gaps = "$&jt_x"
    echo "jitter: try $jt_try, code $jt_codes, trip $jt_gaps PE away"
    if (jt_x >= 0.1) & (jt_x <= 0.2)
      set jt_ok = 1
    end
  else
    echo "jitter: try $jt_try, code $jt_codes: no trip found"
  end
end
unset jt_run
.endc
