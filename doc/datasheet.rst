==============================================
Irolux event-camera pixel, SKY130: datasheet
==============================================

1 Description
=============

Irolux is one pixel of a scientific event camera on SKY130. It reports an
ON or an OFF event when the photocurrent of its photodiode has risen or
fallen by a contrast near 5% since the last event, over 10 pA to 1 uA of
photocurrent, at 1.62 to 1.98 V and 0 to 70 C, without trim. A logarithmic
photoreceptor drives a photocurrent mirror into a stack of six diodes (the
preamp, gain near 7), which is re-centred after every event. A slow 5T
follower on 1 pF sets the bandwidth, and a capacitor-feedback change
amplifier (C1/C2 = 8) feeds the ON and OFF comparators, whose requests a
four-phase handshake acknowledges. A binary-weighted test-current DAC puts
a known current on the dark photodiode, so that a tester, or the self-test
sequencer of section 9, can find both thresholds without light.

Every figure in this datasheet is labelled as a model, schematic or
extracted figure and names the run that made it. "Extracted" means that the
drawn core (photodiode to handshake) was simulated from its C-only
extraction, with the test DAC and bias generator, which the array shares,
on their schematics. The rows of section 11 also hold the other 16 383
pixels of a 128 x 128 array, extracted, on the same bias lines.

2 Block diagram
===============

The signal path and the two reset pulses are shown below.

.. code-block:: text

   iph (light) --+
   test DAC -----+ pd       vpr           vamp          vsf            vdiff
        photodiode -- photoreceptor -- preamp -- buffer -- change amp -- comparators -- handshake -- req_on
                       I_pr 20 nA        six lvt    I_sf 2 to  C1/C2 = 8    ON 8 units    ack, arst    req_off
                                         diodes     300 pA     I_diff 5 nA  OFF 14 units  I_refr
                                           ^ rst_mirr (1.8 ms)  ^ rst_ca (7.4 ms after arst)     |
                                           +--------------------+-------------------------------+
   bias: bench currents to buffered lines vb_pr, vb_diff, vb_on, vb_off, vb_refr (on vdd),
         vb_cas, vb_sf, vb_rst (on vddp), and vb_mirr from a replica stack that an error
         amplifier holds at its target; shared by the array

3 Pins
======

The pins of the top cell ``irolux`` (``cells/irolux.spice``) are listed in
the following table. The model ``irolux_model`` has the same pins in the
same order, with the currents and supplies as real values.

=========  =========  ================================================================
Pin        Direction  Function
=========  =========  ================================================================
pd         inout      photodiode node; the light is a current sunk from it
b0 to b7   input      test DAC code, b0 the least significant bit
test_en    input      puts ibase (1 + code/256) onto pd when high
ack        input      four-phase acknowledge of either request
arst       input      array reset: re-centres the preamp and resets the change amplifier
req_on     output     ON request, held until ack and the pixel's own reset
req_off    output     OFF request, held until ack and the pixel's own reset
ipr        input      photoreceptor bias current
isf        input      buffer bias current, sets the cut-off
idiff      input      change amplifier bias current
ion, ioff  input      comparator bias currents, set the two thresholds
irefr      input      refractory bias current
imirr      input      bias of the preamp mirror servo
ibuf       input      bias of the bias generator's line followers
ibase      input      test DAC base current
vdd        supply     pixel supply, and the bias generator's lines of pFET gates
vddp       supply     supply of the rest of the shared bias generator and the test DAC
vss        supply     ground
=========  =========  ================================================================

4 Biases and supplies
=====================

Every row of section 5 holds at the bias currents below, which the
testbenches take from ``benches/bias_values.spice``. I_on and I_off were set
once at tt for 5% at 100 pA on the extracted core and are held at every
corner.

=========  ===========  ==============================================================
Bias       Value        Note
=========  ===========  ==============================================================
I_pr       20 nA        photoreceptor
I_sf       300 pA       2 pA to 300 pA, the buffer cut-off is nearly proportional
I_diff     5 nA         change amplifier
I_on       3.65 nA      ON comparator
I_off      4.6 nA       OFF comparator
I_refr     68 pA        at I_sf 300 pA; lowered with I_sf, to a 100th at I_sf 2 pA
I_mirr     1 nA         mirror servo
I_buf      1 uA         bias generator's line followers, shared by the array
I_base     10 nA        test DAC base
vdd, vddp  1.62-1.98 V  the same voltage
=========  ===========  ==============================================================

