* ==============================================================================
* sn_disc -- DC-coupled current discriminator, time over threshold
* ==============================================================================
.subckt sn_disc isum dout doutb vbn vbp vdd vss
* ---- sign chain --------------------------------------------------------------
* net current into isum: the DAC's threshold minus the buffer's signal
* dout high while net current leaves isum (time over threshold)
* doutb its complement; hysteresis after the input stage: once
* fired, a small PMOS source pushes into n3, so the input must fall
* back by ~0.04 PE more to release (a noisy tail gives one pulse)
* ---- structure ---------------------------------------------------------------
* isum -> regulated common gate -> n1: low-Z diode, one unit standing
* n1 -> 2x cascoded copy -> n3: compared with a replica's 2x copy
* n3: small clamp holds the rest under the trip
* n3 -> PMOS trip device -> n4 -> skewed inverter -> outputs
* every ratio is PMOS unit against PMOS unit (vbp): the vbn and vbp
* units differ by ~5% at tt (12.2 and 11.6 uA), so no vbn unit sets
* the trip; vbn only loads the trip device
* ---- input: regulated common gate --------------------------------------------
* isum carries ~0.4 pF (buffer output 0.32 pF): the bare CG's 1/gm
* (~1 kohm) put a ~0.4 ns pole there and lost current into bo's
* capacitance; XBa/XRb raise g as isum falls (gain ~2): I_pe 16.4 ->
* 19.1 uA at tt; isum = vdd - VSG(XBa), 0.65 to 0.71 V
XMbs  isum  vbp   vdd   vdd  sg13_lv_pmos w=40u   l=1u    ng=5   $ 5 PMOS units, 58 uA
XMcg  n1    g     isum  vdd  sg13_lv_pmos w=24u   l=0.13u ng=6   $ moderate inversion, gm 1.0 mS
XBa   g     isum  vdd   vdd  sg13_lv_pmos w=2u    l=0.13u        $ booster, ~12 uA into XRb
XRb   g     vss   vss   rsil w=0.5u  l=500u                       $ 7 kohm: g ~0.08 V, pole ~1 GHz
* ---- local sink: PMOS-referenced ---------------------------------------------
* 2 PMOS units into a local NMOS diode; 4 copies take 4 units out
* of n1, so 1 PMOS unit stays in n1 (P/P, no vbn in the balance)
XMpr  inl   vbp   vdd   vdd  sg13_lv_pmos w=16u   l=1u    ng=2   $ 2 PMOS units, 23 uA
XMgl  vnl   vss   inl   vdd  sg13_lv_pmos w=9.6u  l=0.13u ng=2   $ CG replica: XMpr's VSD = XMbs's
XMnr  vnl   vnl   vss   vss  sg13_lv_nmos w=8u    l=2u    ng=2   $ local diode, 4u:2u a unit, 16 um2
XMbn  n1    vnl   vss   vss  sg13_lv_nmos w=16u   l=2u    ng=4   $ 4 local units, strong inversion
* ---- first node n1 -----------------------------------------------------------
* diode at 1 unit + net input, 0.2 V below isum; 4u/0.5u against
* the 4u:2u sink (their ~10 mV tracking was read at 0.3u and 1u)
XMd   n1    n1    vss   vss  sg13_lv_nmos w=4u    l=0.5u         $ 12 uA at trip, 2 um2: matching
XMc   n2    n1    vss   vss  sg13_lv_nmos w=8u    l=0.5u  ng=2   $ 2x copy, current gain
XMcc  n3    isum  n2    vss  sg13_lv_nmos w=8u    l=0.3u  ng=2   $ cascode: hides n3 from n1
* ---- replica of n1 -----------------------------------------------------------
* same devices at exactly 1 PMOS unit: its copy is the 2x reference,
* and the identical cascode cancels the copies' VDS error
XMpq  i1r   vbp   vdd   vdd  sg13_lv_pmos w=8u    l=1u           $ 1 PMOS unit, 11.6 uA
XMgr  n1r   vss   i1r   vdd  sg13_lv_pmos w=4.8u  l=0.13u        $ CG replica: VSD = XMbs's
XMdr  n1r   n1r   vss   vss  sg13_lv_nmos w=4u    l=0.5u         $ twin of XMd
XMcr  n2r   n1r   vss   vss  sg13_lv_nmos w=8u    l=0.5u  ng=2   $ twin of XMc
XMccr n3r   isum  n2r   vss  sg13_lv_nmos w=8u    l=0.3u  ng=2   $ twin of XMcc
XMpd  n3r   n3r   vdd   vdd  sg13_lv_pmos w=8u    l=0.3u  ng=4   $ reference diode, 4 fingers
* ---- comparing node n3 -------------------------------------------------------
* sink: 2x (unit + input); sources: XMpc (3/8 of XMpd) and the clamp
* XMk, which conducts at XMs's trip: the DC trip sits ~8 uA under the
* DAC at tt, ss_hot and ff_cold, ~9 uA at ss_cold (hand-run DC
* sweeps, schematic), which the 1-PE spike's overdrive needs; the
* clamp holds n3's rest under the trip; XMk and XMs form a mirror
* whose ratio sets that early trip, so both are 0.26u long (lower
* gm/I, same area as 0.13u): their mismatch drove the threshold's
* tail at ss_cold (doc/failures.rst); the clamp's width is a steep
* knob: ss_cold's code-21 mean is ~0.65 PE at 1.3u (mc, extracted)
XMpc  n3    n3r   vdd   vdd  sg13_lv_pmos w=3u    l=0.3u  ng=4   $ 3/8 of XMpd, with the clamp
XMk   n3    n3    vdd   vdd  sg13_lv_pmos w=1.3u  l=0.26u        $ clamp: sets the early trip
* ---- trip device -------------------------------------------------------------
* XMs trips near n3r: the cascodes hide the small VDS difference;
* the clamp still conducts at the trip (it sets the early trip)
XMs   n4    n3    vdd   vdd  sg13_lv_pmos w=3u    l=0.26u        $ 4 vbn units near n3r
XMsl  n4    vbn   vss   vss  sg13_lv_nmos w=8u    l=1u    ng=2   $ ~4 NMOS units, ~48 uA: fast n4
* ---- hysteresis --------------------------------------------------------------
* ~0.4 uA at isum while fired (n3 is the 2x copy, and the trip
* loop adds gain): 0.048 PE at worst (tail bench, extracted, ss_cold
* A); 1.1u long for margin under 0.05 PE with the 0.26u clamp
XMh   nh    vbp   vdd   vdd  sg13_lv_pmos w=0.3u  l=1.1u         $ 0.04 PMOS unit, ~0.4 uA
XMhs  n3    doutb nh    vdd  sg13_lv_pmos w=0.5u  l=0.13u        $ switch: on while fired
* ---- re-arm hold-off ---------------------------------------------------------
* once released, n3 is pulled down by one NMOS unit (~5 uA at isum)
* for ~7 ns, so range B's noisy tail cannot fire it again (J4); the
* hysteresis row (slow triangle) reads the release before it acts
XHc   s     doutb vdd   vdd  sg13_lv_pmos w=1u    l=0.13u        $ charges s while fired
XHd   s     vbn   vss   vss  sg13_lv_nmos w=0.5u  l=1u           $ ~2.5 uA: s falls in ~10 ns
XCs   vss   s     vss   vss  sg13_lv_nmos w=10u   l=0.6u         $ ~50 fF on s
XHb   n3    doutb hb    vss  sg13_lv_nmos w=0.5u  l=0.13u        $ on once released
XHa   hb    s     hi    vss  sg13_lv_nmos w=0.5u  l=0.13u        $ on while s is high
XHi   hi    vbn   vss   vss  sg13_lv_nmos w=2u    l=1u           $ one NMOS unit, ~10 uA
* ---- CMOS gain ---------------------------------------------------------------
* n4 rests near vdd and falls on firing; XI0 trips high (~0.7 V)
XI0p  n5    n4    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u        $ strong: trips high
XI0n  n5    n4    vss   vss  sg13_lv_nmos w=0.3u  l=0.5u         $ weak, long: trips high
XI1p  doutb n5    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u        $ doutb = not n5
XI1n  doutb n5    vss   vss  sg13_lv_nmos w=1u    l=0.13u        $ drives the doutb load
XI2p  dout  doutb vdd   vdd  sg13_lv_pmos w=4u    l=0.13u        $ dout = not doutb, 2x
XI2n  dout  doutb vss   vss  sg13_lv_nmos w=2u    l=0.13u        $ drives the dout load
.ends sn_disc
