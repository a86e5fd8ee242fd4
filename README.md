# Irolux

Irolux is one pixel of a scientific event camera on SKY130. It reports ON
and OFF events for temporal contrast steps near 5% over 10 pA to 1 uA of
photocurrent, with a diode-stack preamplifier that is re-centred after every
event, a slow low-pass buffer that sets the bandwidth, and a test-current DAC
that lets a tester find the threshold without light. Supply is 1.62 to
1.98 V and temperature 0 to 70 C, with no trim.

Every analog block is a hand-written SPICE subcircuit. The core, from the
photodiode to the handshake, is drawn by one klayout.db script
(`layout/irolux_core.py`) and passes DRC, LVS and extraction in
`signoff/irolux_core.toml`. Every row of `signoff/irolux.toml` simulates
the drawn cells from their C-only extraction; the test DAC and the bias
generator, which the array shares, stay on their schematics. The
real-number model and the self-test sequencer are not built yet (see
`signoff/pending`).

## 1 Block diagram

```
 iph (bench) ──┐
 dac ──────────┤ pd        vpr          vamp          vsf            vdiff
      photodiode ── photoreceptor ── preamp ── buffer ── change_amp ── comparators ── handshake ── req_on
                     I_pr 20 nA       six lvt     I_sf 2 to    C1/C2 = 8      8 and 14 units ack, arst  req_off
                     C_m, C_o         diodes,     300 pA, 1 pF I_diff 5 nA    of the amp's   I_refr
                                      servo-set I_mirr                        device
                                        ▲ rst_mirr (about 1.7 ms)   ▲ rst_ca (about 5 ms)       │
                                        └───────────────────────────┴─────────────────────────────┘
 bias (vddp): bench currents to vb_pr, vb_cas, vb_sf, vb_diff, vb_rst, vb_on, vb_off, vb_refr,
              and vb_mirr from a replica stack held at its target by an error amplifier
```

The blocks are listed in the following table. The drawn cells group the
blocks whose devices must match: the front end holds M_fb beside M_mirr, and
the amplifier cell holds the change amplifier's device with the comparator
units placed around it.

| Block | File | Drawn cell | Function |
|---|---|---|---|
| photodiode | `cells/photodiode.spice` | photodiode | 3 x 3 um deep n-well junction under the photo marker |
| photoreceptor | `cells/photoreceptor.spice` | front | feedback log photoreceptor, cascoded, Miller capacitor |
| preamp | `cells/preamp.spice` | front | photocurrent mirror into six lvt diodes, 3T-1C re-centring, switch charge compensation |
| buffer | `cells/buffer.spice` | buffer | 5T OTA follower of thick devices on 1 pF |
| change_amp | `cells/change_amp.spice` | amp | C1/C2 = 8 change amplifier with reset switch |
| comparators | `cells/comparators.spice` | amp | ON (8 units in parallel) and OFF (14 in series) comparators |
| handshake | `cells/handshake.spice` | handshake | reset latch, request gating, refractory and preamp reset timers |
| dac | `cells/dac.spice` | (not drawn) | binary-weighted test-current DAC with T-switch |
| bias | `cells/bias.spice` | (not drawn) | bias lines and the mirror-current servo |
| front, amp | `cells/front.spice`, `cells/amp.spice` | front, amp | the drawn groupings above |
| irolux_pixel, irolux | `cells/irolux_pixel.spice`, `cells/irolux.spice` | irolux_pixel | core, and core with DAC and bias |

## 2 Layout

The core measures 71.1 x 44.7 um (3181 um2, `irolux_pixel.area_um2` of
`signoff/irolux_core.toml`). The drawn cells are listed in the following
table, with the bounding boxes that the sign-off reports.

| Cell | Size (um) | Area (um2) | Matching and floating nodes |
|---|---|---|---|
| photodiode | 6.5 x 6.5 | 42 | no metal over the photo area |
| front | 27.8 x 17.3 | 479 | pFET mirror common-centroid, stack ABCDEF FEDCBA, M_mirr beside M_fb; vmirr and pd on MIM top plates over a vss shield |
| buffer | 18.8 x 16.7 | 313 | pairs side by side about a shared source; 1 pF MIM over the devices |
| amp | 33.6 x 22.0 | 739 | C1/C2 as a 3 x 3 common-centroid array, C2 in the centre, vfg on every top plate over a vss plane; the amplifier's unit at the centre of the comparator units |
| handshake | 27.4 x 17.4 | 478 | refractory and reset-pulse MIMs over the devices |

The layout below is the core at its real proportions (`doc/irolux_core.png`,
written by `make layout` from the drawn GDS). The GDS and the extraction
are written under `build/` and never committed.

![core layout](doc/irolux_core.png)

## 3 Results

