* ==============================================================================
* mc.inc -- one mismatch sample's firing and threshold (mc bench, R6/R8)
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* reads      mc_pwl          string variable: the pwl vector of the deck's
*                            pulse source, e.g. "@i.xsens.x1.iav[pwl]"
*            mc_pe0          vector (.csparam): the pe that source was
*                            parsed at; each step scales the pwl's values
*                            (not its times) by pe / mc_pe0 with alter,
*                            so the circuit and its mismatch draw are
*                            parsed once; the parsed pwl is put back last
*            t0              .param t0=5n and .csparam t0={t0} (s)
*            v(outp) v(outn) top-level nodes
*            mc_step mc_stop string variables (e.g. 5p, 15n): each step
*                            runs "tran $mc_step $mc_stop" itself, at most
*                            15 ns (R8; longer prints a note), covering
*                            [t0-5n, t0+10n] (checked)
* fired      vd = v(outp)-v(outn); max over [t0-5n, t0]  < -50 mV
*                                  max over [t0, t0+10n] > +50 mV
*            (no return-to-low test here); every step, the bracket too
* quiet      the 0.3 PE figure alone (H5): max over [t0-5n, t0] < -50 mV
*            and max over [t0, t0+10n] < 0, i.e. a low rest and no zero
*            crossing in the window; anything else counts as fired
* prints     fires_1pe = 0|1    vfire1_mv = X   fire-window max at 1.0 PE
*            fires_0p3pe = 0|1  vfire03_mv = X  the same at 0.3 PE
*                               (1 unless quiet, 0 only when quiet)
*            thr_pe = X         middle of the final bracket, only when
*                               all steps measured
*            mc.inc: ...        a plain line per step
*            mc_m_*             the meas lines
* no figure  no mc_step, mc_stop, mc_pwl, mc_pe0 or t0, or a pwl with an
*            odd count or no non-zero value: a plain line, no figures
*            no bracket, or a step that did not measure, or an alter
*            that did not take: a plain line saying why and no thr_pe
*            (an mc_pwl naming no device is an ngspice error: void run)
* seed       the tool's: no setseed here
* plots      each transient's plot destroyed once read
.control
set num_threads=1
* ---- inputs ------------------------------------------------------------------
set mc_go = 1
if $?mc_step = 0
  echo "mc.inc: the deck sets no variable mc_step; no figures"
  set mc_go = 0
end
if $?mc_stop = 0
  echo "mc.inc: the deck sets no variable mc_stop; no figures"
  set mc_go = 0
end
if $mc_go = 1
  * R8: each transient at most 15 ns (a note only; the figures still hold)
  let mc_x = $mc_stop
  if mc_x > 15.0001e-9
    echo "mc.inc: note, mc_stop is $mc_stop, longer than the 15 ns budget of R8"
  end
  unlet mc_x
end
set mc_have = "$?&t0"
if $mc_have = 0
  echo "mc.inc: no vector t0 (the deck needs a .csparam of t0); no figures"
  set mc_go = 0
end
set mc_have = "$?&mc_pe0"
if $mc_have = 0
  echo "mc.inc: no vector mc_pe0 (the deck needs a .csparam of it); no figures"
  set mc_go = 0
end
if $?mc_pwl = 0
  echo "mc.inc: the deck sets no variable mc_pwl; no figures"
  set mc_go = 0
end
* ---- pulse source ------------------------------------------------------------
* mc_w0 the parsed pwl, mc_odd 1 on its values, 0 on its times
if $mc_go = 1
  let mc_w0 = $mc_pwl
  set mc_have = "$?&mc_w0"
  if $mc_have = 0
    echo "mc.inc: $mc_pwl gives no vector; no figures"
    set mc_go = 0
  end
