* ==============================================================================
* sensor.inc -- bench model of the SiPM and its 2p4s array
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* reads      pe, t0 (charge arrival), hv
*            range_b   0 = range A, one device; 1 = range B, 2p4s array
* gives      rangeb    vector, for lib/sensor_check.inc
* scope      bench elements only: none of this is part of the channel
* ---- published values --------------------------------------------------------
* Cd 80 fF, Rq 160 kohm, Cq 7 fF, Cs 6.8 pF, 3600 cells
* at 1 MHz: one device N Cd + Cs = 294.8 pF, the array 147.4 pF; the
* specification's 320 and 160 pF are the terminal figure N (Cd + Cq) + Cs
.csparam rangeb = {range_b}

* ---- one SiPM ----------------------------------------------------------------
* cathode k, anode a; fire = 1 puts the avalanche in its firing cell
* avalanche: pe x 200 fC across the firing cell's Cd, 100 ps rise,
* 200 ps fall from t0; it leaves the anode into the channel's in
* 1 Gohm across each device: every node of the series array has a DC
* path (0.5 Hz corner, nothing above 1 kHz)
.subckt sn_sipm k a fire=0
Cd1  k  c1  80f                         $ firing cell, Cd
Iav  k  c1  pwl(0 0 {t0} 0 {t0+100p} {fire*pe*200f*2/300p} {t0+300p} 0)
Rq1  c1 a   160k                        $ firing cell, Rq
Cq1  c1 a   7f                          $ firing cell, Cq
Cdn  k  cn  {3599*80f}                  $ 3599 cells, Cd lumped
Rqn  cn a   {160k/3599}                 $ 3599 cells, Rq lumped
Cqn  cn a   {3599*7f}                   $ 3599 cells, Cq lumped
Cs   k  a   6.8p                        $ published Cs
Rdc  k  a   1g                          $ DC path, 0.5 Hz corner
.ends sn_sipm

* ---- the sensor as the channel sees it ---------------------------------------
* cathode to the bias hv through 10 ohm and 100 nF
.subckt sn_sensor a hvnode
Rhv  hvnode k 10                        $ 10 ohm from hv
Chv  k 0 100n                           $ 100 nF at the cathode
.if (range_b == 1)
* 2p4s: two strings of four devices; the firing one next to the anode
X11 k   s11 sn_sipm fire=0
X12 s11 s12 sn_sipm fire=0
X13 s12 s13 sn_sipm fire=0
X14 s13 a   sn_sipm fire=1
X21 k   s21 sn_sipm fire=0
X22 s21 s22 sn_sipm fire=0
X23 s22 s23 sn_sipm fire=0
X24 s23 a   sn_sipm fire=0
.else
X1  k   a   sn_sipm fire=1
.endif
.ends sn_sensor
