* ==============================================================================
* tian_unstable -- three poles, phase past -180 deg: negative margin, unwrapped
* ==============================================================================
* ---- loop --------------------------------------------------------------------
* A loop of VCCS and RC elements, broken at Rbrk between node a (driving side)
* and node b (driven side), two levels down (x1.xl.a, x1.xl.b):
*   b -> G1 (1 mS, inverting) -> n1 (1Meg || 1p) -> G2 (1 mS) -> a (10k || 1.7p)
*   -> Rbrk 1k -> b (2k || 5p)
* The pole at b is now low enough that T's phase passes -180 deg before |T|
* falls to 1: an unstable loop, whose margin must read negative (the principal
* value of the phase, +172 deg, would read as 352 deg).
* Return ratio of G2, loading of both sides included (s = j 2 pi f):
*   T = gm1 gm2 Z1 Za Zb / (Rbrk + Zb),  Za = Z2 || (Rbrk + Zb)
* (T0 = 1538); crossover and margin solved from the formula
* (bisection on |T| = 1, phase unwrapped from 1 kHz).  Tv alone would read
* T0 near 10000: a combination or sign slip moves both figures far.
* ---- expected ----------------------------------------------------------------
* expect: pm_deg = -7.81 +- 0.2
* expect: fc_mhz = 55.82 +- 0.25
* ---- netlist -----------------------------------------------------------------
* loop core
.subckt lcore
G1   n1 0 b  0 1m
R1   n1 0      1Meg
C1   n1 0      1p
G2   0  a n1 0 1m
R2   a  0      10k
C2   a  0      1.7p
Rbrk a  b      1k
Rb   b  0      2k
Cb   b  0      5p
.ends
* two levels down
.subckt lwrap
xl lcore
.ends
x1 lwrap
* loop-break probes
Iv x1.xl.a x1.xl.b dc 0 ac 0
Ii 0       x1.xl.b dc 0 ac 0
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
set tian_a      = x1.xl.a
set tian_b      = x1.xl.b
let tian_r      = 1000
set tian_fstart = 1k
set tian_fstop  = 1g
set tian_ppd    = 50
.endc
* measurement under test
.include ../../benches/lib/tian.inc
* end mark
.control
echo "@case-end"
.endc
.end
