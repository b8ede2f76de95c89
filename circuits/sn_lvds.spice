* ==============================================================================
* sn_lvds -- scaled differential driver with common-mode loop
* ==============================================================================
.subckt sn_lvds din dinb outp outn vbn vbp vdd vss
* ---- predriver ---------------------------------------------------------------
* din -> a1 -> a2 (din polarity), dinb -> b1 -> b2; two equal chains
XI1n  a1   din  vss  vss  sg13_lv_nmos w=1u   l=0.13u        $ small input load
XI1p  a1   din  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u        $ 2:1 for balanced edges
XI2n  a2   a1   vss  vss  sg13_lv_nmos w=4u   l=0.13u        $ 4x the first stage
XI2p  a2   a1   vdd  vdd  sg13_lv_pmos w=8u   l=0.13u        $ drives 56u of switch gate
XJ1n  b1   dinb vss  vss  sg13_lv_nmos w=1u   l=0.13u        $ twin of XI1n
XJ1p  b1   dinb vdd  vdd  sg13_lv_pmos w=2u   l=0.13u        $ twin of XI1p
XJ2n  b2   b1   vss  vss  sg13_lv_nmos w=4u   l=0.13u        $ twin of XI2n
XJ2p  b2   b1   vdd  vdd  sg13_lv_pmos w=8u   l=0.13u        $ twin of XI2p

* ---- bridge ------------------------------------------------------------------
* din high: XSpp and XSnn on, current out of outp, back into outn
XSpp  outp b2   ps   vdd  sg13_lv_pmos w=40u  l=0.13u ng=8   $ short l, low drop
XSnp  outp b2   ns   vss  sg13_lv_nmos w=16u  l=0.13u ng=4   $ same drop as PMOS
XSpn  outn a2   ps   vdd  sg13_lv_pmos w=40u  l=0.13u ng=8   $ twin of XSpp
XSnn  outn a2   ns   vss  sg13_lv_nmos w=16u  l=0.13u ng=4   $ twin of XSnp
* headroom at ss_cold, 1.14 V: cmfb bench op, din high (din low mirrors it)
*   stack         drop      vdsat     spare
*   XMsf, XMss    0.296 V   0.182 V   114 mV   (XMss: 0.211 V, 85 mV)
*   XSpp          0.233 V   triode
*   100 ohm       0.094 V   0.95 mA
*   XSnn          0.215 V   triode
*   XMsk          0.301 V   0.177 V   124 mV
*   sum           1.140 V
* vdsat: the model's vdss at that op

* ---- local bias --------------------------------------------------------------
* one unit from each shared line: the bridge's kick stays off vbn and vbp
XMpu  nb   vbp  vdd  vdd  sg13_lv_pmos w=8u   l=1u           $ PMOS unit, 11.7 uA at tt
XMnd  nb   nb   vss  vss  sg13_lv_nmos w=4u   l=2u           $ one sink finger, as diode
XCnb  nb   vss  cap_cmim  w=26u  l=26u                       $ 1 pF, holds nb
XMnu  pb   vbn  vss  vss  sg13_lv_nmos w=2u   l=1u           $ NMOS unit, 12.7 uA at tt
XMpd  pb   pb   vdd  vdd  sg13_lv_pmos w=8u   l=1u           $ one source finger, as diode
XCpb  vdd  pb   cap_cmim  w=26u  l=26u                       $ 1 pF, holds pb

* ---- current sources ---------------------------------------------------------
* fingers equal their diode: one 344u finger copies ~30% high (tt op)
XMsk  ns   nb   vss  vss  sg13_lv_nmos w=344u l=2u    ng=86  $ sink, 86 x XMnd = 1.0 mA
XMsf  ps   pb   vdd  vdd  sg13_lv_pmos w=448u l=1u    ng=56  $ fixed 0.7 mA, 56 x XMpd
XMss  ps   cmg  vdd  vdd  sg13_lv_pmos w=40u  l=0.25u ng=10  $ steered 0.3 mA, 10x XMd1
* sink at l=2u: less Vds pull on the copy over corners

* ---- common-mode loop --------------------------------------------------------
* cmfb bench: pm 78 to 82 deg, fc 53 to 76 MHz at tt, ss_hot, ss_cold, ff_cold
* two fixes, 10 to 15 deg each at ss_cold: short-l mirror XMd1/XMss
* (amplifier pole 160 -> 350 MHz) and cap_cmim across the sense
* resistors (their 220 MHz pole made a doublet)
* loop break: 350 ohm, the Tian injection point of the cmfb bench
XRt   cmd  cmg  vss  rsil w=1u   l=50u                       $ break resistor
* amplifier: cms above vref lowers XMss's gate drive
XMd1  cmd  cmd  vdd  vdd  sg13_lv_pmos w=4u   l=0.25u        $ diode load, small gate
XMd2  cmx  cmx  vdd  vdd  sg13_lv_pmos w=4u   l=0.25u        $ twin load
XMi1  cmd  vref tl   vss  sg13_lv_nmos w=20u  l=0.5u  ng=4   $ reference side, gm/Id 19
XMi2  cmx  cms  tl   vss  sg13_lv_nmos w=20u  l=0.5u  ng=4   $ sensed side, twin
XMt   tl   nb   vss  vss  sg13_lv_nmos w=24u  l=2u    ng=6   $ tail, 6 x XMnd = 67 uA
* tail Vds 0.170 V, vdsat 0.177 V at ss_cold: at its edge, inside the loop
* sense: 11 kohm each, ~0.5% of the 100 ohm load
XRs1  outp cms  vss  rsil w=0.5u l=800u                      $ outp to midpoint
XRs2  outn cms  vss  rsil w=0.5u l=800u                      $ outn to midpoint
XCs1  outp cms  cap_cmim  w=13u  l=13u                       $ 0.25 pF, sense pole bypass
XCs2  outn cms  cap_cmim  w=13u  l=13u                       $ twin of XCs1
* DC path: without it the bridge CM is set by the loop alone and the
* channel's operating point failed to converge (doc/failures.rst)
XRc   cms  vref vss  rsil w=0.5u l=700u                      $ 10 kohm, CM to vref
* reference vdd/2: equal rsil halves, a ratio with no transistor
XRr1  vdd  vref vss  rsil w=0.5u l=2000u                     $ 27 kohm upper half
XRr2  vref vss  vss  rsil w=0.5u l=2000u                     $ 27 kohm lower half
XCr1  vdd  vref cap_cmim  w=13u  l=13u                       $ 0.25 pF, equal halves
XCr2  vref vss  cap_cmim  w=13u  l=13u                       $ 0.25 pF, equal halves
.ends sn_lvds
