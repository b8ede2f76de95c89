* ==============================================================================
* func -- one photoelectron fires the channel; gain and swing
* ==============================================================================
* ---- figures -----------------------------------------------------------------
* fired         lib/fired.inc on v(outp)-v(outn) (R1, R6)
* ipe_ua        1-PE spike of the buffer's current out of isum:
*               its first local maximum after t0 (lib/ipe.inc, H6)
* tpk_ns        the spike's time after t0
* idac_ua       DAC current into isum at the deck's code, at rest
* thr_pe        idac_ua / ipe_ua: the threshold in photoelectrons
* thr21_pe      thr_pe, printed only at code 21
* lsb_ipe32     (idac_ua / code) / (ipe_ua / 32): the DAC's LSB over
*               I_pe/32, 1 when code/32 is the threshold (J2); code > 0
* iout_ma       |v(outp)-v(outn)| / 100 ohm at rest
* iout_hi_ma    the same at the fired peak
* no figure     when its measures fail
* ---- waveform file -----------------------------------------------------------
* func_wave.txt  in the run folder, for tools/plots.py: isum_ua
*               (buffer current out of isum) and vdiff_mv (outp-outn),
*               401 points, 100 ps apart, t0-5n to t0+35n
* ---- probed top level --------------------------------------------------------
* sn_channel with two 0 V ammeters at isum: one channel a deck, one iref
.include ../circuits/sn_channel.spice
.include lib/channel_m.inc
* ---- channel and sensor ------------------------------------------------------
.param vdd=1.2 range_b=0 code=21 pe=1 t0=10n hv=54 ramp0=1 tramp=1n
.include sensor.inc
.include lib/channel.inc
X1      in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd 0 sn_channel_m
Xsens   in hvn sn_sensor
.csparam codev = {code}
* ---- settings and checks -----------------------------------------------------
.include lib/setup.inc
.save v(outp) v(outn) i(v.x1.vam) i(v.x1.vdm) i(vchk)
.include lib/sensor_check.inc
* ---- transient ---------------------------------------------------------------
.control
tran 10p 75n
.endc
.include lib/fired.inc
* ---- gain, threshold and swing -----------------------------------------------
.include lib/ipe.inc
.control
unlet fn_dac fn_vrest fn_vhi idac_ua thr_pe lsb_ipe32
let fn_ta = t0 - 5e-9
let fn_tb = t0 + 10e-9
let fn_vd = v(outp) - v(outn)
meas tran fn_dac  avg i(v.x1.vdm) from=fn_ta to=t0
meas tran fn_vrest avg fn_vd from=fn_ta to=t0
meas tran fn_vhi  max fn_vd from=t0 to=fn_tb
set fn_h1 = "$?&ipe_ua"
set fn_h3 = "$?&fn_dac"
if ($fn_h1 = 1) & ($fn_h3 = 1)
  if ipe_ua > 0
    let idac_ua = fn_dac*1e6
    let thr_pe = idac_ua/ipe_ua
    echo "idac_ua = $&idac_ua"
    echo "thr_pe = $&thr_pe"
    if codev = 21
      echo "thr21_pe = $&thr_pe"
    end
    if codev > 0
      let lsb_ipe32 = thr_pe*32/codev
      echo "lsb_ipe32 = $&lsb_ipe32"
    end
  end
end
set fn_h4 = "$?&fn_vrest"
set fn_h5 = "$?&fn_vhi"
if ($fn_h4 = 1) & ($fn_h5 = 1)
  let iout_ma = abs(fn_vrest)/100*1e3
  let iout_hi_ma = abs(fn_vhi)/100*1e3
  echo "iout_ma = $&iout_ma"
  echo "iout_hi_ma = $&iout_hi_ma"
end
.endc
* ---- waveform for the datasheet ----------------------------------------------
* the two vectors put on a uniform 100 ps scale in a plot of their
* own (interpolate), after every figure above; no figure
.control
set wf_go = "$?&time"
if $wf_go = 1
  if (t0 - 5e-9 < vecmin(time)) | (t0 + 35e-9 > vecmax(time))
    set wf_go = 0
  end
end
if $wf_go = 1
  let wf_i   = i(v.x1.vam)*1e6
  let wf_vd  = (v(outp) - v(outn))*1e3
  set wf_src = $curplot
  setplot new
  let time   = t0 - 5e-9 + 40e-9*vector(401)/400
  setscale time
  let isum_ua  = interpolate({$wf_src}.wf_i)
  let vdiff_mv = interpolate({$wf_src}.wf_vd)
  set wr_singlescale
  set wr_vecnames
  wrdata func_wave.txt isum_ua vdiff_mv
  setplot $wf_src
else
  echo "func: no func_wave.txt (the transient does not cover t0-5n to t0+35n)"
end
unset wf_go wf_src
.endc
