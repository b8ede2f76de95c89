* ==============================================================================
* delay -- charge arrival to output zero crossing, one photoelectron
* ==============================================================================
* ---- figure ------------------------------------------------------------------
* delay_ns      t0 to the zero crossing of v(outp)-v(outn)
* conditions    1 PE at code 21
* printed       only when the channel fired (lib/delay.inc)
* ---- stage times (H1) --------------------------------------------------------
* stage_ithr_ua DAC current into isum at rest: the code-21 threshold
* t_thr_ns      t0 to the buffer's current crossing it
* t_dout_ns     t0 to dout's rising half swing
* printed       each when its measures succeeded (lib/stages.inc)
* ---- probed top level --------------------------------------------------------
* sn_channel with two 0 V ammeters at isum, as in func
.include ../circuits/sn_channel.spice
.include lib/channel_m.inc
* ---- channel and sensor ------------------------------------------------------
.param vdd=1.2 range_b=0 code=21 pe=1 t0=5n hv=54 ramp0=1 tramp=1n
.include sensor.inc
.include lib/channel.inc
X1      in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd 0 sn_channel_m
Xsens   in hvn sn_sensor
* ---- settings and checks -----------------------------------------------------
.include lib/setup.inc
.save v(outp) v(outn) i(vchk) i(v.x1.vam) i(v.x1.vdm) v(x1.dout)
.include lib/sensor_check.inc
* ---- transient and measures --------------------------------------------------
.control
tran 5p 15n
.endc
.include lib/delay.inc
.include lib/stages.inc