end
if $mc_go = 1
  let mc_x   = length(mc_w0)
  let mc_odd = vector(mc_x) - 2*floor(vector(mc_x)/2)
  let mc_y   = mc_x - 2*floor(mc_x/2)
  if (mc_x < 4) | (mc_y > 0)
    echo "mc.inc: $mc_pwl holds $&mc_x numbers, not time-value pairs; no figures"
    set mc_go = 0
  end
  let mc_y = vecmax(abs(mc_w0*mc_odd))
  if mc_y = 0
    echo "mc.inc: $mc_pwl has no non-zero value; no figures"
    set mc_go = 0
  end
  if mc_pe0 le 0
    echo "mc.inc: mc_pe0 is not positive; no figures"
    set mc_go = 0
  end
  unlet mc_x mc_y
end
* ---- steps -------------------------------------------------------------------
* pe = 1.0, then 0.3: they bracket the threshold
* neither fired: one run at 2.0 (bracket 1.0 to 2.0)
* both fired: one run at 0.05 (bracket 0.05 to 0.3)
* then five bisection steps on pe inside the bracket: a step that fires
* moves the upper end down to it, else the lower end up to it
* mc_state  1 run 1.0 PE   2 run 0.3 PE   3 run 2.0 PE   4 run 0.05 PE
*           5 bisect       9 stop
* mc_nbis   bisection steps done
* mc_lo     bracket, lower end
* mc_hi     bracket, upper end
set mc_state = 1
set mc_nbis  = 0
set mc_lo    = 0
set mc_hi    = 0
if $mc_go = 0
  set mc_state = 9
