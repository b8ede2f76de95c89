* ==============================================================================
* jitter_cross.inc -- the 1-PE spike's crossing of the trip and slope
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* reads      t0              vector (.csparam), charge arrival (s)
*            jt_vtrip        isum's voltage at the static trip (V),
*                            from lib/jitter_trip.inc
*            jt_pk_*         the spike, from lib/jitter_peak.inc run on
*                            this same transient
*            v(x1.isum)      the summing node
* direction  from base towards the trip; the spike must go that way
*            and reach past it
* crossing   first crossing of jt_vtrip after t0, that way, before the
*            spike's peak
* slope      dv/dt over +-5 ps about the crossing, the same sign
* prints     tx_ns           crossing - t0 (ns)
*            vpeak_mv        |spike's peak - base| (mV)
* leaves     jt_slope        |dv/dt| at the crossing (V/s)
*            jt_cross_ok     1 when all hold, else 0
* no figure  a plain line saying why
.control
* ---- inputs ------------------------------------------------------------------
unlet jt_slope jt_cx_dir jt_cx_sh jt_cx_ta jt_cx_tb jt_cx_gap tx_ns vpeak_mv
unlet jt_m_tx jt_m_va jt_m_vb
let jt_cross_ok = 0
set jt_cx_go = 1
set jt_cx_h1 = "$?&jt_vtrip"
set jt_cx_h2 = "$?&jt_pk_ok"
if ($jt_cx_h1 = 0) | ($jt_cx_h2 = 0)
  echo "jitter_cross.inc: no trip or no peak measured; no crossing"
  set jt_cx_go = 0
end
if $jt_cx_go = 1
  if jt_pk_ok = 0
    echo "jitter_cross.inc: the spike's peak was not found; no crossing"
    set jt_cx_go = 0
  end
end
* ---- direction: the spike must reach the trip --------------------------------
if $jt_cx_go = 1
  let jt_cx_gap = jt_vtrip - jt_pk_base
  let jt_cx_dir = 1
  if jt_cx_gap < 0
    let jt_cx_dir = -1
  end
  if (jt_pk_dev*jt_cx_dir <= 0) | (abs(jt_pk_dev) <= abs(jt_cx_gap))
    echo "jitter_cross.inc: the spike does not reach the trip; no crossing"
    set jt_cx_go = 0
  end
end
* ---- crossing ----------------------------------------------------------------
if $jt_cx_go = 1
  let jt_cx_sh = v(x1.isum) - jt_vtrip
  if jt_cx_dir > 0
    meas tran jt_m_tx when jt_cx_sh=0 td=t0 rise=1
  else
    meas tran jt_m_tx when jt_cx_sh=0 td=t0 fall=1
  end
  set jt_cx_h3 = "$?&jt_m_tx"
  if $jt_cx_h3 = 0
    echo "jitter_cross.inc: the crossing measure failed; no crossing"
    set jt_cx_go = 0
  end
end
if $jt_cx_go = 1
  if (jt_m_tx <= t0) | (jt_m_tx > jt_pk_t)
    echo "jitter_cross.inc: the crossing is not between t0 and the spike's peak; no crossing"
    set jt_cx_go = 0
  end
end
* ---- slope -------------------------------------------------------------------
if $jt_cx_go = 1
  let jt_cx_ta = jt_m_tx - 5e-12
  let jt_cx_tb = jt_m_tx + 5e-12
  meas tran jt_m_va find v(x1.isum) at=jt_cx_ta
  meas tran jt_m_vb find v(x1.isum) at=jt_cx_tb
  set jt_cx_h4 = "$?&jt_m_va"
  set jt_cx_h5 = "$?&jt_m_vb"
  if ($jt_cx_h4 = 0) | ($jt_cx_h5 = 0)
    echo "jitter_cross.inc: a slope measure failed; no crossing"
    set jt_cx_go = 0
  end
end
if $jt_cx_go = 1
  if (jt_m_vb - jt_m_va)*jt_cx_dir <= 0
    echo "jitter_cross.inc: the slope at the crossing has the wrong sign; no crossing"
    set jt_cx_go = 0
  end
end
* ---- figures -----------------------------------------------------------------
if $jt_cx_go = 1
  let jt_slope = abs(jt_m_vb - jt_m_va)/10e-12
  let tx_ns = (jt_m_tx - t0)*1e9
  let vpeak_mv = abs(jt_pk_dev)*1e3
  let jt_cross_ok = 1
  echo "tx_ns = $&tx_ns"
  echo "vpeak_mv = $&vpeak_mv"
end
unset jt_cx_go jt_cx_h1 jt_cx_h2 jt_cx_h3 jt_cx_h4 jt_cx_h5
.endc
