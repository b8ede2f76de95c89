===================
Design failures met
===================

Bias copies with other finger widths
------------------------------------
Cause: a 10u finger copy of the 2u unit carried ~50% more current.

Fix: every copy keeps the unit's finger (2u x 1u NMOS, 8u x 1u PMOS).

Bias cell: floating vbn
-----------------------
Cause: vbn was a floating port (not joined to the input diode).

Fix: a second cascode diode driven by a PMOS unit makes vbn.

Buffer: mirror-input cascode bias
---------------------------------
Cause: a PMOS cascode at the mirror input biased from the shared vbpc line
turned into ~0.7 pF at d.

Fix: a local, decoupled cascode bias (vpcl).

Buffer: servo copy fingers
--------------------------
Cause: a servo copy with 4u cascode fingers against 8u ones gave 2 uA of
offset.

Fix: one finger geometry for output and copy.

Buffer, range B: Rin 48 ohm at 10 MHz
-------------------------------------
Cause: M1 (l=0.13u) output resistance is low against the mirror input's high
impedance.

Fix: the range switch moved to the output fingers and a fold holds M1's
drain (second cut, below); rin at tt 10.6 ohm in range B (rin bench).

Channel, range B at code 21: operating point
--------------------------------------------
Cause: the operating point does not converge with optran off.

Fix: the second front end left func (one channel a deck) and the causes
below were mended; func fires in range B at tt.

Buffer, second cut: bias-line noise copied into the signal
----------------------------------------------------------
Cause: the sink, the subtraction and the amplifier load copy the shared
vbn and vbp lines 20 to 30 times; the bias cell's noise on those lines
was the largest term at isum.

Fix: local gate lines behind pseudo-resistors with large MOS capacitors
(vbnf, vbpf) and an rsil-fed vpl line (block bench, tt).

Buffer, second cut: Rin held up by the mirror's input
-----------------------------------------------------
Cause: with the subtraction at the mirror's diode, M1's drain saw the
diode's 1/gm, comparable with M1's own ro (gm1 ro of 12 to 21 at l=0.13u).

Fix: a PMOS fold (XMF) between M1's drain d1 and the mirror input d,
biased by a local replica, holds d1 at ~0.6 kohm; rin at tt 10.6 ohm in
both ranges (rin bench).

Buffer, second cut: servo trim at its rail at ss_cold
-----------------------------------------------------
Cause: the fixed currents at d (30 PMOS units against 20 and 8 NMOS
units) move by ~20 uA over corners; the trim (14 kohm, 1:1 mirror) ran
out of range at ss_cold and the whole channel's operating point failed.

Fix: 7 kohm degeneration, a 1:2 trim mirror and a 12-unit sink at d put
the servo node between 0.45 and 0.70 V at all four corners.

Buffer, second cut: pseudo-resistor off at ss_cold
--------------------------------------------------
Cause: a PMOS pseudo-resistor with its gate at vss is barely on at
ss_cold (VSG ~0.55 V); the line it fed was defined by gate leakage only
and Newton failed on the whole channel.

Fix: an NMOS in parallel, length 5u instead of 20u; vpl fed through a
20 kohm rsil.

Channel: operating point failed at ss_cold
------------------------------------------
Cause: the driver's output common mode was set by its CMFB loop alone (a
current source facing a current sink); driven from the discriminator,
Newton did not converge at ss_cold (it did with the driver's inputs held
or the loop opened).

Fix: a 10 kohm rsil from the sense midpoint to vref gives the common mode
a DC path; all 24 operating points (4 corners, 2 ranges, codes 5, 21, 63)
converge without gmin stepping (hand-run channel decks).

Buffer: mirror rest current carried k_B times into isum
-------------------------------------------------------
Cause: a 28 uA mirror input made 350 uA of rest current at isum in range
B, which the cancel sources and a one-finger servo sense had to match:
mismatch runs at tt fired at rest or above 2 PE.

Fix: 1.4 uA per finger (1u x 1u cancel and reference units) and a
five-finger sense; the spread stays open (signoff/pending).

Range B: noise in photoelectrons and jitter (three attempts)
------------------------------------------------------------
Cause: range B's fast charge is 4 fC of the 50 fC; the white current noise
at d (M1, sink, subtraction, ~14 pA/rtHz) and isum's impedance, higher
below the pulse's band than within it, leave noise_pe 0.12 to 0.17 PE
(jitter bench, tt).

Attempts, each at tt on the jitter bench: (1) two poles at 200 and 300
MHz in range B (switched 75 fF at go, 3 kohm and 38 fF on the B gate
line): 0.169 PE, 953 ps; (2) range B's fingers AC-coupled into isum
(1 to 2 pF, 8 to 32 MHz), which removes the slow tail: 0.128 to 0.145 PE,
727 to 790 ps, and range B no longer fired at 1 PE; (3) range B at range
A's bandwidth: 0.125 PE, 771 ps, kept.

Fix: open (signoff/pending, rows noise_pe and jitter).

Jitter bench: metastable noise point and volts per photoelectron
----------------------------------------------------------------
Cause: code 3 put the resting branch at the comparator's ~1 uA trip (the
operating point would not converge); the volts per photoelectron from two
operating points counted isum's DC gain, not the pulse's.

Fix: code 5 (0.156 PE); volts per photoelectron from a 0.05 PE transient
at the same point, over its first 3 ns.

Discriminator: effective threshold ~1 PE, 4 ns to trip
------------------------------------------------------
Cause: the input bias set PMOS units against NMOS units (5% apart), the
common gate ran near triode, and the comparing node was charged by 10 uA:
mismatch runs at tt put the mean threshold near 1.0 PE for a 0.656 PE code.

Fix: PMOS units against PMOS units through a local mirror, a low-impedance
diode first node within ~30 mV of its trip, a cascoded 2x copy against a
replica; delay 2.3 ns at tt (delay bench). The discriminator alone still
takes 1.2 to 1.9 ns against its 0.8 ns budget.

