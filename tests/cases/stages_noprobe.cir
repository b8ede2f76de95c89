* ==============================================================================
* stages_noprobe -- no DAC ammeter, no dout: no figures
* ==============================================================================
* ---- waveforms ---------------------------------------------------------------
* stages_ok with the DAC ammeter and dout left out (a deck on sn_channel,
* which has no ammeters): the missing inputs are named, nothing is printed
* ---- expected ----------------------------------------------------------------
* expect: absent stage_ithr_ua t_thr_ns t_dout_ns
* ---- netlist -----------------------------------------------------------------
.param t0=12n
.csparam t0={t0}
.csparam vddc=1.2
.subckt probe
Ib 0 nb  pwl(0 1u {t0-8.5n} 1u {t0-8n} 30u {t0-7.5n} 1u {t0+0.5n} 1u {t0+1.5n} 21u
+ {t0+4n} 1u)
Vam nb 0 0
Vo dx 0 pwl(0 0 {t0-8.5n} 0 {t0-8n} 1.2 {t0-7.5n} 0 {t0+2n} 0 {t0+2.4n} 1.2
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
