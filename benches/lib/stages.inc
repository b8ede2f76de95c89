* ==============================================================================
* stages.inc -- stage times of one pulse through the channel (H1)
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* reads      t0              vector: .param t0=... and .csparam t0={t0} (s)
*            vddc            vector: .csparam vddc={vdd} (V)
*            i(v.x1.vam)     buffer ammeter: current out of isum
*            i(v.x1.vdm)     DAC ammeter: current into isum
*            v(x1.dout)      the discriminator's output
*            current plot    finished transient over [t0-5n, t0+10n] (checked)
* threshold  ithr = DAC current, average over [t0-5n, t0]
* t_thr      first rise of i(v.x1.vam) through ithr after t0; the buffer
*            rests below ithr (max over [t0-5n, t0]) and exceeds it in
*            [t0, t0+10n] (max), else no crossing is sought
* t_dout     first rise of v(x1.dout) through vddc/2 after t0; dout rests
*            low and exceeds vddc/2 in [t0, t0+10n], both from maxima
* prints     stage_ithr_ua = X   t_thr_ns = X   t_dout_ns = X   (after t0)
*            each only when its own measures succeeded and its crossing
*            lies inside [t0, t0+10n]
*            stage_m_*       the meas lines themselves
* no figure  no t0 or vddc, a probe not saved, window not covered, a
*            node that rests on the wrong side, no crossing in the window:
*            a plain line saying why
.control
set num_threads=1
* ---- inputs ------------------------------------------------------------------
* no value of an earlier step may survive into this one
unlet stage_m_thr stage_m_brest stage_m_bpk stage_m_tthr
unlet stage_m_drest stage_m_dpk stage_m_tdout
unlet stage_ib stage_di stage_vd stage_ta stage_tb stage_tbeg stage_tend
unlet stage_ithr_ua stage_v_thr stage_v_dout
set stage_go = 1
set stage_have = "$?&t0"
if $stage_have = 0
  echo "stages.inc: no vector t0 (the deck needs a .csparam of t0); no stage times"
  set stage_go = 0
end
set stage_have = "$?&vddc"
if $stage_have = 0
  echo "stages.inc: no vector vddc (the deck needs a .csparam of vddc); no stage times"
  set stage_go = 0
end
if $stage_go = 1
  set stage_have = "$?&time"
  if $stage_have = 0
    echo "stages.inc: the current plot is not a transient; no stage times"
    set stage_go = 0
  end
end
* probes: each figure needs its own
set stage_goth = $stage_go
set stage_godo = $stage_go
set stage_have = "$?&v.x1.vam#branch"
if $stage_have = 0
  echo "stages.inc: no buffer ammeter i(v.x1.vam) saved; no t_thr_ns"
  set stage_goth = 0
end
set stage_have = "$?&v.x1.vdm#branch"
if $stage_have = 0
  echo "stages.inc: no DAC ammeter i(v.x1.vdm) saved; no t_thr_ns"
  set stage_goth = 0
end
set stage_have = "$?&x1.dout"
if $stage_have = 0
  echo "stages.inc: no node x1.dout saved; no t_dout_ns"
  set stage_godo = 0
end
* ---- window ------------------------------------------------------------------
if $stage_go = 1
  let stage_ta   = t0 - 5e-9
  let stage_tb   = t0 + 10e-9
  let stage_tbeg = vecmin(time)
  let stage_tend = vecmax(time)
  * a measure over a window outside the data "succeeds": refuse it
  if (stage_ta < stage_tbeg) | (stage_tb > stage_tend * (1 + 1e-9))
    echo "stages.inc: the transient does not cover t0-5n to t0+10n; no stage times"
    set stage_goth = 0
    set stage_godo = 0
  end
end
* ---- buffer current through the threshold ------------------------------------
if $stage_goth = 1
  meas tran stage_m_thr avg i(v.x1.vdm) from=stage_ta to=t0
  set stage_h1 = "$?&stage_m_thr"
  if $stage_h1 = 0
    echo "stages.inc: the DAC's rest measure failed; no t_thr_ns"
    set stage_goth = 0
  end
