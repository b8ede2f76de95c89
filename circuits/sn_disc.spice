* sn_disc -- DC-coupled current discriminator. Sign chain: net current into isum is the DAC's
* threshold minus the buffer's signal; dout is high while net current leaves isum (time over
* threshold), doutb is its complement.
* Input: a PMOS common gate (gate at vss) holds isum at its VSG (~0.55 V at tt) at 1/gm,
* biased by 6 PMOS units into isum and 6 NMOS units out of its drain n1, so the net input
* current appears at n1. A small NMOS diode at n1 takes it while it is positive (n1 then sits
* at that diode's VGS, near its trip, with little charge to move): an open-loop clamp, no loop.
* Comparing stage: a 10x mirror of the clamp diode against 10 uA; it trips when the net input
* falls below ~1 uA (a known systematic offset of ~0.07 PE, on the firing side).
* No hysteresis in this first cut (the plan allows at most 0.05 PE, after the input stage).
.subckt sn_disc isum dout doutb vbn vbp vdd vss
* bias into isum: 6 PMOS units (60 uA), more than the largest signal the DAC does not cover
XMbs  isum vbp  vdd  vdd sg13_lv_pmos w=48u l=1u ng=6
* common gate: w=20u at 60 uA, VSG ~0.55 V keeps the buffer's and DAC's cascodes saturated
XMcg  n1   vss  isum vdd sg13_lv_pmos w=20u l=0.13u ng=4
* sink at n1: 6 NMOS units (60 uA)
XMbn  n1   vbn  vss  vss sg13_lv_nmos w=12u l=1u ng=6
* clamp diode: takes the positive net current, n1 = VGS (~0.35 V at the code-21 rest)
XMcl  n1   n1   vss  vss sg13_lv_nmos w=1u l=0.13u
* comparing stage: 10x copy of the clamp against one PMOS unit (10 uA)
XMcm  n2   n1   vss  vss sg13_lv_nmos w=10u l=0.13u ng=2
XMct  n2   vbp  vdd  vdd sg13_lv_pmos w=8u l=1u
* CMOS gain: doutb = not n2, dout = not doutb
XI1p  doutb n2  vdd  vdd sg13_lv_pmos w=2u l=0.13u
XI1n  doutb n2  vss  vss sg13_lv_nmos w=0.5u l=0.13u
XI2p  dout doutb vdd vdd sg13_lv_pmos w=4u l=0.13u
XI2n  dout doutb vss vss sg13_lv_nmos w=2u l=0.13u
.ends sn_disc