Servo: one sense finger against one unit
----------------------------------------
Cause: the servo held one output finger to one cancel unit; the other
fingers and cancel units were outside its loop, and range B carries 42 of
them: thr_pe sigma 0.42 PE in range B at tt (mc bench).

Fix: the servo reads the net DC current from the output node to isum
across a bypassed 10 kohm (a small differential pair into the integrator);
0.15 PE sigma at tt in both ranges (whole run), still open.

Servo net sensing: isolation resistors ate the pulse
----------------------------------------------------
Cause: 20 kohm rsil isolators (1430u long) from the output node to the
servo's pair loaded that node with their substrate capacitance: I_pe at
isum fell from 20.4 to 14.6 uA (func bench, tt).

Fix: the pair's 2u x 2u gates sit on the nodes directly and the bypass is
8 pF; I_pe 20.9 uA (A) and 21.4 uA (B) at tt.

Range B gate pass at ss_cold
----------------------------
Cause: an NMOS pass (gate at 1.14 V, source at ~0.52 V) fed range B's
fingers through several kohm at ss_cold; B's I_pe fell to 12.6 uA and the
channel missed 1 PE there.

Fix: a PMOS in parallel (gate rbn); range B fires at ss_cold (whole run).

Buffer: range B's cascode pull-up on the wrong gate
---------------------------------------------------
Cause: the pull-up that holds range B's cancel cascodes off in range A
had its gate on rbn, so in range B it joined vbpc to vdd through the
transmission gate; the bias cell fell into another state (vbp ~0 V) and
the buffer's operating point was wrong (block bench, range B).

Fix: its gate on range_b (on only in range A).

Buffer: amplifier load at its edge at ss_cold
---------------------------------------------
Cause: V(g) = V(in) + VGS(M1) reaches 0.92 V at ss_cold, 1.14 V; the
amplifier's PMOS load (115u/0.25u, then 160u/0.35u) sat in triode, M2 lost
a fifth of its current and the channel's operating point was fragile.

Fix: 240u/0.35u; +10 mV at ss_cold (channel op), still short of the
plan's 50 mV (open, doc/design_review.rst R9).

Buffer: amplifier load at ss_cold, second attempt
-------------------------------------------------
Cause: at ss_cold the load XMPL sat at Vsd 0.217 V against vdsat 0.206 V;
its gds rose from 0.34 mS (tt) to 1.03 mS and the loop gain A fell from
about 34 to 19 (channel op, hand-run); Rin read 15.2 ohm against 10.6 at
tt and I_pe 0.80 of tt.

Tried: XMPL 360u (Rin at ss_cold 14.6 ohm, little gain); M2 1400u
(V(in) lower, Rin 11.1 ohm at ss_cold but range B's pm 55 deg at tt).
Fix: M2 1000u (rin bench, schematic: 13.1 ohm at ss_cold, 9.8 at tt).

Range B pass gate at ss_cold, second attempt
--------------------------------------------
Cause: the 2u NMOS and 4u PMOS pass into range B's fingers still set a
pole with their gates at ss_cold: B's I_pe 16.4 uA against A's 18.2.

Fix: both 8u; B's I_pe 18.5 uA at ss_cold (func, schematic).

Buffer: 1.5 fF capacitor that the kit cannot draw
-------------------------------------------------
Cause: XCSA, a cap_cmim of 1u x 1u, is under the kit's MIM minimum
(1.14 um side, 1.30 um2); the PCell raised an error inside KLayout, which
still exited 0, and LVS found the drawn 1.15u square against 1u.

Fix: XCSA removed; it set no pole (its comment said so already).

Loop break after layout: phase margin not measured
--------------------------------------------------
Cause: the drawn gate stopper XRG came out of the extraction as two rsil
of 14u, the pm bench's twin as one of 28u; the two ends' resistance
made them differ by 4.5%. At 1 MHz the loop gain T is near -90 deg, so
the small real part of Tian's combination changed sign and lib/tian.inc
printed no pm_deg (pm bench, extracted, tt).

Fix: XRG and the servo's break XRSV are two series rsil in the schematic
as they are drawn, and each twin is the same pair: pm 67.5 deg in range A
at tt with the extracted buffer (hand-run deck, then pm bench).

Buffer: range B's phase margin after extraction
-----------------------------------------------
Cause: about 130 fF of wiring on the amplifier's output g (the loop's
second pole) and 145 fF on in took range B's pm from 58 deg (schematic)
to 48 deg at tt (pm bench, extracted buffer, first floorplan).

Tried: RL 1.35 kohm (51.8 deg); with M1 60u as well (56.1 deg, but Rin
12.2 ohm at tt and I_pe 0.77 of tt at ss_cold, func schematic).
Fix: M1 kept at 100u, RL 1.0 kohm: 57.6 deg at tt, Rin 12.0 ohm (pm and
rin benches, extracted buffer, first floorplan).

Discriminator: slow first decision, high dynamic threshold
----------------------------------------------------------
Cause: the comparing node n3 rested 0.32 V under its trip (0.40 against
0.72 V at tt); the 1-PE spike's overdrive needed about 1 ns to swing it,
so the discriminator took 1.3 ns at tt and 1.8 ns at ss_cold (split by a
hand-run func deck), and mc's threshold, found on the real pulse, read
0.83 PE at tt against a DC trip of 0.55 PE.

Fix: the clamp XMk widened to 0.6u (n3 rests nearer the trip), and a 5:4
reference pair that sets the DC trip by matched PMOS: delay 2.10 ns at tt
and 2.56 ns at ss_cold (delay bench, schematic); mc mean 0.65 PE at tt.

Threshold spread: the discriminator's mismatch
----------------------------------------------
Cause: runs with the kit's per-instance mismatch switch (mm_ok=0) at tt,
range A, 10 seeds: the buffer without mismatch 0.13 PE sigma, the
discriminator without mismatch 0.03 PE; inside it, the n3 comparison
0.068, the copies 0.090, the bias units and common gates 0.063 PE.