5 Electrical characteristics
============================

The ON and OFF thresholds are the contrast at the first event of an
exponential ramp of 0.5% per ms that starts 13.5 ms after an array reset
ends (``benches/ramp.sp``). At 70 C a slower ramp fires later, because the
held nodes drift towards OFF while it climbs (section 8, from the model):
at 10 pA a ramp four times slower fires ON beyond the 10% limit (ff_hot,
extracted core with the photodiode's sidewall on pd; one run of the
sidewall ramp testbench slowed to 0.125% per ms and lengthened to 110 ms,
outside the sign-off; at ss_hot the same run fired ON inside the limit).

The rows of the specification and the project's own rows are listed below
with their limits, the worst figure over the corners and conditions that
each row names, and where it occurs. The tables are generated by
``doc/datasheet_rows.py`` from the tables that the sign-off runs of commit
be2139c left (``signoff run signoff/irolux.toml``, 2630 s on 8 cores, and
``signoff run signoff/irolux_core.toml``, 91 s, both in one ``.ci/run``). signoff labels a row "on
the schematic" whenever any cell of its run stays on its schematic, which
is true of every pixel row, because the test DAC and bias generator are not
drawn; the View column gives what was simulated. The corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 70 C), ff_cold
(1.98 V, 0 C) and ff_hot (1.98 V, 70 C). A stretch row is printed and
gates nothing.

.. include:: datasheet_rows.rst

6 Typical curves
================

The threshold of a ramp at 0.5% per ms is nearly flat over the light range.
The curves of this section come from ``make plots`` and ``make
model-records`` at commit b586af1. The extracted points fall by about 0.5%
from 100 pA to
1 uA, where the photoreceptor's slope rises (41 mV per e-fold over 100 nA
to 1 uA against 38 mV at 100 pA, DC sweep at tt), and rise at 10 pA, most
at 70 C (6.20% ON against 5.76% at 100 pA, ss_hot). The model's lines
take the photoreceptor's slope over each decade
from that DC sweep and follow part of the fall towards 1 uA, but stay above
the extracted points there (section 10). The model is held to the
transistors at 100 pA only.

.. figure:: threshold_light.png

   Ramp thresholds against photocurrent at the five corners: extracted
   core (points, ``make plots``) and model (lines, ``make model-records``).

The buffer cut-off is nearly proportional to I_sf, from 3.6 to 6.2 Hz at
2 pA to 330 to 521 Hz at 300 pA over the corners (.ac of the extracted
buffer with the bias generator on its schematic).

.. figure:: buffer_cutoff.png

   Buffer cut-off against I_sf at the five corners (``make plots``), with
   the two limits marked.

Over 20 mismatch samples at tt and 100 pA, the thresholds spread by 0.18%
ON and 0.19% OFF (one sigma) about means of 5.35% ON and 4.72% OFF.

.. figure:: threshold_histogram.png

   Thresholds of 20 mismatch samples at tt, 100 pA, extracted core
   (``make plots``, the samples of the sigma rows).

7 Layout and area
=================

The core (photodiode to handshake) measures 71.1 x 44.7 um, 3181 um2, from
``irolux_pixel.area_um2`` of the sign-off run of ``signoff/irolux_core.toml``
above. The test DAC and the bias generator are shared by the array and are
not drawn; section 11.1 estimates the generator's area. The drawn cells are
listed in the following table.

============  ===========  ==========  ================================================================
Cell          Size (um)    Area (um2)  Matching and floating nodes
============  ===========  ==========  ================================================================
photodiode    6.5 x 6.5    42          no metal over the photo area
front         27.8 x 17.3  479         pFET mirror common-centroid, stack ABCDEF FEDCBA, M_mirr beside
                                       M_fb; vmirr and pd on MIM top plates over a vss shield
buffer        18.8 x 16.7  313         pairs side by side about a shared source; 1 pF MIM over the devices
amp           33.6 x 22.0  739         C1/C2 as a 3 x 3 common-centroid array, C2 in the centre, vfg on
                                       every top plate; the amplifier's unit among the comparator units
