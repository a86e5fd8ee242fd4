============================
Irolux design review findings
============================

The plan was read against the requirements by hand calculation with the
kit's model parameters, and each fault below was shown by a concrete failing
case. The first ten (DR) were found before any design work. The next six
(DS) came from a second reading of the plan; each was then run on the first
circuit, and the column "on the circuit" gives what that run showed. Every
fix is in the circuit or its testbenches; no requirement was eased.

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
     - Five lvt diodes with a servo-set mirror current (see DS-2).
     - preamp_range rows; the preamp gain is printed at every corner
   * - DR-6
     - major
     - arst released both resets on one edge, so the switch step reached
       the change amplifier after its release; vsf needs 3.5 to 5 ms to
       come up.
     - arst clears through the same path as ack; arst is held 16 ms after
       the supply, which also covers the mirror servo; startup latency counts from the step and is withheld
       after any early event.
     - ramp; startup; events
   * - DR-7
     - major
     - An rst_mirr as short as ack leaves most of a large step on vmirr,
       and repeated 60% steps walk vamp off centre.
     - rst_mirr lasts about 180 us from the same reset path and ends about
       3 ms before rst_ca; recovery runs each test step after a 60% step of
       either polarity.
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
     - Did not hold: with the servo-centred stack, vamp stays in range at
       ss_cold, and the +15% and -15% steps after the tenfold change are
       detected at every corner. The pixel may report the part of the
       change that the buffer still carries when the reset releases.
     - None needed.
     - events (tenfold change 1.5 ms after an event)
   * - DS-2
     - critical
     - The stack's common V_GS shift, multiplied by its gain, moves vamp
       by most of a volt from ss_cold to ff_hot.
     - Held: 1.1 V of span at a fixed current.
     - A replica stack in the bias block is servoed to a target by the
       mirror current; margins of at least 148 mV remain at every corner.
       The preamp gain is 5.4 to 5.7, below the aimed 7.
     - preamp_headroom_low, preamp_headroom_high; preamp_gain (stretch)
   * - DS-3
     - major
     - At I_sf 2 pA the refractory current, lowered with I_sf, falls below
       the reset-node leakage at ff_hot and the pixel never leaves reset.
     - Held for two short thick pull-downs in series (2.2 pA at ff_hot).
     - One thick pull-down of L = 8 um to vss leaks 33 fA; the ratio at a
       150th of I_refr is 23 at ff_hot. The whole pixel at I_sf 2 pA leaves
       its 0.5 s reset and answers a +60% and a +15% step at ss_hot and
       ff_hot.
     - refractory_leakage, slow_setting
   * - DS-4
     - major
     - The thresholds of the drawn core are judged on the schematic, so
       layout capacitance on C2 can push them out of range unseen.
     - Not built yet: no core is drawn.
     - Both threshold rows at all photocurrents and corners go into the
       drawn core's own configuration.
     - pending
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
