* ==============================================================================
* thr.inc -- channel threshold by bisection on charge (thr bench)
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* reads      thr_pwl         string variable: the pwl vector of the deck's
*                            pulse source, e.g. "@i.xsens.x1.iav[pwl]"
*            thr_pe0         vector (.csparam): the pe that source was
*                            parsed at; each step scales the pwl's values
*                            (not its times) by pe / thr_pe0 with alter,
*                            so the circuit is parsed once; the parsed
*                            pwl is put back last
*            thr_code        vector (.csparam): the DAC code, 0 to 63
*            t0              .param t0=5n and .csparam t0={t0} (s)
*            v(outp) v(outn) top-level nodes
*            thr_step        string variables (e.g. 50p, 15n): each step
*            thr_stop        runs "tran $thr_step $thr_stop" itself,
*                            covering [t0-5n, t0+10n] (checked)
* fired      vd = v(outp)-v(outn); rest: max over [t0-5n, t0] < -50 mV,
*            and a zero crossing after the charge's arrival: max over
*            the window [t0, t0+10n] > 0 (func's and mc's window)
* rest high  a step whose rest is not low has no threshold to find:
*            a plain line, no figures (the channel rests fired)
* bracket    fixed ends, not taken from the code: 0.02 PE must not fire
*            and 2.6 PE must; 2.6 unfired widens it once to 2.6 to
*            5.2 PE; then 8 bisection steps (final bracket 0.010 PE
*            wide): a step that fires moves the upper end down to it,
*            else the lower end up to it
* prints     thr_pe = X       middle of the final bracket
*            thr_err_pe = X   thr_pe - code/32
*            code = N         the code read
*            thr_lo_pe = X    final bracket, lower end
*            thr_hi_pe = X    final bracket, upper end
*            all five only when every step measured
*            thr.inc: ...     a plain line per step
*            thr_m_*          the meas lines
* no figure  a missing input, a pwl with an odd count or no non-zero
*            value, a code outside 0..63, the low end fired, neither
*            upper end fired, a rest not low, a step that did not
*            measure or an alter that did not take: a plain line
*            saying why (a thr_pwl naming no device is an ngspice
*            error: void run)
* plots      each transient's plot destroyed once read
.control
set num_threads=1
* ---- settings ----------------------------------------------------------------
set thr_end_lo  = 0.02
set thr_end_hi  = 2.6
set thr_end_wid = 5.2
set thr_nsteps  = 8
* ---- inputs ------------------------------------------------------------------
set thr_go = 1
if $?thr_step = 0
  echo "thr.inc: the deck sets no variable thr_step; no figures"
  set thr_go = 0
end
if $?thr_stop = 0
  echo "thr.inc: the deck sets no variable thr_stop; no figures"
  set thr_go = 0
end
set thr_have = "$?&t0"
if $thr_have = 0
  echo "thr.inc: no vector t0 (the deck needs a .csparam of t0); no figures"
  set thr_go = 0
end
set thr_have = "$?&thr_pe0"
if $thr_have = 0
  echo "thr.inc: no vector thr_pe0 (the deck needs a .csparam of it); no figures"
  set thr_go = 0
end
set thr_have = "$?&thr_code"
if $thr_have = 0
  echo "thr.inc: no vector thr_code (the deck needs a .csparam of it); no figures"
  set thr_go = 0
end
if $?thr_pwl = 0
  echo "thr.inc: the deck sets no variable thr_pwl; no figures"
  set thr_go = 0
end
if $thr_go = 1
  let thr_x = thr_code - floor(thr_code)
  if (thr_code lt 0) | (thr_code gt 63) | (thr_x ne 0)
    echo "thr.inc: thr_code is not a code of 0 to 63; no figures"
    set thr_go = 0
  end
  if thr_pe0 le 0
    echo "thr.inc: thr_pe0 is not positive; no figures"
    set thr_go = 0
  end
  unlet thr_x
end
* ---- pulse source ------------------------------------------------------------
* thr_w0 the parsed pwl, thr_odd 1 on its values, 0 on its times
if $thr_go = 1
  let thr_w0 = $thr_pwl
  set thr_have = "$?&thr_w0"
  if $thr_have = 0
    echo "thr.inc: $thr_pwl gives no vector; no figures"
    set thr_go = 0
  end
end
if $thr_go = 1
  let thr_x   = length(thr_w0)
  let thr_odd = vector(thr_x) - 2*floor(vector(thr_x)/2)
  let thr_y   = thr_x - 2*floor(thr_x/2)
  if (thr_x < 4) | (thr_y > 0)
    echo "thr.inc: $thr_pwl holds $&thr_x numbers, not time-value pairs; no figures"
    set thr_go = 0
  end
  let thr_y = vecmax(abs(thr_w0*thr_odd))
  if thr_y = 0
    echo "thr.inc: $thr_pwl has no non-zero value; no figures"
    set thr_go = 0
  end
  unlet thr_x thr_y
end
* ---- steps -------------------------------------------------------------------
* thr_state  1 run the low end    2 run the high end
*            3 run the widened end    5 bisect    9 stop
* thr_nbis   bisection steps done
* thr_lo     bracket, lower end
* thr_hi     bracket, upper end
set thr_state = 1
set thr_nbis  = 0
set thr_lo    = 0
set thr_hi    = 0
set thr_same  = 0
if $thr_go = 0
  set thr_state = 9
