==========================
Irolux design notes
==========================

Each note records a failure met while designing, its cause and the fix.
Figures are schematic simulations of the named testbench at the named
corner unless a note says extracted. Notes 1 to 18 come from the first cut,
notes 19 to 40 from the repairs that followed its review, notes 41 to 48
from the bias generator for the array, whose testbenches hold the
extracted pixel among 16 383 extracted pixels and the bias generator on its
schematic, note 49 from the self-test on mismatch samples, and note 50 from
a layout rule that the sign-off's DRC does not run.

1. Diode stack out of the buffer's range over corners
=====================================================

Five nfet_01v8_lvt diodes on vss at a fixed 1 nA sat at 1.56 V at ss_cold
and 0.46 V at ff_hot (W/L 40). A common V_GS shift is multiplied by the
stack gain, so the 1.1 V span cannot fit the buffer's input range, and a
reference line under the stack cannot absorb it either, because the line
would have to go below vss at ff_hot.

Fix: the bias block holds a replica stack at a target voltage with an error
amplifier that sets the mirror current, and vb_mirr is the gate of a diode
carrying that current. The pixel's stack then re-centres at the target at
every corner while the current moves from about 0.25 nA (ss_cold) to 6 nA
(ff_hot). The target is a thick nFET diode over a thin one, so it follows
the lowest input that the buffer's tail allows. The preamp_range testbench
prints both margins.

2. Parasitic well diode upset the operating point
=================================================

The isolated p-well of the preamp switch was drawn as the kit's pw2dn diode
to vdd. With 1.5 V across it, the operating point and the transient both
settled with vb_mirr near 10 mV while the diode reported femtoamperes, and
the preamp was dead. A 0 V source in series cured it, so the fault lies in
how the model's internal node converged.

Fix: the p-well and deep n-well junctions are left out of the schematic.
They sit on vb_mirr and vdd, which are driven, and the extraction will add
them back.

3. Cascode bias referred to the wrong rail
==========================================

vb_cas came from a pFET diode on vddp, so it rose to 1.07 V at ff_hot, the
cascode pushed M_n into triode and vpr fell to pd at 10 pA.

Fix: vb_cas is the gate of a long narrow nFET diode on vss carrying a copy
of I_pr, about 0.1 V above what M_cas needs.

4. Photoreceptor phase margin of 47 degrees at 1 uA
===================================================

With the Miller capacitor alone, its right-half-plane zero (gm_n/C_m) sat
near the unity-gain frequency at high light, because the preamp loads vpr
only through its floating coupling capacitor (pr_loop, tt, 1 uA).

Fix: a 100 fF MIM capacitor on vpr. The margin is now 75 degrees or more
from 10 pA to 1 uA at tt.

5. Buffer cut-off under 300 Hz with C1 added to 1 pF
====================================================

The thick-oxide input pair has a slope factor near 2, so 300 pA into
1 pF plus C1 (1.48 pF) gave 260 to 307 Hz over corners.

Fix: the buffer's own MIM capacitor is sized so that it and C1 make 1 pF
at vsf. The cut-off is 460 Hz at tt and 300 pA.

6. Trapezoidal ringing on vb_mirr corrupted vmirr
=================================================

At each release of rst_mirr the high-impedance vb_mirr node rang from
-0.3 V to +0.3 V from step to step, and the switch sampled a wrong level
onto vmirr, leaving vamp near 0.1 V (events, tt).

Fix: the configuration sets method=gear in its spice options.

7. Request latches flipped by the solver
========================================

Two first handshakes held each request in a cross-coupled NOR latch. In the
whole pixel, both latches sometimes flipped in one time step while their
set inputs were low, or one rested near mid-rail for half a microsecond,
giving ON and OFF requests together (events, tt, and every option tried:
gear, trapezoidal, tighter tolerances, a 5 us step limit). With large
steps the implicit integration holds a latch near its unstable point, so
the simulation cannot be trusted there. A hysteresis loop in the
refractory timer made it worse.

Fix: the change amplifier already holds an event until ack resets it, so
each request is now its comparator output gated by NOT rst_ca, with no
latch. A comparator still raises a request only while rst_ca is released
(DR-8), and ack drops it through rst_ca. The timers have no hysteresis.

8. Refractory node leaked 2 pA at ff_hot
========================================

