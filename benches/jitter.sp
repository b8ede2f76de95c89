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
unlet jt_vn jt_d3 jt_d21 jt_tx jt_va jt_vb jt_base jt_lo jt_hi
alterparam code=5
alterparam pe=1
reset
op
let jt_v3 = v(x1.isum)
set jt_v3s = "$&jt_v3"
noise v(x1.isum) iac dec 40 1k 2g
let jt_vn = onoise_total
set jt_vns = "$&jt_vn"
* spectrum plot: point 120 of dec 40 from 1 kHz is 1 MHz
setplot previous
let jt_f3 = frequency[120]
let jt_d3 = onoise_spectrum[120]
set jt_d3s = "$&jt_d3"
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
let jt_dev = max(abs(jt_lo - jt_base), abs(jt_hi - jt_base))
let jt_vpe = jt_dev/0.05
set jt_vpes = "$&jt_vpe"
* ---- slope of the 1-PE shape where it crosses the code-21 threshold ----------
* shape in PE: deviation over the peak of the first 3 ns (the fast
* spike: range B's slow tail, 14 ns, would read higher at isum)
let jt_sum = jt_lo + jt_hi - 2*jt_base
let jt_sg = 1
if jt_sum < 0
  let jt_sg = -1
end
let jt_shape = (v(x1.isum) - jt_base)/(jt_dev*jt_sg)
meas tran jt_tx when jt_shape=0.65625 td=5n rise=1
let jt_ta = jt_tx - 5p
let jt_tb = jt_tx + 5p
meas tran jt_va find jt_shape at=jt_ta
meas tran jt_vb find jt_shape at=jt_tb
let jt_slope = (jt_vb - jt_va)/10p
let jt_npe = $jt_vns/$jt_vpes
let jt_fwhm_ps = 2.355*jt_npe/abs(jt_slope)*1e12
let jt_ratio = $jt_d3s/$jt_d21s
let jt_vn_uv = $jt_vns*1e6
let jt_vpe_mv = $jt_vpes*1e3
echo "vnoise_uv = $&jt_vn_uv"
echo "vpe_mv = $&jt_vpe_mv"
echo "noise_ratio = $&jt_ratio"
echo "noise_pe = $&jt_npe"
echo "fwhm_ps = $&jt_fwhm_ps"
.endc