Tried: a clamp as an NMOS follower driven by n4 (offset -0.5 uA, but n4
coupled back onto n3: no firing at 1 PE at ss_cold); comparing at n1
without a copy (DC sigma 0.041 PE, but n1 rested 0.1 to 0.2 V above its
trip and never fired at tt); longer copies (l 1u: DC sigma 0.045 PE,
delay 3.9 ns at ss_cold; l 0.5u kept: DC sigma 0.075 PE). On the real
pulse the spread stays 0.14 PE at tt (mc, 10 seeds, schematic): the
overdrive the spike needs varies with the small clamp's mismatch. Open.

Buffer layout, first floorplan: slow signal path
------------------------------------------------
Cause: one Metal3 track a net across long rows put 100 to 200 fF of
wiring on each signal node (d1 200, d 112, go 101, goB 125, bo 185 fF):
with the buffer extracted alone the delay read 3.36 ns (A) and 4.09 ns
(B) at tt against 2.09 ns on the schematic (delay bench).

Fix: a second floorplan (signal-path rows side by side, fewer and larger
mirror units, local bars on the fast nets): d1 75, d 42, go 22, goB 32,
bo 96 fF; 2.55 and 2.57 ns (buffer extracted alone, tt), range B's pm
61.8 deg at tt.

Threshold after extraction: DAC unit for the schematic's I_pe
-------------------------------------------------------------
Cause: the extracted buffer gives I_pe 16.5 uA at tt against 19 uA on the
schematic; with the discriminator's 5:4 reference pair the DAC unit
needed for code 21 = 0.656 PE was not the schematic's. At wsrc 1.35u the
mc threshold read 0.42 and 0.38 PE at tt (10 seeds, extracted) and 0.3 PE
pulses fired on 2 and 3 seeds.

Fix: wsrc 1.75u: mc threshold 0.72 and 0.68 PE at tt over 30 seeds
(whole run). func's thr21_pe (DAC current over I_pe, 0.92 PE) is the
DAC's figure, not the channel's threshold: the reference pair trips
about 6 uA under the DAC current.

Mismatch run on the extracted blocks: four times slower
-------------------------------------------------------
Cause: Magic writes every finger as a device (470 MOS in the drawn buffer
against ~60 in its schematic); one mc sample took 1.8 minutes, about 60
minutes for the locked 240 samples on 8 cores. Merging the parallel
fingers into ng devices was tried and dropped: it moved the delay by
0.2 ns (2.23 against 2.47 ns at tt), so it was not the same netlist.

Fix: mc's largest step 10 ps -> 50 ps (gear's error control sets the
edges): the same thr_pe on three samples (hand-run, extracted, tt) in
0.8 instead of 1.8 minutes.

Operating point of the extracted channel at ss_cold
---------------------------------------------------
Cause: with both blocks extracted, the servo bench's supply-ramp
transient and one mc sample (27) at ss_cold, range A, stopped with "The
operating point could not be simulated successfully" (whole run):
floating wiring pieces (Magic's 1e15 ohm ties) and the servo's
integrating node have no other DC path.

Fix: rshunt=1e12 in [spice] (1 Tohm from every node to ground, 1 pA/V):
both runs converge (servo settle_us 33.8 us, mc thr_pe 0.81 PE; hand-run
decks of the whole run).

Range fault after the layout
----------------------------
Cause: tests/faults/range_inverted.patch changed only the schematic; the
channel now simulates the buffer from its layout, so the slip would not
have reached the simulation (and the patch no longer applied after the
pass gates' new widths).

Fix: the patch swaps the same gates in layout/sn_buffer.py too and the
fault entry redraws the layout (build = "make layout"); in a patched copy
LVS matches and function_tt reads 0 in range B at tt.

Hysteresis over 0.05 PE at the slow corners
-------------------------------------------
Cause: XMh 0.4u gave 0.055 PE at ss_cold and 0.054 PE at ss_hot in range
A (tail bench, whole run, extracted): I_pe is lower there.

Fix: XMh 0.3u: 0.048 PE at ss_cold and 0.047 PE at ss_hot (tail bench,
extracted).

Mismatch run over the CI aim
----------------------------
Cause: each of a sample's seven steps re-parsed the deck (alterparam and
reset, ~2 s) and found its operating point by gmin stepping (~730
iterations: direct Newton fails from a zero start on the bias loop and
the buffer): 44 to 48 s a sample, mc 1465 s of wall time in CI.

Fix: mc.inc scales the sensor's pulse with alter (the deck and its
mismatch draw parsed once) and mc.sp includes operating-point guesses
(benches/lib/mc_nodeset.inc, from tools/mk_nodeset.py): 32 iterations
for a sample's eight operating points (hand-run, tt), ~22 s a sample; the same thr_pe, fires_1pe
and fires_0p3pe on 16 runs (signoff sim, samples 1 and 2 at the four
corners in both ranges, against the last whole run's logs).

Delay and walk at the slow corners, blocks drawn (fourth attempt)
-----------------------------------------------------------------
Cause: split of the delay bench's transient (hand-run, both blocks
extracted): isum moves at 1.06 ns (1.19 ns at ss_hot, range B), the
comparing node n3 at 1.8 to 2.6 ns, doutb at 2.6 to 3.1 ns, and the
output crosses zero 0.23 to 0.31 ns later. At the slow corners the code-21
threshold sits at 0.79 to 0.86 PE (lower I_pe, fixed DAC), so the spike's
overdrive is small. Drawing costs ~0.45 ns in the buffer and ~0.34 ns in
the discriminator at ss_hot, range B (extracted buffer with the
schematic discriminator 3.16 ns, both schematic 2.68 ns).

Tried, each on hand-run delay decks at tt (A), ss_cold (A, B) and ss_hot
(B):

1. DAC unit 1.67u, code 21 back near 0.656 PE (0.683 in range A without
   mismatch, hand-run mc deck): 3.50 -> 3.36 ns at ss_hot (B), 3.42 ->
   3.25 ns at ss_cold (A); walk 1.22 ns at ss_cold (A). Kept.
