==========================
Irolux design notes
==========================

Each note records a failure met while building the first cut, its cause
and the fix. Figures are schematic simulations of the named testbench at the
named corner.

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
on the array.

16. Mirror servo phase margin of 36 degrees at ss_cold
======================================================

With its tail at the full imirr, the servo's error amplifier crossed unity
near 2.5 kHz, where the replica stack's own pole, slowest at ss_cold
(0.11 nA of mirror current), took most of the margin (servo_loop).

Fix: the tail is an eighth of imirr. The margin is 58.8 degrees at ss_cold
and 64 to 87 degrees elsewhere, at the cost of the slow start in note 15.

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
