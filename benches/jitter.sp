* ==============================================================================
* jitter -- 1-PE jitter and noise in PE, a .noise estimate
* ==============================================================================
* ---- figures -----------------------------------------------------------------
* vnoise_uv     noise voltage at isum, 1 kHz to 2 GHz, code 5
* vpe_mv        isum's peak per PE, 0.05 PE at code 5 (linear)
* noise_pe      vnoise / vpe: integrated noise in PE (R5)
* fwhm_ps       2.355 noise_pe over the 1-PE shape's slope at
*               0.656 PE (the code-21 threshold), an ESTIMATE:
*               ngspice's devices are silent in transient
* noise_ratio   1 MHz density at code 5 over that at code-21 rest
* ---- why code 5 --------------------------------------------------------------
* the servo removes DC input currents, so the DAC alone sets the distance
* to the trip: code 5 (0.156 PE) is ~0.1 PE above the comparator's ~1 uA
* trip, on the resting branch; code 3 sat at the trip, metastable
* ---- channel and sensor ------------------------------------------------------
.param vdd=1.2 range_b=0 code=5 pe=1 t0=5n hv=54 ramp0=1 tramp=1n
.include ../circuits/sn_channel.spice
.include sensor.inc
.include lib/channel.inc
X1      in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd 0 sn_channel
.include lib/setup.inc
Xsens   in hvn sn_sensor
Iac     0 in dc 0 ac 1                                       $ noise input reference
.include lib/sensor_check.inc
.control
* ---- code 5: the noise point --------------------------------------------------
unlet jt_vn jt_d5 jt_d21 jt_tx jt_va jt_vb jt_base jt_lo jt_hi
alterparam code=5
alterparam pe=1
reset
op
noise v(x1.isum) iac dec 40 1k 2g
let jt_vn = onoise_total
set jt_vns = "$&jt_vn"
* spectrum plot: point 120 of dec 40 from 1 kHz is 1 MHz
setplot previous
let jt_f5 = frequency[120]
set jt_f5s = "$&jt_f5"
let jt_d5 = onoise_spectrum[120]
set jt_d5s = "$&jt_d5"
* ---- code 21 at rest -----------------------------------------------------------
alterparam code=21
reset
op
noise v(x1.isum) iac dec 40 1k 2g
setplot previous
let jt_d21 = onoise_spectrum[120]
set jt_d21s = "$&jt_d21"
* ---- code 5, 0.05 PE: volts per photoelectron at the noise point -------------
alterparam code=5
alterparam pe=0.05
reset
tran 2p 12n
meas tran jt_base avg v(x1.isum) from=3n to=5n
meas tran jt_lo min v(x1.isum) from=5n to=8n
meas tran jt_hi max v(x1.isum) from=5n to=8n
* ---- figures, each only when its measures exist -----------------------------
set jt_h1 = "$?&jt_base"
set jt_h2 = "$?&jt_lo"
set jt_h3 = "$?&jt_hi"
if ($jt_h1 = 1) & ($jt_h2 = 1) & ($jt_h3 = 1)
  let jt_dev = max(abs(jt_lo - jt_base), abs(jt_hi - jt_base))
  let jt_vpe = jt_dev/0.05
  let jt_npe = $jt_vns/jt_vpe
  let jt_vn_uv = $jt_vns*1e6
  let jt_vpe_mv = jt_vpe*1e3
  echo "vnoise_uv = $&jt_vn_uv"
  echo "vpe_mv = $&jt_vpe_mv"
  echo "noise_pe = $&jt_npe"
  * slope of the 1-PE shape where it crosses the code-21 threshold; shape
  * in PE: deviation over the peak of the first 3 ns (the fast spike:
  * range B's slow tail, 14 ns, would read higher at isum)
  let jt_sg = 1
  if (jt_lo + jt_hi - 2*jt_base) < 0
    let jt_sg = -1
  end
  let jt_shape = (v(x1.isum) - jt_base)/(jt_dev*jt_sg)
  meas tran jt_tx when jt_shape=0.65625 td=5n rise=1
  set jt_h4 = "$?&jt_tx"
  if $jt_h4 = 1
    let jt_ta = jt_tx - 5p
    let jt_tb = jt_tx + 5p
    meas tran jt_va find jt_shape at=jt_ta
    meas tran jt_vb find jt_shape at=jt_tb
  end
  set jt_h5 = "$?&jt_va"
  set jt_h6 = "$?&jt_vb"
  if ($jt_h5 = 1) & ($jt_h6 = 1)
    let jt_slope = (jt_vb - jt_va)/10p
    let jt_fwhm_ps = 2.355*jt_npe/abs(jt_slope)*1e12
    echo "fwhm_ps = $&jt_fwhm_ps"
  else
    echo "jitter: the 1-PE shape did not cross 0.656 PE; no fwhm_ps"
  end
else
  echo "jitter: a 0.05 PE measure failed; no noise_pe or fwhm_ps"
end
* density ratio, only at 1 MHz
let jt_ferr = abs($jt_f5s/1e6 - 1)
if jt_ferr < 0.01
  let jt_ratio = $jt_d5s/$jt_d21s
  echo "noise_ratio = $&jt_ratio"
else
  echo "jitter: spectrum point 120 is not 1 MHz; no noise_ratio"
end
.endc
