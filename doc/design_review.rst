=============================
Irolux design review findings
=============================

The plan was read against the requirements by hand calculation with the
kit's model parameters, and each fault below was shown by a concrete failing
case. The first ten (DR) were found before any design work. The next six
(DS) came from a second reading of the plan; each was then run on the first
circuit, and the column "on the circuit" gives what that run showed. The
next seven (FC) came from a review of the first circuit, netlists and
testbenches together. Sections 4 and 5 hold the findings on the finished
pixel in an array (AR) and on the plan for the array (PR) that concern the
shared bias generator; each was simulated with the other 16 383 pixels on
its lines. Section 6 holds a finding on the self-test. Every fix is in the
circuit, its logic or its testbenches; no requirement was eased.

1 Findings on the plan
======================

The following table lists the first findings, with the testbench or row
that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - critical
     - With test_en high on a dark photodiode, pFET units pushing current
       into pd charge it towards vddp, because pd can only give current
       away.
     - The pFET units feed a 1:1 long nFET mirror that sinks from pd
       through an nFET T-switch; the bench photocurrent also sinks from pd.
     - test_code rows; dac_check
   * - DR-2
     - critical
     - A 20 x 20 um photodiode and a wide M_fb leak 15 pA at 70 C, so the
       thresholds at 10 pA read 8 to 12.5%.
     - Photodiode at the 3 x 3 um photo minimum, M_fb 3 um wide. The
       photodiode leaks 2.1 pA at ff_hot on its own, most of it through
       its perimeter.
     - threshold rows at 10 pA; ramp prints ramp_pd_dark_pa
   * - DR-3
     - critical
     - The default gmin of 1 pS drains the floating nodes and fires an
       event every few milliseconds.
     - gmin=1e-15 in the configuration's spice options.
     - quiet, events (drift of vmirr and vdiff printed)
   * - DR-4
     - critical
     - A minimum switch junction on vmirr leaks 50 to 90 fA at 70 C and
       moves vmirr by several millivolts in 20 ms.
     - Both reset switches in isolated p-wells tied to their reset level
       (vb_mirr, and vb_rst, a replica of the change amplifier's reset
       level); C_c 200 fF, C2 60 fF.
     - quiet rows; function_corners at the hot corners
   * - DR-5
     - critical
     - Four nfet_01v8 diodes sit above the buffer's input range at
       ss_cold.
     - Six lvt diodes with a servo-set mirror current (see DS-2 and FC-5).
     - preamp_range rows; the preamp gain is printed at every corner
   * - DR-6
     - major
     - arst released both resets on one edge, so the switch step reached
       the change amplifier after its release; vsf needs 3.5 to 5 ms to
       come up.
     - arst clears through the same path as ack; arst is held 80 ms after
       the supply, which also covers the mirror servo; startup latency
       counts from the step and is withheld after any early event.
     - ramp; startup; events
   * - DR-7
     - major
     - An rst_mirr as short as ack leaves most of a large step on vmirr,
       and repeated 60% steps walk vamp off centre.
     - rst_mirr lasts about 1.7 ms from the same reset path and ends more
       than 3 ms before rst_ca; recovery runs each test step after a 60%
       step of either polarity.
     - recovery rows; mirror_reset_time, mirror_reset_order; events
   * - DR-8
     - major
     - A comparator recovering on 5 nA sets its request again after ack
       falls.
     - A request is the comparator output gated by NOT rst_ca, so no
       comparator can raise one during the refractory time.
     - events; request_count
   * - DR-9
     - major
     - In .op the coupling capacitors are open, so vmirr and the change
       amplifier's input float and the small-signal benches are dead.
     - Noiseless 1e15 ohm bench paths to the reset partners, loops opened
       at gates, operating points printed.
     - pr_loop, buffer_loop, ca_loop, buffer_ac, noise, preamp_range
   * - DR-10
     - major
     - Over 100 whole-pixel transients and a 256-unit DAC in every deck
       make the CI time unknown.
     - Each DAC bit is one device with m and mult of 2^k; every bench's
       CPU time is measured and recorded in the README.
     - the CI run and its recorded bench times

2 Findings of the second reading
================================

