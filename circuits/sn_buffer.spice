* sn_buffer -- negative-feedback common-gate current buffer with range switch and slow
* baseline servo. Sign chain: the avalanche current flows into in, so M1's drain current
* falls; the subtraction at M1's drain (node d) leaves I_rest + i_sig in the mirror, whose
* output pulls I_rest + k i_sig out of isum; a PMOS cancel source puts k I_rest back, so a
* photoelectron pulls k i_sig out of isum. Rin = 1/(gm1 (1 + gm2 RL)).
* range_b = 0 (range A, one SiPM): k = 2; range_b = 1 (2p4s array): k = 12 (k_B/k_A = 6, not
* the plan.s 3: range B.s bandwidth is held down by the mirror input pole at d, see docs).
* Headroom at ss_cold, 1.14 V (from the op of the buffer at that corner, see docs):
*   V(in) = VGS(M2) ~0.31 V; sink XMS needs Vds >= 0.15 V: 0.16 V spare.
*   V(g) = V(in) + VGS(M1) with body effect ~0.90 V; RL drop 0.24 V.
*   V(d) = VGS(mirror diode) ~0.45 V >= V(g1) - Vth(M1): 0.05 V spare at ss_cold.
*   Subtraction PMOS Vsd = vdd - V(d) ~0.69 V >= Vdsat 0.2 V.
.subckt sn_buffer in isum range_b vbn vbnc vbp vbpc vdd vss
* ---- range control: rbn = not range_b (static CMOS level) ------------------------------
XMRp rbn range_b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMRn rbn range_b vss vss sg13_lv_nmos w=0.5u l=0.13u
* ---- input: M1 common gate, its bias sink, and the inverting amplifier M2/RL --------------
* Sink: 47 NMOS units (0.52 mA at V(in) = 0.27 V) from vbn, each finger 2u x 1u as the unit (a wider finger
* carries ~50% more at the same gate voltage in this kit).
XMS   in   vbn  vss  vss sg13_lv_nmos w=94u l=1u ng=47
* M2: weak inversion at ~0.15 mA (gm2 ~4 mS, e_n ~1.6 nV/rtHz); wide so VGS2 = V(in) stays
* near 0.26 V at tt, keeping M1's gate low enough for the 1.14 V supply.
XM2   g    in   vss  vss sg13_lv_nmos w=200u l=0.25u ng=20
* RL: 3 kohm rsil sets A = gm2 RL ~12 and the amplifier pole near 1 GHz with ~60 fF at g.
XRL   vdd  g    vss rsil w=1u l=428u
* Gate stopper, 100 ohm: the loop's break point for the pm bench (Tian, Norton injection).
XRG   g    g1   vss rsil w=2u l=28u
* M1: 80u/0.13u at 0.5 mA, gm1 ~5.5 mS, so Rin ~14 ohm at tt with A ~12.
XM1   d    g1   in   vss sg13_lv_nmos w=80u l=0.13u ng=8
* ---- subtraction at d ------------------------------------------------------------------
* A local PMOS diode at the same l=0.25u as the subtraction device, fed by 5 NMOS units
* (50 uA), so the 10:1 copy (0.5 mA) does not depend on the length effect of the l=1u unit.
XMLn  vpl  vbn  vss  vss sg13_lv_nmos w=10u l=1u ng=5
XMLp  vpl  vpl  vdd  vdd sg13_lv_pmos w=10u l=0.25u
* Subtraction: 10 x the local diode (at its 0.2 V Vsd behind the cascode), near the sink at tt; the trim
* supplies the standing current of range B (20 uA) with margin both ways; short l keeps its
* drain capacitance at d low.
XMPS  dp   vpl  vdd  vdd sg13_lv_pmos w=90u l=0.25u ng=9
* Standing current, range A only (50 uA extra, so that the trim is near 30 uA in both ranges:
* the mirror input carries ~80 uA in A, ~27 uA in B): five PMOS units behind a PMOS switch.
XMPAs pas  range_b vdd vdd sg13_lv_pmos w=8u l=0.13u
XMPA  dp   vbp  pas  vdd sg13_lv_pmos w=40u l=1u ng=5
* ---- baseline servo trim: ~27 to 40 uA at tt (op of the buffer bench), 0 to ~60 uA over s --
* s falls when the mirror's standing current is too large; XMINV then carries less, and the
* PMOS mirror XMPY/XMPT feeds less into d: negative feedback. The 5 kohm rsil degeneration
* holds the trim's transconductance near 120 uS over its 0 to 60 uA range.
XMINV y    sg   sinv vss sg13_lv_nmos w=4u l=1u ng=2
* 2 kohm in the servo loop, in series with XMINV's gate: the break point of the servo bench.
XRSV  s    sg   vss rsil w=0.5u l=286u
XRINV sinv vss  vss rsil w=0.5u l=357u
XMPY  y    y    vdd  vdd sg13_lv_pmos w=24u l=1u ng=3
XMPT  dp   y    vdd  vdd sg13_lv_pmos w=24u l=1u ng=3
* One PMOS cascode carries all three PMOS currents into d: it hides their drain capacitance
* and raises the output resistance at d, so the signal goes to the mirror and d's pole stays
* high. Wide (VSG ~0.42 V at 0.56 mA) so dp ~0.93 V leaves XMPS 0.21 V at 1.14 V.
XMPDc d    vpcl dp   vdd sg13_lv_pmos w=160u l=0.13u ng=16
* Its gate bias is local and decoupled: on the shared vbpc line (a 10 uA diode, ~5 kohm) the
* cascode's own gate capacitance turned it into ~0.7 pF at d. One NMOS unit into a narrow
* PMOS diode gives vpcl ~0.5 V; 1.3 pF of cap_cmim to vdd holds it still.
XMLc  vpcl vbn  vss  vss sg13_lv_nmos w=2u l=1u
XMLd  vpcl vpcl vdd  vdd sg13_lv_pmos w=1u l=1u
XCLd  vdd  vpcl cap_cmim w=30u l=30u
* ---- output mirror: input diode at d, range switch, shaping pole, outputs -----------------
* Group 1 diode, always on (range B: k = Wo/W1 = 12).
XMI1  d    d    vss  vss sg13_lv_nmos w=2u l=0.25u ng=1
* Group 2 diode, range A only: its gate joins d through an NMOS pass device (on when rbn is
* high) and is pulled to vss in range B. No signal current flows through either switch.
XMI2  d    gi2  vss  vss sg13_lv_nmos w=10u l=0.25u ng=5
XSW2  d    rbn  gi2  vss sg13_lv_nmos w=1u l=0.13u
XPD2  gi2  range_b vss vss sg13_lv_nmos w=0.5u l=0.13u
* Shaping: 5 kohm rsil and 50 fF cap_cmim in the gate line, ~350 MHz with the output gates;
* R well above the diode's 1/gm, so the pole is set mostly by passives, not by gm/C.
XRSH  d    go   vss rsil w=0.5u l=357u
XCSH  go   vss  cap_cmim w=5.8u l=5.8u
* Output to isum: 24u/0.25u, 12 fingers (k x group 1), cascoded at vbnc; mirror, cascode
* and their servo copy share one finger geometry, so the copy ratio is exact (a 4u cascode
* finger against 8u ones cost 1.7%, 2 uA, of offset).
XMO   oc   go   vss  vss sg13_lv_nmos w=24u l=0.25u ng=12
XMOc  isum vbnc oc   vss sg13_lv_nmos w=48u l=0.5u ng=12
* Cancel: 12 PMOS units put back the 120 uA standing current (the servo holds the output
* at 12 x its one-unit reference), so the mirror clips only far above 2 PE.
XMPC  pc   vbp  vdd  vdd sg13_lv_pmos w=96u l=1u ng=12
XMPCc isum vbpc pc   vdd sg13_lv_pmos w=96u l=1u ng=12
* ---- servo sensing: a 1/12 copy of the output (one 2u finger) against one PMOS unit -------
XMSE  se   go   vss  vss sg13_lv_nmos w=2u l=0.25u
XMSEc s    vbnc se   vss sg13_lv_nmos w=4u l=0.5u
XMPR  pr   vbp  vdd  vdd sg13_lv_pmos w=8u l=1u
XMPRc s    vbpc pr   vdd sg13_lv_pmos w=8u l=1u
* Servo integrating capacitor: NMOS gate capacitance, ~40 pF (4 x 40u x 16u); time constant
* C/(s gm_trim) with the sense ratio s = k/12: 1/2 (B) or 1/6 (A) of the input current.
XCS   vss  s    vss  vss sg13_lv_nmos w=160u l=16u ng=4
.ends sn_buffer
