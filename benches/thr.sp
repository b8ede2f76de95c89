* ==============================================================================
* thr -- the channel's threshold in photoelectrons at one code
* ==============================================================================
* ---- figures -----------------------------------------------------------------
* thr_pe        smallest charge that fires, nominal devices, by
*               bisection on pe (lib/thr.inc): 0.02 PE quiet and 2.6 PE
*               fired (else 5.2 PE), then 8 steps, 0.010 PE bracket
* thr_err_pe    thr_pe - code/32 (H2)
* code          the code run
* thr_lo_pe     final bracket, lower end
* thr_hi_pe     final bracket, upper end
* fired         low rest (max over [t0-5n, t0] < -50 mV), then
*               v(outp)-v(outn) above zero in [t0, t0+10n]
* steps         10 or 11 transients of 15 ns, the circuit parsed once
*               (thr.inc scales the pulse with alter)
* no figure     a bracket end wrong, a rest not low, a measure failed
* ---- probed top level --------------------------------------------------------
.include ../circuits/sn_channel.spice
.include lib/channel_m.inc
* ---- channel and sensor ------------------------------------------------------
.param vdd=1.2 range_b=0 code=21 pe=1 t0=5n hv=54 ramp0=1 tramp=1n
.include sensor.inc
.include lib/channel.inc
X1      in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd 0 sn_channel_m
Xsens   in hvn sn_sensor
.csparam thr_code = {code}
.csparam thr_pe0  = {pe}
* ---- settings and checks -----------------------------------------------------
.include lib/setup.inc
.save v(outp) v(outn) i(vchk)
.include lib/sensor_check.inc
* ---- transients and measures -------------------------------------------------
* 50 ps largest step as in mc (gear's error control sets the edges);
* t0 = 5 ns: the rest window opens at the transient's start and the
* fire window closes at its end
.control
set thr_step = 50p
set thr_stop = 15n
* sensor.inc's firing cell: X1 in range A, X14 in range B
if rangeb = 1
  set thr_pwl = "@i.xsens.x14.iav[pwl]"
else
  set thr_pwl = "@i.xsens.x1.iav[pwl]"
end
.endc
.include lib/thr.inc