Two short thick pull-downs in series to vss leaked about 2 pA out of the
reset node at ff_hot, three times the refractory current used at I_sf
2 pA (handshake_check). Returning the pull-down's source to clear_b, which
sits at vdd while idle, cut the downward leakage to 26 fA, but its channel
then leaked picoamperes into the node near the start of each ramp, which
would cap the refractory time at slow settings.

Fix: one thick pull-down with L = 8 um to vss. It leaks 33 fA at ff_hot, a
ratio of 23 at the slowest setting, and still empties 400 fF within ack.

9. Thick-oxide preamp switch leaked more than the thin one
==========================================================

A thick switch was tried to cut channel leakage from vmirr after a tenfold
change of light. Junction leakage dominates both, and the thick device's
junction leaks 2.6 times as much (0.17 pA against 66 fA at ff_hot with
vmirr 0.1 V above vb_mirr), so vmirr drifted more.

Fix: the minimum thin switch is kept. An extra OFF event that followed a
tenfold change at ff_hot came from the change amplifier's switch instead
(note 12).

10. Device multiplier in ngspice
================================

In the kit's subcircuits the parameter mult only scales the mismatch term.
A unit drawn with mult=16 carried the current of one device.

Fix: every arrayed DAC device carries both m (current) and mult (mismatch).

11. DAC gain error of 10.8%
===========================

The first DAC cut had a gain error of 10.8% at tt, because thin nFETs in
weak inversion lose about 10% per volt to drain voltage, and its copies sat
up to 0.7 V away from their diodes. Cascodes on every unit and on both
reference devices now hold all drains at one voltage. A further copy error
of -1.5% (ss_cold) to +1.8% (ff_hot) came from a stacked diode that moved
its cascode node across corners; an lvt pair now holds that node near
0.15 V. The gain error is 0.51% at worst over pd from 0.35 to 0.55 V
(dac_check, all corners).

12. OFF ramps lost at 70 C
==========================

The change amplifier's reset switch sat in a p-well tied to vdiff. When
vdiff rose towards the OFF threshold, the junction on vfg was forward
biased by the whole signal, about 80 mV, and at 70 C its current moved
vdiff back faster than a 0.5% per ms ramp moved it forward. No OFF event
fired at ss_hot or ff_hot (ramp), and a tenfold change gave a late OFF
event at ff_hot (events).

Fix: the p-well is tied to vb_rst, a new bias line from a copy of I_diff
into a diode equal to the amplifier device, so vfg stays within millivolts
of its well. The OFF threshold at ss_hot and 10 pA is 8.4%.

13. Responder chattered with one RC stage
=========================================

The array's stand-in answers a request through an RC delay. The pixel
drops its request as soon as ack rises, while a single RC node still sat
at the buffer threshold, so ack chattered and came out short.

Fix: three RC stages, each restored by a buffer cell, give about 1 us on
both edges (responder, tt).

14. Refractory time shortened by a short ack
============================================

The L = 8 um pull-down emptied the 400 fF reset node only in part during a
0.6 us ack at ss_hot, and the refractory time fell to 2.97 ms against
3.39 ms after arst. With the 1 us ack of the responder the node empties
(3.36 ms). The array's ack must therefore last at least about 0.8 us.

15. Servo settling at power-up
==============================

The mirror servo's error amplifier runs on an eighth of imirr into 1.8 pF
for phase margin at ss_cold (note 16), so it slews slowly after the supply
comes up. With arst released 8 ms after the supply, the change amplifier
was released while vamp still moved, and an ON event fired at 12 ms,
before the test step (startup, ss_hot).

Fix: arst is held 16 ms after the supply. This hold time is a requirement
on the array (80 ms since the servo was slowed, note 21).

16. Mirror servo phase margin of 36 degrees at ss_cold
======================================================

With its tail at the full imirr, the servo's error amplifier crossed unity
near 2.5 kHz, where the replica stack's own pole, slowest at ss_cold
(0.11 nA of mirror current), took most of the margin (servo_loop).

Fix: the tail is an eighth of imirr (a sixteenth since, note 21). The
margin is 58.8 degrees at ss_cold and 64 to 87 degrees elsewhere, at the
cost of the slow start in note 15.

17. Change amplifier loop gain read below 1 at 70 C
===================================================

The loop-gain sweep started at 10 mHz. At 70 C the reset switch's
junction, not C2, sets vfg below about 1 Hz, so the loop gain there was
under 1 and the measurement refused it (ca_loop, ss_hot and ff_hot).

