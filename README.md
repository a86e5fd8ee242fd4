# Irolux

Irolux is one pixel of a scientific event camera on SKY130. It reports ON
and OFF events for temporal contrast steps near 5% over 10 pA to 1 uA of
photocurrent, with a diode-stack preamplifier that is re-centred after every
event, a slow low-pass buffer that sets the bandwidth, and a test-current DAC
that lets a tester find the threshold without light. Supply is 1.62 to
1.98 V and temperature 0 to 70 C, with no trim.

This revision is the first cut in transistors. Every analog block is a
hand-written SPICE subcircuit, and the whole pixel works at every corner on
its schematic. The photodiode and the buffer are drawn by
`layout/irolux_core.py` and pass DRC, LVS and extraction in
`signoff/irolux_core.toml`, and every bench simulates their extraction. The
rest of the layout, the real-number model and the self-test sequencer are
not built yet (see `signoff/pending`).

## 1 Block diagram

```
 iph (bench) ──┐
 dac ──────────┤ pd        vpr          vamp          vsf            vdiff
      photodiode ── photoreceptor ── preamp ── buffer ── change_amp ── comparators ── handshake ── req_on
                     I_pr 20 nA       servo-set   I_sf 2 to    C1/C2 = 8      I_on, I_off    ack, arst  req_off
                     C_m, 100 fF      I_mirr      300 pA, 1 pF I_diff 5 nA    about 5 nA     I_refr
                                        ▲ rst_mirr (about 180 us)   ▲ rst_ca (about 3.3 ms)     │
                                        └───────────────────────────┴─────────────────────────────┘
 bias (vddp): bench currents to vb_pr, vb_cas, vb_sf, vb_diff, vb_rst, vb_on, vb_off, vb_refr,
              and vb_mirr from a replica stack held at its target by an error amplifier
```

The blocks are listed in the following table.

| Block | File | Function |
|---|---|---|
| photodiode | `cells/photodiode.spice` | 3 x 3 um deep n-well junction |
| photoreceptor | `cells/photoreceptor.spice` | feedback log photoreceptor, cascoded, Miller capacitor |
| preamp | `cells/preamp.spice` | photocurrent mirror into five lvt diodes, 3T-1C re-centring |
| buffer | `cells/buffer.spice` | 5T OTA follower of thick devices on 1 pF |
| change_amp | `cells/change_amp.spice` | C1/C2 = 8 change amplifier with reset switch |
| comparators | `cells/comparators.spice` | ON and OFF comparators, size ratios to the amplifier device |
| handshake | `cells/handshake.spice` | request gating, refractory and preamp reset timers |
| dac | `cells/dac.spice` | binary-weighted test-current DAC with T-switch |
| bias | `cells/bias.spice` | bias lines and the mirror-current servo |
| irolux_pixel, irolux | `cells/irolux_pixel.spice`, `cells/irolux.spice` | pixel, and pixel with DAC and bias |

## 2 Results

Every figure below is from the schematic netlists (before any cell was drawn),
made by `make test` (`signoff run signoff/irolux.toml`) in a fresh clone of
this revision. The worst value over the five corners is given with its
corner; the full table is written to `build/signoff/irolux/spec/table.md`
by every run.

| Row | Limit | Worst (schematic) | Where |
|---|---|---|---|
| ON threshold, 10 pA to 1 uA | 3 to 10% | 4.18% to 6.26% | ff_hot 1 uA, ss_hot 10 pA |
| OFF threshold, 10 pA to 1 uA | 3 to 10% | 3.65% to 8.35% | ff_cold 1 uA, ss_hot 10 pA |
| ON threshold sigma, 20 pixels | at most 1.0% | 0.26% | tt |
| OFF threshold sigma, 20 pixels | at most 1.0% | 0.48% | tt |
| events in 20 ms quiet, 20 pixels | 0 | 0 | ss_cold, ss_hot |
| latency of +15% / -15% steps | at most 10 ms | 0.51 / 0.50 ms | ss_cold |
| wrong-polarity events | 0 | 0 | ss_cold, ss_hot |
| +15% / -15% 50 ms after a 60% step | at most 20 ms | 0.45 / 0.69 ms | ss_cold / ss_hot, 10 pA |
| buffer cut-off at 2 pA | at most 10 Hz | 6.96 Hz | ff_hot |
| buffer cut-off at 300 pA | at least 300 Hz | 365 Hz | ss_hot |
| test-code threshold error ON / OFF | at most 1% | 0 / 0.33% | all / ss_cold |
| static supply current | at most 70 nA | 34.2 nA | tt |
| noise at 18 Hz (.noise estimate, stretch) | at most 0.5% | 0.20% | tt |
| reference sequence at tt / at every corner | 0 errors | 0 / 0 | all |
| start-up, +15% after arst | at most 10 ms | 0.32 ms | ss_cold |
| photoreceptor phase margin | at least 45 deg | 74.7 deg | ff_cold, 100 nA |
| buffer phase margin | at least 45 deg | 90.0 deg | ss_cold, 300 pA |
| change amplifier phase margin | at least 45 deg | 95.6 deg | ss_cold |

