* ==============================================================================
* quiet.inc -- is one sub-threshold pulse quiet? (quiet bench, H5)
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* reads      t0              vector: .param t0=... and .csparam t0={t0} (s)
*            v(outp) v(outn) top-level nodes, the differential output
*            i(v.x1.vam)     the buffer ammeter of lib/channel_m.inc
*            i(v.x1.vdm)     the DAC ammeter of lib/channel_m.inc
*            current plot    finished transient over [t0-5n, t0+10n]
* measures   vd = v(outp)-v(outn), window maxima, and rest averages:
*              vrest  max of vd over [t0-5n, t0]     low:  < -50 mV
*              vfire  max of vd over [t0, t0+10n]    no zero crossing: < 0
*              irest  avg of i(v.x1.vam) over [t0-5n, t0], the buffer's
*                     rest current out of isum (the servo's residual)
*              idac   avg of i(v.x1.vdm) over [t0-5n, t0], the DAC's
* quiet      a low rest and no zero crossing in the window, as mc's
*            0.3 PE test (mc.inc); anything else counts as fired
* prints     vrest_mv vfire_mv irest_ua idac_ua, then
*            fires_0p3pe = 0 (quiet) | 1 (fired or resting high)
*            (only when every measure succeeded)
*            quiet_m_*       the meas lines themselves
* no figure  no t0, window not covered, or a measure failed: a plain line
*            saying why (the row then fails as missing)
.control
set num_threads=1
* ---- inputs ------------------------------------------------------------------
* no value of an earlier step may survive into this one
unlet quiet_m_rest quiet_m_fire quiet_m_irest quiet_m_idac quiet_vd
unlet quiet_ta quiet_tb quiet_tbeg quiet_tend quiet_x
set quiet_go = 1
set quiet_have = "$?&t0"
if $quiet_have = 0
  echo "quiet.inc: no vector t0 (the deck needs a .csparam of t0); no figures"
  set quiet_go = 0
end
if $quiet_go = 1
  set quiet_have = "$?&time"
  if $quiet_have = 0
    echo "quiet.inc: the current plot is not a transient; no figures"
    set quiet_go = 0
  end
end
* ---- windows -----------------------------------------------------------------
if $quiet_go = 1
  let quiet_ta   = t0 - 5e-9
  let quiet_tb   = t0 + 10e-9
  let quiet_tbeg = vecmin(time)
  let quiet_tend = vecmax(time)
  * a max over a window outside the data returns 0 and "succeeds": refuse it
  if (quiet_ta < quiet_tbeg) | (quiet_tb > quiet_tend * (1 + 1e-9))
    echo "quiet.inc: the transient does not cover t0-5n to t0+10n; no figures"
    set quiet_go = 0
  end
end
* ---- measures and decision ---------------------------------------------------
if $quiet_go = 1
  let quiet_vd = v(outp) - v(outn)
  meas tran quiet_m_rest  max quiet_vd    from=quiet_ta to=t0
  meas tran quiet_m_fire  max quiet_vd    from=t0 to=quiet_tb
  meas tran quiet_m_irest avg i(v.x1.vam) from=quiet_ta to=t0
  meas tran quiet_m_idac  avg i(v.x1.vdm) from=quiet_ta to=t0
  * a failed meas leaves no vector behind (all were unlet above)
  set quiet_h1 = "$?&quiet_m_rest"
  set quiet_h2 = "$?&quiet_m_fire"
  set quiet_h3 = "$?&quiet_m_irest"
  set quiet_h4 = "$?&quiet_m_idac"
  if ($quiet_h1 = 1) & ($quiet_h2 = 1) & ($quiet_h3 = 1) & ($quiet_h4 = 1)
    let quiet_x = 1000 * quiet_m_rest
    echo "vrest_mv = $&quiet_x"
    let quiet_x = 1000 * quiet_m_fire
    echo "vfire_mv = $&quiet_x"
    let quiet_x = 1e6 * quiet_m_irest
    echo "irest_ua = $&quiet_x"
    let quiet_x = 1e6 * quiet_m_idac
    echo "idac_ua = $&quiet_x"
    if (quiet_m_rest < -0.05) & (quiet_m_fire < 0)
      echo "fires_0p3pe = 0"
    else
      echo "fires_0p3pe = 1"
    end
  else
    echo "quiet.inc: a window measure did not succeed; no figures"
  end
end
unset quiet_go quiet_have quiet_h1 quiet_h2 quiet_h3 quiet_h4
.endc
