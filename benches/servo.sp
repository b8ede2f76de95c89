* ==============================================================================
* servo -- the buffer's baseline servo: loop margin, settling
* ==============================================================================
* ---- figures -----------------------------------------------------------------
* pm_deg        Tian at the ~200 ohm rsil XRSV in series with the trim
*               device's gate, Norton injection (lib/tian.inc)
* settle_us     from a supply ramp (0 to vdd in 1 us): the time after the
*               ramp from which the servo node s stays within 5 mV of its
*               operating point (lib/settle.inc), over 60 us
* ---- channel and sensor ------------------------------------------------------
.param vdd=1.2 range_b=0 code=21 pe=0 t0=1 hv=54 ramp0=1 tramp=1n
.include ../circuits/sn_channel.spice
.include sensor.inc
.include lib/channel.inc
X1      in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd 0 sn_channel
Xsens   in hvn sn_sensor
* ---- settings and Tian sources ------------------------------------------------
.include lib/setup.inc
Iv      x1.xbuf.s x1.xbuf.sg dc 0 ac 0
Ii      0 x1.xbuf.sg dc 0 ac 0
* ---- twin of XRSV, for R -----------------------------------------------------
Vrt     rta 0 dc 0.1
Xrt     rta rtm 0 rsil w=0.5u l=7u
Xrt2    rtm rtb 0 rsil w=0.5u l=7u
Vrtb    rtb 0 0
.include lib/sensor_check.inc
.control
op
let tian_r = 0.1/i(vrtb)
let sv_op = v(x1.xbuf.s)
set sv_ops = "$&sv_op"
set tian_a = x1.xbuf.s
set tian_b = x1.xbuf.sg
set tian_fstart = 10
set tian_fstop = 1e9
set tian_ppd = 20
.endc
.include lib/tian.inc
.control
* settling from a supply ramp
alterparam ramp0=0
alterparam tramp=1u
reset
tran 20n 60u 0 20n
let st_v    = v(x1.xbuf.s)
let st_ref  = $sv_ops
let st_band = 5e-3
let st_t0   = 1u
let st_tend = 60u
.endc
.include lib/settle.inc