Fix: the sweep starts at 100 Hz, well above that corner and far below the
unity-gain frequency near 30 kHz.

18. Handshake leakage operating point at zero supply
====================================================

The handshake testbench ramps its supplies from 0 V, so its operating
point, which takes the value at t = 0, biased the leakage copies with
vb_refr at 0 V, and the default abstol (1 pA) was far above the fA currents
measured.

Fix: the supplies give their full value to the operating point
(dc {vdd} beside the ramp), and the deck sets abstol=1e-15 and
chgtol=1e-16.

19. Handshake with a fast arbiter
=================================

With an acknowledge that follows the request by about 30 ns both ways, the
first cut gave many requests for one step (FC-1). ack asserted rst_ca at
once, the request fell, ack fell before the 400 fF refractory node had
emptied, and rst_ca released again.

Fix: rst_ca comes from a NOR latch. It is set only once refr has fallen
below about 0.3 V, which an empty detector reports while clear is high, and
cleared once refr has recharged past the first stage. The request is the
comparator output gated by NOT rst_ca, so it stays asserted until the
latch has set, and any ack width completes the handshake. rst_mirr is still
asserted by clear at once. The testbenches use a fast four-phase responder,
and handshake_check also keeps the slow one (request_count and
request_count_slow_ack).

20. Refractory time shortened by the fast acknowledge
=====================================================

With the fast responder the refractory node starts its ramp from the empty
detector's level, about a third of the way up, so the refractory time fell
to 2.46 ms at ff_hot against the 2.5 ms row (handshake_check).

Fix: the refractory capacitor grew from 14 x 14 um to 17 x 17 um and the
default I_refr fell from 100 pA to 85 pA. The slow setting's leakage ratio
stays above 19 at ff_hot.

21. Preamp gain raised to near 7
================================

Five lvt diodes gave 5.4 to 5.7 (FC-5). A sixth diode gives 7.17 to 7.63
at every corner with both headroom margins above 125 mV (preamp_range).
The servo then holds the same stack voltage with about a quarter of the
mirror current (32 pA at ss_cold), whose replica pole took the servo's
phase margin down to 35 degrees at ss_cold (servo_loop). A stack of W = 10,
L = 0.25 um was tried to raise that pole and gave less current still, with
the gain at ss_hot above 7.7, so it was dropped.

Fix: the error amplifier's tail is a sixteenth of imirr (two L = 16 um
devices in series, because the kit has no longer nfet_01v8) and its
compensation capacitor is 55 x 55 um (about 6 pF). The margin is 55 degrees
at ss_cold and 73 to 88 degrees elsewhere. The servo now slews slowly after
power-up: with arst released 40 ms after the supply an early event fired
at tt and ss_cold, and 55 ms was enough, so the array holds arst 80 ms.

22. Preamp saturated by a large change inside the refractory time
=================================================================

With the gain near 7, a tenfold rise 1.1 ms after an event drove vamp above
the buffer's range at ss_cold, where the stack's centre has the least room
above it. rst_mirr had already ended, the change amplifier was released on
a saturated vsf, and the following +15% and -15% steps were lost (events,
ss_cold, 2 errors).

Fix: rst_mirr now holds vmirr at its reference for about 1.3 ms, a third
of the refractory time, timed by a 105 fF node on one copy of I_refr with
the same kind of first stage as refr, so the ratio holds at every corner.
Light that changes in that time is discarded, and the buffer still has at
least 2.2 ms to settle before rst_ca is released (mirror_reset_order). A
change of more than about five times in the last 2 ms of the refractory
time can still saturate the preamp, and the pixel then stays silent until
the light returns into range.

23. Switch charge drained from vmirr at 70 C
============================================

After each reset the falling rst_mirr left about 3.3 mV of switch charge on
vmirr at ff_hot. The switch junction, at zero bias, drained it back towards
vb_mirr over about 0.2 s, which the preamp and change amplifier saw as a
slow ON signal: a leak event every 0.19 s at ff_hot in constant light
(leak, FC-3).

Fix: a device whose gate is vmirr and whose diffusion is driven by the
inverted rst_mirr couples the opposite charge back through its overlap
capacitance, so no junction is added to vmirr. W = 0.48 um leaves 0.2 to
1.1 mV on the extracted core after a real pulse at every corner
(preamp_range). No leak event fires in 1.2 s at ss_hot or ff_hot
(leak_interval). The compensation device first sat in the switch's p-well,
where its diffusion, at 0 V during reset, forward-biased the well and pulled
vb_mirr down at 70 C, so it sits in the substrate.

