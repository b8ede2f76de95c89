fired: a transient that stops before the late window gives no figure
* The pulse of fired_ok.cir, but the transient ends at t0+40n: the late window
* [t0+60n, t0+65n] holds no data, where a max would "succeed" with 0 V.
* expect: absent fired vrest_mv vfire_mv vlate_mv
.param t0=20n pe=1
.csparam t0={t0}
Vd vd 0 pwl(0 -0.08 {t0+1n} -0.08 {t0+2n} 0.12 {t0+30n} 0.12 {t0+31n} -0.08)
Bp outp 0 V = 0.6 + 0.5*V(vd)
Bn outn 0 V = 0.6 - 0.5*V(vd)
.control
set num_threads=1
tran 10p 60n
.endc
.include ../../benches/lib/fired.inc
.control
echo "@case-end"
.endc
.end