handshake     27.4 x 17.4  478         refractory and reset-pulse MIMs over the devices
irolux_pixel  71.1 x 44.7  3181        the assembly; a vss strip on met4 between the refractory
                                       capacitor and the change amplifier's array
============  ===========  ==========  ================================================================

.. figure:: irolux_core.png

   The drawn core, from ``make layout``.

8 Leakage, leak events and noise
================================

In constant light at 100 pA and 70 C, no leak event fired in the 1.2 s of
the leak testbench after an array reset (ss_hot and ff_hot, extracted, the
leak_interval row of the sign-off run of commit b3b05f7). The
model's record (``doc/model_records.rst``) finds no leak event in 10 s at
any corner. After a re-centring at 70 C, the switch charge that drains
from vmirr moves vdiff towards the OFF trip level by about half of that
level over a few tenths of a second (model, ff_hot, ``make model-records``).

The photoreceptor and buffer noise at 100 pA with an 18 Hz cut-off is
0.18% rms in log-e units at tt (noise row of the same sign-off run). This is a .noise estimate of the extracted
photodiode, photoreceptor, preamp and buffer with the photocurrent's shot
noise, not a transient figure, because ngspice's devices are silent in
transient.

The static supply current at tt, 1.8 V, 27 C, 100 pA and I_sf 100 pA is
31.8 nA (extracted core, bias generator and DAC on their schematics, supply
row of the same sign-off run).

9 Self-test
===========

The threshold can be measured without light. With test_en high the DAC
puts ibase (1 + code/256) on the dark photodiode, so a step from code 0 to
code k is an ON contrast of k/256. An OFF trial re-centres the pixel at
code k and steps to code 0, a contrast of k/(256 + k). The thresholds by
test code and by photocurrent steps at 10 nA agree at every corner (the
test_code rows give 0% ON and 0% OFF, with staircases that step one code,
0.4%, a millisecond).

The self-test sequencer ``irolux_selftest`` (``rtl/irolux_selftest.sv``,
sky130_fd_sc_hd) runs this procedure from a slow clock. Its pins are listed
in the following table.

=========  =========  =====  ==================================================================
Pin        Direction  Width  Function
=========  =========  =====  ==================================================================
clk        input      1      sequencer clock, 10 kHz
rst_n      input      1      asynchronous reset, active low, released on a clock edge
start      input      1      starts one self-test
off_first  input      1      searches OFF before ON when high
req_on     input      1      the pixel's ON request, caught on its rising edge
req_off    input      1      the pixel's OFF request, caught on its rising edge
ack        output     1      four-phase acknowledge, for use without an arbiter
arst       output     1      array reset
test_en    output     1      enables the test DAC
code       output     8      DAC code
code_on    output     8      smallest code that fires ON, 0 if none up to 255
code_off   output     8      smallest code that fires OFF, 0 if none up to 255
done       output     1      the self-test has finished
pass       output     1      both codes within 3% to 10%: code_on 8 to 25, code_off 8 to 28
=========  =========  =====  ==================================================================

The procedure is as follows.

1. test_en is asserted, and arst is pulsed at code 0 and released for the
   settle time (SETTLE_CYCLES, 16 ms by default).
2. The 60% reset step is applied: code 154 for RESET_STEP_CYCLES, then
   code 0 for as long.
3. Each polarity is searched by successive approximation over the 8 code
   bits. An ON trial at code k holds code 0, pulses arst, settles, steps to
   code k and counts ON events in a window (WINDOW_CYCLES, 8 ms). An OFF
   trial holds code k, pulses arst, settles, steps to code 0 and counts OFF
   events. A trial that counts no event keeps its bit, so the search ends
   one below the smallest code that fires.
4. code_on, code_off, pass and done are reported, and test_en is released.

With the default timing a self-test takes 432 ms. The settle time must
outlast the refractory time after arst of every pixel, because a code
step that lands while rst_ca is still asserted is absorbed, and the search
then reads a code far above the threshold. Over 20 mismatch samples the
refractory time after arst has a mean of 7.1 to 7.7 ms over the corners
and a log-normal spread of 12 to 15% (extracted core, selftest_settle,
sign-off run of commit be2139c), so the default settle time lies 5.1 sigma
above the mean at ss_cold, where the spread is widest. The window must
take the slow event of the smallest code that fires, which comes up to
5.5 ms after the step at ss_cold (``make selftest-samples`` on commit
be2139c).