end
while $thr_state < 9
  set thr_s = $thr_state
  if $thr_s = 1
    set thr_pe = $thr_end_lo
  end
  if $thr_s = 2
    set thr_pe = $thr_end_hi
  end
  if $thr_s = 3
    set thr_pe = $thr_end_wid
  end
  if $thr_s = 5
    let thr_x = ($thr_lo + $thr_hi) / 2
    set thr_pe = "$&thr_x"
    unlet thr_x
  end
  * ---- one transient at pe = thr_pe ------------------------------------------
  * leaves thr_ok, thr_f (0|1), thr_vf (mV)
  set thr_ok = 1
  set thr_prev = "$curplot"
  unlet thr_w thr_wr thr_dw
  let thr_w = thr_w0 * (1 + thr_odd*($thr_pe/thr_pe0 - 1))
  alter $thr_pwl = [ $&thr_w ]
  * the source must now hold the scaled pwl (6 digits as written)
  let thr_wr = $thr_pwl
  let thr_dw = vecmax(abs(thr_wr - thr_w) / (abs(thr_w) + 1e-30))
  if thr_dw gt 1e-5
    echo "thr.inc: the alter of $thr_pwl to pe $thr_pe did not take"
    set thr_ok = 0
    set thr_same = 0
  end
  if $thr_ok = 1
    tran $thr_step $thr_stop
    * a transient that made no new plot must not be read from the old one
    strcmp thr_same $curplot $thr_prev
    if $thr_same = 0
      echo "thr.inc: pe $thr_pe made no transient plot"
      set thr_ok = 0
    end
  end
  if $thr_ok = 1
    set thr_have = "$?&time"
    if $thr_have = 0
      echo "thr.inc: pe $thr_pe made no transient plot"
      set thr_ok = 0
    end
  end
  if $thr_ok = 1
    * no value of an earlier step may survive into this one
    unlet thr_m_rest thr_m_fire thr_vd thr_ta thr_tb thr_tbeg thr_tend thr_v
    let thr_ta   = t0 - 5e-9
    let thr_tb   = t0 + 10e-9
    let thr_tbeg = vecmin(time)
    let thr_tend = vecmax(time)
    * a max over a window outside the data returns 0 and "succeeds"
    if (thr_ta < thr_tbeg) | (thr_tb > thr_tend * (1 + 1e-9))
      echo "thr.inc: the transient does not cover t0-5n to t0+10n"
      set thr_ok = 0
    end
  end
  if $thr_ok = 1
    let thr_vd = v(outp) - v(outn)
    meas tran thr_m_rest max thr_vd from=thr_ta to=t0
    meas tran thr_m_fire max thr_vd from=t0 to=thr_tb
    set thr_h1 = "$?&thr_m_rest"
    set thr_h2 = "$?&thr_m_fire"
    if ($thr_h1 = 0) | ($thr_h2 = 0)
      echo "thr.inc: a window measure did not succeed at pe $thr_pe"
      set thr_ok = 0
    end
  end
  if $thr_ok = 1
    let thr_v = 1000 * thr_m_rest
    set thr_vr = "$&thr_v"
    let thr_v = 1000 * thr_m_fire
    set thr_vf = "$&thr_v"
    if thr_m_rest gt -0.05
      echo "thr.inc: pe $thr_pe: the output does not rest low (rest max $thr_vr mV)"
      set thr_ok = 0
    end
  end
  if $thr_ok = 1
    if thr_m_fire gt 0
      set thr_f = 1
    else
      set thr_f = 0
    end
    echo "thr.inc: step at pe $thr_pe fired $thr_f, rest max $thr_vr mV, window max $thr_vf mV"
  end
  * free the transient that was read (never the deck's own plots)
  if $thr_same = 1
    destroy $curplot
  end
  set thr_same = 0
  * ---- next state ------------------------------------------------------------
  if $thr_ok = 0
    echo "thr.inc: stopped at pe $thr_pe; no figures"
    set thr_state = 9
    set thr_s = 0
  end
  if $thr_s = 1
    if $thr_f = 1
      echo "thr.inc: the low end $thr_end_lo PE fires: no bracket, no figures"
      set thr_state = 9
    else
      set thr_state = 2
    end
  end
  if $thr_s = 2
    if $thr_f = 1
      set thr_lo = $thr_end_lo
      set thr_hi = $thr_end_hi
      set thr_state = 5
    else
      set thr_state = 3
    end
  end
  if $thr_s = 3
    if $thr_f = 1
      set thr_lo = $thr_end_hi
      set thr_hi = $thr_end_wid
      set thr_state = 5
    else
      echo "thr.inc: not fired at $thr_end_hi or $thr_end_wid PE: no bracket, no figures"
      set thr_state = 9
    end
  end
  if $thr_s = 5
    if $thr_f = 1
      set thr_hi = $thr_pe
    else
      set thr_lo = $thr_pe
    end
    let thr_x = $thr_nbis + 1
    set thr_nbis = "$&thr_x"
    unlet thr_x
    if $thr_nbis >= $thr_nsteps
      set thr_state = 9
    end
  end
end
* ---- parsed pulse back --------------------------------------------------------
if $thr_go = 1
  alter $thr_pwl = [ $&thr_w0 ]
end
* ---- threshold ---------------------------------------------------------------
if $thr_nbis = $thr_nsteps
  let thr_x = ($thr_lo + $thr_hi) / 2
  let thr_e = thr_x - thr_code/32
  let thr_c = thr_code
  echo "thr.inc: final bracket $thr_lo to $thr_hi PE"
  echo "thr_pe = $&thr_x"
  echo "thr_err_pe = $&thr_e"
  echo "code = $&thr_c"
  echo "thr_lo_pe = $thr_lo"
  echo "thr_hi_pe = $thr_hi"
  unlet thr_x thr_e thr_c
end
.endc