The following table lists the second set, with what the first circuit
showed when each case was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 24 20 14

   * - Id
     - Severity
     - Failing case
     - On the circuit
     - Fix
     - Covered by
   * - DS-1
     - major
     - A tenfold rise of light during the refractory time drives vamp out
       of the buffer's range, and the reset stores a saturated level, so
       the pixel goes deaf.
     - Did not hold on the first cut. With the preamp gain raised to near
       7 (FC-5) it held at ss_cold: vamp saturated above the buffer's range
       and the +15% and -15% steps that followed were lost.
     - rst_mirr holds vmirr at its reference for about 1.6 ms, a third of
       the refractory time, so a change in that time is discarded. A change
       of more than about five times in the last 2 ms of the refractory
       time can still saturate the preamp.
     - events (tenfold change 1.2 ms after an event); mirror_reset_order
   * - DS-2
     - critical
     - The stack's common V_GS shift, multiplied by its gain, moves vamp
       by most of a volt from ss_cold to ff_hot.
     - Held: 1.1 V of span at a fixed current.
     - A replica stack in the bias block is servoed to a target by the
       mirror current; margins of at least 148 mV remain at every corner.
       The preamp gain was 5.4 to 5.7, below the aimed 7 (raised since,
       FC-5).
     - preamp_headroom_low, preamp_headroom_high; preamp_gain (stretch)
   * - DS-3
     - major
     - At I_sf 2 pA the refractory current, lowered with I_sf, falls below
       the reset-node leakage at ff_hot and the pixel never leaves reset.
     - Held for two short thick pull-downs in series (2.2 pA at ff_hot).
     - One thick pull-down of L = 8 um to vss leaks 33 fA at ff_hot. The
       refractory bias at I_sf 2 pA is a 100th of I_refr, 22.6 times the
       leakage at ff_hot and 13.8 times at sf_hot. The whole pixel at I_sf
       2 pA leaves its 0.75 s reset and answers a +60% and a +15% step at
       ss_hot and ff_hot.
     - refractory_leakage, slow_setting
   * - DS-4
     - major
     - The thresholds of the drawn core are judged on the schematic, so
       layout capacitance on C2 can push them out of range unseen.
     - Held in the first cut, where no core was drawn.
     - Every drawn cell is simulated from its extraction in every row of
       the sign-off configuration, the threshold rows at every photocurrent
       and corner included.
     - threshold_on, threshold_off on the extraction
   * - DS-5
     - major
     - A T-switch clamped to vss leaks several pA out of pd at 70 C and
       reads as photocurrent.
     - Avoided in the first cut.
     - The middle node is clamped to vddp; 0.071 pA at ss_hot and ff_hot.
     - dac_off_current
   * - DS-6
     - minor
     - An OFF trial can be read as k/410 or k/(256 + k).
     - Defined before use.
     - Every threshold is the relative change of current from the
       re-centred level: an OFF trial re-centres at code k and steps to
       code 0, k/(256 + k). The same rule is used by test_code and its
       measurement and is written into the pending sequencer.
     - test_code rows

3 Findings on the first circuit
===============================

The following table lists the findings on the first circuit. FC-1, FC-3
and FC-4 were simulated on it, the others found by hand calculation, and
each fix was then simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 34 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - FC-1
     - critical
     - With an acknowledge that follows the request by about 30 ns both
       ways, four 20% steps gave 245 requests: ack asserted rst_ca, the
       request fell, ack fell before the refractory node had emptied, and
       rst_ca released again.
     - rst_ca comes from a latch that is set only once the refractory node
       is empty and cleared once it has recharged, and the request falls
       only when the latch has set, so any ack width completes the
       handshake. The testbenches answer with a fast four-phase responder;
       handshake_check also keeps the slow one.
     - request_count, request_count_slow_ack, refractory_time;
       function_typical, function_corners
   * - FC-2
     - critical
     - vfg, vmirr and pd sat on the MIM bottom plates, where metal below
       couples switching lines onto them.
     - Every floating node is on the top plate (c0), which LVS checks; the
       drawn cells put a vss plane under those capacitors and keep the
       reset and request lines away from the floating wiring.
     - LVS of the drawn cells; every row on the extraction
   * - FC-3
     - major
     - At ss_hot and ff_hot the switch charge left on vmirr drained back
       through the zero-bias junction, a slow ON signal that fired a leak
       event every 0.2 s, and slow ramps were lost.
     - A gate-overlap device on vmirr driven by the inverted rst_mirr
       cancels the switch charge, so no leak event fires in 1.2 s. The slow
       ramp is still lost at 70 C after three recorded attempts, and its
       stretch rows stay in the pending list.
     - leak_interval; slow_ramp_on, slow_ramp_off (stretch)
   * - FC-4
     - major
     - The OFF comparator device (0.42 x 5 um) lay in another model bin
       and was the smallest matched device; sigma 0.48% at tt, and a
       three-sigma pixel left 3 to 10% at ff_cold, 1 uA.
     - ON is eight and OFF fourteen units of the amplifier's 2 x 2 um
       device, in parallel and in series, placed around it.
     - sigma_on_tight, sigma_off_tight; threshold_on_3sigma_low and _high,
       threshold_off_3sigma_low and _high
   * - FC-5
     - major
     - The preamp gain was 5.4 to 5.7 against near 7.
     - A sixth stack diode gives 7.1 to 7.6; the mirror servo's error
       amplifier runs at a sixteenth of imirr on 6 pF for phase margin, so
       arst is held 80 ms after power-up.
     - preamp_gain, preamp_headroom_low, preamp_headroom_high,
       stability_mirror_servo, startup
   * - FC-6
     - minor
     - At I_sf 2 pA vsf slews about 2 V/s, so the change amplifier could be
       released while vsf still rises.
     - I_refr follows I_sf at every slow setting, so the refractory time
       after arst (about 0.75 s at 2 pA) keeps the change amplifier in reset
       until vsf has settled; arst itself is held 80 ms.
     - startup_slow_setting
   * - FC-7
     - minor
     - The headroom testbench set vmirr through an ideal bench path with no
       mismatch.
     - preamp_range reads the centre after a real rst_mirr pulse from a
       standard cell, with ten mismatch samples at every corner; the pFET
       mirror pair is 2 x 8 um each.
     - preamp_headroom_low, preamp_headroom_high (10 samples)