Each request's rising edge sets a flop clocked by the request, which a
two-flop synchroniser passes to the clock domain, so that requests as short
as the 30 ns that a fast arbiter leaves are counted once. Its results are
given in the following table. The codes on the transistor pixel are held
to single code steps on the same pixel in the same run, each trial pulsing
arst, stepping the code 13 ms after the release and waiting 10.5 ms, at
the sequencer's code less 2 to plus 1.

=================================================  ============================  ===========================
Check                                              Result                        View and run
=================================================  ============================  ===========================
thresholds set in the model near 3%, 5%, 10%,      0 failures, 0 LSB code error  model, Icarus, sign-off
ON and OFF unequal, both orders                                                  run of commit be2139c
outputs unknown after reset                        0                             RTL, Icarus, same run
routing and DRC violations, slow and fast          0                             routed netlist, OpenROAD
worst setup and hold slack, 5% derate              3.99 ns and 0.094 ns          same run, 10 ns clock
codes on the transistor pixel, five corners        ON 13 to 15, OFF 11 to 13,    RTL through d_cosim on
                                                   pass 1                        the extracted core, same
                                                                                 run
single code steps, five corners                    within 1 code, ON 1 code      extracted core, same run
                                                   below the sequencer's at
                                                   ff_hot, equal elsewhere
DAC staircases at tt                               ON 13, OFF 12.36              extracted core, same run
settle time less the refractory time after arst,   mean less 3 sigma 5.03 ms     extracted core, same run
20 samples, five corners                           at ss_cold
six mismatch samples at tt, ss_cold, ss_hot and    every code within 1 code of   extracted core, make
ff_hot                                             single steps, 19 of 24        selftest-samples on commit
                                                   samples equal                 be2139c
=================================================  ============================  ===========================

The routed sequencer has 411 cells besides its tap and fill cells, 81 of
them flip-flops, on a die of 105 x 105 um at 40% utilisation (same run).

10 Real-number model
====================

``model/irolux_model.sv`` models the pixel with real-valued vpr, vamp, vsf
and vdiff, on a 10 us time step. vpr follows the logarithm of the
photocurrent with the photoreceptor's slope over each decade and a cut-off
proportional to the photocurrent. vamp is the preamp gain times the rise of
vpr since the last re-centring, behind the preamp's pole, and its held
reference drifts as the switch charge drains. vsf follows vamp through the
buffer's first-order cut-off, proportional to I_sf. vdiff falls by the
change amplifier's gain times the rise of vsf since rst_ca opened, and the
comparators trip at the ON and OFF trip levels about the reset level. The
handshake asserts rst_mirr and rst_ca on ack or arst and releases them
after the re-centring and refractory times, proportional to 1/I_refr.

The model bench (``model/extract.py``) simulates the pixel's chain of drawn
blocks at each corner, each from its own extraction, and takes the figures
from it. The figures at tt, from the model bench in the sign-off run of
commit b586af1, are listed in the following table. Every corner's figures
are in ``doc/model_records.rst``.

==========================  =========  ===============================================
Figure                      tt         Taken from
==========================  =========  ===============================================
photoreceptor slope         38.3 mV    ramp at 0.5% per ms, per e-fold of light
preamp gain                 7.29       the same ramp, vamp over vpr
preamp pole                 1350 Hz    the lag of vamp on the ramp
buffer cut-off              411 Hz     .ac at I_sf 300 pA
change amplifier gain       7.29       the ramp, vdiff over vsf
ON / OFF trip level         102 / 94   mV of vdiff about its reset level, the ramp
re-centring / refractory    1.8 / 7.4  ms after arst
==========================  =========  ===============================================

The model's ramp thresholds at 100 pA lie within 0.06 to 0.15% of the
extracted transistors' ON thresholds at the five corners (model_agreement,
at most 0.5%), and within 0.03 to 0.11% OFF. Away from 100 pA the model
is less exact (section 6).

11 Use in an array
==================

11.1 Bias generator
-------------------

