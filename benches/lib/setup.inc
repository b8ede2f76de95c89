* ==============================================================================
* setup.inc -- simulator settings every Snitra bench shares
* ==============================================================================
* ---- integration -------------------------------------------------------------
* gear and a tight reltol keep the kit's PSP devices out of
* 'timestep too small'
.options method=gear reltol=1e-4
* ---- control part ------------------------------------------------------------
* optran with a step of 0 is deselected (ngspice prints "Optran is
* deselected"): the transient operating-point fallback cannot stand
* in for a failed operating point (known trap: it leaves latches
* metastable and passes silently)
.control
* one thread a run: signoff runs benches side by side
set num_threads=1
optran 1 1 1 0 0 0
.endc
