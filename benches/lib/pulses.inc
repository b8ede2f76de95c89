* ==============================================================================
* pulses.inc -- output pulses after one event (tail bench, F8)
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* reads      t0              vector (.csparam), charge arrival (s)
*            v(outp) v(outn) top-level nodes, the differential output
*            current plot    finished transient over [t0-10n, t0+70n]
* counts     vd = v(outp)-v(outn) over [t0-10n, t0+70n], a Schmitt
*            count: one pulse each time vd passes +50 mV after it was
*            last below -50 mV
* prints     vstart_mv  vd at t0-10n   low:        < -50 mV
*            vend_mv    max over [t0+65n, t0+70n]  low again: < -50 mV
*            pulses     the count (only when start and end are low)
* no figure  no t0, window not covered, a measure failed, or the
*            output not low at either end: a plain line saying why
.control
* ---- inputs ------------------------------------------------------------------
unlet pc_m_start pc_m_end pc_vd pc_t pc_i pc_n pc_lo pc_cnt pc_ta pc_tb pc_tc
unlet pc_start_mv pc_end_mv
set pc_go = 1
set pc_have = "$?&t0"
if $pc_have = 0
  echo "pulses.inc: no vector t0; no figures"
  set pc_go = 0
end
if $pc_go = 1
  let pc_ta = t0 - 10e-9
  let pc_tb = t0 + 70e-9
  let pc_tc = t0 + 65e-9
  if (pc_ta < vecmin(time)) | (pc_tb > vecmax(time) * (1 + 1e-9))
    echo "pulses.inc: the transient does not cover t0-10n to t0+70n; no figures"
    set pc_go = 0
  end
end
* ---- ends of the window ------------------------------------------------------
if $pc_go = 1
  let pc_vd = v(outp) - v(outn)
  meas tran pc_m_start find pc_vd at=pc_ta
  meas tran pc_m_end max pc_vd from=pc_tc to=pc_tb
  set pc_h1 = "$?&pc_m_start"
  set pc_h2 = "$?&pc_m_end"
  if ($pc_h1 = 1) & ($pc_h2 = 1)
    let pc_start_mv = 1000 * pc_m_start
    let pc_end_mv = 1000 * pc_m_end
    echo "vstart_mv = $&pc_start_mv"
    echo "vend_mv = $&pc_end_mv"
    if (pc_m_start > -0.05) | (pc_m_end > -0.05)
      echo "pulses.inc: the output is not low at both ends of the window; no count"
      set pc_go = 0
    end
  else
    echo "pulses.inc: an end measure did not succeed; no figures"
    set pc_go = 0
  end
end
* ---- Schmitt count -----------------------------------------------------------
if $pc_go = 1
  let pc_t = time
  let pc_n = length(pc_t)
  let pc_i = 0
  let pc_lo = 1
  let pc_cnt = 0
  while pc_i < pc_n
    if (pc_t[pc_i] >= pc_ta) & (pc_t[pc_i] <= pc_tb)
      if (pc_lo = 1) & (pc_vd[pc_i] > 0.05)
        let pc_cnt = pc_cnt + 1
        let pc_lo = 0
      end
      if pc_vd[pc_i] < -0.05
        let pc_lo = 1
      end
    end
    let pc_i = pc_i + 1
  end
  echo "pulses = $&pc_cnt"
end
unset pc_go pc_have pc_h1 pc_h2
.endc
