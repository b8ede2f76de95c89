* channel.inc -- the bench around the whole channel, shared by the channel benches.
* Parameters read: vdd, range_b (0 = A, 1 = B), code (0..63), pe, t0, hv, ramp0, tramp.
* Pins are static CMOS levels through 1 kohm; in has 2 pF of pad; each output 2 pF and the
* pair 100 ohm; 10 uA into iref from a current source with 100 Mohm beside it.
* The deck attaches the sensor itself (Xsens in hvn sn_sensor), or leaves it off (rin).
* The sensor's twin (schk) serves the 1 MHz capacitance check (lib/sensor_check.inc).
* The supply starts at vdd*ramp0 and reaches vdd at tramp (ramp0 = 1: a flat supply).
Vdd     vdd 0 dc {vdd} pwl(0 {vdd*ramp0} {tramp} {vdd})
Iref    vdd iref 10u
Rref    vdd iref 100meg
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
Cpad    in 0 2p
X1      in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd 0 sn_channel
Coutp   outp 0 2p
Coutn   outn 0 2p
Rload   outp outn 100
* twin of the sensor for the capacitance check
Vchk    schk 0 dc 0 ac 1
Vhvchk  hvchk 0 {hv}
Xchk    schk hvchk sn_sensor
.csparam t0 = {t0}
.csparam vddc = {vdd}
