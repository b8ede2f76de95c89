* ==============================================================================
* delay.inc -- channel delay at the deck's pe (delay bench, R6)
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* reads      t0              vector: .param t0=... and .csparam t0={t0} (s)
*            v(outp) v(outn) top-level output nodes
*            current plot    finished transient (the deck sets pe = 1),
*                            covering [t0-5n, t0+10n] (checked)
* fired      vd = v(outp)-v(outn); max over [t0-5n, t0]  < -50 mV (rest)
*                                  max over [t0, t0+10n] > +50 mV (fire)
* delay      first rising zero crossing of vd after t0, inside [t0, t0+10n]
* prints     delay_fired = 1   delay_ns = crossing - t0 (ns)
*            delay_fired = 0   not fired: no delay_ns
*            delay_m_*         the meas lines themselves
* no figure  no t0, window not covered, or a measure failed: a plain line
*            saying why; fired with no crossing in the window: no delay_ns
.control
set num_threads=1
* ---- inputs ------------------------------------------------------------------
* no value of an earlier step may survive into this one
unlet delay_m_rest delay_m_fire delay_m_cross delay_vd delay_v_ns
unlet delay_ta delay_tb delay_tbeg delay_tend
set delay_go = 1
set delay_have = "$?&t0"
if $delay_have = 0
  echo "delay.inc: no vector t0 (the deck needs a .csparam of t0); no figures"
  set delay_go = 0
end
if $delay_go = 1
  set delay_have = "$?&time"
  if $delay_have = 0
    echo "delay.inc: the current plot is not a transient; no figures"
    set delay_go = 0
  end
end
* ---- windows -----------------------------------------------------------------
if $delay_go = 1
  let delay_ta   = t0 - 5e-9
  let delay_tb   = t0 + 10e-9
  let delay_tbeg = vecmin(time)
  let delay_tend = vecmax(time)
  * a max over a window outside the data returns 0 and "succeeds": refuse it
  if (delay_ta < delay_tbeg) | (delay_tb > delay_tend * (1 + 1e-9))
    echo "delay.inc: the transient does not cover t0-5n to t0+10n; no figures"
    set delay_go = 0
  end
end
if $delay_go = 1
  let delay_vd = v(outp) - v(outn)
  meas tran delay_m_rest max delay_vd from=delay_ta to=t0
  meas tran delay_m_fire max delay_vd from=t0 to=delay_tb
  * a failed meas leaves no vector behind (both were unlet above)
  set delay_h1 = "$?&delay_m_rest"
  set delay_h2 = "$?&delay_m_fire"
  if ($delay_h1 = 0) | ($delay_h2 = 0)
    echo "delay.inc: a window measure did not succeed; no figures"
    set delay_go = 0
  end
end
* ---- fire decision and delay -------------------------------------------------
if $delay_go = 1
  if (delay_m_rest < -0.05) & (delay_m_fire > 0.05)
    echo "delay_fired = 1"
    meas tran delay_m_cross when delay_vd=0 rise=1 td=t0
    set delay_h3 = "$?&delay_m_cross"
    if $delay_h3 = 1
      if (delay_m_cross >= t0) & (delay_m_cross <= delay_tb)
        let delay_v_ns = 1e9 * (delay_m_cross - t0)
        echo "delay_ns = $&delay_v_ns"
      else
        echo "delay.inc: the rising crossing lies outside the fire window; no delay_ns"
      end
    else
      echo "delay.inc: no rising zero crossing after t0; no delay_ns"
    end
  else
    echo "delay_fired = 0"
    echo "delay.inc: not fired (rest and fire-window maxima in the delay_m_ lines); no delay_ns"
  end
end
unset delay_go delay_have delay_h1 delay_h2 delay_h3
.endc
