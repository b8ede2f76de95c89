* ==============================================================================
* hyst_swapped -- inverted output: no release after the rise
* ==============================================================================
* ---- waveform ----------------------------------------------------------------
* triangle i(vramp): 0 at 0.1 us, 25 uA at 1.1 us, 0 at 2.1 us
* dcopy falls at 0.66 us and rises at 1.58 us (an inverted output):
* the rise comes last, so no fall follows it: the meas fails (void run)
* ---- expected ----------------------------------------------------------------
* expect: void
* ---- netlist -----------------------------------------------------------------
.csparam hy_ta = 0.1u
.csparam hy_tb = 2.1u
.csparam vddc  = 1.2
Iramp   0 rmp pwl(0 0 0.1u 0 1.1u 25u 2.1u 0)
Vramp   rmp 0 0
Vd dcopy 0 pwl(0 1.2 0.659u 1.2 0.661u 0 1.579u 0 1.581u 1.2)
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
tran 1n 2.2u 0 1n
let ipe_ua = 20
.endc
* measurement under test
.include ../../benches/lib/hyst.inc
* end mark
.control
echo "@case-end"
.endc
.end