4 Findings on the finished pixel in an array
============================================

The landed pixel was read again as one pixel of a 128 x 128 array that
shares one bias generator, and each case below was simulated with the other
16 383 pixels on its lines. The following table lists the two findings that
concern the bias generator; the others concern the pixel itself.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 32 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - AR-1
     - critical
     - With the array lit alike, every pixel re-centres at once against
       vb_mirr, which one diode at I_mirr held. After a tenfold fall at
       1 nA the line fell 99 mV (tt) and 192 mV (ff_hot), the pixel under
       test opened 622 mV below a lone pixel's centre (tt), and at ff_hot
       it gave an extra and a wrong OFF event.
     - vb_mirr is a buffered diode: a replica of M_mirr at I_mirr inside
       the loop of a flipped follower, which sinks the coupling
       capacitors' charge in microseconds and sources 40 uA, so the
       charge that all switches take from the line as they open returns
       within a fraction of a microsecond, and the line settles within
       1 mV in 108 us after the coupling capacitors join it 175 mV away.
       The centre of the pixel under test lies within 0.4 mV of a lone
       pixel's at every corner.
     - array_global, array_centre, array_startup,
       array_startup_slow_setting; line_dump_up, line_dump_down;
       line_load_mirr_source,
       line_load_mirr_sink; stability_line_buffer_f
   * - AR-2
     - major
     - The bias generator's pFET diodes sat on vddp and the pixel's pFET
       sources on vdd, so 3 mV of vdd above vddp fired an ON event and its
       return an OFF event (tt, 100 pA), because I_pr reads as light.
     - Every line of pFET gates is a replica pFET on vdd, and its
       compensation capacitor is tied to vdd, so the line follows a step
       of vdd at once. With vdd and vddp stepped together by 10 mV, vdiff
       moves 15 to 22 mV against a trip level near 100 mV. The datasheet
       gives the threshold shift per mV of a steady vdd drop and the drop
       change that fires an event, with the array rule that follows.
     - array_supply; vdd_drop (recorded)

5 Findings on the plan for the array
====================================

The plan for the array was then read against the specification by hand
calculation. The following table lists the three findings on the bias
generator.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 32 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - PR-1
     - major
     - A plain follower of the diode's voltage on vb_mirr moves every
       pixel's vamp centre by about 7.7 times its offset (38 mV for 5 mV),
       and the array instance, whose copies share one draw, cannot show it.
     - The replica of M_mirr sits inside the follower's loop, so the
       follower's offset only moves the replica's drain. The replica's own
       mismatch moves every pixel's centre alike and is judged on the bias
       generator's samples.
     - preamp_headroom_low_3sigma and preamp_headroom_high_3sigma (samples
       of the bias generator with the pixel); array_centre
   * - PR-2
     - major
     - Lines fed by picoamperes charge the array's gates slowly: vb_refr
       (about 0.6 nF with its routing) from 68 pA takes seconds at ss_cold,
       minutes at I_refr/100, and no pixel leaves reset until then.
     - Every shared line is a buffered diode driven by a follower with a
       microampere bias; the replica drains of the slowest lines start on
       the side where the replica conducts, so they settle in milliseconds.
       Every line carries 0.1 nF of routing in the array testbenches, and
       each kind of follower is stable with its line's array load at every
       corner.
     - array_startup, array_startup_slow_setting;
       stability_line_buffer_p, stability_line_buffer_n,
       stability_line_buffer_f
   * - PR-3
     - major
     - With 90% of the array brightened by 4% at ff_hot, the reset
       switches' forward-biased vdiff junctions draw about 9 nA from
       vb_rst, which a 5 nA diode held; the line falls about 30 mV, every
       vdiff climbs, and a pixel short of its OFF trip fires.
     - vb_rst and vb_mirr are driven lines that move less than 0.04 mV for
       50 nA drawn or pushed in at every corner; with the array in the
       failing case the pixel under test stays silent for 300 ms.
     - array_hot; line_load_rst_source, line_load_rst_sink,
       line_load_mirr_source, line_load_mirr_sink

6 Findings on the self-test
===========================

The following table lists a finding from a run of the sequencer on mismatch
samples of the whole IP.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 32 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - ST-1
     - major
     - tt, a pixel whose refractory time after arst is 9.37 ms: the 9 ms
       settle time let the code step be absorbed, so codes read far above
       the threshold.
     - 16 ms settle time and 8 ms window.
     - selftest_settle, selftest_step_codes
