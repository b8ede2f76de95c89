* ==============================================================================
* tian.inc -- loop gain by double injection (Tian; Middlebrook)
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* loop break  at a kit resistor R (an rsil inside the block) between node A
*             (driving side) and node B (driven side); no ideal source
*             inside the circuit
* deck holds  Iv <A> <B> dc 0 ac 0    current source from A to B: the Norton
*                                     equivalent of a series voltage V = Iv*R
*                                     on the B side of R
*             Ii 0 <B> dc 0 ac 0      shunt current injected into B
*             (no other AC source may be non-zero while this file runs)
* reads       tian_a tian_b           node names A and B (may be hierarchical,
*                                     e.g. x1.xbuf.ga); v(A), v(B) saved
*             tian_r                  vector, R in ohm, visible when this file
*                                     starts (the deck measures it on a twin
*                                     rsil of the same size at the same corner)
*             tian_fstart tian_fstop  sweep ends (Hz)
*             tian_ppd                points per decade
* prints      pm_deg = 180 + phase of T at the crossing (deg)
*             fc_mhz = crossover frequency (MHz)
* no figure   |T| never crosses 1 in the sweep, or inputs missing: a plain
*             line saying so, no pm_deg / fc_mhz
*             a sweep not starting near the positive real axis of T
*             (Re T > 0, |T| > 1): no pm_deg
* leaves      both sources at ac 0; the deck's units setting restored
*             (phases in radians while this file runs)
* ---- method ------------------------------------------------------------------
* Signs.  With the Norton source Iv = V/R pushed from A into B, the branch A-R-B
* carries (vA - vB + V)/R: it is R in series with V, V raising the B end.  So
* the return side of V (toward R and A) sits at v(B) - V, the forward side
* (into the loop's input at B) at v(B), and
*   Tv = -(v(B) - V) / v(B)                (run 1: Iv ac 1/R, so V = 1; Ii ac 0)
* The shunt current Ii enters B; i_return = (vA - vB)/R arrives from the
* driving side through R, and i_forward = i_return + Ii goes into B's side:
*   Ti = -i_return / i_forward             (run 2: Iv ac 0, Ii ac 1)
*   T  = (Tv*Ti - 1) / (Tv + Ti + 2)       (1/(1+T) = 1/(1+Tv) + 1/(1+Ti))
* For a negative-feedback loop T > 0 at low frequency.
* Phase: principal value at tian_fstart, then unwrapped point by point (cph).
* The first falling crossing of |T| = 1 is interpolated linearly in
* log f against log |T| (and the phase linearly in log f).
.control
set num_threads=1
* ---- inputs ------------------------------------------------------------------
set tian_go = 1
if $?tian_a = 0
  echo "tian.inc: the deck sets no variable tian_a; no figures"
  set tian_go = 0
end
if $?tian_b = 0
  echo "tian.inc: the deck sets no variable tian_b; no figures"
  set tian_go = 0
end
if $?tian_fstart = 0
  echo "tian.inc: the deck sets no variable tian_fstart; no figures"
  set tian_go = 0
end
if $?tian_fstop = 0
  echo "tian.inc: the deck sets no variable tian_fstop; no figures"
  set tian_go = 0
end
if $?tian_ppd = 0
  echo "tian.inc: the deck sets no variable tian_ppd; no figures"
  set tian_go = 0
end
set tian_have = "$?&tian_r"
if $tian_have = 0
  echo "tian.inc: no vector tian_r (R of the break resistor, ohm); no figures"
  set tian_go = 0
end
if $tian_go = 1
  * keep R as a number: the ac plots below cannot see the deck's plot
  set tian_rs = "$&tian_r"
  if $tian_rs <= 0
    echo "tian.inc: tian_r is not positive; no figures"
    set tian_go = 0
  end
end
* phases in radians while this file runs
set tian_units = 0
if $?units
  set tian_units = 1
  set tian_units_was = $units
  unset units
end
if $tian_go = 1
  * ---- run 1: series voltage V = Iv*R ----------------------------------------
  * through the Norton source
  let tian_x = 1 / $tian_rs
  set tian_ivs = "$&tian_x"
  unlet tian_x
  alter Ii acmag = 0
  alter Iv acmag = $tian_ivs
  set tian_prev = "$curplot"
  ac dec $tian_ppd $tian_fstart $tian_fstop
  strcmp tian_same $curplot $tian_prev
  set tian_have = "$?&frequency"
  if ($tian_same = 0) | ($tian_have = 0)
    echo "tian.inc: the first ac analysis made no plot; no figures"
    set tian_go = 0
  end
end
if $tian_go = 1
  set tian_p1 = "$curplot"
  * V as applied: the string value of Iv times R
  let tian_v = $tian_ivs * $tian_rs
  let tian_vb1 = v($tian_b)
  let tian_tv = -(tian_vb1 - tian_v) / tian_vb1
  * ---- run 2: shunt current into B -------------------------------------------
  alter Iv acmag = 0
  alter Ii acmag = 1
  set tian_prev = "$curplot"
  ac dec $tian_ppd $tian_fstart $tian_fstop
  strcmp tian_same $curplot $tian_prev
  set tian_have = "$?&frequency"
  if ($tian_same = 0) | ($tian_have = 0)
    echo "tian.inc: the second ac analysis made no plot; no figures"
    set tian_go = 0
  end
end
* ---- loop gain ---------------------------------------------------------------
if $tian_go = 1
  let tian_ir = (v($tian_a) - v($tian_b)) / $tian_rs
  let tian_ti = -tian_ir / (tian_ir + 1)
  let tian_tv2 = {$tian_p1}.tian_tv
  let tian_t = (tian_tv2 * tian_ti - 1) / (tian_tv2 + tian_ti + 2)
  let tian_m = mag(tian_t)
  let tian_ph = cph(tian_t)
  let tian_f = real(frequency)
  let tian_n = length(tian_m)
  * the sweep must start on the loop's low-frequency side
  let tian_m0 = tian_m[0]
  let tian_ph0 = tian_ph[0] * 180 / pi
  if real(tian_t[0]) <= 0
    echo "tian.inc: at fstart T has phase $&tian_ph0 deg, not positive: positive feedback, or a sweep that starts above the loop's poles; no pm_deg"
    set tian_go = 0
  end
  if tian_m0 <= 1
    echo "tian.inc: |T| at fstart is $&tian_m0, not above 1: it never crosses unity from above in the sweep; no pm_deg"
    set tian_go = 0
  end
end
* ---- crossover and margin ----------------------------------------------------
if $tian_go = 1
  * first falling crossing of |T| = 1
  let tian_k = 0
  let tian_kc = -1
  while tian_k < tian_n - 1
    let tian_k = tian_k + 1
    if (tian_kc < 0) & (tian_m[tian_k - 1] >= 1) & (tian_m[tian_k] < 1)
      let tian_kc = tian_k
    end
  end
  if tian_kc < 0
    echo "tian.inc: |T| stays above 1 from fstart to fstop, it never crosses unity in the sweep; no pm_deg"
    set tian_go = 0
  end
end
if $tian_go = 1
  let tian_i1 = tian_kc - 1
  let tian_lm1 = ln(tian_m[tian_i1])
  let tian_lm2 = ln(tian_m[tian_kc])
  let tian_lf1 = ln(tian_f[tian_i1])
  let tian_lf2 = ln(tian_f[tian_kc])
  let tian_u = -tian_lm1 / (tian_lm2 - tian_lm1)
  let tian_fc = exp(tian_lf1 + tian_u * (tian_lf2 - tian_lf1))
  let tian_phc = tian_ph[tian_i1] + tian_u * (tian_ph[tian_kc] - tian_ph[tian_i1])
  let tian_pm = 180 + tian_phc * 180 / pi
  let tian_fcm = tian_fc / 1e6
  echo "pm_deg = $&tian_pm"
  echo "fc_mhz = $&tian_fcm"
  * a later crossing back above unity is worth a look
  let tian_k = tian_kc
  let tian_more = 0
  while tian_k < tian_n - 1
    let tian_k = tian_k + 1
    if (tian_m[tian_k - 1] < 1) & (tian_m[tian_k] >= 1)
      let tian_more = 1
    end
  end
  if tian_more > 0
    echo "tian.inc: note, |T| rises above 1 again later in the sweep"
  end
end
* ---- restore -----------------------------------------------------------------
* leave the probes silent
alter Iv acmag = 0
alter Ii acmag = 0
if $tian_units = 1
  set units = $tian_units_was
end
.endc
