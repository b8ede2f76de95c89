* ==============================================================================
* stages_swapped -- falling edges: rest on the wrong side, no times
* ==============================================================================
* ---- waveforms ---------------------------------------------------------------
* stages_ok with each edge turned over: the buffer current rests at 21 uA,
* above the 11 uA threshold, and falls through it at t0+1.0n; dout rests at
* 1.2 V and falls through 0.6 V at t0+2.2n.  Neither fall may become a time.
* ---- expected ----------------------------------------------------------------
* expect: stage_ithr_ua = 11 +- 0.01
* expect: absent t_thr_ns t_dout_ns
* ---- netlist -----------------------------------------------------------------
.param t0=12n
.csparam t0={t0}
.csparam vddc=1.2
.subckt probe
Ib 0 nb  pwl(0 21u {t0+0.5n} 21u {t0+1.5n} 1u
+ {t0+4n} 21u)
Vam nb 0 0
Id 0 nd  11u
Vdm nd 0 0
Vo dout 0 pwl(0 1.2 {t0+2n} 1.2 {t0+2.4n} 0
+ {t0+6n} 0 {t0+6.4n} 1.2)
.ends probe
X1 probe
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
tran 10p 30n
.endc
* measurement under test
.include ../../benches/lib/stages.inc
* end mark
.control
echo "@case-end"
.endc
.end