The project adds its own rows for cases found in review, listed with their
worst figures in the following table.

| Row | Limit | Worst (schematic) | Where |
|---|---|---|---|
| vamp headroom below / above | at least 0 mV | 148 / 329 mV | ff_hot / ss_cold |
| preamp gain (stretch) | 6.3 to 7.7 | 5.43 to 5.69 | ff_hot / ss_hot |
| mirror servo phase margin | at least 45 deg | 58.8 deg | ss_cold |
| DAC current on pd with test_en low | at most 0.1 pA | 0.071 pA | ss_hot, ff_hot |
| refractory current over reset-node leakage at I_refr/150 | at least 10 | 22.8 | ff_hot |
| event and recovery at I_sf 2 pA, I_refr/150 | 0 errors | 0 | ss_hot, ff_hot |
| refractory time | at least 2.5 ms | 3.23 ms | ff_hot |
| rst_mirr width / end before rst_ca | 25 us / 2 ms | 182 us / 3.04 ms | ss_hot / ff_hot |

The preamp gain misses the aimed 7 by about 20%; its limit is a stretch row
and gates nothing. I_on = 4.6 nA and I_off = 5.4 nA were set once at tt for
5.0% at 100 pA (`benches/supplies.spice`) and are held at every corner.

The array must hold arst for at least 16 ms after the supply is up, because
the mirror servo settles slowly, and its ack must last at least about
0.8 us, so that the refractory node empties.

## 3 Tools

The project needs `signoff`, which is its sign-off tool: it runs every
testbench at every corner and judges each row. Its last line is the verdict,
and only SIGNOFF PASS is signed off. This revision ends SIGNOFF OPEN,
because the rows and parts in `signoff/pending` are not built yet. The
other tools are ngspice 45, Python 3 with the `klayout` module (for `make
layout`, which writes one GDS a drawn cell to `build/gds`), GNU Make and
the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`).

## 4 Commands

The main job, the whole pixel on the reference sequence at typical:

    make main

The tests: unit tests of the measurement code, the pending list, then
`signoff run` on every configuration in `signoff/`:

    make test

`make bench BENCH=ramp CORNER=ss_hot` runs one testbench at one corner
without mismatch samples. A Make target whose tool, model or kit path is
missing stops with a message and a non-zero exit.

## 5 Testbenches

Each testbench is a plain ngspice deck in `benches/` that writes its
waveforms; `benches/measure.py` turns them into figures and is tested by
`tests/test_measure.py`. The CPU time of one run of each deck is given in
the following table, measured with `/usr/bin/time` on one ngspice run of
the corner named (one thread); a whole `make test` took 3.8 minutes on
8 cores and 26.7 CPU minutes.

| Bench | Runs in a sign-off | CPU s per run | Corner timed |
|---|---|---|---|
| ramp | 35 | 7.4 | ff_cold, 100 pA |
| quiet | 40 | 5.7 | ss_cold, sample 1 |
| recovery | 10 | 27.1 | ff_cold, 10 pA |
| test_code | 5 | 33.1 | ff_cold |
| supply | 1 | 1.7 | tt |
| events | 5 | 13.5 | ff_cold |
| startup | 5 | 4.1 | ff_cold |
| slow | 2 | 24.8 | ff_hot |
| buffer_ac | 10 | 0.4 | ff_cold, 2 pA |
| noise | 1 | 2.7 | tt |
| pr_loop | 20 | 0.5 | ff_cold, 100 nA |
| buffer_loop | 10 | 0.5 | ff_cold, 2 pA |
| ca_loop | 5 | 0.4 | ff_cold |
| servo_loop | 5 | 0.4 | ff_cold |
| preamp_range | 5 | 14.7 | ff_cold |
| dac_check | 5 | 14.0 | ff_cold |
| handshake_check | 5 | 4.9 | ff_cold |

## 6 Documents

`doc/design_review.rst` holds the review findings and the run that covers
each, and `doc/design_notes.rst` the failures met while designing, with
cause and fix.
