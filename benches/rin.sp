* ==============================================================================
* rin -- input resistance at 10 MHz, sensor removed
* ==============================================================================
* ---- figure ------------------------------------------------------------------
* rin_ohm       |v(in)/i| at 10 MHz
* conditions    code 21, sensor removed, pad kept
* ---- channel, no sensor ------------------------------------------------------
.param vdd=1.2 range_b=0 code=21 pe=0 t0=1u hv=54 ramp0=1 tramp=1n
.include ../circuits/sn_channel.spice
.include sensor.inc
.include lib/channel.inc
X1      in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd 0 sn_channel
.include lib/setup.inc
Iin     0 in dc 0 ac 1                  $ 1 A ac: vm(in) is rin
* ---- checks ------------------------------------------------------------------
.include lib/sensor_check.inc
* ---- sweep and measure -------------------------------------------------------
.control
ac dec 10 1meg 100meg
meas ac rin_m find vm(in) at=10meg
let rin_ohm = rin_m
echo "rin_ohm = $&rin_ohm"
.endc