24. Slow ramps lost at 70 C (three attempts)
============================================

The switch junction on vmirr is a conductance of about 2.6 pS at ff_hot,
which with vmirr's 220 fF is a high-pass near 1.9 Hz. A ramp of 0.1 e-fold
per second never moves vmirr far enough from the reset level to fire,
at ss_hot and ff_hot (slow_ramp, stretch rows slow_ramp_on and
slow_ramp_off). Three attempts were made.

1. The switch charge compensation of note 23 removes the leak events but
   leaves the high-pass as it was: no event on either slow ramp.
2. C_c of 1.15 pF (24 x 24 um) gave events within 1.8 and 1.9 times the
   threshold at ss_hot, but none at ff_hot, and the preamp gain rose to
   8.06 at ss_hot, out of 6.3 to 7.7. Dropped.
3. A switch whose vmirr diffusion is enclosed by its gate has no isolation
   sidewall, the main part of the junction current (schematic model of a
   0.29 x 0.29 um drain, W = 1.6 um). The OFF ramp fired within 1.45 times
   the threshold at ss_hot, but the ON ramp at ss_hot and both ramps at
   ff_hot still gave no event. Dropped, because it does not reach the row
   and needs an unusual device.

The rows stay stretch rows and are printed as unmet in the pending list.
The design keeps the minimum switch and C_c of 200 fF. Reaching the rows
needs a high-pass corner about seven times lower, which none of these
gives.

25. Thresholds moved by the gain
================================

The higher preamp gain lowered the thresholds to 3.5% ON and 4.7% OFF at
tt and 100 pA. The ON comparator now has eight units of the amplifier's
device in parallel and the OFF comparator fourteen in series, so that near
5 nA each gives 5%. I_on = 4.2 nA and I_off = 5.25 nA set 5.00% and 5.00%
at tt and 100 pA, and are held at every corner.

26. Replica buffer offset in mismatch samples
=============================================

In preamp_range with mismatch samples, one replica buffer at ss_cold had an
offset above the 10 mV tolerance of the follow test, so no input counted
as followed and the run gave no figure. The follow test now takes out the
buffer's own offset (the median of output less input where its tail is
saturated) and judges the slope.

27. Slow DC sweeps under the sign-off's simulator settings
==========================================================

signoff runs ngspice with ngbehavior=hsa, under which the replica buffer's
DC sweep of 357 points took 24 s against 2 s without it (preamp_range, most
of it matrix loading). The sweep now runs from 0.3 V in 10 mV steps, which
costs 10 s, and the range edges are read to 10 mV.

28. Reset-node leakage at a crossed corner
==========================================

At sf_hot, one of the crossings that the locked corners leave out, the
reset node leaked 52 fA, half through the pull-down's channel and half
through its drain junction, so the refractory current at a 150th of I_refr
was only 8.97 times the leakage against the 10 of refractory_leakage
(make crossed).

Fix: at the slowest buffer setting the refractory bias is lowered to a
100th of I_refr instead of a 150th. The refractory time there is still
about 0.5 s after an event and 0.75 s after arst, more than twice the five
buffer time constants (about 0.22 s at ss_cold) that it must cover. The
ratio is 13.8 at sf_hot and 22.6 at ff_hot.

29. Refractory time doubled in one mismatch sample
==================================================

One of twenty mismatch samples at tt held the change amplifier in reset for
18.5 ms after arst instead of about 8 ms, so its threshold ramp had begun
before the release and both thresholds read 7.0% (ramp). The refractory
charger and its bias copy were thick pFETs of 1.7 um2, whose current spread
is about 25% in weak inversion. They are now 10 um2 each, and the reset
pulse charger with them.

30. False operating points in mismatch samples
==============================================

Two mismatch samples of preamp_range gave a preamp gain of 13, because the
.op and .ac after the transient landed the photoreceptor on a false
operating point, and one stopped with no operating point at all. The gains
now come from a 2% photocurrent step in the transient, the operating point
has rst_mirr and rst_ca asserted so that no node is held only by a bench
resistor, and the replica buffer is swept down from the top, because swept
up from below its tail's threshold one sample stayed on a false solution.

31. Photodiode sidewall added with no effect
============================================

