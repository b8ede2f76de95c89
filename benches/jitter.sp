* ==============================================================================
* jitter -- 1-PE jitter and noise in PE, a .noise estimate
* ==============================================================================
* ---- figures -----------------------------------------------------------------
* noise_code    resting code 0.1 to 0.2 PE short of the trip (R5, H4)
* trip_gap_pe   its trip's distance: sink current at the trip / I_pe
* dout_mv       v(x1.dout) at its operating point: must be low
* vnoise_uv     noise voltage at isum, 1 kHz to 2 GHz, at noise_code
* vpe_mv        isum's first peak per PE, 0.05 PE at noise_code
* noise_pe      vnoise / vpe: integrated noise in PE
* tx_ns         code 21, 1 PE: isum crosses the trip, after t0
* vpeak_mv      code 21, 1 PE: the spike's first peak at isum
* fwhm_ps       2.355 vnoise / |dv/dt| at that crossing, an ESTIMATE:
*               ngspice's devices are silent in transient
* noise_ratio   1 MHz density at noise_code over that at code-21 rest
* no figure     a measure under it failed; a failed operating point
*               prints an Error line (the run is void)
* ---- the trip: a slow DC sweep, not dout's edge ------------------------------
* Itr sinks a current out of isum, swept 0 to 20 uA in 0.1 uA steps
* (0.005 PE) from rest; the trip is where dout leaves the resting
* branch, above vdd/1000 (jitter_trip.inc). This is the static threshold the
* noise is compared against; dout's edge in the transient comes one
* discriminator delay (~0.8 ns) later, past the spike's peak, so the
* isum voltage there is not the trip. The servo does not see Itr: it
* senses the buffer's current through XRS, ahead of isum
* ---- the noise code ----------------------------------------------------------
* gap(code) = Itrip(code) / I_pe: the sink current the signal must add
* to trip at that code, over the 1-PE spike's peak of the buffer's
* current (lib/ipe.inc, as func reads it). A first guess from code 21's
* sweep (DAC LSB = idac21/21, trip offset idac21 - Itrip21) aims at
* 0.15 PE; each try sweeps its own code, and two corrections follow
* ---- volts per PE ------------------------------------------------------------
* isum's first fast peak (first 4 ns) of a 0.05 PE response at the
* noise code, over 0.05: small-signal at the operating point of the
* noise. The slope is the 1-PE code-21 waveform's own, in V/s
* ---- cost --------------------------------------------------------------------
* three or four ops, two or three 200-point DC sweeps, a 2-point and a
* 253-point .noise, two 10 ns transients: 70 to 95 s a run extracted
* (old deck 50 to 70 s)
* ---- channel and sensor ------------------------------------------------------
* mc's operating-point guesses (code 21): without them the op at a
* try's code found no solution at ss_cold, range A (extracted)
.param vdd=1.2 range_b=0 code=21 pe=1 t0=5n hv=54 ramp0=1 tramp=1n
.include ../circuits/sn_channel.spice
.include lib/channel_m.inc
.include sensor.inc
.include lib/channel.inc
.include lib/mc_nodeset.inc
X1      in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd 0 sn_channel_m
.include lib/setup.inc
Xsens   in hvn sn_sensor
Iac     0 in dc 0 ac 1                                       $ noise input reference
Itr     x1.isum ntr dc 0                                     $ trip sweep sink, 0 elsewhere
Vtr     ntr 0 0                                              $ its ammeter
.include lib/sensor_check.inc
.control
* ---- code 21 at rest ---------------------------------------------------------
set jt_go = 1
alterparam code=21
alterparam pe=1
reset
set jt_prev = "$curplot"
op
strcmp jt_same $curplot $jt_prev
if $jt_same = 0
  echo "Error: jitter: code 21's operating point failed"
  set jt_go = 0
end
if $jt_go = 1
  let jt_x = v(x1.dout)
  if jt_x > vddc/10
    echo "jitter: code 21 rests fired; no figures"
    set jt_go = 0
  end
  let jt_x = i(v.x1.vdm)
  set jt_idac21s = "$&jt_x"
