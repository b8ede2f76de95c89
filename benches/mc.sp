* ==============================================================================
* mc -- one mismatch sample: firing and threshold
* ==============================================================================
* ---- figures -----------------------------------------------------------------
* fires_1pe     fires at 1.0 PE
* fires_0p3pe   0 only when quiet at 0.3 PE: low rest, no zero crossing
* thr_pe        threshold at code 21, five bisection steps
* steps         run by lib/mc.inc; every transient 15 ns (R8)
* seed          signoff's
* speed         the circuit parsed once (mc.inc scales the pulse
*               with alter); operating points from lib/mc_nodeset.inc
* ---- channel and sensor ------------------------------------------------------
.param vdd=1.2 range_b=0 code=21 pe=1 t0=5n hv=54 ramp0=1 tramp=1n
.include ../circuits/sn_channel.spice
.include sensor.inc
.include lib/channel.inc
.include lib/mc_nodeset.inc
X1      in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd 0 sn_channel
Xsens   in hvn sn_sensor
* ---- settings and checks -----------------------------------------------------
.include lib/setup.inc
.save v(outp) v(outn) i(vchk)
.include lib/sensor_check.inc
* ---- transients and measures -------------------------------------------------
* 50 ps is the largest step; gear's error control (reltol 1e-4) sets
* the steps on the edges; 10 and 50 ps gave the same thr_pe on three
* samples (hand-run, extracted blocks, tt) in less than half the time
.csparam mc_pe0 = {pe}
.control
set mc_step = 50p
set mc_stop = 15n
* sensor.inc's firing cell: X1 in range A, X14 in range B
if rangeb = 1
  set mc_pwl = "@i.xsens.x14.iav[pwl]"
else
  set mc_pwl = "@i.xsens.x1.iav[pwl]"
end
.endc
.include lib/mc.inc