Every figure below was made by `signoff run signoff/irolux.toml` on this
revision, the run that `make test` makes, with the drawn core (photodiode
to handshake) simulated from its C-only extraction and the test DAC and
bias generator on their schematics; signoff's table labels such rows "on the
schematic" for that reason. The worst value over the five corners is given
with its corner. Every run writes the full table to
`build/signoff/irolux/spec/table.md`.

| Row | Limit | Worst (extracted core) | Where |
|---|---|---|---|
| ON threshold, 10 pA to 1 uA | 3 to 10% | 4.50% to 6.00% | tt 1 uA, ss_hot 10 pA |
| OFF threshold, 10 pA to 1 uA | 3 to 10% | 4.27% to 5.72% | ff_hot 1 uA, ss_hot 10 pA |
| ON / OFF threshold sigma, 20 pixels | at most 1.0% | 0.18% / 0.18% | tt |
| events in 20 ms quiet, 20 pixels | 0 | 0 | ss_cold, ss_hot |
| latency of +15% / -15% steps, 20 pixels | at most 10 ms | 0.97 / 0.99 ms | ss_cold |
| wrong-polarity events, 20 pixels | 0 | 0 | ss_cold, ss_hot |
| +15% / -15% 50 ms after a 60% step | at most 20 ms | 0.90 / 0.97 ms | ss_cold, 10 pA |
| buffer cut-off at 2 pA | at most 10 Hz | 6.16 Hz | ff_hot |
| buffer cut-off at 300 pA | at least 300 Hz | 328 Hz | ss_hot |
| test-code threshold error ON / OFF | at most 1% | 0.39% / 0 | tt |
| static supply current | at most 70 nA | 31.7 nA | tt |
| noise at 18 Hz (.noise estimate, stretch) | at most 0.5% | 0.18% | tt |
| reference sequence at tt / at every corner | 0 errors | 0 / 0 | all |
| start-up, +15% after arst | at most 10 ms | 0.78 ms | ss_cold |
| photoreceptor phase margin | at least 45 deg | 76.8 deg | ff_cold, 100 nA |
| buffer phase margin | at least 45 deg | 90.2 deg | tt, 2 pA |
| change amplifier phase margin | at least 45 deg | 100.3 deg | ss_hot |

The project adds its own rows for cases found in review, listed with their
worst figures from the same run in the following table.

| Row | Limit | Worst (extracted core) | Where |
|---|---|---|---|
| ON / OFF sigma, 20 pixels | at most 0.3% | 0.18% / 0.18% | tt |
| ON / OFF mean less three sigma, 1 uA | at least 3% | 4.06% / 4.02% | ff_cold |
| ON / OFF mean plus three sigma, 10 pA | at most 10% | 6.70% / 5.98% | ss_hot |
| ON / OFF at 10 pA with the photodiode sidewall (2.1 pA dark) | 3 to 10% | 6.97 to 7.10% / 5.75 to 6.22% | ss_hot, ff_hot |
| vamp headroom below / above, 10 pixels | at least 0 mV | 222 / 562 mV | tt |
| headroom below, mean less three sigma, 10 pixels | at least 0 mV | 70 mV | ff_hot |
| headroom above, mean less three sigma, 10 pixels | at least 0 mV | 205 mV | ss_cold |
| preamp gain (stretch) | 6.3 to 7.7 | 7.14 to 7.51 | ff_hot / ss_hot |
| mirror servo phase margin | at least 45 deg | 57.4 deg | ss_cold |
| DAC current on pd with test_en low | at most 0.1 pA | 0.071 pA | ff_hot |
| refractory current over reset-node leakage at I_refr/100 | at least 10 | 22.6 | ff_hot |
| refractory time, ack 30 ns or 1 us | at least 2.5 ms | 4.88 ms | ff_hot |
| rst_mirr width / end before rst_ca | 25 us / 2 ms | 1.72 ms / 3.15 ms | ff_hot |
| requests for one pulse, ack 30 ns / 1 us | exactly 1 | 1 / 1 | all |
| event and recovery at I_sf 2 pA, I_refr/100 | 0 errors | 0 | ss_hot, ff_hot |
| start-up at I_sf 2 pA | at most 40 ms | 20.3 ms | ss_cold |
| leak interval, constant light (stretch) | at least 1 s | no event in 1.2 s | ss_hot, ff_hot |
| 0.1 e-fold per second ramp over the usual threshold (stretch) | at most 2 | no event; at least 2.10 ON, 2.25 OFF | ss_hot, ff_hot |

The drawn core's own configuration, `signoff/irolux_core.toml`, adds the
reference sequence on the core at tt, ss_hot and ff_cold (0 errors at each)
and bounds the core's area at 3300 um2.