2. The discriminator's trip stage halved (XMs 3u, XMsl 4u) with XI0p 3u:
   0.1 ns faster on the schematic discriminator; doubled, 0.2 ns slower
   (n3's load). Not drawn: too small alone.
3. Two units standing in XMd (XMbs 6 units, a 9:8 reference pair): 0.2 ns
   faster at an equal threshold, but the threshold's sigma rose from 0.098
   to 0.132 PE (16 seeds, tt, range A, schematic discriminator). Dropped.
4. The driver's predriver doubled: no change (the pads' 100 ohm and 2 pF
   set the output's edge).
5. Sensitivity, not a design: the buffer's wiring on d, go and goB scaled
   to 0.6 gives jitter 299 ps at ss_hot (B) and walk 1.16 ns at ss_cold
   (A); every signal net's wiring at 0.3 gives delay 2.99 ns and walk
   1.005 ns. The mirror row's tracks (d over 76 um, go 45 um, goB 48 um)
   are the next layout step.

Fix: open (signoff/pending: delay, walk, jitter).

Jitter bench: noise on the fired branch, slope at a fixed fraction (H4)
-----------------------------------------------------------------------
Cause: code 5 lies under the discriminator's static trip offset (~6 uA,
~0.37 PE), so the channel rests fired there and .noise linearised the
fired branch; the slope was taken at 0.656 of a 0.05 PE response's first
peak, not where the code-21 1-PE waveform crosses the channel's trip.

Fix: the deck finds the trip by a slow DC sweep of a bench sink at isum
(0 to 20 uA, 0.1 uA steps: isum's voltage where dout passes vdd/2 on the
resting branch), picks the resting code whose trip is 0.1 to 0.2 PE away
(Itrip / I_pe, one correction allowed), checks dout low at its operating
point, and takes the slope of the code-21 1-PE waveform where it crosses
the trip (lib/jitter_trip.inc, jitter_peak.inc, jitter_cross.inc,
jitter_try.inc, with tests). An op after a sweep that ended fired did not
converge ('Too many iterations'): each sweep is now the last analysis
before a reset. Old and new figures, extracted buffer and discriminator,
signoff sim, 2026-12-23 (build/h4/old, build/h4/new):

=========  =====  ==============  ===============  ===============  =====
corner     range  old fwhm_ps     new fwhm_ps      old / new        new
                  (noise_pe)      (noise_pe)       noise code       gap PE
=========  =====  ==============  ===============  ===============  =====
tt         A      104.6 (0.0414)   85.4 (0.0410)   5 / 13           0.155
tt         B      249.7 (0.1091)  223.4 (0.1070)   5 / 13           0.154
ss_hot     A      133.0 (0.0447)  113.5 (0.0443)   5 / 12           0.133
ss_hot     B      313.7 (0.1154)  292.7 (0.1136)   5 / 12           0.135
ss_cold    A      104.8 (0.0401)   95.3 (0.0398)   5 / 12           0.158
ss_cold    B      257.1 (0.1039)  251.5 (0.1024)   5 / 12           0.157
ff_cold    A       87.5 (0.0389)   71.1 (0.0385)   5 / 13           0.135
ff_cold    B      213.7 (0.1042)  189.3 (0.1020)   5 / 13           0.140
=========  =====  ==============  ===============  ===============  =====

noise_pe moved by at most 2%; fwhm_ps fell 2 to 19%, because the
code-21 1-PE waveform is steeper at the trip (crossing 0.97 to 1.31 ns
after t0) than the 0.05 PE shape at 0.656 of its peak. The new noise
point rests low (dout under 0.3 uV at every corner; the old code 5 rested
at the supply, 1.14 to 1.26 V, by its op in a scratch copy); the 1 MHz density
ratio fell from 1.10 to 1.32 (old) to 1.04 to 1.08 (new). Jitter now
meets 300 ps at ss_hot in range B (292.7 ps, 2.4% margin); noise_pe in
range B stays open.

Model: the block partition and the discriminator's delay law
------------------------------------------------------------
The model bench (benches/model.py) fits model/sn_channel.sv from block runs
and compares it with the transistor channel at 1 and 4 PE, code 21 (row
model_delay, 150 ps). Runs: signoff sim of the bench at the four corners,
buffer and discriminator extracted, 2026-12-23 (build/model_corners,
build/model_a2, build/model_a3); delay_err_ps by attempt:

=========  =====  =========  =========  =========
corner     range  attempt 1  attempt 2  attempt 3
=========  =====  =========  =========  =========
tt         A        93.0        --        55.8
tt         B         --         --        33.1
ss_hot     A        99.6       111.9      66.8
ss_hot     B       135.1       103.1      58.8
ss_cold    A       174.1       137.1      64.9
ss_cold    B       201.9       112.4      58.0
ff_cold    A        90.1        --        44.6
ff_cold    B        84.8        --        33.6
=========  =====  =========  =========  =========

(-- : not run in that attempt; attempt 2 ran ss_hot and ss_cold only; attempt
1's tt point is a hand run of the same script on signoff's header and
netlist. The bench then took the static trip and release from DC sweeps in
place of a slow triangle, and 7 ns records above 1 PE: 173 -> 111 s a run,
delay_err_ps 64.9 -> 66.4 at ss_cold, A, hand-run. On the schematics at
ff_cold, range B, those sweeps did not converge: the down sweep's fired
start, then the up sweep at the trip's fold (8.08 uA, where the resting
branch ends). The trip and release now come from a transient ramp from the
resting operating point, ~0.005 uA/ns up and down (about 0.17 uA above the
DC trip by the law's ~3 fC, 0.08 uA seen at ss_cold); the law's Q_d is
fitted on the same level. Whole run of ac24c7f: delay_err_ps 32.7 to 68.2
extracted, 20.6 to 40.7 on the schematics, every corner and range.)