The pixel is one of up to 128 x 128 pixels that share one bias generator
(``cells/bias.spice``), the preamp mirror servo inside it and the binary
units of the test DAC. Every line that the array shares is a buffered
diode. A follower drives the line, and a replica of the pixel's device,
whose gate is the line, carries the bias current at the follower's input,
so the line sits where that device carries its current whatever the
follower's offset. The lines and their followers are listed in the
following table.

=======  ===========================  ==================  =========================  ==============
Line     Replica of                   Follower            Bias of the follower       Compensation
=======  ===========================  ==================  =========================  ==============
vb_pr    M_pr, pFET 0.84/4, on vdd    nFET input, 5T      2 uA                       7.2 pF to vdd
vb_diff  amplifier load, pFET 1.68/8  nFET input, 5T      2 uA                       5.0 pF to vdd
vb_on    ON comparator load           nFET input, 5T      2 uA                       5.0 pF to vdd
vb_off   OFF comparator load          nFET input, 5T      2 uA                       6.1 pF to vdd
vb_refr  refractory charger, thick    nFET input, 5T      2 uA                       0.13 pF to vss
vb_cas   cascode level, nFET 0.5/8    pFET input, 5T      2 uA                       7.2 pF to vss
vb_sf    buffer tail, thick nFET 1/4  pFET input, 5T      2 uA                       0.2 pF to vddp
vb_rst   amplifier device, nFET 2/2   pFET input, 5T      2 uA                       3.2 pF to vss
vb_mirr  M_mirr, nFET 2/2             flipped follower    40 uA, sinks any charge    1.8 pF to vss
=======  ===========================  ==================  =========================  ==============

The lines of pFET gates are built on vdd beside the pixels' pFET sources,
with their compensation on vdd, so that the pixels' pFET currents follow
vdd. vb_mirr takes every pixel's coupling capacitor at each re-centring
and the charge of every re-centring switch as it opens, so its follower
sinks without limit and sources 40 uA, and a start-up device lifts its
input while the follower is off after power-up. With the array in reset
on the line, vb_mirr is back within 1 mV 31 us after 16 383 x 200 fF join
it 175 mV above and 108 us after they join it 175 mV below (line_dump,
ss_hot), within a tenth of the 1.77 ms of rst_mirr. vb_rst and vb_mirr
move by at most 0.035 mV when 50 nA is drawn from or pushed into them
(the line_load rows).

From the sign-off run of commit b3b05f7 (schematic, line_load), the
generator draws 9.8 uA from vdd and 48.6 uA from vddp at tt, its 1 uA and
30 nA of bench inputs included, and at most 10.2 and 50.2 uA at ff_hot. Its
compensation capacitors, with the servo's 6 pF, hold 24 900 um2 of MIM,
which can lie over its devices (1 100 um2 of gate), so its area is
estimated at about 0.03 mm2, about eight pixels of a 128 x 128 array of
52 mm2. Neither its current nor its area is counted in the pixel's figures.

11.2 The pixel among its neighbours
-----------------------------------

The array testbenches hold the pixel under test and the other 16 383
pixels, extracted, as one instance with m = 16383 with their own light,
arst drivers and responders, on the bias generator with 0.1 nF of routing
on every line. The m copies share one mismatch draw, so these testbenches
run without samples. Their rows are given in the following table, from the
sign-off run of commit b3b05f7 (extracted pixels, DAC and bias generator on
their schematics).

===========================  =====================================================  ==========  ====================
Row                          Case                                                   Limit       Worst, corner
===========================  =====================================================  ==========  ====================
array_global                 the array lit alike at 1 nA: tenfold fall, tenfold     0 errors    0, every corner
                             rise, then +15% and -15%
array_centre                 vamp's centre when rst_mirr opens after each global    30 mV       0.36 mV, ss_cold
                             change, less a lone pixel's
array_supply                 vdd and vddp stepped together by +10 mV and -10 mV     no event    0, every corner
                             with 10 us edges, 100 pA
array_hot                    90% of the array brightened by 80% of its ON           no event    0, ss_hot and ff_hot
                             threshold, the pixel under test darkened by 80% of
                             its OFF threshold, 300 ms, 100 pA