end
* ---- code 21: 1 MHz density at rest ------------------------------------------
* noise and tran before the sweep: an op after a sweep that ended
* fired did not converge (doc/failures.rst)
if $jt_go = 1
  noise v(x1.isum) iac lin 2 1meg 2meg
  * two points: one makes scalars and no integrated plot
  set jt_h1 = "$?&onoise_spectrum"
  if $jt_h1 = 0
    setplot previous
  end
  let jt_x = frequency[0]
  let jt_ferr = abs(jt_x/1e6 - 1)
  let jt_x = onoise_spectrum[0]
  set jt_d21s = "$&jt_x"
  if jt_ferr > 0.01
    echo "jitter: the code-21 density is not at 1 MHz; no noise_ratio"
    set jt_d21s = "0"
  end
* ---- code 21, 1 PE: I_pe, then the trip ---------------------------------------
  * 15 ns: lib/ipe.inc reads t0-5n to t0+10n
  tran 2p 15n
  set jt_tran21 = "$curplot"
end
.endc
* I_pe: the buffer current's 1-PE spike, as func reads it (lib/ipe.inc)
.include lib/ipe.inc
.control
if $jt_go = 1
  set jt_h1 = "$?&ipe_ua"
  if $jt_h1 = 1
    let jt_ipe = ipe_ua*1e-6
    set jt_ipes = "$&jt_ipe"
  else
    echo "jitter: the buffer's 1-PE spike was not measured; no noise code"
    set jt_go = 0
  end
end
if $jt_go = 1
  dc Itr 0 20u 0.1u
end
.endc
.include lib/jitter_trip.inc
.control
if $jt_go = 1
  if jt_trip_ok = 1
    set jt_vtrip21s = "$&jt_vtrip"
    set jt_itrip21s = "$&jt_itrip"
  else
    echo "jitter: no trip at code 21; no figures"
    set jt_go = 0
  end
end
* ---- code 21, 1 PE: crossing and slope ---------------------------------------
if $jt_go = 1
  setplot $jt_tran21
  let jt_vtrip = $jt_vtrip21s
end
.endc
.include lib/jitter_peak.inc
.include lib/jitter_cross.inc
.control
if $jt_go = 1
  if jt_cross_ok = 1
    set jt_slopes = "$&jt_slope"
  else
    set jt_slopes = "0"
  end
end
* ---- first guess of the noise code -------------------------------------------
if $jt_go = 1
  let jt_ipe = $jt_ipes
  let jt_lsb = $jt_idac21s/21
  let jt_ioff = $jt_idac21s - $jt_itrip21s
  if (jt_ipe <= 0) | (jt_lsb <= 0)
    echo "jitter: I_pe or the DAC's LSB is not positive; no noise code"
    set jt_go = 0
  end
end
if $jt_go = 1
  let jt_code = floor((0.15*jt_ipe + jt_ioff)/jt_lsb + 0.5)
  let jt_code = max(1, min(20, jt_code))
  set jt_codes = "$&jt_code"
  set jt_lsbs = "$&jt_lsb"
  set jt_try = 1
  set jt_ok = 0
end
.endc
* ---- noise code: first try ---------------------------------------------------
.include lib/jitter_try.inc
* ---- noise code: one correction ----------------------------------------------
.control
if ($jt_go = 1) & ($jt_ok = 0)
  let jt_code = $jt_codes
  let jt_gap = $jt_gaps
  set jt_c1s = "$&jt_code"
  set jt_g1s = "$&jt_gap"
  let jt_step = floor((0.15 - jt_gap)*$jt_ipes/$jt_lsbs + 0.5)
  if jt_step = 0
    let jt_step = 1
    if jt_gap > 0.15
      let jt_step = -1
    end
  end
  let jt_code = max(1, min(20, jt_code + jt_step))
  set jt_codes = "$&jt_code"
  set jt_try = 2