1. The buffer's 1-PE current out of isum with isum held at its rest level,
   an ideal source of it beside the buffer's 318 to 343 fF (ac at 300 MHz)
   into the DAC, discriminator and driver, and a charge law fitted on five
   pulses (0.9 to 4 PE): dout when the overdrive above the static trip has
   carried Q_d, plus a fixed T_d0. Cause of the miss at ss_cold (202 ps):
   the table's baseline was subtracted, and with it the buffer's rest
   current at isum (the servo's residual, -0.55 uA at ss_cold, +0.30 uA at
   tt): the back end's threshold sat 0.55 uA low, 124 ps early at 1 PE
   against the channel, whose isum moved within 0.2 mV of the back end's.
2. The rest current kept (I_rest per range, in the back end and the model).
   The back end then reproduces the channel at 1 PE to 1 ps (ss_cold, A),
   but the charge law's residual grew to 75 ps: the discriminator speeds up
   with overdrive more than charge alone allows. A leak on the integrator
   (0.5 to 4 ns) made it worse (117 to 245 ps, offline refit).
3. The decision's own delay falls with overdrive: dout = t_q + T_d0 +
   K_d / i_od(t_q), i_od the overdrive when Q_d is reached (~3 fC); the
   law's residual is 0.6 to 4.3 ps at every corner. Met.

