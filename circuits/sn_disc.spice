* ==============================================================================
* sn_disc -- DC-coupled current discriminator, time over threshold
* ==============================================================================
.subckt sn_disc isum dout doutb vbn vbp vdd vss
* ---- sign chain --------------------------------------------------------------
* net current into isum: the DAC's threshold minus the buffer's signal
* dout high while net current leaves isum (time over threshold)
* doutb its complement; no hysteresis in this first cut (the plan
* allows at most 0.05 PE, after the input stage)
* ---- input: common gate ------------------------------------------------------
* gate at vss: holds isum at its VSG (~0.55 V at tt) behind 1/gm;
* 6 units in, 6 units out: the net input current appears at n1
XMbs  isum  vbp   vdd   vdd  sg13_lv_pmos w=48u  l=1u    ng=6  $ 6 PMOS units, 60 uA
XMcg  n1    vss   isum  vdd  sg13_lv_pmos w=20u  l=0.13u ng=4  $ VSG ~0.55 V at 60 uA
XMbn  n1    vbn   vss   vss  sg13_lv_nmos w=12u  l=1u    ng=6  $ 6 NMOS units, 60 uA
* 60 uA: more than the largest signal the DAC does not cover
* VSG ~0.55 V: keeps the buffer's and DAC's cascodes saturated
* ---- clamp -------------------------------------------------------------------
* open loop, no feedback: a small diode takes the net current while
* it is positive; n1 sits at its VGS, near the trip, little charge
XMcl  n1    n1    vss   vss  sg13_lv_nmos w=1u   l=0.13u       $ small: ~0.35 V, code-21 rest
* ---- comparing stage ---------------------------------------------------------
* trips when the net input falls below ~1 uA: a known systematic
* offset of ~0.07 PE, on the firing side
XMcm  n2    n1    vss   vss  sg13_lv_nmos w=10u  l=0.13u ng=2  $ 10x copy of XMcl
XMct  n2    vbp   vdd   vdd  sg13_lv_pmos w=8u   l=1u          $ one PMOS unit, 10 uA
* ---- CMOS gain ---------------------------------------------------------------
XI1p  doutb n2    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u       $ doutb = not n2
XI1n  doutb n2    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       $ small load on n2
XI2p  dout  doutb vdd   vdd  sg13_lv_pmos w=4u   l=0.13u       $ dout = not doutb, 2x
XI2n  dout  doutb vss   vss  sg13_lv_nmos w=2u   l=0.13u       $ drives the dout load
.ends sn_disc
