* ==============================================================================
* tail -- hysteresis and one pulse from a noisy tail
* ==============================================================================
* ---- figures -----------------------------------------------------------------
* hyst_pe       release below trip, in PE (lib/hyst.inc), from a slow
*               triangle of current pulled out of isum
* pulses        output pulses from one 1-PE event at code 21 with
*               noise added at isum (lib/pulses.inc): exactly one
*               for each noise seed
* ipe_ua        1-PE peak of the buffer's current (lib/ipe.inc)
* ---- noise -------------------------------------------------------------------
* ngspice's devices are silent in transient: a seeded waveform of unit
* rms (lib/tail_noise.inc, two poles at 350 MHz) is scaled to the rms
* current at isum that the jitter bench's .noise gave at its worst
* corner (ss_hot, whole run of 7dfdbc0, schematic): range A 0.051 PE,
* B 0.124 PE of I_pe ~18.2 uA, rounded up to 0.95 and 2.3 uA; the
* extracted channel's is smaller (0.045 PE of 14.7 uA, 0.115 PE of
* 14.5 uA at ss_hot), so this injects more noise than .noise gives
* ---- noise seeds -------------------------------------------------------------
* seed 0 (default)  the bench's first waveform: hysteresis and
*                   tail_one_pulse rows
* seed 1..8         other realisations, same band (tail_seeds_b)
* other seeds       not in the include: ngspice stops (make
*                   tail-seeds writes 1..60 into build/)
* every seed runs the triangle too (~10% of a run); only seed 0's
* hyst_pe is read by a row
* ---- channel and sensor ------------------------------------------------------
.param vdd=1.2 range_b=0 code=21 pe=1 t0=2.6u hv=54 ramp0=1 tramp=1n
.param inz={0.95u + range_b*1.35u}
.param tnz={t0-30n}
.param tr0=0.1u trise=1u itop=25u
.include ../circuits/sn_channel.spice
.include lib/channel_m.inc
.include sensor.inc
.include lib/channel.inc
X1      in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd 0 sn_channel_m
Xsens   in hvn sn_sensor
* ---- stimuli at isum ---------------------------------------------------------
* triangle out of isum (the signal's sign), 0.025 uA/ns: the
* discriminator's ~2 ns delay moves each edge by < 0.003 PE
Iramp   x1.isum rmp pwl(0 0 {tr0} 0 {tr0+trise} {itop} {tr0+2*trise} 0)
Vramp   rmp 0 0
.param seed=0
.csparam nzseed = {seed}
.include lib/tail_noise.inc
Bnz     0 x1.isum i = {inz}*v(nzu)
* dout read through an ideal copy: a probe only
Edc     dcopy 0 x1.dout 0 1
.csparam hy_ta = {tr0}
.csparam hy_tb = {tr0+2*trise}
.csparam tstop = {t0+75n}
* ---- settings and checks -----------------------------------------------------
.include lib/setup.inc
.save v(outp) v(outn) v(dcopy) i(vramp) i(v.x1.vam) i(vchk)
.include lib/sensor_check.inc
* ---- transient ---------------------------------------------------------------
* 1 ns largest step: the triangle's edges are read to 0.025 uA
.control
echo "tail: noise seed $&nzseed"
tran 0.1n $&tstop 0 1n
.endc
.include lib/ipe.inc
.include lib/hyst.inc
.include lib/pulses.inc