end
if $stage_goth = 1
  let stage_di = i(v.x1.vam) - stage_m_thr
  meas tran stage_m_brest max stage_di from=stage_ta to=t0
  set stage_h1 = "$?&stage_m_brest"
  if $stage_h1 = 0
    echo "stages.inc: the buffer's rest measure failed; no t_thr_ns"
    set stage_goth = 0
  end
end
if $stage_goth = 1
  let stage_ithr_ua = 1e6 * stage_m_thr
  echo "stage_ithr_ua = $&stage_ithr_ua"
  if stage_m_brest ge 0
    echo "stages.inc: the buffer's current is not below the threshold at rest; no t_thr_ns"
    set stage_goth = 0
  end
end
* a crossing is sought only where a window maximum shows one: a
* failed when-measure would void the whole run, delay_ns with it
if $stage_goth = 1
  meas tran stage_m_bpk max stage_di from=t0 to=stage_tb
  set stage_h1 = "$?&stage_m_bpk"
  if $stage_h1 = 0
    echo "stages.inc: the buffer's window measure failed; no t_thr_ns"
    set stage_goth = 0
  end
end
if $stage_goth = 1
  if stage_m_bpk le 0
    echo "stages.inc: the buffer's current stays below the threshold in [t0, t0+10n]; no t_thr_ns"
    set stage_goth = 0
  end
end
if $stage_goth = 1
  meas tran stage_m_tthr when stage_di=0 rise=1 td=t0
  set stage_h1 = "$?&stage_m_tthr"
  if $stage_h1 = 1
    if (stage_m_tthr >= t0) & (stage_m_tthr <= stage_tb)
      let stage_v_thr = 1e9 * (stage_m_tthr - t0)
      echo "t_thr_ns = $&stage_v_thr"
    else
      echo "stages.inc: the threshold crossing lies outside [t0, t0+10n]; no t_thr_ns"
    end
  else
    echo "stages.inc: the buffer's current does not reach the threshold after t0; no t_thr_ns"
  end
end
* ---- dout through half the supply --------------------------------------------
if $stage_godo = 1
  let stage_vd = v(x1.dout) - vddc/2
  meas tran stage_m_drest max stage_vd from=stage_ta to=t0
  set stage_h1 = "$?&stage_m_drest"
  if $stage_h1 = 0
    echo "stages.inc: dout's rest measure failed; no t_dout_ns"
    set stage_godo = 0
  end
end
if $stage_godo = 1
  if stage_m_drest ge 0
    echo "stages.inc: dout is not low at rest; no t_dout_ns"
    set stage_godo = 0
  end
end
if $stage_godo = 1
  meas tran stage_m_dpk max stage_vd from=t0 to=stage_tb
  set stage_h1 = "$?&stage_m_dpk"
  if $stage_h1 = 0
    echo "stages.inc: dout's window measure failed; no t_dout_ns"
    set stage_godo = 0
  end
end
if $stage_godo = 1
  if stage_m_dpk le 0
    echo "stages.inc: dout stays below vdd/2 in [t0, t0+10n]; no t_dout_ns"
    set stage_godo = 0
  end
end
if $stage_godo = 1
  meas tran stage_m_tdout when stage_vd=0 rise=1 td=t0
  set stage_h1 = "$?&stage_m_tdout"
  if $stage_h1 = 1
    if (stage_m_tdout >= t0) & (stage_m_tdout <= stage_tb)
      let stage_v_dout = 1e9 * (stage_m_tdout - t0)
      echo "t_dout_ns = $&stage_v_dout"
    else
      echo "stages.inc: dout's rising half swing lies outside [t0, t0+10n]; no t_dout_ns"
    end
  else
    echo "stages.inc: dout does not rise through vdd/2 after t0; no t_dout_ns"
  end
end
unset stage_go stage_goth stage_godo stage_have stage_h1
.endc
