* delay -- from charge arrival t0 to the zero crossing of v(outp)-v(outn), one
* photoelectron at code 21; printed only when the channel fired (lib/delay.inc).
.param vdd=1.2 range_b=0 code=21 pe=1 t0=5n hv=54 ramp0=1 tramp=1n
.include ../circuits/sn_channel.spice
.include sensor.inc
.include lib/channel.inc
Xsens   in hvn sn_sensor
.include lib/setup.inc
.save v(outp) v(outn) i(vchk)
.include lib/sensor_check.inc
.control
tran 5p 15n
.endc
.include lib/delay.inc
