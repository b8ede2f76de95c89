* rin -- input resistance |v(in)/i| at 10 MHz, sensor removed (pad kept), code 21.
.param vdd=1.2 range_b=0 code=21 pe=0 t0=1u hv=54 ramp0=1 tramp=1n
.include ../circuits/sn_channel.spice
.include sensor.inc
.include lib/channel.inc
.include lib/setup.inc
Iin     0 in dc 0 ac 1
.include lib/sensor_check.inc
.control
ac dec 10 1meg 100meg
meas ac rin_m find vm(in) at=10meg
let rin_ohm = rin_m
echo "rin_ohm = $&rin_ohm"
.endc