Magic extracts the photodiode with its area only, and the kit's diode then
takes its default perimeter of 1 um, so the extracted pd leaks 0.25 pA at
70 C where the drawn 12 um of perimeter gives 2.1 pA. The first
ramp_sidewall deck added the missing sidewall as a kit diode of area 0 and
perimeter 12 um, and its dark current read the same 0.25 pA: an area of 0
scales the whole diode, sidewall too, to nothing (found by simulating the
diode alone at 70 C while reviewing the change).

Fix: the added diode has a token area of 1e-6 um2 and 11 um of perimeter.
The dark current reads 2.12 pA, and the thresholds at 10 pA are 6.97 to
7.10% ON and 5.75 to 6.22% OFF at ss_hot and ff_hot (ramp_sidewall).

32. Threshold spread from the current-source loads
==================================================

On the extracted core the ON sigma at tt was 0.34% against the 0.3% of
sigma_on_tight (ramp, 20 samples). The comparators' and the amplifier's
pFET loads, 3.4 um2 each, set their currents, and a current error moves
the trip point against the reset level.

Fix: the three loads and their bias diodes are 1.68 x 8 um (13 um2). Both
sigmas are 0.18% at tt.

33. Testbench timing at the crossed corners
===========================================

The first crossed-corner run could not measure handshake_check at
ss_cold_high and ff_hot_rc_high: at 1.98 V the refractory time after arst
is longer, so the test pulse arrived while rst_ca was still asserted, and
the slow responder's second refractory time outlasted the run. The
reference sequence at ss_cold_rc_low also lost its last two steps, because
rst_mirr, shorter with the low MIM corner, ended just before the tenfold
change (note 22).

Fix: handshake_check places its pulses at 12 ms and 24.6 ms, after the
longest refractory time seen, and the lower default I_refr (68 pA) makes
rst_mirr about 1.7 ms. Every row is met at every crossing.

34. Refractory ramp coupled onto the change amplifier's input
=============================================================

The first model bench ran the block chain (each drawn block's own
extraction) and agreed with the transistor ramp within 0.1% at tt, but at
ff_hot it missed model_agreement at 0.525%, with the model's ON threshold
above the transistors' and its OFF threshold below them at every corner.
With vdiff probed in the extracted pixel, vdiff fell by 0.55 mV per ms
after rst_ca opened, which neither the chain nor the schematic showed. The
pixel extraction held 0.39 fF from the refractory node to vfg. The node
ramps at I_refr/590 fF (0.12 V per ms) for about 8 ms after rst_ca opens,
and its capacitor's top plate faced the amplifier's capacitor array across
2 um of met4. That was about 4 mV of vdiff towards ON, a 0.2% shift
for an event soon after the refractory time.

Fix: a met4 strip on vss lies between the two capacitor arrays, tied to
the vss spine beyond the capacitors. The extraction now has no refr to vfg
capacitance, DRC and LVS pass, and the transistor thresholds at tt moved
from 5.01 to 5.28% ON and from 5.00 to 4.75% OFF (model bench, tt).

35. Preamp pole missing from the model
======================================

With the coupling gone (note 34), the model's ON and OFF thresholds at
ss_cold were both about 0.35% below the transistors' (0.32% ON, 0.41% OFF),
which the trip levels cannot explain. On the steady ramp vamp lagged its
settled value by 0.7 ms at ss_cold against 0.13 ms at tt. The servo sets a
smaller mirror current at ss_cold, so the stack node is slower there.

Fix: the model has a preamp pole, pre_fc, taken from that lag on the
ramp of the block chain. model_agreement is 0.08 to 0.18% at the five
corners (model bench).

36. A bias slip that no row catches
===================================

The first circuit fault for the model drew the ON comparator's bias diode
at 0.42 um instead of 1.68 um, expected to raise the load current fourfold
and take the ON threshold below 3%. The ramp at tt gave 6.03% ON against
5.28%: the narrow diode's threshold voltage differs enough that the load
current fell instead, and the threshold stayed inside its limits. The
fault is kept as a listed miss in signoff/pending, and a second one,
refractory_cap_size, draws the refractory capacitor at 7 um instead of
17 um, which leaves refr on its wiring capacitance alone and fails
refractory_time (handshake_check at tt: 0.61 ms against at least 2.5 ms).

37. Hold-node drift extrapolated in the leak record
===================================================

