* ==============================================================================
* sn_buffer -- NFBCG current buffer, range switch, baseline servo
* ==============================================================================
.subckt sn_buffer in isum range_b vbn vbnc vbp vbpc vdd vss
* ---- range control -----------------------------------------------------------
XMRp  rbn  range_b vdd vdd sg13_lv_pmos w=1u    l=0.13u          $ rbn = not range_b
XMRn  rbn  range_b vss vss sg13_lv_nmos w=0.5u  l=0.13u          $ static level
* ---- quiet gate lines --------------------------------------------------------
* the shared lines carry the bias cell's noise; copied x20 it dominated
XFn   vbn  vdd  vbnf vss sg13_lv_nmos w=0.5u  l=5u              $ pseudo-R, ~100 kohm
XCn   vss  vbnf vss  vss sg13_lv_nmos w=160u  l=25u   ng=16      $ ~4 pF, corner < 10 kHz
XFp   vbp  vss  vbpf vdd sg13_lv_pmos w=0.5u  l=5u              $ pseudo-R, ~100 kohm
XFpn  vbp  vdd  vbpf vss sg13_lv_nmos w=0.5u  l=5u              $ keeps it on at ss
XCp   vdd  vbpf vdd  vdd sg13_lv_pmos w=160u  l=25u   ng=16      $ ~4 pF to vdd
* ---- input: M1, its sink, amplifier M2 ---------------------------------------
XMS   in   vbnf vss  vss sg13_lv_nmos w=40u   l=1u    ng=20      $ 20 units, ~0.2 mA, low gm
XM2   x    in   vss  vss sg13_lv_nmos w=750u  l=0.25u ng=75      $ 1.5 mA, gm/Id ~20: e_n
XM2c  g    vc2  x    vss sg13_lv_nmos w=60u   l=0.13u ng=6       $ cascode: gain, low Cgd
XRL   vdd  g    vss  rsil w=1u    l=240u                         $ 1.2 kohm, sets V(g)
XMPL  g    vpl  vdd  vdd sg13_lv_pmos w=160u  l=0.35u ng=16      $ carries most of 1.5 mA
XRG   g    g1   vss  rsil w=2u    l=28u                          $ 100 ohm, loop break
XM1   d1   g1   in   vss sg13_lv_nmos w=100u l=0.13u ng=10       $ ~0.2 mA, gm1 ~4.5 mS
* ---- local biases ------------------------------------------------------------
XBl1  vpl0 vbnf vss  vss sg13_lv_nmos w=10u   l=1u    ng=5       $ 5 units, 50 uA
XBl2  vpl0 vpl0 vdd  vdd sg13_lv_pmos w=7u    l=0.35u            $ load diode, 1/23
XFl   vpl0 vpl  vss  rsil w=0.5u  l=1430u                        $ 20 kohm, corner ~1 MHz
XCl   vdd  vpl  vdd  vdd sg13_lv_pmos w=40u   l=25u   ng=4       $ holds vpl
XBc1  vc2  vbpf vdd  vdd sg13_lv_pmos w=8u    l=1u               $ one unit, 10 uA
XBc2  vc2  vc2  vc2b vss sg13_lv_nmos w=2u    l=0.13u            $ upper diode
XBc3  vc2b vc2b vss  vss sg13_lv_nmos w=5u    l=0.25u            $ lower diode
XCc2  vc2  vss  cap_cmim w=15u   l=15u                           $ 0.34 pF
XBr1  vr   vbpf vdd  vdd sg13_lv_pmos w=16u   l=1u    ng=2       $ two units, 20 uA
XBr2  vr   vr   vrb  vss sg13_lv_nmos w=4u    l=1u    ng=2       $ upper diode
XBr3  vrb  vrb  vss  vss sg13_lv_nmos w=20u   l=0.13u ng=2       $ lower diode
XBf1  vf   vf   vr   vdd sg13_lv_pmos w=4u    l=0.13u            $ replica of XMF
XBf2  vf   vbnf vss  vss sg13_lv_nmos w=2u    l=1u               $ one unit, 10 uA
XCf   vf   vss  cap_cmim w=15u   l=15u                           $ holds vf
* ---- subtraction at d1, fold into d ------------------------------------------
XMPS  d1   vbpf vdd  vdd sg13_lv_pmos w=240u  l=1u    ng=30      $ 30 units, low gm
XMF   d    vf   d1   vdd sg13_lv_pmos w=40u   l=0.13u ng=4       $ fold, low Z at d1
XMX   d    vbnf vss  vss sg13_lv_nmos w=20u   l=1u    ng=10      $ 8 units, rest to ~25 uA
* ---- baseline servo trim -----------------------------------------------------
XRSV  s    sg   vss  rsil w=0.5u  l=286u                         $ 4 kohm, loop break
XMT   y    sg   st   vss sg13_lv_nmos w=4u    l=1u    ng=2       $ trim device
XRT   st   vss  vss  rsil w=0.5u  l=500u                         $ 7 kohm, low gm
XMTy  y    y    vdd  vdd sg13_lv_pmos w=16u   l=1u    ng=2       $ mirror diode
XMTd  d    y    vdd  vdd sg13_lv_pmos w=32u   l=1u    ng=4       $ trim into d, x2
* ---- mirror input and shaping ------------------------------------------------
XMD   d    d    vss  vss sg13_lv_nmos w=5u    l=0.5u  ng=5       $ 5 fingers, 1/gm ~2 k
XRSH  d    go   vss  rsil w=0.5u  l=215u                         $ 3 kohm shaping R
XCSA  go   vss  cap_cmim w=3.6u  l=3.6u                          $ pole A
* ---- outputs, range A fingers ------------------------------------------------
XMOA  oa   go   vss  vss sg13_lv_nmos w=8u    l=0.5u  ng=8       $ k_A = 9/5
XMOAc isum vbnc oa   vss sg13_lv_nmos w=16u   l=0.5u  ng=8       $ cascode
* ---- range B: first pole down, second pole, extra fingers --------------------
XCSB  go   csb  cap_cmim w=7u    l=7u                            $ +75 fF: pole 1
XSCB  csb  range_b vss vss sg13_lv_nmos w=4u   l=0.13u           $ cap switch
XSWB  go   range_b gb vss sg13_lv_nmos w=1u    l=0.13u           $ gate line pass
XRB2  gb   goB  vss  rsil w=0.5u  l=215u                         $ 3 kohm: pole 2
XCB2  goB  vss  cap_cmim w=5u    l=5u                            $ pole 2 cap
XPDB  goB  rbn  vss  vss sg13_lv_nmos w=0.5u  l=0.13u            $ off: gate to vss
XMOB  ob   goB  vss  vss sg13_lv_nmos w=54u   l=0.5u  ng=54      $ k_B = (9+40)/5
XMOBc isum vbnc ob   vss sg13_lv_nmos w=108u  l=0.5u  ng=54      $ cascode
* ---- cancel sources ----------------------------------------------------------
XMCA  ca   vbpf vdd  vdd sg13_lv_pmos w=32u   l=1u    ng=8       $ one per A finger
XMCAc isum vbpc ca   vdd sg13_lv_pmos w=32u   l=1u    ng=8       $ cascode
XMCB  cb   vbpf vdd  vdd sg13_lv_pmos w=216u  l=1u    ng=54      $ one per B finger
XMCBc isum vcb  cb   vdd sg13_lv_pmos w=216u  l=1u    ng=54      $ switched cascode
XTn   vbpc range_b vcb vss sg13_lv_nmos w=1u  l=0.13u            $ gate: B on
XTp   vbpc rbn  vcb  vdd sg13_lv_pmos w=1u    l=0.13u            $ gate: B on
XTu   vcb  range_b vdd vdd sg13_lv_pmos w=1u    l=0.13u            $ A: cascode off
* ---- servo sense and reference -----------------------------------------------
XMSE  se   go   vss  vss sg13_lv_nmos w=1u    l=0.5u             $ one output finger
XMSEc s    vbnc se   vss sg13_lv_nmos w=2u    l=0.5u             $ cascode
XMPR  pr   vbpf vdd  vdd sg13_lv_pmos w=4u    l=1u               $ one cancel unit
XMPRc s    vbpc pr   vdd sg13_lv_pmos w=4u    l=1u               $ cascode
XCS   vss  s    vss  vss sg13_lv_nmos w=160u  l=16u   ng=4       $ ~40 pF integrator
.ends sn_buffer
