* ==============================================================================
* ipe.inc -- the 1-PE spike of the buffer's current (H6)
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* reads      t0              vector (.csparam), charge arrival (s)
*            i(v.x1.vam)     the buffer ammeter of lib/channel_m.inc
*            current plot    finished transient over [t0-5n, t0+10n]
* measures   base  average over [t0-5n, t0]
*            big   maximum over [t0, t0+10n] less base (always measures)
*            spike the first local maximum after t0 (below)
* prints     ipe_ua = (spike - base) in uA, and leaves vector ipe_ua
*            tpk_ns = the spike's time after t0 (ns)
* no figure  a measure failed, the window is not covered, no pulse, or
*            no local maximum inside the window
* ---- which peak --------------------------------------------------------------
* In range B the buffer's response is a fast spike (peak 1.5 to 2 ns
* after t0) on a ~14 ns tail, and the discriminator's trip kicks isum
* near 2.7 ns; the tail or the kick may stand higher than the spike at
* a slow corner, so a window maximum can read the wrong part.  A short
* window would have to move with the corner; the first local maximum
* does not.  The spike is the first sample after t0 that
*   stands at least ipe_fh (1/4) of big above base   not a rest wiggle
*   and after which the current falls ipe_fp (2%)    not a gear ripple
*   of big below it, before t0+10n                   (ripple is nA)
* Its height is then the running maximum up to that fall.
.control
unlet ipe_m_base ipe_m_peak ipe_ua ipe_ta ipe_tb ipe_tpk_ns
unlet ipe_i ipe_big ipe_k ipe_n ipe_t ipe_v ipe_vm ipe_tm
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
  if ($ipe_h1 = 0) | ($ipe_h2 = 0)
    echo "ipe.inc: the ammeter measures failed; no ipe_ua"
    set ipe_go = 0
  end
end
if $ipe_go = 1
  let ipe_big = ipe_m_peak - ipe_m_base
  if ipe_big le 0
    echo "ipe.inc: no pulse above the base in t0 to t0+10n; no ipe_ua"
    set ipe_go = 0
  end
end
* ---- first local maximum -----------------------------------------------------
* ipe_fh  height that counts as the spike's, of big
* ipe_fp  fall that ends the spike, of big
if $ipe_go = 1
  let ipe_fh = 0.25
  let ipe_fp = 0.02
  let ipe_i  = i(v.x1.vam)
  let ipe_n  = length(time)
  let ipe_k  = 0
  let ipe_vm = ipe_m_base
  let ipe_tm = t0
  set ipe_found = 0
  while ipe_k < ipe_n
    let ipe_t = time[ipe_k]
    if ipe_t > ipe_tb
      break
    end
    if ipe_t ge t0
      let ipe_v = ipe_i[ipe_k]
      if ipe_v > ipe_vm
        let ipe_vm = ipe_v
        let ipe_tm = ipe_t
      else
        if (ipe_vm - ipe_m_base ge ipe_fh*ipe_big) & (ipe_v < ipe_vm - ipe_fp*ipe_big)
          set ipe_found = 1
          break
        end
      end
    end
    let ipe_k = ipe_k + 1
  end
  if $ipe_found = 1
    let ipe_ua = (ipe_vm - ipe_m_base)*1e6
    let ipe_tpk_ns = (ipe_tm - t0)*1e9
    echo "ipe_ua = $&ipe_ua"
    echo "tpk_ns = $&ipe_tpk_ns"
  else
    echo "ipe.inc: no local maximum that falls back inside t0 to t0+10n; no ipe_ua"
  end
  unlet ipe_i
end
unset ipe_go ipe_have ipe_h1 ipe_h2 ipe_found
.endc