The model's first leak record gave 2.7 and 4.4 OFF events a second at
ss_hot and ff_hot, where the transistor leak testbench saw no event in
1.2 s. The model bench took the drift of vamp over the last 4 ms before
its ramp, 8 to 12 ms after the re-centring pulse, and the model held that
rate for ever. At 70 C that window sees the drain of the switch charge
left on vmirr, which relaxes: vamp fell by 0.26 mV in the first 4 ms and
by 6.9 mV in 300 ms at ff_hot, with a time constant near 0.11 s.

Fix: the model bench adds a 320 ms hold in constant light and fits the
relaxation time (mirr_tau) from the drift at 100 ms and 300 ms, and the
model's drift decays with it. The leak record now gives no event in 10 s
at any corner, as the transistors do over their 1.2 s.

38. Self-test settle time shorter than the refractory time
==========================================================

The sequencer's first default settle time was 7 ms, from the plan's
refractory time of about 6 ms. On the transistor pixel at tt (selftest,
d_cosim), rst_ca stays asserted 7.39 ms after arst is released, so the code
stepped 0.4 ms before the change amplifier left reset, and a 50% step fired
only after it. A step near the threshold would have lost part of its change
and read one or more codes high. The model bench did not show it, because
the model's refractory time was then the plan's 5.5 ms.

Fix: the default settle time is 9 ms (SETTLE_CYCLES 90 at 10 kHz), the
model's typical figures are those of the model bench at tt (refractory time
7.4 ms), and the transistor run uses 8 ms. Its codes are 13 ON and 12 OFF,
against 13 and 12.36 from the DAC staircases (selftest, tt).

39. Router stalled at the sequencer's edge pins
===============================================

With the flow's default core margin of 1 um, at 30% and at 40% utilisation,
the detailed router of the sequencer stalled on three violations for about
60 iterations (13 minutes): edge pins sat next to the via stacks of the
power straps. A core margin of 4 um routes with no violation in under
4 minutes, with 3.88 ns of setup and 0.097 ns of hold slack at the worst
corner (flow).

40. Model bench drift window and reset timing
=============================================

The first model bench took the drift of vamp from 0.3 ms after rst_mirr
opened to the start of the ramp. That window held vamp's settling after
re-centring (6.5 mV over 2 ms at ss_cold), which the model then ran on as
0.39 V/s for the whole ramp: the model gave 3.29% ON and 8.55% OFF against
5.45% and 5.64% for the transistors at ss_cold (model bench). The chain
also drove rst_mirr and rst_ca from bench buffers at 2.2 ms and 6 ms, where
the pixel's handshake releases rst_ca 7.4 ms after arst.

Fix: the drifts are taken over the last 4 ms before the ramp, the trip
levels are referred back to the moment rst_ca opens, and the chain takes
rst_mirr and rst_ca from the pixel's own handshake with the fast
responder, which also gives the model its re-centring and refractory times.

41. The array instance was not multiplied
=========================================

The first array testbench put the other 16 383 pixels in one instance
with m = 16383. ngspice-45 hands an instance's m down only into the
subcircuits that the deck also calls with an m of its own somewhere. A
kit device subcircuit called no other way silently drops m, and one with
no parameters (irolux_pixel, responder, the standard cells) stops the run
with "Mismatch: 0 formal but 1 actual params". In the first testbenches
only nfet_01v8 and pfet_01v8 were multiplied, because the DAC and the bias
generator call them with m, while the MIM capacitors (C_c among them),
the lvt stack, the thick devices and the photodiode were not.

Fix: benches/array_multiplier.spice calls every kit device type and
standard cell of the pixel once with m = 1 on ground, and the array's own
subcircuit calls the pixel, its driver and its responder with m = 1. The
array testbenches print the array's supply current over 16 383 times the
pixel's and stop when it is more than 1% off (1.000 at every corner run).
A new device type in the pixel must be added to that include. The array
testbenches run on the extracted pixel only, because the schematic pixel
is a hierarchy of blocks that no line calls with m.

42. A slow follower let the re-centring charge drag its replica
===============================================================

The first buffered vb_mirr used the same five-transistor follower as the
other lines, with an 8 uA tail. 16 383 coupling capacitors moved by
175 mV onto the line left it about 140 mV high, and the follower slewed
it back at about 1 mV per us. Meanwhile the replica of M_mirr, whose gate
is the line, carried up to 60 times I_mirr and pulled its drain, the
follower's input, 50 to 250 mV low. That charge then came back at I_mirr
alone: the line was still 27 mV low 1.5 ms later at ss_cold, where
I_mirr is 28 pA (dump testbench on the bias generator with the array).

