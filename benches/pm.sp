* pm -- phase margin of the buffer's feedback loop with the SiPM attached, code 21.
* The loop (in -> M2 -> g -> 100 ohm gate resistor XRG -> g1 -> M1 -> in) is broken at XRG
* by Tian's double injection in Norton form (lib/tian.inc): Iv from g to g1 and Ii into g1.
* R is measured on a twin of XRG (two rsil in series, as drawn) at the same corner.
.param vdd=1.2 range_b=0 code=21 pe=0 t0=1u hv=54 ramp0=1 tramp=1n
.include ../circuits/sn_channel.spice
.include sensor.inc
.include lib/channel.inc
X1      in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd 0 sn_channel
.include lib/setup.inc
Xsens   in hvn sn_sensor
Iv      x1.xbuf.g x1.xbuf.g1 dc 0 ac 0
Ii      0 x1.xbuf.g1 dc 0 ac 0
* twin of XRG, for R
Vrt     rta 0 dc 0.1
Xrt     rta rtm 0 rsil w=2u l=14u
Xrt2    rtm rtb 0 rsil w=2u l=14u
Vrtb    rtb 0 0
.include lib/sensor_check.inc
.control
op
let tian_r = 0.1/i(vrtb)
set tian_a = x1.xbuf.g
set tian_b = x1.xbuf.g1
set tian_fstart = 1e6
set tian_fstop = 2e10
set tian_ppd = 40
.endc
.include lib/tian.inc
