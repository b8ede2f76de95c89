* power -- supply power per channel at rest (code 21, no light), driver included, from the
* average supply current of a transient (never an operating point).
.param vdd=1.2 range_b=0 code=21 pe=0 t0=1u hv=54 ramp0=1 tramp=1n
.include ../circuits/sn_channel.spice
.include sensor.inc
.include lib/channel.inc
Xsens   in hvn sn_sensor
.include lib/setup.inc
.save i(vdd) i(vchk)
.include lib/sensor_check.inc
.control
tran 100p 200n
meas tran pw_iavg avg i(vdd) from=100n to=200n
let p_mw = -pw_iavg*vddc*1e3
echo "p_mw = $&p_mw"
.endc
