* walk -- leading-edge walk: the spread of the delays at 1, 2 and 4 photoelectrons at
* code 21 (lib/walk.inc runs the three transients).
.param vdd=1.2 range_b=0 code=21 pe=1 t0=5n hv=54 ramp0=1 tramp=1n
.include ../circuits/sn_channel.spice
.include sensor.inc
.include lib/channel.inc
Xsens   in hvn sn_sensor
.include lib/setup.inc
.save v(outp) v(outn) i(vchk)
.include lib/sensor_check.inc
.control
set walk_step = 5p
set walk_stop = 15n
.endc
.include lib/walk.inc
