* ==============================================================================
* fired.inc -- did one transient fire the channel? (func bench, R1/R6)
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* reads      t0              vector: .param t0=... and .csparam t0={t0} (s)
*            v(outp) v(outn) top-level nodes, the differential output
*            current plot    finished transient over [t0-5n, t0+65n] (checked)
* measures   vd = v(outp)-v(outn), window maxima (they always measure
*            when the window lies inside the transient):
*              vrest  max over [t0-5n, t0]       low:       < -50 mV
*              vfire  max over [t0, t0+10n]      high:      > +50 mV
*              vlate  max over [t0+60n, t0+65n]  low again: < -50 mV
* prints     vrest_mv vfire_mv vlate_mv, fired = 0|1
*            (only when all three measures succeeded)
*            fired_m_*       the meas lines themselves
* no figure  no t0, window not covered, or a measure failed: a plain line
*            saying why (the row then fails as missing)
.control
set num_threads=1
* ---- inputs ------------------------------------------------------------------
* no value of an earlier step may survive into this one
unlet fired_m_rest fired_m_fire fired_m_late fired_vd
unlet fired_rest_mv fired_fire_mv fired_late_mv
unlet fired_ta fired_tb fired_tc fired_td fired_te fired_tbeg fired_tend
set fired_go = 1
set fired_have = "$?&t0"
if $fired_have = 0
  echo "fired.inc: no vector t0 (the deck needs a .csparam of t0); no figures"
  set fired_go = 0
end
if $fired_go = 1
  set fired_have = "$?&time"
  if $fired_have = 0
    echo "fired.inc: the current plot is not a transient; no figures"
    set fired_go = 0
  end
end
* ---- windows -----------------------------------------------------------------
if $fired_go = 1
  let fired_ta   = t0 - 5e-9
  let fired_tb   = t0 + 10e-9
  let fired_tc   = t0 + 60e-9
  let fired_td   = t0 + 65e-9
  let fired_tbeg = vecmin(time)
  let fired_tend = vecmax(time)
  * a max over a window outside the data returns 0 and "succeeds": refuse it
  if (fired_ta < fired_tbeg) | (fired_td > fired_tend * (1 + 1e-9))
    echo "fired.inc: the transient does not cover t0-5n to t0+65n; no figures"
    set fired_go = 0
  end
end
* ---- measures and fire decision ----------------------------------------------
if $fired_go = 1
  let fired_vd = v(outp) - v(outn)
  meas tran fired_m_rest max fired_vd from=fired_ta to=t0
  meas tran fired_m_fire max fired_vd from=t0 to=fired_tb
  meas tran fired_m_late max fired_vd from=fired_tc to=fired_td
  * a failed meas leaves no vector behind (all were unlet above)
  set fired_h1 = "$?&fired_m_rest"
  set fired_h2 = "$?&fired_m_fire"
  set fired_h3 = "$?&fired_m_late"
  if ($fired_h1 = 1) & ($fired_h2 = 1) & ($fired_h3 = 1)
    let fired_rest_mv = 1000 * fired_m_rest
    let fired_fire_mv = 1000 * fired_m_fire
    let fired_late_mv = 1000 * fired_m_late
    echo "vrest_mv = $&fired_rest_mv"
    echo "vfire_mv = $&fired_fire_mv"
    echo "vlate_mv = $&fired_late_mv"
    if (fired_m_rest < -0.05) & (fired_m_fire > 0.05) & (fired_m_late < -0.05)
      echo "fired = 1"
    else
      echo "fired = 0"
    end
  else
    echo "fired.inc: a window measure did not succeed; no figures"
  end
end
unset fired_go fired_have fired_h1 fired_h2 fired_h3
.endc
