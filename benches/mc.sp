* mc -- one mismatch sample (the seed is signoff's): fires at 1.0 PE, stays quiet at
* 0.3 PE, and its threshold at code 21 by five bisection steps (lib/mc.inc); every
* transient is 15 ns (R8).
.param vdd=1.2 range_b=0 code=21 pe=1 t0=5n hv=54 ramp0=1 tramp=1n
.include ../circuits/sn_channel.spice
.include sensor.inc
.include lib/channel.inc
Xsens   in hvn sn_sensor
.include lib/setup.inc
.save v(outp) v(outn) i(vchk)
.include lib/sensor_check.inc
.control
set mc_step = 10p
set mc_stop = 15n
.endc
.include lib/mc.inc
