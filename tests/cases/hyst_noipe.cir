* ==============================================================================
* hyst_noipe -- no ipe_ua vector: no figures
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* triangle i(vramp): 0 at 0.1 us, 25 uA at 1.1 us, 0 at 2.1 us
* dcopy rises at 0.66 us (14 uA up) and falls at 1.58 us (13 uA down);
* a bump at 0.05 us, before the window, must not be taken as the rise
* ---- expected ----------------------------------------------------------------
* expect: absent ion_ua ioff_ua hyst_pe
* ---- netlist -----------------------------------------------------------------
.csparam hy_ta = 0.1u
.csparam hy_tb = 2.1u
.csparam vddc  = 1.2
Iramp   0 rmp pwl(0 0 0.1u 0 1.1u 25u 2.1u 0)
Vramp   rmp 0 0
Vd dcopy 0 pwl(0 0 0.04u 0 0.05u 1.2 0.06u 0 0.659u 0 0.661u 1.2 1.579u 1.2 1.581u 0)
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
tran 1n 2.2u 0 1n
* no ipe_ua
.endc
* measurement under test
.include ../../benches/lib/hyst.inc
* end mark
.control
echo "@case-end"
.endc
.end