end
.endc
.include lib/jitter_try.inc
* ---- noise code: a second correction, by secant ------------------------------
* the gap need not move by LSB / I_pe a code (the buffer's and the
* discriminator's DC errors move with the code): the line through
* both tries, else one code towards 0.15 PE; midway back towards the
* first try when the second rests fired
.control
if ($jt_go = 1) & ($jt_ok = 0)
  let jt_c1 = $jt_c1s
  let jt_g1 = $jt_g1s
  let jt_c2 = $jt_codes
  let jt_g2 = $jt_gaps
  let jt_code = jt_c2 + 1
  if jt_g2 > 0.15
    let jt_code = jt_c2 - 1
  end
  if (jt_g1 > 0) & (jt_g2 > 0) & (abs(jt_g2 - jt_g1) > 1e-6)
    let jt_code = floor(jt_c2 + (0.15 - jt_g2)*(jt_c2 - jt_c1)/(jt_g2 - jt_g1) + 0.5)
  end
  if (jt_g1 > 0) & (jt_g2 = 0)
    let jt_code = floor((jt_c1 + jt_c2)/2 + 0.5)
  end
  if (jt_code = jt_c1) | (jt_code = jt_c2)
    let jt_code = jt_c2 + 1
    if jt_g2 > 0.15
      let jt_code = jt_c2 - 1
    end
  end
  let jt_code = max(1, min(20, jt_code))
  set jt_codes = "$&jt_code"
  set jt_try = 3
end
.endc
.include lib/jitter_try.inc
.control
if ($jt_go = 1) & ($jt_ok = 0)
  echo "jitter: no resting code with its trip 0.1 to 0.2 PE away; no noise figures"
  set jt_go = 0
end
* ---- noise at the noise code -------------------------------------------------
* dec 40 for the integral; the fourth argument leaves each device's
* integrated share in the noise2 plot (onoise_total_DEVICE)
if $jt_go = 1
  reset
  set jt_prev = "$curplot"
  op
  strcmp jt_same $curplot $jt_prev
  if $jt_same = 0
    echo "Error: jitter: the operating point at code $jt_codes failed"
    set jt_go = 0
  end
end
if $jt_go = 1
  let jt_x = v(x1.dout)
  set jt_douts = "$&jt_x"
  if jt_x > vddc/10
    echo "jitter: code $jt_codes rests fired after its reset; no noise figures"
    set jt_go = 0
  end
end
if $jt_go = 1
  set jt_prev = "$curplot"
  noise v(x1.isum) iac dec 40 1k 2g 1
  strcmp jt_same $curplot $jt_prev
  if $jt_same = 0
    echo "Error: jitter: the noise analysis at code $jt_codes made no plot"
    set jt_go = 0
  end
end
if $jt_go = 1
  let jt_x = onoise_total
  set jt_vns = "$&jt_x"
  setplot previous
  * point 120 of dec 40 from 1 kHz is 1 MHz
  let jt_x = frequency[120]
  let jt_ferr = abs(jt_x/1e6 - 1)
  let jt_x = onoise_spectrum[120]
  set jt_dns = "$&jt_x"
  if jt_ferr > 0.01
    echo "jitter: spectrum point 120 is not 1 MHz; no noise_ratio"
    set jt_dns = "0"
  end
* ---- noise code, 0.05 PE: volts per PE ---------------------------------------
  alterparam pe=0.05
  reset
  tran 2p 10n
end
.endc
.include lib/jitter_peak.inc
.control
* ---- figures, each only when its measures exist -----------------------------
if $jt_go = 1
  if jt_pk_ok = 1
    let jt_vn = $jt_vns
    let jt_vpe = abs(jt_pk_dev)/0.05
    let noise_pe = jt_vn/jt_vpe
    let vnoise_uv = jt_vn*1e6
    let vpe_mv = jt_vpe*1e3
    let noise_code = $jt_codes
    let trip_gap_pe = $jt_gaps
    let dout_mv = $jt_douts*1e3
    echo "noise_code = $&noise_code"
    echo "trip_gap_pe = $&trip_gap_pe"
    echo "dout_mv = $&dout_mv"
    echo "vnoise_uv = $&vnoise_uv"
    echo "vpe_mv = $&vpe_mv"
    echo "noise_pe = $&noise_pe"
    let jt_slope = $jt_slopes
    if jt_slope > 0
      let fwhm_ps = 2.355*jt_vn/jt_slope*1e12
      echo "fwhm_ps = $&fwhm_ps"
    else
      echo "jitter: no crossing of the trip by the 1-PE spike; no fwhm_ps"
    end
    let jt_d21 = $jt_d21s
    let jt_dn = $jt_dns
    if (jt_d21 > 0) & (jt_dn > 0)
      let noise_ratio = jt_dn/jt_d21
      echo "noise_ratio = $&noise_ratio"
    end
  else
    echo "jitter: the 0.05 PE peak was not measured; no noise_pe or fwhm_ps"
  end
end
.endc