array_startup                supply ramp, 80 ms of arst, +15% of the whole array    10 ms       0.77 ms, ss_cold
array_startup_slow_setting   the same at I_sf 2 pA and I_refr/100, step at 1 s      40 ms       19.8 ms, ss_cold
line_dump_up, _down          16 383 x 200 fF join vb_mirr 175 mV above, then        170 us      31 and 108 us, ss_hot
                             below, with the array in reset on the line
stability_line_buffer_p, _n  loop gain of each follower with its line's array       45 deg      53.5 and 55.9 deg,
                             load                                                               ff_cold
stability_line_buffer_f      the same for vb_mirr, with the array in reset          45 deg      90.6 deg, ff_hot
===========================  =====================================================  ==========  ====================

The centre of the pixel under test lies within 0.4 mV of the lone pixel's
at every corner, also where it ends its re-centring a few microseconds
after the rest of the array, while vb_mirr returns from the charge that
16 383 switches take as they open. With the supply steps, vdiff
moves 15 to 22 mV against trip levels near 100 mV. Under the hot junction
load of array_hot, vb_rst moves by 0.036 mV at most.

11.3 Array rules
----------------

A steady vdd drop between the bias generator and a pixel moves the pixel's
pFET currents together, so its thresholds hardly move: 5 mV of drop shifts
them by at most 0.023% per mV (ON) and 0.013% per mV (OFF) over the five
corners. A change of the drop does read as light, through I_pr: a drop that
grows at 0.2 mV per ms fires an OFF event once it has grown by 2.5 to
3.0 mV (``make vdd-drop``, schematic of the bias generator with extracted
pixels, commit b586af1, whose pixel and lines of pFET gates are those of
b3b05f7). The array's vdd distribution must therefore keep
the drop to any pixel from changing by more than about 1.2 mV while the
pixel holds a level, and a steady drop of up to 20 mV moves its thresholds
by less than 0.5%.

The pixel asks the following of the array that holds it.

=====================  ====================================================================
Item                   Requirement
=====================  ====================================================================
arst after power-up    held at least 80 ms after the supply is up, for the mirror servo;
                       array_startup gives the first event 0.77 ms after a +15% step 14 ms
                       after the release at ss_cold, with no event before it
ack                    any width: the request stays asserted until the pixel's own reset
                       has taken effect, so a four-phase arbiter answering in tens of
                       nanoseconds completes the handshake
I_refr                 68 pA at I_sf 300 pA; lowered with I_sf, to a 100th at I_sf 2 pA
I_buf                  1 uA, the bias of the generator's followers
bias lines             one generator for up to 128 x 128 pixels, about 0.1 nF of routing
                       a line
vdd drop               a steady drop to any pixel of at most 20 mV, and a change of the
                       drop below about 1.2 mV while a pixel holds a level
self-test settle time  longer than the refractory time after arst of every pixel: the
                       default 16 ms lies about 5 sigma above the mean at I_refr 68 pA;
                       the refractory time grows as 1/I_refr, so SETTLE_CYCLES must grow
                       with it at a lower I_refr
vdd, vddp              the same voltage, 1.62 to 1.98 V
=====================  ====================================================================

A change of light of more than about five times in the last 2 ms of the
refractory time can drive the preamp out of the buffer's range, and the
pixel then stays silent until the light returns into range.

12 Not yet met
==============

The following items are open, as listed in ``signoff/pending``.

- A slow ramp at 70 C: a 0.1 e-fold per second ramp fires its first event
  at 1.95 to 2.01 times the usual ON contrast and 2.15 to 2.39 times the
  usual OFF contrast at ss_hot and ff_hot, against a stretch limit of 2
  (sign-off run above). Three attempts are recorded in the design notes.
- The extracted photodiode lacks its sidewall dark current, because Magic
  extracts its area only. Rows at 10 pA and 70 C with the sidewall added on
  pd stand in (ON 7.28 to 7.58%, OFF 5.41 to 6.01%).
- A planted slip of the bias generator's replica of the ON comparator's
  load moves the ON threshold by 0.7% inside its limits, so no row catches
  it. It stays listed.
- The 2 x 2 binning group is later work and is not built.
- The shared tool notes say that m on a subcircuit instance multiplies
  every element inside it, which ngspice-45 does only for subcircuits
  that the deck also calls with an m of their own. The array testbenches
  work round it (design note 41), and the finding is listed because the
  notes are not the project's to mend.
