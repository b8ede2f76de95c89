* sn_lvds bench: CMFB loop phase margin (Tian), common mode, swing, supply current, delay
*
* One driver, fed from {vdd}; sn_bias gives vbn and vbp from 10 uA pushed into iref (a current
* source with 100 Mohm beside it). din/dinb come through 1 kohm from CMOS levels: dc values for
* the operating points and the loop runs, a pulse with 100 ps edges for the transient. Load: 100 ohm
* between outp and outn, 2 pF of pad from each to ground.
*
* The CMFB loop is broken at x1.xrt, the rsil between the CMFB amplifier's output (the diode of its
* mirror, x1.cmd = A, the driving end) and the gates of the steered PMOS sources (x1.cmg = B, the
* driven end). Iv and Ii are the Norton-form injections of lib/tian.inc; xtw is a twin of xrt whose
* resistance, measured at the operating point, is tian_r.
*
* Prints, for din high (state 1) and din low (state 2): pm_deg, fc_mhz (lib/tian.inc), and from a
* transient, never an operating point: vcm_v (average of (outp+outn)/2), vod_mv (|outp-outn|),
* idd_ma (average current from the driver's own supply). delay_ns: din pin at vdd/2 to the zero
* crossing of outp-outn, the larger of the two edges. A figure whose measures fail is not printed.
.include ../circuits/sn_bias.spice
.include ../circuits/sn_lvds.spice
.param vdd=1.2
.options method=gear reltol=1e-4

Vdd   vdd   0 {vdd}
Vdrv  vddrv 0 {vdd}
Iref  vdd iref dc 10u
Rref  iref 0 100meg
x0    iref vbn vbnc vbp vbpc vdd 0 sn_bias

* din high from 0 to 100 ns (state 1), low from 100 to 200 ns (state 2), high again after
Vdin  dsrc  0 dc {vdd} pulse({vdd} 0 100n 100p 100p 100n 400n)
Rdin  dsrc  din  1k
Vdinb dbsrc 0 dc 0     pulse(0 {vdd} 100n 100p 100p 100n 400n)
Rdinb dbsrc dinb 1k

x1    din dinb outp outn vbn vbp vddrv 0 sn_lvds
Rl    outp outn 100
Cp    outp 0 2p
Cn    outn 0 2p

* loop-break probes (silent outside lib/tian.inc) and the twin of x1.xrt
Iv    x1.cmd x1.cmg dc 0 ac 0
Ii    0 x1.cmg dc 0 ac 0
Vtw   tw 0 dc 10m
Xtw   tw 0 0 rsil w=1u l=50u

.control
set num_threads=1
* no transient operating-point fallback: a failed operating point stops the run
optran 1 1 1 0 1u 0
set bench_ok = 1
* ---- transient: both states and both edges
tran 10p 220n
let vcm = (v(outp) + v(outn)) / 2
let vd = v(outp) - v(outn)
let vhalf = v(vdd)[0] / 2
let vdd_x = v(vdd)[0]
set vdd_s = "$&vdd_x"
meas tran m_vcm1 avg vcm from=60n to=99n
meas tran m_vd1 avg vd from=60n to=99n
meas tran m_id1 avg i(vdrv) from=60n to=99n
meas tran m_vcm2 avg vcm from=160n to=199n
meas tran m_vd2 avg vd from=160n to=199n
meas tran m_id2 avg i(vdrv) from=160n to=199n
meas tran m_tin1 when v(din)=vhalf fall=1
meas tran m_tx1 when vd=0 fall=1
meas tran m_tin2 when v(din)=vhalf rise=1
meas tran m_tx2 when vd=0 rise=1
* ---- state 1 at the operating point: the break resistor and the loop
op
let tian_r = 10m / (-i(vtw))
set tian_a = "x1.cmd"
set tian_b = "x1.cmg"
set tian_fstart = 1e3
set tian_fstop = 1e10
set tian_ppd = 40
.endc
.include lib/tian.inc
.control
* ---- state 2: din low
alter vdin dc = 0
alter vdinb dc = $vdd_s
op
let tian_r = 10m / (-i(vtw))
.endc
.include lib/tian.inc
.control
* ---- figures, each only when its measures exist
setplot tran1
set h1 = "$?&m_vcm1"
set h2 = "$?&m_vcm2"
if ($h1 = 1) & ($h2 = 1)
  echo "vcm_v = $&m_vcm1"
  echo "vcm_v = $&m_vcm2"
end
set h1 = "$?&m_vd1"
set h2 = "$?&m_vd2"
if ($h1 = 1) & ($h2 = 1)
  let vod1 = abs(m_vd1) * 1e3
  let vod2 = abs(m_vd2) * 1e3
  echo "vod_mv = $&vod1"
  echo "vod_mv = $&vod2"
end
set h1 = "$?&m_id1"
set h2 = "$?&m_id2"
if ($h1 = 1) & ($h2 = 1)
  let idd1 = -m_id1 * 1e3
  let idd2 = -m_id2 * 1e3
  echo "idd_ma = $&idd1"
  echo "idd_ma = $&idd2"
end
set h1 = "$?&m_tin1"
set h2 = "$?&m_tx1"
set h3 = "$?&m_tin2"
set h4 = "$?&m_tx2"
if ($h1 = 1) & ($h2 = 1) & ($h3 = 1) & ($h4 = 1)
  let dl1 = (m_tx1 - m_tin1) * 1e9
  let dl2 = (m_tx2 - m_tin2) * 1e9
  let dlm = dl1
  if dl2 > dl1
    let dlm = dl2
  end
  if dlm > 0
    echo "delay_ns = $&dlm"
  end
end
.endc
.end
