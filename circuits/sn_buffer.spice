* ==============================================================================
* sn_buffer -- NFBCG current buffer, range switch, baseline servo
* ==============================================================================
* ---- sign chain --------------------------------------------------------------
* the avalanche current flows into in: M1's current falls, the fold
* carries more into d, the mirror pulls more out of isum
* Rin = 1/(gm1 (1 + A)), A = gm2 (RL || XMPL)
* the servo holds the net DC current from bo to isum at zero: it reads
* the drop across XRS, so output fingers, cancel sources, subtraction
* and mirror mismatch all sit inside its loop
* ---- operating point, tt 1.20 V (channel op, schematic, range A) -------------
* in 0.33 V, g 0.78 V, x 0.26 V, d1 0.79 V, d 0.44 V, servo s 0.84 V
* M1 0.227 mA, M2 1.80 mA (XMPL 1.37, RL 0.42), fold 0.111 mA,
* mirror input 16 uA
* ---- headroom, ss_cold 1.14 V (channel op, schematic, PSP vdsat) -------------
* V(in) = VGS(M2)          0.390 V; sink XMS Vds 0.39, vdsat 0.18: +0.21
* V(g)  = V(in) + VGS(M1)  0.913 V; d1 0.912 V: M1 Vds 0.52 V
* XMPL  Vsd 0.227, vdsat 0.206: +21 mV (short of R9's 50 mV)
* XMPS  Vsd 0.228, vdsat 0.179: +49 mV
* units XMCA, XMCB Vsd 0.139, vdsat 0.179: -41 mV, equal in both (the
*   bias cell's low-voltage cascode), inside the servo loop
* XBc1  Vsd 0.125, vdsat 0.179: -54 mV (vc2 bias only)
* bo 0.662 V, isum 0.657 V: output cascodes saturated
* trim tail XTT Vds (tl) 0.27 V, vdsat ~0.18 (extracted op, range A)
* ---- servo trim over corners (extracted op, range A, code 21) ----------------
* share of the 50 uA tail on the trim side: 0.58 ss_cold, 0.39 tt,
* 0.35 ff_cold, 0.26 at ff 1.26 V 70 C; s 0.70 to 0.85 V, >= 0.29 V
* above the sense tail ot; rest current out of isum -0.06 to +0.61 uA
* 30 mismatch samples (op, range B): XMT's Vds >= 0.13 V and XTT's
* >= 0.24 V at ss_cold; s >= ot + 0.20 V at ff 1.26 V 70 C; rest
* current -0.59 to +1.53 uA over both
* ---- noise at isum, ss_hot (block bench, isum held, 1 kHz to 2 GHz) ----------
* from the cut before M2 1000u and RL 1.0 kohm (M2 750u, RL 1.7 kohm);
* not rerun on this one: the jitter bench's noise_pe is current
* total            1.12 uA (A, I_pe 20.5 uA: 0.055 PE), 3.05 uA (B, 22.4 uA: 0.136 PE)
* sink XMS         0.11 uA (A)   0.45 uA (B)   ideal-source replacement
* vbnf, vbpf lines 0.00 uA (A)   0.17 uA (B)   ideal-source replacement
* XMPS, XMX, trim, cancel: replacing them by ideal sources changes the
*   impedance at d1, d or bo and raised the total: no figure
* the rest (M1, M2 e_n, mirror, output fingers) by quadrature:
*                  1.12 uA (A)   3.01 uA (B)
* the jitter bench's noise_pe is the channel figure (isum as a voltage)
.subckt sn_buffer in isum range_b vbn vbnc vbp vbpc vdd vss
* ---- range control -----------------------------------------------------------
XMRp  rbn  range_b vdd vdd sg13_lv_pmos w=1u    l=0.13u          $ rbn = not range_b
XMRn  rbn  range_b vss vss sg13_lv_nmos w=0.5u  l=0.13u          $ static level
* ---- quiet gate lines --------------------------------------------------------
* bias-cell noise on vbn, vbp, copied x20 to x30, was the largest term
XFn   vbn  vdd  vbnf vss sg13_lv_nmos w=0.5u  l=5u               $ pseudo-R, ~100 kohm
XCn   vss  vbnf vss  vss sg13_lv_nmos w=160u  l=25u   ng=16      $ ~36 pF, kT/C small
XFp   vbp  vss  vbpf vdd sg13_lv_pmos w=0.5u  l=5u               $ pseudo-R, ~100 kohm
XFpn  vbp  vdd  vbpf vss sg13_lv_nmos w=0.5u  l=5u               $ keeps it on at ss
XCp   vdd  vbpf vdd  vdd sg13_lv_pmos w=160u  l=25u   ng=16      $ ~36 pF to vdd
* ---- input: M1, its sink, amplifier M2 ---------------------------------------
XMS   in   vbnf vss  vss sg13_lv_nmos w=40u   l=1u    ng=20      $ 20 units, low gm
XM2   x    in   vss  vss sg13_lv_nmos w=1000u l=0.25u ng=100     $ 1.8 mA; wide: lower V(in)
XM2c  g    vc2  x    vss sg13_lv_nmos w=60u   l=0.13u ng=6       $ cascode: gain, low Cgd
XRL   vdd  g    vss  rsil w=1u    l=142u                         $ 1.0 kohm: pm in B
XMPL  g    vpl  vdd  vdd sg13_lv_pmos w=240u  l=0.35u ng=24      $ 1.4 mA; wide: ss_cold Vsd
XRGa  g    g1m  vss  rsil w=2u    l=14u                          $ 100 ohm in two: loop break
XRGb  g1m  g1   vss  rsil w=2u    l=14u                          $ two as drawn: pm twin
XM1   d1   g1   in   vss sg13_lv_nmos w=100u  l=0.13u ng=10      $ 0.23 mA, gm1 ~4 mS
* ---- local biases ------------------------------------------------------------
XBl1  vpl0 vbnf vss  vss sg13_lv_nmos w=10u   l=1u    ng=5       $ 5 units, 50 uA
XBl2  vpl0 vpl0 vdd  vdd sg13_lv_pmos w=10.5u l=0.35u            $ XMPL's diode, 1:23
XFl   vpl0 vpl  vss  rsil w=0.5u  l=1430u                        $ 20 kohm, no DC drop
XCl   vdd  vpl  vdd  vdd sg13_lv_pmos w=40u   l=25u   ng=4       $ ~9 pF, ~1 MHz corner
XBc1  vc2  vbpf vdd  vdd sg13_lv_pmos w=8u    l=1u               $ one unit, 10 uA
XBc2  vc2  vc2  vc2b vss sg13_lv_nmos w=2u    l=0.13u            $ upper diode
XBc3  vc2b vc2b vss  vss sg13_lv_nmos w=5u    l=0.25u            $ lower diode
XCc2  vc2  vss  cap_cmim w=15u   l=15u                           $ 0.34 pF
XBr1  vr   vbpf vdd  vdd sg13_lv_pmos w=16u   l=1u    ng=2       $ two units, 20 uA
XBr2  vr   vr   vrb  vss sg13_lv_nmos w=4u    l=1u    ng=2       $ upper diode
XBr3  vrb  vrb  vss  vss sg13_lv_nmos w=20u   l=0.13u ng=2       $ lower: vr ~0.77 V
XBf1  vf   vf   vr   vdd sg13_lv_pmos w=4u    l=0.13u            $ XMF replica, 1:10
XBf2  vf   vbnf vss  vss sg13_lv_nmos w=2u    l=1u               $ one unit, 10 uA
XCf   vf   vss  cap_cmim w=15u   l=15u                           $ holds vf
* ---- subtraction at d1, fold into d ------------------------------------------
XMPS  d1   vbpf vdd  vdd sg13_lv_pmos w=240u  l=1u    ng=30      $ 30 units, low gm
XMF   d    vf   d1   vdd sg13_lv_pmos w=40u   l=0.13u ng=4       $ fold: d1 ~0.6 kohm
XMX   d    vbnf vss  vss sg13_lv_nmos w=24u   l=1u    ng=12      $ 12 units: trim mid-range
* ---- baseline servo trim -----------------------------------------------------
* s falls when the mirror rests too high: less trim into d
* a degenerated pair steers a fixed tail: trim 0 to 50 uA at any
* corner, s near na (the sense mirror's level) at each one; MIM
* integrator: a MOS cap's gate current loaded s (doc/failures.rst)
XRSVa s    sgm  vss  rsil w=0.5u  l=7u                           $ ~200 ohm in two: loop break
XRSVb sgm  sg   vss  rsil w=0.5u  l=7u                           $ two as drawn: servo twin
XMT   y    sg   st   vss sg13_lv_nmos w=32u   l=1u    ng=8       $ pair, trim side; wide: low VGS
XMTr  vdd  vref str  vss sg13_lv_nmos w=32u   l=1u    ng=8       $ pair, reference side
XRT   st   tl   vss  rsil w=0.5u  l=143u                         $ 2 kohm: servo gain, XMT Vds
XRTr  str  tl   vss  rsil w=0.5u  l=143u                         $ 2 kohm
XTT   tl   vbnf vss  vss sg13_lv_nmos w=10u   l=1u    ng=5       $ 5 units, 50 uA: trim range
XMTy  y    y    vdd  vdd sg13_lv_pmos w=16u   l=1u    ng=2       $ mirror diode
XMTd  d    y    vdd  vdd sg13_lv_pmos w=32u   l=1u    ng=4       $ x2 into d; long: ro >> 1/gm at d
* ---- pair reference: a replica of XOpa ---------------------------------------
XRp   vref vref vdd  vdd sg13_lv_pmos w=4u    l=2u               $ twice XOpa's density: vref ~ na - 0.04 V
XRn   vref vbnf vss  vss sg13_lv_nmos w=1u    l=20u              $ ~0.25 uA
XCr   vref vss  cap_cmim w=36u   l=36u                           $ 2 pF: supply noise off vref
* ---- mirror input and shaping ------------------------------------------------
* wide: the mirror's own poles set the band (rest gm at d, gate C on go)
XMD   d    d    vss  vss sg13_lv_nmos w=2.5u  l=0.25u ng=5       $ 5 fingers, 16 uA
XRSH  d    go   vss  rsil w=0.5u  l=7u                           $ 100 ohm: stopper only
* ---- outputs, range A fingers ------------------------------------------------
XMOA  oa   go   vss  vss sg13_lv_nmos w=5u    l=0.25u ng=10      $ k_A = 10/5; 0.25u: gate C
XMOAc bo   vbnc oa   vss sg13_lv_nmos w=20u   l=0.5u  ng=10      $ cascode
* ---- outputs, range B fingers ------------------------------------------------
* off: gates leave go and sit at vss; same band as A (two poles at
* 200 and 300 MHz cost B noise and slope: doc/failures.rst)
XSWB  go   range_b goB vss sg13_lv_nmos w=8u    l=0.13u          $ gate line pass: ss_cold R
XSWp  go   rbn  goB  vdd sg13_lv_pmos w=8u    l=0.13u            $ PMOS half: low R at ss
XPDB  goB  rbn  vss  vss sg13_lv_nmos w=0.5u  l=0.13u            $ off: gate to vss
XMOB  ob   goB  vss  vss sg13_lv_nmos w=16u   l=0.25u ng=32      $ k_B = 42/5
XMOBc bo   vbnc ob   vss sg13_lv_nmos w=64u   l=0.5u  ng=32      $ cascode
* ---- cancel sources: one unit per output finger ------------------------------
XMCA  ca   vbpf vdd  vdd sg13_lv_pmos w=20u   l=1u    ng=10      $ 10 units of 2u x 1u
XMCAc bo   vbpc ca   vdd sg13_lv_pmos w=20u   l=1u    ng=10      $ cascode
XMCB  cb   vbpf vdd  vdd sg13_lv_pmos w=64u   l=1u    ng=32      $ 32 units
XMCBc bo   vcb  cb   vdd sg13_lv_pmos w=64u   l=1u    ng=32      $ switched cascode
XTn   vbpc range_b vcb vss sg13_lv_nmos w=1u    l=0.13u          $ B: vcb = vbpc
XTp   vbpc rbn  vcb  vdd sg13_lv_pmos w=1u    l=0.13u            $ B: vcb = vbpc
XTu   vcb  range_b vdd vdd sg13_lv_pmos w=1u    l=0.13u          $ A: cascode off
* ---- servo sense: net DC through XRS, bypassed for the signal ----------------
* a one-finger sense against one unit read 0.4 PE sigma in B; the
* sense now sees the summed output (mc bench, tt: doc/failures.rst)
XRS   bo   isum vss  rsil w=0.5u  l=714u                         $ 10 kohm: 1 mV = 0.1 uA
XCBY  bo   isum cap_cmim w=73u   l=73u                           $ 8 pF: signal bypass
XOa   na   bo   ot   vss sg13_lv_nmos w=2u    l=2u               $ pair: bo side, small C
XOb   s    isum ot   vss sg13_lv_nmos w=2u    l=2u               $ pair: isum side
XOpa  na   na   vdd  vdd sg13_lv_pmos w=2u    l=2u               $ mirror diode
XOpb  s    na   vdd  vdd sg13_lv_pmos w=2u    l=2u               $ mirror out
XOt   ot   vbnf vss  vss sg13_lv_nmos w=0.5u  l=20u              $ tail, ~0.12 uA: slow
XCSa  s    vss  cap_cmim w=67.5u l=60u                           $ 12 pF integrator in two (MIM.g);
XCSb  s    vss  cap_cmim w=67.5u l=60u                           $ MIM: no gate leak at s
.ends sn_buffer
