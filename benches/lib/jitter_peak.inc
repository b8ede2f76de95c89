* ==============================================================================
* jitter_peak.inc -- the first fast peak of isum after t0
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* reads      t0              vector (.csparam), charge arrival (s)
*            v(x1.isum)      the summing node
*            current plot    finished transient covering [t0-2n, t0+4n]
* base       average over [t0-2n, t0]
* peak       the larger excursion from base over [t0, t0+4n], min or
*            max: the spike, not range B's slow tail (H6); it must turn
*            inside the window, at least 0.2 ns before its end
* leaves     jt_pk_base      base (V)
*            jt_pk_dev       peak minus base, signed (V)
*            jt_pk_t         the peak's time (s)
*            jt_pk_ok        1 when all three hold, else 0
*            jt_m_*          the meas lines themselves
* prints     nothing but a plain line saying why, when it fails
.control
* ---- inputs ------------------------------------------------------------------
unlet jt_pk_base jt_pk_dev jt_pk_t jt_pk_ta jt_pk_tb jt_pk_tl
unlet jt_m_base jt_m_lo jt_m_hi jt_m_tlo jt_m_thi
let jt_pk_ok = 0
set jt_pk_go = 1
set jt_pk_have = "$?&t0"
if $jt_pk_have = 0
  echo "jitter_peak.inc: no vector t0; no peak"
  set jt_pk_go = 0
end
if $jt_pk_go = 1
  set jt_pk_have = "$?&time"
  if $jt_pk_have = 0
    echo "jitter_peak.inc: the current plot is not a transient; no peak"
    set jt_pk_go = 0
  end
end
if $jt_pk_go = 1
  let jt_pk_ta = t0 - 2e-9
  let jt_pk_tb = t0 + 4e-9
  let jt_pk_tl = jt_pk_tb - 0.2e-9
  if (jt_pk_ta < vecmin(time)) | (jt_pk_tb > vecmax(time) * (1 + 1e-9))
    echo "jitter_peak.inc: the transient does not cover t0-2n to t0+4n; no peak"
    set jt_pk_go = 0
  end
end
* ---- base and extremes -------------------------------------------------------
if $jt_pk_go = 1
  meas tran jt_m_base avg v(x1.isum) from=jt_pk_ta to=t0
  meas tran jt_m_lo min v(x1.isum) from=t0 to=jt_pk_tb
  meas tran jt_m_hi max v(x1.isum) from=t0 to=jt_pk_tb
  meas tran jt_m_tlo min_at v(x1.isum) from=t0 to=jt_pk_tb
  meas tran jt_m_thi max_at v(x1.isum) from=t0 to=jt_pk_tb
  set jt_pk_h1 = "$?&jt_m_base"
  set jt_pk_h2 = "$?&jt_m_lo"
  set jt_pk_h3 = "$?&jt_m_hi"
  set jt_pk_h4 = "$?&jt_m_tlo"
  set jt_pk_h5 = "$?&jt_m_thi"
  if ($jt_pk_h1 = 0) | ($jt_pk_h2 = 0) | ($jt_pk_h3 = 0) | ($jt_pk_h4 = 0) | ($jt_pk_h5 = 0)
    echo "jitter_peak.inc: a window measure did not succeed; no peak"
    set jt_pk_go = 0
  end
end
* ---- the larger excursion, turned inside the window --------------------------
if $jt_pk_go = 1
  let jt_pk_base = jt_m_base
  let jt_pk_dev = jt_m_hi - jt_m_base
  let jt_pk_t = jt_m_thi
  if (jt_m_base - jt_m_lo) > (jt_m_hi - jt_m_base)
    let jt_pk_dev = jt_m_lo - jt_m_base
    let jt_pk_t = jt_m_tlo
  end
  if jt_pk_dev = 0
    echo "jitter_peak.inc: isum does not move after t0; no peak"
    set jt_pk_go = 0
  end
end
if $jt_pk_go = 1
  if jt_pk_t > jt_pk_tl
    echo "jitter_peak.inc: the excursion does not turn before t0+3.8n (a tail, not a spike); no peak"
    set jt_pk_go = 0
  else
    let jt_pk_ok = 1
  end
end
unset jt_pk_go jt_pk_have jt_pk_h1 jt_pk_h2 jt_pk_h3 jt_pk_h4 jt_pk_h5
.endc
