* ==============================================================================
* delay -- charge arrival to output zero crossing, one photoelectron
* ==============================================================================
* ---- figure ------------------------------------------------------------------
* delay_ns      t0 to the zero crossing of v(outp)-v(outn)
* conditions    1 PE at code 21
* printed       only when the channel fired (lib/delay.inc)
* ---- channel and sensor ------------------------------------------------------
.param vdd=1.2 range_b=0 code=21 pe=1 t0=5n hv=54 ramp0=1 tramp=1n
.include ../circuits/sn_channel.spice
.include sensor.inc
.include lib/channel.inc
X1      in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd 0 sn_channel
Xsens   in hvn sn_sensor
* ---- settings and checks -----------------------------------------------------
.include lib/setup.inc
.save v(outp) v(outn) i(vchk)
.include lib/sensor_check.inc
* ---- transient and measure ---------------------------------------------------
.control
tran 5p 15n
.endc
.include lib/delay.inc
