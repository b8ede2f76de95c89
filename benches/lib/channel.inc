* ==============================================================================
* channel.inc -- bench pins, supplies and loads around one channel
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* reads       vdd range_b code pe t0 hv ramp0 tramp (.param)
* deck holds  X1 in outp outn iref range_b code0..5 vdd 0 SUBCKT
*             Xsens in hvn sn_sensor (left off by rin)
* supply      vdd*ramp0 at 0, vdd at tramp (ramp0 = 1: flat)
* pins        static CMOS levels through 1 kohm
* loads       in: 2 pF pad; outputs: 2 pF each, 100 ohm pair; iref:
*             2 pF pad
* reference   10 uA into iref, 100 Mohm beside it; it ramps with
*             the supply (a source forcing 10 uA into an unpowered
*             channel left ss_cold's ramp-start op unsolved); op
*             guess v(iref) 0.45 V (the input diode's level)
* twin        sensor twin schk for lib/sensor_check.inc
* ---- supply, reference and pins ----------------------------------------------
Vdd     vdd 0 dc {vdd} pwl(0 {vdd*ramp0} {tramp} {vdd})
Iref    vdd iref dc 10u pwl(0 {10u*ramp0} {tramp} 10u)
Rref    vdd iref 100meg
.nodeset v(iref)=0.45
Ciref   iref 0 2p
Vrb     rbs 0 {range_b*vdd}
Rrb     rbs range_b 1k
Vc0     cs0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vc1     cs1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2     cs2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3     cs3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4     cs4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc5     cs5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rc0     cs0 code0 1k
Rc1     cs1 code1 1k
Rc2     cs2 code2 1k
Rc3     cs3 code3 1k
Rc4     cs4 code4 1k
Rc5     cs5 code5 1k
Vhv     hvn 0 {hv}
* ---- pad and output load ----------------------------------------------------
Cpad    in 0 2p
Coutp   outp 0 2p
Coutn   outn 0 2p
Rload   outp outn 100
* ---- sensor twin -----------------------------------------------------------
Vchk    schk 0 dc 0 ac 1
Vhvchk  hvchk 0 {hv}
Xchk    schk hvchk sn_sensor
.csparam t0 = {t0}
.csparam vddc = {vdd}