Fix: vb_mirr is driven by a flipped follower, whose shunt device sinks the
charge in about 3 us at every corner, so the replica sees the excursion
only briefly; the down step returns at the follower's bias current, with
the replica off. The loop's margin is 90 degrees, because the flipped
follower is far faster than the replica's loop (line_loop).

43. Switch charge of the whole array read by a late pixel
==========================================================

At ss_cold the array testbench gave a wrong OFF event 6 ms after the +15%
step (array_global, 1 error). When the 16 383 other pixels released
rst_mirr together, their switches pulled about 10 pC out of vb_mirr and
the line fell 81 mV. The flipped follower, sourcing only its 8 uA bias,
took about 2 us to bring it back, and the pixel under test, whose reset
ended 1.2 us after the array's, held vmirr 38 mV low, which its preamp
turned into 270 mV at vamp.

Fix: the flipped follower's bias is 24 uA (40 uA since, note 46), so the
line returns within about 0.4 us. A class-AB pull-up coupled from the follower's drain was
tried first: biased through an off pFET, its gate sat at vdd, held there
by junction leakage; with an lvt pull-up and a diode-connected bias
device it sourced 200 uA but rang and took 0.8 us to settle within 1 mV,
and its standing current spread from 6 nA to 2.4 uA over the corners. It
was dropped. At 24 uA the pixel under test still read 12 mV low at ff_hot,
where it opened about 2 us after the array (array_centre, sign-off run of
commit b586af1); at 40 uA (note 46) its centre lies within 0.4 mV of the
lone pixel's at every corner (sign-off run of commit b3b05f7). A
compensating device on the line side of each pixel's switch would remove
the cause, and belongs with the redesign of that switch.

44. vb_mirr did not come up at power-up
=======================================

The array's start-up at ss_cold gave no event at all (array_startup).
After the supply ramp the flipped follower's input started at 0 V, so the
line and the replica were off, and the input could only charge at I_mirr,
which the servo itself raises only over its 80 ms start: 100 ms after the
supply, vb_mirr was still 17 mV and every vmirr was reset to it.

Fix: a thick nFET from vdd, whose gate is the follower's drain node, pulls
the input up while the follower is off, as it is only when the input is far
below its level. Running, that node sits below the input and the device
carries about 1e-20 A (operating point, ff_hot). The first event then
comes 0.9 ms after the step (array_startup, ss_cold).

45. vamp centre moved by the replica's drain voltage
====================================================

The old reference diode of vb_mirr held M_mirr's copy at a drain voltage
of 0.27 V, while M_mirr in the pixel sits near 1.1 V. The replica of the
buffered line sits at the follower's input, near 1 V, so the pixel's
mirror now carries I_mirr as the servo meant, and vamp's centre fell by
about 42 mV at every corner (preamp_range: 1.012 to 0.970 V at tt, 0.788
to 0.747 V at ff_hot). The low headroom margin at ff_hot fell from 135 to
93 mV on the typical pixel, and over ten mismatch samples its mean less
three sigma fell from 70 to 3 mV (preamp_headroom_low_3sigma, ff_hot),
while the high margin at ss_cold rose by as much.

Fix: the thin diode of the servo's target is 3 um wide instead of 10 um,
which raises the target by about 40 mV. Over ten samples the low margin's
mean less three sigma is 82 mV at ff_hot and the high margin's 213 mV at
ss_cold (preamp_range), against 70 and 205 mV before the bias generator
changed.

46. vb_mirr slow to settle after a global fall
==============================================

The line_dump testbench moves 16 383 x 200 fF by 175 mV against vb_mirr
with the array in reset on the line. With the flipped follower at 24 uA,
the line came back from 175 mV below in 25 us but then stood 2.8 mV high
and settled within 1 mV only after 209 us at ss_hot, against a tenth of
rst_mirr (170 us). While the line was low the replica of M_mirr was off,
so I_mirr charged the follower's input; that overshoot then decayed with
the replica loop's time constant. A smaller input capacitor (0.8 and
0.45 pF instead of 1.8 pF) gave a larger overshoot with a shorter decay
and no gain (201 and 189 us).

Fix: the follower's bias is 40 uA, which halves the time the replica is
off. The line settles within 108 us after the fall and 31 us after the
rise (ss_hot, line_dump).

