* ==============================================================================
* tian_nocross -- a sweep that stops above unity gain: no pm_deg
* ==============================================================================
* ---- loop --------------------------------------------------------------------
* A loop of VCCS and RC elements, broken at Rbrk between node a (driving side)
* and node b (driven side), two levels down (x1.xl.a, x1.xl.b):
*   b -> G1 (1 mS, inverting) -> n1 (100k || 10p) -> G2 (1 mS) -> a (10k || 1.7p)
*   -> Rbrk 1k -> b (2k || 0.5p)
* Return ratio of G2, loading of both sides included (s = j 2 pi f):
*   T = gm1 gm2 Z1 Za Zb / (Rbrk + Zb),  Za = Z2 || (Rbrk + Zb)
* (T0 = 153.8 with gm2 = 1 mS); crossover and margin solved from the formula
* (bisection on |T| = 1, phase unwrapped from 1 kHz).
* ---- expected ----------------------------------------------------------------
* |T| = 24 at the sweep's end (1 MHz): no crossing in the sweep
* expect: absent pm_deg fc_mhz
* ---- netlist -----------------------------------------------------------------
* loop core
.subckt lcore
G1   n1 0 b  0 1m
R1   n1 0      100k
C1   n1 0      10p
G2   0  a n1 0 1m
R2   a  0      10k
C2   a  0      1.7p
Rbrk a  b      1k
Rb   b  0      2k
Cb   b  0      0.5p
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
set tian_fstop  = 1meg
set tian_ppd    = 20
.endc
* measurement under test
.include ../../benches/lib/tian.inc
* end mark
.control
echo "@case-end"
.endc
.end
