* ==============================================================================
* cmfb -- sn_lvds common-mode loop, levels, supply and delay
* ==============================================================================
.include ../circuits/sn_bias.spice
.include ../circuits/sn_lvds.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* ---- supplies and bias -------------------------------------------------------
Vdd   vdd   0     {vdd}                         $ sn_bias
Vdrv  vddrv 0     {vdd}                         $ driver alone
Iref  vdd   iref  dc 10u                        $ 10 uA reference
Rref  iref  0     100meg                        $ DC path
x0    iref vbn vbnc vbp vbpc vdd 0 sn_bias

* ---- inputs ------------------------------------------------------------------
* din high to 100 ns (state 1), low to 200 ns (state 2), then high
Vdin  dsrc  0     dc {vdd} pulse({vdd} 0 100n 100p 100p 100n 400n)
Rdin  dsrc  din   1k                            $ discriminator output
Cdin  din   0     10f                           $ dout wire
Vdinb dbsrc 0     dc 0     pulse(0 {vdd} 100n 100p 100p 100n 400n)
Rdinb dbsrc dinb  1k                            $ discriminator output
Cdinb dinb  0     10f                           $ doutb wire

* ---- driver and load ---------------------------------------------------------
x1    din dinb outp outn vbn vbp vddrv 0 sn_lvds
Rl    outp  outn  100                           $ line termination
Cp    outp  0     2p                            $ pad
Cn    outn  0     2p                            $ pad

* ---- loop break --------------------------------------------------------------
* silent outside lib/tian.inc; Xtw is the twin of x1.xrt
Iv    x1.cmd x1.cmg dc 0 ac 0                   $ series injection
Ii    0     x1.cmg  dc 0 ac 0                   $ shunt injection
Vtw   tw    0     dc 10m                        $ measures tian_r
Xtw   tw    0     0  rsil w=1u l=50u            $ size of x1.xrt

.control
set num_threads=1
* no transient operating-point fallback
optran 1 1 1 0 0 0
* ---- transient: both states, both edges --------------------------------------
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
* ---- state 1: operating point and loop ---------------------------------------
* isink_ma     sink current at the op
* isrc_ma      fixed plus steered source at the op
* pm_deg       lib/tian.inc, break at x1.xrt (A x1.cmd, B x1.cmg)
* fc_mhz       crossover of the same loop gain
op
let isnk = abs(@n.x1.xmsk.nsg13_lv_nmos[ids]) * 1e3
let isrc = (abs(@n.x1.xmsf.nsg13_lv_pmos[ids]) + abs(@n.x1.xmss.nsg13_lv_pmos[ids])) * 1e3
echo "isink_ma = $&isnk"
echo "isrc_ma = $&isrc"
let tian_r = 10m / (-i(vtw))
set tian_a = "x1.cmd"
set tian_b = "x1.cmg"
set tian_fstart = 1e3
set tian_fstop = 1e10
set tian_ppd = 40
.endc
.include lib/tian.inc
.control
* ---- state 2: din low --------------------------------------------------------
alter vdin dc = 0
alter vdinb dc = $vdd_s
op
let isnk = abs(@n.x1.xmsk.nsg13_lv_nmos[ids]) * 1e3
let isrc = (abs(@n.x1.xmsf.nsg13_lv_pmos[ids]) + abs(@n.x1.xmss.nsg13_lv_pmos[ids])) * 1e3
echo "isink_ma = $&isnk"
echo "isrc_ma = $&isrc"
let tian_r = 10m / (-i(vtw))
.endc
.include lib/tian.inc
.control
* ---- figures, each only when its measures exist ------------------------------
* vcm_v        average (outp + outn)/2, per state
* vod_mv       average |outp - outn|, per state
* idd_ma       average current of vddrv, per state
* delay_ns     din at vdd/2 to zero crossing, worse edge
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
