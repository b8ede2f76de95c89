* ==============================================================================
* settle.inc -- settling time of a node into a band
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* reads      st_v            vector: the node's transient waveform
*            st_ref          vector: the value it settles to (V)
*            st_band         vector: the band's half-width (V)
*            st_t0           vector: judged from this time on (s)
*            st_tend         vector: the transient must reach it (s);
*                            the last sample is the final value
* prints     settle_end_mv = X   |final value - st_ref| (mV)
*            settle_us = X       the time after st_t0 from which st_v
*                                stays inside the band: the crossing of
*                                the band's edge after the last sample
*                                outside it, linear between samples;
*                                0 when no sample after st_t0 is outside
* no figure  a missing input, a transient short of st_tend, or a final
*            value outside the band: a plain line saying why
.control
set st_go = 1
set st_h1 = "$?&st_v"
set st_h2 = "$?&st_ref"
set st_h3 = "$?&st_band"
set st_h4 = "$?&st_t0"
set st_h5 = "$?&st_tend"
set st_h6 = "$?&time"
if ($st_h1 = 0) | ($st_h2 = 0) | ($st_h3 = 0) | ($st_h4 = 0) | ($st_h5 = 0) | ($st_h6 = 0)
  echo "settle.inc: a vector of st_v st_ref st_band st_t0 st_tend time is missing; no figures"
  set st_go = 0
end
if $st_go = 1
  let st_n = length(time)
  if vecmax(time) < st_tend*(1 - 1e-9)
    echo "settle.inc: the transient ends before st_tend; no figures"
    set st_go = 0
  end
end
if $st_go = 1
  let st_end = st_v[st_n - 1]
  let settle_end_mv = abs(st_end - st_ref)*1e3
  echo "settle_end_mv = $&settle_end_mv"
  if settle_end_mv > st_band*1e3
    echo "settle.inc: the final value is outside the band; no settle_us"
    set st_go = 0
  end
end
* ---- last sample outside the band after st_t0 --------------------------------
if $st_go = 1
  let st_i   = vector(st_n)
  let st_out = (abs(st_v - st_ref) gt st_band) * (time ge st_t0)
  let st_k   = vecmax(st_out*(st_i + 1)) - 1
  if st_k < 0
    let settle_us = 0
  else
    * edge crossed between samples k and k+1
    let st_va = st_v[st_k]
    let st_vb = st_v[st_k + 1]
    let st_ta = time[st_k]
    let st_tb = time[st_k + 1]
    let st_e  = st_ref + st_band*(2*(st_va gt st_ref) - 1)
    let st_tx = st_ta + (st_e - st_va)*(st_tb - st_ta)/(st_vb - st_va)
    let settle_us = (st_tx - st_t0)*1e6
  end
  echo "settle_us = $&settle_us"
end
.endc
