* ==============================================================================
* walk -- leading-edge walk over 1, 2 and 4 photoelectrons
* ==============================================================================
* ---- figure ------------------------------------------------------------------
* walk_ns       spread of the delays at 1, 2 and 4 PE
* conditions    code 21
* transients    run by lib/walk.inc, all three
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
* ---- transients and measures -------------------------------------------------
.control
set walk_step = 5p
set walk_stop = 15n
.endc
.include lib/walk.inc
