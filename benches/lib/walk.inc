* ==============================================================================
* walk.inc -- delay at 1/2/4 PE and its spread (walk bench)
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* reads      pe                  .param; set here by alterparam pe = 1, 2, 4
*                                and reset, left at 4
*            t0                  .param t0=... and .csparam t0={t0} (s)
*            v(outp) v(outn)     top-level nodes
*            walk_step walk_stop string variables (e.g. 5p, 20n): this file
*                                runs "tran $walk_step $walk_stop" itself,
*                                covering [t0-5n, t0+10n] (checked)
* each pe    as in delay.inc: fired from window maxima of vd = v(outp)-v(outn)
*            (max over [t0-5n, t0] < -50 mV, max over [t0, t0+10n] > +50 mV);
*            only if fired, the first rising zero crossing after t0
* prints     delay1_ns delay2_ns delay4_ns   crossing - t0 (ns), each pe that
*                                            fired and measured
*            walk_ns                         largest minus smallest, only if
*                                            all three did
*            walk_m_*                        the meas lines
* no figure  a pe that did not fire or measure: a plain line saying so
*            no walk_step, walk_stop or t0: a plain line, no figures
* plots      each transient's plot destroyed once read
.control
set num_threads=1
* ---- inputs ------------------------------------------------------------------
set walk_go = 1
if $?walk_step = 0
  echo "walk.inc: the deck sets no variable walk_step; no figures"
  set walk_go = 0
end
if $?walk_stop = 0
  echo "walk.inc: the deck sets no variable walk_stop; no figures"
  set walk_go = 0
end
set walk_have = "$?&t0"
if $walk_have = 0
  echo "walk.inc: no vector t0 (the deck needs a .csparam of t0); no figures"
  set walk_go = 0
end
* ---- one transient per pe ----------------------------------------------------
* pe values that gave a delay
set walk_n = 0
if $walk_go = 1
  foreach walk_pe 1 2 4
    set walk_ok = 1
    set walk_prev = "$curplot"
    alterparam pe = $walk_pe
    reset
    tran $walk_step $walk_stop
    * a transient that made no new plot must not be read from the old one
    strcmp walk_same $curplot $walk_prev
    if $walk_same = 0
      echo "walk.inc: pe $walk_pe made no transient plot; no figure for it"
      set walk_ok = 0
    end
    if $walk_ok = 1
      set walk_have = "$?&time"
      if $walk_have = 0
        echo "walk.inc: pe $walk_pe made no transient plot; no figure for it"
        set walk_ok = 0
      end
    end
    if $walk_ok = 1
      * no value of an earlier step may survive into this one
      unlet walk_m_rest walk_m_fire walk_m_cross walk_vd walk_v_ns
      unlet walk_ta walk_tb walk_tbeg walk_tend
      let walk_ta   = t0 - 5e-9
      let walk_tb   = t0 + 10e-9
      let walk_tbeg = vecmin(time)
      let walk_tend = vecmax(time)
      if (walk_ta < walk_tbeg) | (walk_tb > walk_tend * (1 + 1e-9))
        echo "walk.inc: the transient does not cover t0-5n to t0+10n; no figure for pe $walk_pe"
        set walk_ok = 0
      end
    end
    if $walk_ok = 1
      let walk_vd = v(outp) - v(outn)
      meas tran walk_m_rest max walk_vd from=walk_ta to=t0
      meas tran walk_m_fire max walk_vd from=t0 to=walk_tb
      set walk_h1 = "$?&walk_m_rest"
      set walk_h2 = "$?&walk_m_fire"
      if ($walk_h1 = 0) | ($walk_h2 = 0)
        echo "walk.inc: a window measure did not succeed at pe $walk_pe; no figure for it"
        set walk_ok = 0
      end
    end
    if $walk_ok = 1
      if (walk_m_rest < -0.05) & (walk_m_fire > 0.05)
        meas tran walk_m_cross when walk_vd=0 rise=1 td=t0
        set walk_h3 = "$?&walk_m_cross"
        if $walk_h3 = 0
          echo "walk.inc: no rising zero crossing after t0 at pe $walk_pe; no figure for it"
          set walk_ok = 0
        end
      else
        echo "walk.inc: pe $walk_pe did not fire (window maxima in the walk_m_ lines); no figure for it"
        set walk_ok = 0
      end
    end
    if $walk_ok = 1
      if (walk_m_cross < t0) | (walk_m_cross > walk_tb)
        echo "walk.inc: the rising crossing at pe $walk_pe lies outside the fire window; no figure for it"
        set walk_ok = 0
      end
    end
    if $walk_ok = 1
      let walk_v_ns = 1e9 * (walk_m_cross - t0)
      echo "delay{$walk_pe}_ns = $&walk_v_ns"
      set walk_d$walk_pe = "$&walk_v_ns"
      let walk_k = $walk_n + 1
      set walk_n = "$&walk_k"
    end
    * free the transient that was read (never the deck's own plots)
    if $walk_same = 1
      destroy $curplot
    end
  end
end
* ---- spread ------------------------------------------------------------------
if $walk_go = 1
  if $walk_n = 3
    * the plot now current may be any; these are plain numbers
    let walk_lo = $walk_d1
    let walk_hi = $walk_d1
    if $walk_d2 < walk_lo
      let walk_lo = $walk_d2
    end
    if $walk_d4 < walk_lo
      let walk_lo = $walk_d4
    end
    if $walk_d2 > walk_hi
      let walk_hi = $walk_d2
    end
    if $walk_d4 > walk_hi
      let walk_hi = $walk_d4
    end
    let walk_w = walk_hi - walk_lo
    echo "walk_ns = $&walk_w"
    unlet walk_lo walk_hi walk_w walk_k
  else
    echo "walk.inc: $walk_n of the three pe values gave a delay; no walk_ns"
  end
end
unset walk_d1 walk_d2 walk_d4
.endc
