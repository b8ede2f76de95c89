* setup.inc -- simulator settings every Snitra bench shares (control part).
* One thread a run (signoff runs benches side by side); gear integration and a tight reltol
* keep the kit's PSP devices out of 'timestep too small'. optran with a step of 0 is deselected
* (ngspice prints "Optran is deselected"), so that
* ngspice's transient operating-point fallback cannot stand in for a failed operating point
* (known trap: it leaves latches metastable and passes silently).
.options method=gear reltol=1e-4
.control
set num_threads=1
optran 1 1 1 0 0 0
.endc