What is left is the block partition: at 4 PE the buffer is faster than four
times its 1-PE pulse (the mirror's current rises with the signal), and the
model reads 30 to 67 ps late; in range B at 1 PE it reads ~58 ps early at
the slow corners. Not mended: a second buffer table at 4 PE would cost two
more buffer runs in each of the eight runs.

Channel model: a second instance ignored its arrivals
-----------------------------------------------------
Cause: the model recorded an arrival and started its stepping loop in two
always blocks waking on the same rising edge of ``hit``. Their order is the
simulator's: where the loop ran first it found no pulse, saw the rest state
and stopped, and the arrival recorded after it was never stepped. With one
instance (the model bench's) Icarus ran them in the working order; in the
logic bench, with four instances on one ``hit``, the second never fired.

Fix: the arrival block triggers an event after recording, and the stepping
loop waits on that event (and on code and range changes). The model tests
(tests/model_tests.py, the delay held to the fit's law within 2 ps) pass
unchanged; the logic bench's four channels fire alike.

Logic bench: counters unknown in the first frame
------------------------------------------------
Cause: with csb driven high from time zero, the frame counter's clear
(rst_n and not csb) was low from the start, so no falling edge ever
reached its flops in RTL simulation; the first 16-bit frame after reset
did not load. A gate-level or real register is held cleared by the level.

Fix: the bench's pins start unknown, as at power-up, and go to their idle
levels with the reset, as the chip's pads do; the frame counter then
clears at the reset.

Flow: the clear race not timed
------------------------------
Cause: csb's rise clears whole while the held word samples it, but
OpenSTA's clear-to-Q arcs are off by default: the path from csb through
whole's RESET_B into the held word's D was no path at all, so neither the
flow's hold repair nor the timing saw it.

Fix: sta_preset_clear_arcs_enabled set in flow/sn_cfg.sdc (write_sdc
carries it through every stage); the race is timed, 0.47 ns of hold slack
at the fast corner.

Flow: reset released on sdo's edge
----------------------------------
Cause: rst_n was timed as released at sclk's fall, the edge of the sdo
flop: a removal check at that same edge, which the flow met with a delay
cell on rst_n; with 0.10 ns of hold uncertainty and a 0.15 ns margin it
added 19 delay cells in all, for 20 flops.

Fix: release midway between sclk's fall and rise (5 ns after the fall),
hold uncertainty 0.05 ns (one edge; skew is propagated), margin 0.10 ns:
4 delay cells, between shift stages and the held word.

Discriminator, range B: a second pulse on the noisy tail
--------------------------------------------------------
Cause: the tail bench on noise seeds 1 to 60 (range B, ss_hot, code 21,
buffer and discriminator extracted): seeds 1, 11, 21 and 39 give two
pulses. On seed 1 the first pulse ends 18.2 ns after charge arrival and
the noise on the tail fires again at 20.8 ns for 0.8 ns; the hysteresis
there is 0.034 PE, and nothing holds the output off after its release.

Fix: a re-arm hold-off in sn_disc: once released, one NMOS unit pulls n3
down (~5 uA at isum) for ~10 ns, timed by a 50 fF node that a 2.5 uA sink
discharges. The first cut timed it with 0.85 pF and ~0.15 uA: it held for
microseconds, and after the tail bench's slow triangle the 1-PE pulse no
longer fired (pulses 0 on every seed). With the 50 fF node every seed 0 to
8 gives one pulse in both ranges at ss_hot (signoff sim, schematic blocks);
the whole run's figures are in README.md.

Discriminator: the trip at zero net current costs speed
--------------------------------------------------------
Cause: the drawn discriminator's static trip sat ~6 uA under the DAC (a
5:4 reference pair and the clamp XMk conducting at the trip), so the code-21
threshold was held by its lag (design review H2). With the trip at zero net
current and the DAC at I_pe/32 (code 21 = 0.656 PE), the 1-PE spike's
overdrive is 0.34 I_pe (5 to 7 uA), and every discriminator tried needs
1.6 to 1.9 ns from the buffer's current crossing the DAC's to dout at
ss_hot, against the plan's 0.8 ns.

Runs: hand-run delay decks with the extracted buffer of the present layout
and each candidate discriminator as a schematic (1 PE, code 21, range A,
ss_hot; "tx" is the output's zero crossing after charge arrival, the delay
row's figure before the discriminator is drawn); DC trips by a slow sweep
of a sink at isum, less the buffer's own DC error; offsets over 10 to 12
mismatch seeds at tt (the kit's mismatch models, every block).

1. A main input and a replica of it (same source, common gate and sink),
   the net current through a MOS resistor into a diode (n1), and a PMOS
   pair comparing n1 with the replica's node, then a current-mirror
   amplifier: the DC trip within 0.03 uA of the DAC at all four corners
   and 0.29 uA sigma up to the pair; but the back end either switched
   slowly (pair in strong inversion: tx 3.4 ns, 1 PE did not fire at
   ss_hot with small devices) or, sized for speed by a coordinate search
   (tx 2.80 ns), had 2.0 uA sigma from its small mirrors. Dropped.
2. The drawn topology with the clamp's current mirrored by a replica clamp
   on the reference node and the trip device referenced to the replica's
   sink: trip within 0.5 uA at tt and ss_hot, but tx 3.8 to 5.0 ns (the
   diode-loaded n3 swings little and the trip stage has little gain).
   Dropped.
3. The drawn topology with the reference pair's ratio set so that XMpc and
   the clamp together balance the 2x copy at zero net current (XMpc 3/8 of
   XMpd with a 1.5u clamp): trip +0.2 uA (tt), -0.4 (ss_hot), -1.4
   (ss_cold), +0.9 (ff_cold); sigma 1.16 uA at tt. The delay follows the
   offset, not the clamp: at zero offset tx reads 3.0 to 3.2 ns for every
   clamp from 0.6u to 2u (2.4 ns at -5 uA of offset). Kept, with the
   regulated common gate below.

A regulated common gate at isum (a PMOS booster from isum to the common
gate's gate, 7 kohm load, gain ~2): isum's ~0.4 pF (0.32 pF of it the
buffer's output) had a ~0.4 ns pole behind the bare common gate's 1/gm,
and part of the signal charged bo's capacitance: I_pe rose from 16.4 to
19.1 uA at tt, and tx fell by 0.2 to 0.3 ns. isum now sits at vdd less
the booster's VSG (0.65 to 0.71 V). The DAC's switches went from 63 unit
copies to one small switch a bit: 90 to 11 fF on isum.

Open: delay, walk and fire_1pe (signoff/pending, figures of the whole run
in README.md); the discriminator's own sigma is 2.0 uA at tt (~0.10 PE of
I_pe 19 uA) against the plan's 0.03 PE. Split by device group (the kit's
per-instance mismatch switch mm_ok=0 on every discriminator device outside
the group, the other blocks' mismatch removed from the figure by reading
the buffer's and the DAC's own currents; DC trip, 12 seeds, tt, range A,
extracted buffer, schematic discriminator; hand-run):

=============================================  ============
group with mismatch                            sigma (uA)
=============================================  ============
input: CG bias, local sink, CGs, booster       0.91
copies: diodes, 2x copies, cascodes            0.56
n3 comparison: XMpd, XMpc, clamp XMk           1.26
trip device, gain, hysteresis, hold-off        1.17
all                                            1.99
=============================================  ============

The clamp conducts at the trip, so its mismatch and the trip device's
(XMk 1.5u x 0.13u, XMs 6u x 0.13u) reach isum through n3's low impedance
there; the sizes that would match them (0.5u and 0.3u lengths) put five
times their gate capacitance on n3. A cut without the hold-off and with a
4u booster read 1.16 uA over the same 12 seeds (every device with
mismatch); the difference from the kept circuit's 1.99 uA was not traced.

Discriminator drawn for the regulated input: delay_drawn over 3 ns
------------------------------------------------------------------
Cause: with the booster (XBa, XRb), the 3/8 reference ratio and the
hold-off drawn, ``signoff run signoff/sn_disc.toml`` gives delay_drawn
3.23 ns at ss_cold range A, 3.14 at ss_hot range A and 3.04 at ss_hot
range B (schematic: 2.78, 2.80, 2.74 ns). The extracted netlist with its
wiring capacitors removed gives 2.57 ns at ss_hot range A (the bench's
deck run by hand), so the wiring costs it, not the drawn junctions:
without the capacitors on n4, n5, doutb and dout it gives 2.80 ns, without
those on n3 and hb 3.02 ns; the logic chain's wiring is the larger part.
Moving the reference pair beside n3's devices and n3 to the first track
took n3's wiring from 12.8 to 8.3 fF and ss_cold from 3.34 to 3.23 ns.

Fix: open; DRC and LVS are clean.

Discriminator at zero net current: the whole run
-------------------------------------------------
Cause: the kept-for-speed circuit of the attempts above, with the trip at
zero net current and the LSB at I_pe/32, was run whole on a clean clone
(.ci/run, commit 2fcc198, both blocks extracted): delay 2.80 ns at tt,
3.76 at ss_hot, 4.38 at ss_cold (range A); walk 0.92 at tt, 2.30 at
ss_cold; mc's code-21 threshold mean 0.84 PE at tt (sigma 0.08), 0.99 at
ss_cold; fire_1pe missed on 31 of 240 samples (13 at ss_cold, range A);
quiet_0p3pe failed on one sample (ff_cold, range B, threshold 0.24 PE:
sigma 0.147 there); thr at tt +0.05 (code 6) to +0.39 PE (code 63); jitter
248 ps at worst (293 before). The static threshold was the DAC's alone
(func: DAC over I_pe 0.65 at tt), but the channel's was the lag's again.

Fix: the clamp widened to 2.5u with the same 3/8 reference pair, so the
trip sits ~5 uA under the DAC at tt (-8 uA at ss_cold, where I_pe is
lowest, -4 uA at ff_cold), and the DAC's unit back to 1.8u; the regulated
common gate and the hold-off kept. Hand-run checks before the whole run
named in README.md: delay 2.94 ns at ss_hot and ss_cold with the
discriminator as a schematic; sn_disc's delay_drawn met (signoff run
signoff/sn_disc.toml); mc at ss_cold (60 samples) every sample fires 1 PE
and none 0.3 PE, spread 0.14 PE. H2 (the threshold held by the lag) stays
open.

Whole run of b77765a: regressions
---------------------------------
Cause: with the 2.5u clamp's early trip (-4 uA at ff_cold) and the
discriminator's ~2 uA sigma, one sample a range at ff_cold fires on 0.3 PE
(quiet_0p3pe, met before this work); the jitter deck's operating point
fails at tt, range A, at the noise code it tries after one that rests
fired; the servo bench's transient stops at ff_cold, range B (timestep too
small at iref). Not traced further.

Fix: open (signoff/pending).

Servo trim at its floor with fast, hot devices
----------------------------------------------
Cause: the trim device XMT (4u/1u, 7 kohm to ground, gate on s) could not
pass less than ~16 uA while s stayed above the sense pair's tail ot. At ff,
1.26 V, 70 C with bcs passives (not among the locked corners) s sat 12 mV
above ot, the trim into d was too large, and the buffer rested 6.8 uA (range
A) and 9.1 uA (range B) out of isum, against the DAC's threshold:
``signoff sim runs/crossings.toml quiet jitter --corner x_ff_hv_hot_bcs`` on
commit a7a5927 (both blocks extracted) fired on 0.3 PE in range B
(fires_0p3pe 1, irest_ua 9.07) and printed no jitter figure there. A single
device's current at a given s moves with its threshold the wrong way: fast,
hot devices pass more and need less.

Fix: XMT and a twin XMTr (32u/1u, 2.5 kohm each) share XTT's 50 uA: the trim
side's share runs from 0 to 50 uA at any corner, against vref, a replica of
the sense mirror's diode (s settles near na). Extracted operating point, range
A: the trim side carries 0.25 (ff, 1.26 V, 70 C) to 0.57 (ss_cold) of the
tail, rest current -0.19 to +0.55 uA at the locked corners and crossings.

Servo integrator: the MOS capacitor's gate current
--------------------------------------------------
Cause: XCS, an NMOS capacitor (160u x 16u) on s, passes gate current: 25 nA
at tt and 0.3 to 1 uA at ff, 70 C with s at 0.7 to 0.9 V (op of the device
alone at each corner). Against the sense amplifier's 0.25 uA tail that load
set the servo's residual (the rest current moved with the corner), and with
the pair above s could not rise to where the trim balanced at ff, 70 C: 16 uA
of rest current in range A, 38 in B (op, schematic pair, NMOS capacitor).

Fix: the integrator is MIM (two 67.5u x 60u, 12 pF; MIM.g caps one device at
5625 um2), and the sense tail is halved to hold the loop's crossover.

Servo pair: trim side in triode on mismatch samples
---------------------------------------------------
Cause: with 4.5 kohm per side and the trim mirror at l = 1u, XMT's source
rides up with the tail node as the pair steers to its side while its drain
sits at the PMOS diode's level: at ss_cold in range B, 30 mismatch samples
(op, extracted), XMT's Vds fell to 10 mV and three samples drove s to the
supply, resting 4.7 to 22.8 uA out of isum (one sample's code-21 threshold
1.02 PE, 1 PE missed).

Fix: the trim mirror at l = 0.5u (XMTd's width, and so its capacitance at
d, unchanged), 2.5 kohm per side and vref at XOpa's density: XMT's Vds >=
0.13 V on every sample, rest current -0.99 to +0.37 uA.

Jitter bench: the plot check after an analysis inverted
-------------------------------------------------------
Cause: ngspice's strcmp gives 0 for equal strings and the difference of the
first unequal characters otherwise; the deck took 1 for "no new plot". An op
whose plot name followed the last one by one (op3, op4: after a code that
rests fired, which runs no sweep) was reported failed, and a failed analysis
would have gone on from the old plot. This was the jitter row's missing
figure at tt in range A.

Fix: the test is for 0 (as in walk, thr, tian and mc); case
jitter_try_refire.

Jitter bench: the code-21 trip sweep
------------------------------------
Cause: the DC sweep of the sink began from the 1-PE transient's last point,
inside the discriminator's hold-off, and read the trip ~4 uA late (tt, range
B); and past the resting branch's end a DC sweep can follow an unstable
middle branch (dout ~10 mV, the hold-off half on) that never reaches vdd/2:
at ff_cold in range A the trip read 16.5 uA of sink against 10.5 in range B,
and the noise-code search found no code.

Fix: a starting guess at iref (``.nodeset v(iref)=0.45`` in channel.inc) and
the trip where dout leaves its rest, above vdd/1000 (case
jitter_trip_middle). At x_ff_lv_hot and x_ss_bcs_cold (range B) the sweep
still lost its operating point; jitter is a crossings row at
x_ff_hv_hot_bcs only.

Servo bench: reference current into an unpowered channel
--------------------------------------------------------
Cause: the bench's 10 uA into iref stood from time zero while the supply
ramped from 0, and the ramp-start operating point was not found at ss_cold
in range A (schematic and extracted); the servo bench's first operating
point failed at ss_cold in range B (extracted), source stepping stalling
with iref at 3 V.

Fix: the reference ramps with the supply (flat benches unchanged) and
channel.inc sets the op guess v(iref) = 0.45 V; servo prints pm and
settling at the four corners and five crossings in both ranges.

Servo trim mirror at l = 0.5u: I_pe lost at d
---------------------------------------------
Cause: shortening XMTy and XMTd to 0.5u (for XMT's headroom) lowered
XMTd's output resistance at d, which shunts the mirror diode's input:
I_pe fell 2.7% (func, schematic, tt, range A: 20.8 against 21.4 uA), and
the hysteresis row, read in PE of I_pe, missed at ss_cold in range A
(0.0501 against 0.05; whole run of 9616b9c). A cascode on XMTd gave
22.0 uA but needed its own bias level; doubling XMTd at 1u gave 20.5 uA
(its capacitance at d).

Fix: the mirror back at 1u; XMT's headroom from 2 kohm per side and vref
~0.04 V under na instead: hysteresis 0.0488 PE there (whole run of
2c79ee7).

Mismatch tail at ss_cold after the buffer change
------------------------------------------------
Cause: in the whole run of 2c79ee7 one sample of 240 (ss_cold, range A,
sample 17) reads a code-21 threshold of 1.016 PE and misses 1 PE; its
servo rests 0.01 uA out of isum (op of that sample), and the threshold's
sigma there is 0.127 PE, most of it the discriminator's (spread, open).
The run of 9616b9c, one buffer revision earlier, had every sample firing
and two quiet misses at ss_cold (0.296 and 0.273 PE, sample 29).

Split (the kit's mismatch switch in a copy of its model files, changed
only so that a switched-off device still takes its random draws, so the
other devices keep this sample's values; hand-run, sample 17 of that run,
mc.inc's bisection, 0.03 PE steps): nominal devices 0.68 PE; without the
discriminator's mismatch 0.75, without the buffer's 0.97, without the
bias's 0.99, without the DAC's or the driver's 1.02. Inside the
discriminator, each device without mismatch alone: the clamp XMk 0.90,
the trip device XMs 0.95, XMdr and XMnr 0.97, XMd 0.99 (XMc 1.08, XMsl
1.05: their draws pulled the other way). Over the 30 samples (schematic
discriminator, extracted buffer, ss_cold A): sigma 0.095 PE from the
discriminator, 0.034 from the buffer, 0.047 from the bias, DAC and
driver. DC trip sweeps (schematic, ss_cold, 40 seeds, one device with
mismatch at a time): XMd 0.85 uA, XMk 0.67, XMc 0.64, XMs 0.55, XMnr
0.41, the rest under 0.35.

Tried (schematic discriminator, extracted buffer, ss_cold A, 30 samples,
mean / sigma / highest, and delay at ss_hot; the same set reads 0.700 /
0.110 / 0.989 PE and 2.753 ns):

1. A narrower clamp (1.0u or 1.5u at 0.13u) with XMpc widened to 8.5u or
   6.5u, the DC trip kept: 0.784 / 0.106 / 1.078 and 0.768 / 0.105 /
   1.078, 2.797 and 2.779 ns. The rest moved away from the trip, so the
   threshold rose; the sigma did not move.
2. The n1 mirror and its twins (XMd, XMc, XMdr, XMcr) at 1u: 0.784 /
   0.099 / 1.047, 3.16 ns (n1's capacitance doubled); with attempt 4's
   clamp 0.754 / 0.088 / 1.016, 3.12 ns.
3. The local sink (XMnr, XMbn) at 4u: their DC sigma 0.41 and 0.31 to
   0.24 and 0.17 uA, but 0.703 / 0.101 / 0.989 and 2.785 ns with
   attempt 4's clamp (0.669 and 2.739 ns without).
4. XMk and XMs at 0.26u, same area and ratio (1.25u and 3u): DC sigma
   0.67 and 0.55 to 0.41 and 0.29 uA; 0.669 / 0.106 / 0.967, 2.739 ns.
   Drawn and extracted (both blocks): 0.705 / 0.113 / 0.967 at ss_cold
   A, sample 17 0.88 PE, but delay 2.998 ns at ss_hot. At 0.4u (0.8u,
   2u): 0.633 / 0.122 / 0.967, 2.78 ns. At 0.26u with 1.8u and 4.3u:
   0.689 / 0.106 / 0.989, 2.81 ns.

Fix: attempt 4 with the clamp at 1.3u (extracted, both blocks): ss_cold
A 0.653 / 0.116 / 0.902 PE, delay 2.92 ns at ss_hot; 1.375u read 0.573
with a lowest sample of 0.311 PE, 1.5u 0.401 (schematic discriminator).
The 0.26u clamp's lower gm raised the hysteresis to 0.0499 PE at ss_cold
A; XMh at 1.1u (from 1u) gives 0.0484. Hand-run mc over the four corners
(30 samples, both ranges, extracted): 1 PE fires on all 240 samples,
0.3 PE on none (lowest threshold 0.355 PE, ss_cold B), sigma 0.079 to
0.116 PE; sample 17 at ss_cold A 0.836 PE. The code-21 threshold at tt
moved from +0.034 / +0.024 to -0.057 / -0.077 PE (thr, A / B); codes 42
and 63 from +0.33 / +0.35 and +0.60 / +0.61 to +0.27 and +0.58. The whole
CI run of c34488b (XMh at 1.1u, new operating-point guesses): 240 of 240
fire at 1 PE, none at 0.3 PE (lowest 0.355 PE, ss_cold B; highest 0.967,
ss_cold A), spread 0.086 to 0.124 PE, sample 17 at ss_cold A 0.858 PE,
delay 2.92 ns at ss_hot, hysteresis 0.0484 PE; the hand-run's 0.116 and
the run's 0.124 PE sigma at ss_cold A were not traced apart.

Jitter bench on the schematics: trip sweeps without an operating point
----------------------------------------------------------------------
Cause: in the schematic sweep of 2c79ee7 (``make schematic-sweep``), the
jitter deck's DC trip sweep lost its operating point at ss_hot (B),
ss_cold (A, B) and ff_cold (B): a try's sweep found no trip and the next
codes' gaps did not close (ff_cold, B: no trip at 12, 0.30 PE at 17,
0.27 at 16). The extracted channel gives every figure at the four corners.

Fix: open; the schematic column of jitter and noise_pe has no value at
those points.

Jitter bench at ss_cold, range A: no operating point at a try's code
--------------------------------------------------------------------
Cause: with the 0.26u clamp, the whole CI run of 048fe89 gave no jitter
and no noise_pe figure at ss_cold in range A: the op at the first try's
code (16) failed through gmin and source stepping on the extracted
netlist, though code 21's op had converged.

Fix: the jitter deck includes mc's operating-point guesses
(lib/mc_nodeset.inc, code 21 at the same supply and range): the op at
code 16 converges, and the run gives 79 ps and 0.044 PE there
(hand-run, extracted); the eight locked points all give figures
(signoff sim, c34488b). On the schematics the trip sweep still loses its
operating point at ss_hot (A, B) and ff_cold (B) (make schematic-sweep
at c34488b), as in the entry above.