47. Line follower margins of the first cut
==========================================

The first line followers ran on 1 uA tails with compensation capacitors
of 0.13 to 3.2 pF and gave 17 to 44 degrees of phase margin at tt on the
lines with nanoampere replicas (vb_cas, vb_pr, vb_rst, vb_off, vb_diff and
vb_on), measured
on an array whose capacitors were not yet multiplied (note 41). The margin
follows from the replica's gm and the line's load against the follower's
gm and the capacitor on its input.

Fix: 2 uA tails and capacitors of 3.2 to 7.2 pF on those lines. Every
follower keeps at least 53 degrees at every corner with the whole array
on its line (line_loop).

48. Figures that the sign-off would not take
============================================

The vdd drop testbench first entered the configuration with goals on its
figures, and the sign-off run failed its goals, because a goal reads only
figures of the run's rows. The testbench is now the make target vdd-drop,
outside CI, and the datasheet quotes its run. At a single corner, the
array_global row's centre of 0.12 mV read to the sign-off as a figure
printed without its prefix; the bench now lists centre_mv as printed.

49. Self-test settle time and window set for the nominal pixel
==============================================================

The sequencer's default settle time of 9 ms covered the refractory time
after arst of the nominal pixel (7.4 ms at tt) but not its spread. Over 20
mismatch samples of the whole IP, that time spans 5.96 to 9.37 ms at tt and
5.99 to 9.77 ms at ss_cold (selftest_settle, extracted pixel, commit
7e06edd), a log-normal spread of 12 to 15% over the corners, because the
bias generator's vb_refr copy adds to the spread of the pixel's own charger.
A code step that lands while rst_ca is still asserted is absorbed, and only
codes far above the threshold fire. On the tt sample at 9.37 ms the shipped
sequencer read ON 23 and OFF 19, where single code steps fire first at 14
and 12 (selftest with six samples at tt, extracted pixel, the sequencer of
commit 648bedc on the testbench of commit be2139c). The co-simulation had
run an 8 ms settle time of its own, on the nominal pixel at tt only, and the
model bench takes the nominal refractory time, so no row saw it.

With the settle time raised to 16 ms and the window left at 3 ms, the same
testbench on six samples at ss_cold showed that the window was also set for
tt. There, the smallest code that fires a single step does so up to 5.5 ms
after the step, against the 2.7 ms that the window leaves after the
synchroniser, so the sequencer read one code high on the nominal pixel, and
on one sample OFF 14 where single steps already fire at 12.

Fix: the default settle time is 16 ms (SETTLE_CYCLES 160), about 5 sigma
above the mean refractory time after arst at ss_cold, and the window is 8 ms
(WINDOW_CYCLES 80). A self-test takes 432 ms instead of 233 ms. The co-
simulation runs the shipped defaults at every corner and holds the codes to
single code steps (selftest_step_codes), and selftest_settle holds the
settle time to the refractory spread at every corner. Over six samples each
at tt, ss_cold, ss_hot and ff_hot and the five nominal corners, every code
lies within one code of single steps (extracted pixel, commit be2139c).

At 70 C the sequencer's ON code is one above the single steps' in 5 of 14
runs, because vdiff drifts towards OFF after rst_ca is released, and the
sequencer holds 3 ms longer than the single steps. A scratch testbench at
ff_hot, not kept, gave 3.4 mV of drift 6 ms after the release and 4.8 mV
after 9 ms, against an ON trip near 100 mV. The DAC staircase of one code a
millisecond is a slow ramp, which fires one to three codes later than single
steps at ss_cold, where the pixel answers slowly, and at 70 C, where it
drifts (sign-off run of commit be2139c), so its comparison (selftest_codes)
stays at tt.

50. Thick-oxide mark too near the handshake's vss tap
=====================================================

The handshake's hvi started 0.23 below its lowest thick row, 0.14 from the
vss tap of the thin logic, which it does not mark; the kit asks 0.18
(diff/tap.23). A KLayout check of that rule on the cells of commit a198076
reports it in the handshake and again in irolux_pixel; the sign-off's DRC
does not run it. Fix: hvi starts THICK_MARK (0.185) below that row, as
around each thick device, which leaves 0.185 to the tap. The same check,
a scratch script not kept, finds no hvi nearer than 0.18 to diffusion or
tap that it does not mark in any drawn cell, and LVS and the sign-off's DRC
pass on the drawn core (signoff run --only drc,lvs).
