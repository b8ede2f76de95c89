* func -- the main function: one photoelectron at code 21 fires the channel (R1, R6);
* also the buffer's 1-PE peak current at isum, ipe_ua (R2).
* fired = 1 when v(outp)-v(outn) stays below -50 mV over [t0-5n, t0], exceeds +50 mV in
* [t0, t0+10n] and is below -50 mV again over [t0+60n, t0+65n] (lib/fired.inc).
* ipe_ua comes from a second front end in this deck (bias, buffer, DAC at the same code,
* discriminator as its load) with an ammeter between the buffer and isum.
.param vdd=1.2 range_b=0 code=21 pe=1 t0=10n hv=54 ramp0=1 tramp=1n
.include ../circuits/sn_channel.spice
.include sensor.inc
.include lib/channel.inc
Xsens   in hvn sn_sensor
.include lib/setup.inc
* ---- second front end, for ipe_ua -------------------------------------------------------
Xsens2  in2 hvn sn_sensor
Cpad2   in2 0 2p
Xbias2  iref vbn2 vbnc2 vbp2 vbpc2 vdd 0 sn_bias
Xbuf2   in2 isum2 range_b vbn2 vbnc2 vbp2 vbpc2 vdd 0 sn_buffer
Vam     isum2b isum2 0
Xdac2   code0 code1 code2 code3 code4 code5 isum2b vbp2 vbpc2 vdd 0 sn_dac
Xdisc2  isum2b dd2 ddb2 vbn2 vbp2 vdd 0 sn_disc
Cdd2    dd2 0 10f
Cddb2   ddb2 0 10f
.save v(outp) v(outn) i(vam) i(vchk)
.include lib/sensor_check.inc
.control
tran 10p 75n
.endc
.include lib/fired.inc
.control
* the buffer pulls its signal out of isum through Vam: i(vam) grows with the signal
let ipe_rest = mean(i(vam)[0,0])
meas tran ipe_base avg i(vam) from=5n to=10n
meas tran ipe_peak max i(vam) from=10n to=20n
let ipe_ua = (ipe_peak - ipe_base)*1e6
echo "ipe_ua = $&ipe_ua"
.endc
