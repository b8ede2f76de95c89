* ==============================================================================
* stages_ok -- threshold crossing 1.0 ns, dout half swing 2.2 ns
* ==============================================================================
* ---- waveforms ---------------------------------------------------------------
* buffer current through x1's Vam: 1 uA at rest, ramp to 21 uA from t0+0.5n
* to t0+1.5n (through 11 uA at t0+1.0n), back to 1 uA by t0+4n; a spike to
* 30 uA at t0-8n (before the rest window; without td = t0 it would be taken)
* DAC current through x1's Vdm: 11 uA, the threshold
* dout: 0 V at rest, 0 to 1.2 V from t0+2n to t0+2.4n (0.6 V at t0+2.2n),
* back at t0+6n; a high pulse at t0-8n (before the rest window)
* ---- expected ----------------------------------------------------------------
* expect: stage_ithr_ua = 11  +- 0.01
* expect: t_thr_ns      = 1.0 +- 0.002
* expect: t_dout_ns     = 2.2 +- 0.002
* ---- netlist -----------------------------------------------------------------
.param t0=12n
.csparam t0={t0}
.csparam vddc=1.2
.subckt probe
Ib 0 nb  pwl(0 1u {t0-8.5n} 1u {t0-8n} 30u {t0-7.5n} 1u {t0+0.5n} 1u {t0+1.5n} 21u
+ {t0+4n} 1u)
Vam nb 0 0
Id 0 nd  11u
Vdm nd 0 0
Vo dout 0 pwl(0 0 {t0-8.5n} 0 {t0-8n} 1.2 {t0-7.5n} 0 {t0+2n} 0 {t0+2.4n} 1.2
+ {t0+6n} 1.2 {t0+6.4n} 0)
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
