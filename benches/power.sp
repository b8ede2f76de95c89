* ==============================================================================
* power -- supply power per channel at rest, driver included
* ==============================================================================
* ---- figure ------------------------------------------------------------------
* p_mw          average supply current of a transient
*               (never an operating point) times vdd
* conditions    code 21, no light
* ---- channel and sensor ------------------------------------------------------
.param vdd=1.2 range_b=0 code=21 pe=0 t0=1u hv=54 ramp0=1 tramp=1n
.include ../circuits/sn_channel.spice
.include sensor.inc
.include lib/channel.inc
X1      in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd 0 sn_channel
Xsens   in hvn sn_sensor
* ---- settings and checks -----------------------------------------------------
.include lib/setup.inc
.save i(vdd) i(vchk)
.include lib/sensor_check.inc
* ---- transient and measure ---------------------------------------------------
.control
tran 100p 200n
* average over the second half
meas tran pw_iavg avg i(vdd) from=100n to=200n
let p_mw = -pw_iavg*vddc*1e3
echo "p_mw = $&p_mw"
.endc
