* ==============================================================================
* quiet -- a 0.3 PE pulse at code 21 leaves the channel quiet
* ==============================================================================
* ---- figures -----------------------------------------------------------------
* fires_0p3pe   0 when quiet: a low rest and no zero crossing of
*               v(outp)-v(outn) in [t0, t0+10n] (lib/quiet.inc, H5)
* vrest_mv      rest maximum of v(outp)-v(outn) over [t0-5n, t0]
* vfire_mv      its maximum over [t0, t0+10n]
* irest_ua      the buffer's rest current out of isum: the servo's
*               residual, which subtracts from the DAC's threshold
* idac_ua       the DAC's current into isum at rest
* conditions    0.3 PE at code 21, nominal devices
* ---- probed top level --------------------------------------------------------
* sn_channel with two 0 V ammeters at isum, as in func
.include ../circuits/sn_channel.spice
.include lib/channel_m.inc
* ---- channel and sensor ------------------------------------------------------
.param vdd=1.2 range_b=0 code=21 pe=0.3 t0=5n hv=54 ramp0=1 tramp=1n
.include sensor.inc
.include lib/channel.inc
X1      in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd 0 sn_channel_m
Xsens   in hvn sn_sensor
* ---- settings and checks -----------------------------------------------------
.include lib/setup.inc
.save v(outp) v(outn) i(vchk) i(v.x1.vam) i(v.x1.vdm)
.include lib/sensor_check.inc
* ---- transient and measures --------------------------------------------------
.control
tran 10p 15n
.endc
.include lib/quiet.inc
