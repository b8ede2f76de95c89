* servo -- the buffer's slow baseline servo: phase margin of its loop (Tian at the ~200 ohm
* rsil XRSV in series with the trim device's gate, Norton injection, lib/tian.inc), then
* its settling from a supply ramp (0 to vdd in 1 us): settle_us is the time after the ramp
* until the servo node s stays within 5 mV of its value at 60 us (the op's servo voltage).
.param vdd=1.2 range_b=0 code=21 pe=0 t0=1 hv=54 ramp0=1 tramp=1n
.include ../circuits/sn_channel.spice
.include sensor.inc
.include lib/channel.inc
X1      in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd 0 sn_channel
.include lib/setup.inc
Xsens   in hvn sn_sensor
Iv      x1.xbuf.s x1.xbuf.sg dc 0 ac 0
Ii      0 x1.xbuf.sg dc 0 ac 0
* twin of XRSV, for R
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
let sv = v(x1.xbuf.s)
let sv_hi = $sv_ops + 5e-3
let sv_lo = $sv_ops - 5e-3
meas tran sv_end find sv at=60u
meas tran sv_thi when sv=sv_hi cross=last
meas tran sv_tlo when sv=sv_lo cross=last
* a band edge that s never crossed after the ramp gives no vector (listed in may_fail)
let sv_t = 1u
set sv_h1 = "$?&sv_thi"
set sv_h2 = "$?&sv_tlo"
if $sv_h1 = 1
  let sv_t = max(sv_t, sv_thi)
end
if $sv_h2 = 1
  let sv_t = max(sv_t, sv_tlo)
end
let settle_us = (sv_t - 1u)*1e6
let sv_final_err_mv = abs(sv_end - $sv_ops)*1e3
echo "servo_end_err_mv = $&sv_final_err_mv"
if sv_final_err_mv < 5
  echo "settle_us = $&settle_us"
else
  echo "servo: s had not returned within 5 mV of its operating point by 60 us; no settle_us"
end
.endc