The slow-ramp rows are stretch rows that stay unmet: at 70 C the reset
switch's junction on vmirr drains a ramp of 0.1 e-fold per second faster
than it builds up, and three attempts to mend it are recorded in design
note 24. They are listed in `signoff/pending` with their best figure.

## 4 Use in an array

The pixel asks the following of the array that holds it.

| Item | Requirement |
|---|---|
| arst after power-up | held at least 80 ms after the supply is up, for the mirror servo to settle |
| ack | any width: the request stays asserted until the pixel's own reset has taken effect, so a four-phase arbiter answering in tens of nanoseconds completes the handshake |
| I_refr | 68 pA at I_sf 300 pA; lowered with I_sf at slower settings, to a 100th at I_sf 2 pA |
| I_on, I_off | 3.65 nA and 4.6 nA, set once at tt for 5.0% at 100 pA on the extracted core and held at every corner |
| vdd, vddp | the same voltage, 1.62 to 1.98 V; vddp feeds only the shared bias generator and test DAC |

A change of light of more than about five times in the last 2 ms of the
refractory time can drive the preamp out of the buffer's range, and the
pixel then stays silent until the light returns into range (design note
22).

## 5 Tools

The project needs `signoff`, which is its sign-off tool: it runs every
testbench at every corner and judges each row, and for the drawn cells it
runs DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and
Netgen) and the C-only extraction that the testbenches simulate. Its last
line is the verdict, and only SIGNOFF PASS is signed off.
`signoff/irolux_core.toml` ends SIGNOFF PASS; `signoff/irolux.toml` ends
SIGNOFF OPEN, because the rows and parts in `signoff/pending` are not
built yet. The other tools are ngspice 45, Python 3 with the `klayout`
module (`make layout` writes one GDS a drawn cell to `build/gds`), GNU Make
and the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`).

## 6 Commands

The main job, the whole pixel on the reference sequence at typical:

    make main

The tests: unit tests of the measurement code, the pending list, then
`signoff run` on every configuration in `signoff/`:

    make test

`make bench BENCH=ramp CORNER=ss_hot` runs one testbench at one corner
without mismatch samples. `make crossed` runs, outside CI, each block's
testbench, the thresholds and the reference sequence at eight crossings of
process, supply, temperature and passives that the locked corners leave
out, and writes `doc/crossed_corners.rst` with every row's verdict. A Make
target whose tool, model or kit path is missing stops with a message and a
non-zero exit.

## 7 Testbenches

Each testbench is a plain ngspice deck in `benches/` that writes its
waveforms; `benches/measure.py` turns them into figures and is tested by
`tests/test_measure.py`. The pixel testbenches answer the requests with a
fast four-phase responder (ack about 30 ns after each request edge), and
handshake_check also runs the slow one (about 1 us). The CPU time of one
run of each deck is given in the following table, measured with
`/usr/bin/time` on one ngspice run of the corner named (one thread, with
the extracted core and signoff's simulator settings). The whole
`signoff run signoff/irolux.toml` of this revision took 18.3 minutes on
8 cores and 137 CPU minutes.

| Bench | Runs in a sign-off | CPU s per run | Corner timed |
|---|---|---|---|
| ramp | 75 | 34.4 | ff_cold, 100 pA |
| ramp_sidewall | 2 | 34.1 | ss_hot, 10 pA |
| quiet | 40 | 25.1 | ss_cold, sample 1 |
| recovery | 10 | 119.0 | ff_cold, 10 pA |
| test_code | 5 | 122.3 | ff_cold |
| supply | 1 | 6.4 | tt |
| events | 5 | 69.8 | ff_cold |
| startup | 5 | 35.9 | ff_cold |
| startup_slow | 1 | 70.8 | ss_cold |
| slow | 2 | 103.4 | ff_hot |
| slow_ramp | 2 | 42.9 | ff_hot |
| leak | 2 | 10.3 | ff_hot |
| buffer_ac | 10 | 1.9 | ff_cold, 2 pA |
| noise | 1 | 14.3 | tt |
| pr_loop | 20 | 1.1 | ff_cold, 100 nA |
| buffer_loop | 10 | 1.5 | ff_cold, 2 pA |
| ca_loop | 5 | 1.8 | ff_cold |
| servo_loop | 5 | 0.9 | ff_cold |
| preamp_range | 35 | 42.6 | ff_cold |
| dac_check | 5 | 25.4 | ff_cold |
| handshake_check | 5 | 49.2 | ff_cold |

## 8 Documents

`doc/design_review.rst` holds the review findings and the run that covers
each, `doc/design_notes.rst` the failures met while designing, with cause
and fix, and `doc/crossed_corners.rst` the crossed-corner run of
`make crossed` (generated by `crossed/report.py`).