end
while $mc_state < 9
  set mc_s = $mc_state
  if $mc_s = 1
    set mc_pe = 1.0
  end
  if $mc_s = 2
    set mc_pe = 0.3
  end
  if $mc_s = 3
    set mc_pe = 2.0
  end
  if $mc_s = 4
    set mc_pe = 0.05
  end
  if $mc_s = 5
    let mc_x = ($mc_lo + $mc_hi) / 2
    set mc_pe = "$&mc_x"
    unlet mc_x
  end
  * ---- one transient at pe = mc_pe -------------------------------------------
  * leaves mc_ok, mc_f (0|1), mc_vf (mV)
  set mc_ok = 1
  set mc_prev = "$curplot"
  unlet mc_w mc_wr mc_dw
  let mc_w = mc_w0 * (1 + mc_odd*($mc_pe/mc_pe0 - 1))
  alter $mc_pwl = [ $&mc_w ]
  * the source must now hold the scaled pwl (6 digits as written)
  let mc_wr = $mc_pwl
  let mc_dw = vecmax(abs(mc_wr - mc_w) / (abs(mc_w) + 1e-30))
  if mc_dw > 1e-5
    echo "mc.inc: the alter of $mc_pwl to pe $mc_pe did not take"
    set mc_ok = 0
    set mc_same = 0
  end
  if $mc_ok = 1
    tran $mc_step $mc_stop
    * a transient that made no new plot must not be read from the old one
    strcmp mc_same $curplot $mc_prev
    if $mc_same = 0
      echo "mc.inc: pe $mc_pe made no transient plot"
      set mc_ok = 0
    end
  end
  if $mc_ok = 1
    set mc_have = "$?&time"
    if $mc_have = 0
      echo "mc.inc: pe $mc_pe made no transient plot"
      set mc_ok = 0
    end
  end
  if $mc_ok = 1
    * no value of an earlier step may survive into this one
    unlet mc_m_rest mc_m_fire mc_vd mc_ta mc_tb mc_tbeg mc_tend mc_v
    let mc_ta   = t0 - 5e-9
    let mc_tb   = t0 + 10e-9
    let mc_tbeg = vecmin(time)
    let mc_tend = vecmax(time)
    if (mc_ta < mc_tbeg) | (mc_tb > mc_tend * (1 + 1e-9))
      echo "mc.inc: the transient does not cover t0-5n to t0+10n"
      set mc_ok = 0
    end
  end
  if $mc_ok = 1
    let mc_vd = v(outp) - v(outn)
    meas tran mc_m_rest max mc_vd from=mc_ta to=t0
    meas tran mc_m_fire max mc_vd from=t0 to=mc_tb
    set mc_h1 = "$?&mc_m_rest"
    set mc_h2 = "$?&mc_m_fire"
    if ($mc_h1 = 0) | ($mc_h2 = 0)
      echo "mc.inc: a window measure did not succeed at pe $mc_pe"
      set mc_ok = 0
    end
  end
  if $mc_ok = 1
    if (mc_m_rest < -0.05) & (mc_m_fire > 0.05)
      set mc_f = 1
    else
      set mc_f = 0
    end
    * quiet: low rest, no zero crossing (a window max, always measured)
    if (mc_m_rest < -0.05) & (mc_m_fire < 0)
      set mc_q = 1
    else
      set mc_q = 0
    end
    let mc_v = 1000 * mc_m_fire
    set mc_vf = "$&mc_v"
    echo "mc.inc: step at pe $mc_pe fired $mc_f, quiet $mc_q, fire-window max $mc_vf mV"
  end
  * free the transient that was read (never the deck's own plots)
  if $mc_same = 1
    destroy $curplot
  end
  * ---- next state ------------------------------------------------------------
  if $mc_ok = 0
    echo "mc.inc: stopped at pe $mc_pe; no further figures"
    set mc_state = 9
    set mc_s = 0
  end
  if $mc_s = 1
    echo "fires_1pe = $mc_f"
    echo "vfire1_mv = $mc_vf"
    set mc_f1 = $mc_f
    set mc_state = 2
  end
  if $mc_s = 2
    * the row's figure from the quiet test; the bracket from the firing one
    if $mc_q = 1
      echo "fires_0p3pe = 0"
    else
      echo "fires_0p3pe = 1"
    end
    echo "vfire03_mv = $mc_vf"
    set mc_f03 = $mc_f
    if ($mc_f1 = 1) & ($mc_f03 = 0)
      set mc_lo = 0.3
      set mc_hi = 1.0
      set mc_state = 5
    end
    if ($mc_f1 = 0) & ($mc_f03 = 0)
      set mc_state = 3
    end
    if ($mc_f1 = 1) & ($mc_f03 = 1)
      set mc_state = 4
    end
    if ($mc_f1 = 0) & ($mc_f03 = 1)
      echo "mc.inc: 0.3 PE fired but 1.0 PE did not; no bracket, no thr_pe"
      set mc_state = 9
    end
  end
  if $mc_s = 3
    if $mc_f = 1
      set mc_lo = 1.0
      set mc_hi = 2.0
      set mc_state = 5
    else
      echo "mc.inc: not fired at 0.3, 1.0 or 2.0 PE; no bracket, no thr_pe"
      set mc_state = 9
    end
  end
  if $mc_s = 4
    if $mc_f = 0
      set mc_lo = 0.05
      set mc_hi = 0.3
      set mc_state = 5
    else
      echo "mc.inc: fired at 0.05, 0.3 and 1.0 PE; no bracket, no thr_pe"
      set mc_state = 9
    end
  end
  if $mc_s = 5
    if $mc_f = 1
      set mc_hi = $mc_pe
    else
      set mc_lo = $mc_pe
    end
    let mc_x = $mc_nbis + 1
    set mc_nbis = "$&mc_x"
    unlet mc_x
    if $mc_nbis >= 5
      set mc_state = 9
    end
  end
end
* ---- parsed pulse back --------------------------------------------------------
if $mc_go = 1
  alter $mc_pwl = [ $&mc_w0 ]
end
* ---- threshold ---------------------------------------------------------------
if $mc_nbis = 5
  let mc_x = ($mc_lo + $mc_hi) / 2
  echo "mc.inc: final bracket $mc_lo to $mc_hi PE"
  echo "thr_pe = $&mc_x"
  unlet mc_x
end
.endc
