* ==============================================================================
* ipe.inc -- the 1-PE peak of the buffer's current
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* reads      t0              vector (.csparam), charge arrival (s)
*            i(v.x1.vam)     the buffer ammeter of lib/channel_m.inc
*            current plot    finished transient over [t0-5n, t0+10n]
* measures   base  average over [t0-5n, t0]
*            peak  maximum over [t0, t0+10n]
* prints     ipe_ua = (peak - base) in uA, and leaves vector ipe_ua
* no figure  a measure failed or the window is not covered
.control
unlet ipe_m_base ipe_m_peak ipe_ua ipe_ta ipe_tb
set ipe_go = 1
set ipe_have = "$?&t0"
if $ipe_have = 0
  echo "ipe.inc: no vector t0; no ipe_ua"
  set ipe_go = 0
end
if $ipe_go = 1
  let ipe_ta = t0 - 5e-9
  let ipe_tb = t0 + 10e-9
  if (ipe_ta < vecmin(time)) | (ipe_tb > vecmax(time) * (1 + 1e-9))
    echo "ipe.inc: the transient does not cover t0-5n to t0+10n; no ipe_ua"
    set ipe_go = 0
  end
end
if $ipe_go = 1
  meas tran ipe_m_base avg i(v.x1.vam) from=ipe_ta to=t0
  meas tran ipe_m_peak max i(v.x1.vam) from=t0 to=ipe_tb
  set ipe_h1 = "$?&ipe_m_base"
  set ipe_h2 = "$?&ipe_m_peak"
  if ($ipe_h1 = 1) & ($ipe_h2 = 1)
    let ipe_ua = (ipe_m_peak - ipe_m_base)*1e6
    echo "ipe_ua = $&ipe_ua"
  else
    echo "ipe.inc: the ammeter measures failed; no ipe_ua"
  end
end
unset ipe_go ipe_have ipe_h1 ipe_h2
.endc
