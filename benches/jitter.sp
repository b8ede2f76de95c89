* jitter -- single-photoelectron jitter, FWHM: an ESTIMATE from .noise (ngspice's devices are
* silent in transient). 2.355 x the noise voltage at isum, integrated 1 kHz to 2 GHz at an
* operating point 0.1 PE short of the trip on the resting branch (code 3: the servo removes DC
* input currents, so the DAC alone sets the distance to the trip), over dv/dt at isum where
* the code-21 1-PE transient crosses that point's voltage (R5).
* Also printed: noise_ratio, the 1 MHz noise density at that point over the density at the
* code-21 rest (a ratio far above 1 would say the point sits on the comparator's positive
* feedback); noise_pe, the integrated noise in photoelectrons, with the volts per PE at isum
* taken from the two operating points (code 21 - code 3 = 18 LSB = 0.5625 PE).
.param vdd=1.2 range_b=0 code=3 pe=1 t0=5n hv=54 ramp0=1 tramp=1n
.include ../circuits/sn_channel.spice
.include sensor.inc
.include lib/channel.inc
.include lib/setup.inc
Xsens   in hvn sn_sensor
.include lib/sensor_check.inc
.control
* ---- code 3: the noise point ----
alterparam code=3
reset
op
let jt_v3 = v(x1.isum)
set jt_v3s = "$&jt_v3"
noise v(x1.isum) vdd dec 40 1k 2g
let jt_vn = onoise_total
set jt_vns = "$&jt_vn"
noise v(x1.isum) vdd lin 1 1meg 1meg
setplot previous
let jt_d3 = onoise_spectrum[0]
set jt_d3s = "$&jt_d3"
* ---- code 21 at rest ----
alterparam code=21
reset
op
let jt_v21 = v(x1.isum)
set jt_v21s = "$&jt_v21"
noise v(x1.isum) vdd lin 1 1meg 1meg
setplot previous
let jt_d21 = onoise_spectrum[0]
set jt_d21s = "$&jt_d21"
* ---- code 21, one photoelectron: the slope where isum crosses the code-3 voltage ----
tran 2p 12n
let jt_vis = v(x1.isum)
meas tran jt_tx when jt_vis=$jt_v3s td=5n cross=1
meas tran jt_slope deriv jt_vis at=jt_tx
let jt_fwhm_ps = 2.355*$jt_vns/abs(jt_slope)*1e12
let jt_ratio = $jt_d3s/$jt_d21s
let jt_vpe = abs($jt_v21s - $jt_v3s)/0.5625
let jt_npe = $jt_vns/jt_vpe
let jt_vn_uv = $jt_vns*1e6
echo "vnoise_uv = $&jt_vn_uv"
echo "noise_ratio = $&jt_ratio"
echo "noise_pe = $&jt_npe"
echo "fwhm_ps = $&jt_fwhm_ps"
.endc
