# Irolux

Irolux is one pixel of a scientific event camera on SKY130, for arrays of up
to 128 x 128 pixels. It reports ON and OFF events for temporal contrast
steps near 5% over 10 pA to 1 uA of photocurrent, with a diode-stack
preamplifier that is re-centred after every event, a slow low-pass buffer
that sets the bandwidth, and a test-current DAC that lets a tester find the
threshold without light. Supply is 1.62 to 1.98 V and temperature 0 to
70 C, with no trim. The IP holds the pixel, the test DAC and the bias
generator that the array shares, a real-number SystemVerilog model and a
self-test sequencer.

```
 light, test DAC
      |  pd       vpr            vamp           vsf          vdiff
 photodiode -- photoreceptor -- preamp ----- buffer ----- change amp -- comparators -- handshake -- req_on
                I_pr 20 nA       six lvt      I_sf 2 to    C1/C2 = 8    ON 8 units     ack, arst     req_off
                                 diodes       300 pA       I_diff 5 nA  OFF 14 units   I_refr
                                   ^ rst_mirr                ^ rst_ca                     |
                                   +-------------------------+----------------------------+
 bias generator, shared by the array: a buffered diode for each of vb_pr, vb_cas, vb_sf,
 vb_diff, vb_rst, vb_on, vb_off, vb_refr, and vb_mirr from the preamp mirror servo
```

The main results are given in the following table, each row's worst figure
over the corners and conditions that it names. "Extracted" means the drawn
core from its C-only extraction, with the test DAC and the bias generator
on their schematics; "in the array" adds the other 16 383 pixels,
extracted, on the same bias lines. Run A is `signoff run
signoff/irolux.toml` and run B `signoff run signoff/irolux_core.toml`, both
of commit be2139c. The datasheet, `doc/datasheet.rst`, keeps the full
tables. At 70 C a ramp slower than the threshold rows' fires later: at
10 pA and ff_hot one four times slower fires ON beyond 10% (extracted
core, one run outside the sign-off, datasheet section 5).

| Row | Limit | Worst figure | Corner | View | Run |
|---|---|---|---|---|---|
| threshold_on, 10 pA to 1 uA, first event of a 0.5%/ms ramp after arst | 3 to 10% | 4.76% to 6.39% | tt, 1 uA; ff_hot, 10 pA | extracted | A |
| threshold_off, 10 pA to 1 uA, first event of a 0.5%/ms ramp after arst | 3 to 10% | 4.02% to 5.47% | ff_hot, 1 uA; ss_cold, 10 pA | extracted | A |
| sigma_on, sigma_off, 20 pixels | at most 1% | 0.18%, 0.19% | tt | extracted | A |
| quiet_events, 20 pixels, 20 ms | no event | 0 | ss_cold, ss_hot | extracted | A |
| quiet latency, +15% and -15% | at most 10 ms | 0.93 ms | ss_cold | extracted | A |
| recovery, 15% after 60% | at most 20 ms | 0.90 ms | ss_cold, 10 pA | extracted | A |
| cutoff_low, I_sf 2 pA | at most 10 Hz | 6.24 Hz | ff_hot | extracted buffer | A |
| cutoff_high, I_sf 300 pA | at least 300 Hz | 330 Hz | ss_hot | extracted buffer | A |
| test_code_on, test_code_off | within 1% | 0% | every corner | extracted | A |
| supply_current | at most 70 nA | 31.8 nA | tt | extracted | A |
| noise (stretch, .noise estimate) | at most 0.5% | 0.18% | tt | extracted | A |
| function_corners, reference sequence | no error | 0 | every corner | extracted | A |
| startup | at most 10 ms | 0.77 ms | ss_cold | extracted | A |
| model_agreement | at most 0.5% | 0.15% | ff_cold | model against extracted | A |
| sequencer_codes, selftest_codes (DAC staircase) | at most 1 LSB | 0, 0.36 LSB | tt | model; RTL on extracted | A |
| selftest_step_codes, against single code steps | at most 1 LSB | 1 LSB | ff_hot | RTL on extracted | A |
| selftest_settle, settle time less refractory time, 20 pixels | mean less 3 sigma at least 0 | 5.03 ms | ss_cold | extracted | A |
| array_global, global tenfold changes | no error | 0 | every corner | in the array | A |
| array_centre | at most 30 mV | 0.36 mV | ss_cold | in the array | A |
| array_supply, 10 mV supply steps | no event | 0 | every corner | in the array | A |
| array_hot, junction load at 70 C | no event in 300 ms | 0 | ss_hot, ff_hot | in the array | A |
| array_startup, default and slowest setting | 10 ms and 40 ms | 0.77 ms, 19.8 ms | ss_cold | in the array | A |
| line_dump, vb_mirr after the array's charge | at most 170 us | 108 us | ss_hot | bias generator, array in reset | A |
| stability of the line followers | at least 45 deg | 53.5 deg | ff_cold | bias generator, array load | A |
| core_function, DRC and LVS | no error | 0, clean, match | tt, ss_hot, ff_cold | extracted core | B |

The project needs `signoff`, its sign-off tool, which runs every testbench
at every corner and judges each row; for the drawn cells it runs DRC, LVS
and the extraction that the testbenches simulate. Its last line is the
verdict, and only SIGNOFF PASS is signed off. `signoff/irolux_core.toml`
ends SIGNOFF PASS; `signoff/irolux.toml` ends SIGNOFF OPEN, because the
items in `signoff/pending` are still open: the binning group, which is
later work, a stretch row out of reach, a tool limit and a listed fault
that no row catches.

## 1 Folders

The project is kept in the following folders.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the levels above (`irolux_pixel`, `irolux`) |
| `benches/` | ngspice testbenches, their bias and responder includes, and `measure.py` |
| `layout/` | `irolux_core.py`, the klayout.db script that draws the core |
| `model/` | `irolux_model.sv`, the block chain that gives its figures (`blocks.spice`, `extract.py`), and its long records (`records.py`) |
| `rtl/`, `tb/` | the self-test sequencer, its testbenches on the model and its d_cosim wrapper |
| `flow/` | the OpenROAD configuration, constraints and `run.sh` |
| `signoff/` | the locked limits, the two configurations and `signoff/pending` |
| `tests/` | unit tests of the project's measurement and report code, and the planted faults |
| `doc/` | datasheet, design review, design notes, crossed-corner and model records, plots |

## 2 Tools

Besides `signoff`, the project needs ngspice 45 (with its XSPICE
d_cosim), Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts
under `FLOW_HOME` (default `/opt/orfs/flow`), Python 3 with the `klayout`
module (`make layout` writes one GDS a drawn cell to `build/gds`), GNU Make
and the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`). `make plots` and
`make model-records` also need matplotlib (`python3 -m pip install
matplotlib`); CI does not run them.

## 3 Commands

The main job, the whole pixel on the reference sequence at typical:

    make main

The tests: unit tests of the measurement code, the pending list, then
`signoff run` on every configuration in `signoff/`:

    make test

`make bench BENCH=ramp CORNER=ss_hot` runs one testbench at one corner
without mismatch samples. Five targets run outside CI and write their
results, failures too, into `doc/` or `build/`:

| Target | Runs | Writes |
|---|---|---|
| `make crossed` | each block's testbench, the thresholds and the reference sequence at eight crossings of process, supply, temperature and passives that the locked corners leave out | `doc/crossed_corners.rst` |
| `make model-records` | the model bench at the five corners, then the model over 10 pA to 1 uA, against step size, and for 10 s of constant light | `doc/model_records.rst`, `doc/model_threshold.png` |
| `make plots` | thresholds at three photocurrents and five corners, the buffer cut-off over I_sf, 20 mismatch samples | `doc/threshold_light.png`, `doc/buffer_cutoff.png`, `doc/threshold_histogram.png` |
| `make vdd-drop` | the thresholds of a pixel whose vdd sits 5 mV below the bias generator's, and the drop change that fires an event, at the five corners | `build/vdd_drop`, quoted in the datasheet's array rules |
| `make selftest-samples` | the sequencer through d_cosim against single code steps on six mismatch samples at tt, ss_cold, ss_hot and ff_hot | `build/selftest_samples`, quoted in the datasheet's self-test section |

A Make target whose tool, model or kit path is missing stops with a message
and a non-zero exit.

## 4 Testbenches

Each testbench is a plain ngspice deck in `benches/` that writes its
waveforms; `benches/measure.py` turns them into figures and is tested by
`tests/test_measure.py`. The pixel testbenches answer the requests with a
fast four-phase responder (ack about 30 ns after each request edge), and
handshake_check also runs the slow one (about 1 us). The array
testbenches (`array_*.sp`, built by `benches/array_setup.spice`) hold the
other 16 383 pixels as one extracted instance with m = 16383, with their
own light, drivers and responders, on the shared bias generator. Four
benches are
commands: the model bench (`model/extract.py`), the sequencer's testbenches
on the model (`tb/sequencer.sh`), the OpenROAD flow (`flow/run.sh`), and
selftest, a deck in which the sequencer runs through d_cosim. The CPU time
of one run of each is given in the following table, measured with
`/usr/bin/time` on one run of the corner named (one thread, with the
extracted core and signoff's simulator settings; the flow uses two
threads). The whole `signoff run signoff/irolux.toml` of commit b3b05f7
took 15.7 minutes on 8 cores, 13.7 for the rows and 2.0 for the planted
faults. The times of line_loop, line_load, the array benches and vdd_drop
were taken with seven other runs beside them; line_dump ran alone. The
times of selftest and selftest_settle were taken on a slower machine, on
which the ramp run of the table took 51.9 s, and on which the whole
`.ci/run` of commit be2139c took 45.7 minutes on 8 cores, 43.8 of them for
`signoff run signoff/irolux.toml`.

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
| model | 5 | 49.1 | ff_cold |
| selftest | 5 | 848 | ff_cold |
| selftest_settle | 100 | 13.1 | ff_cold, sample 1 |
| sequencer | 1 | 3.4 | (no corner) |
| flow | 1 | 312 | (no corner) |
| line_loop | 5 | 11.0 | ff_cold |
| line_load | 5 | 1.6 | ff_cold |
| line_dump | 5 | 8.1 | ff_cold |
| array_global | 5 | 154.7 | ff_cold |
| array_supply | 5 | 26.8 | ff_cold |
| array_hot | 2 | 74.2 | ff_hot |
| array_startup | 1 | 54.3 | ss_cold |
| array_startup_slow | 1 | 82.7 | ss_cold |
| vdd_drop | (outside CI) | 91.2 | ff_cold |

## 5 Documents

`doc/datasheet.rst` is the datasheet. `doc/design_review.rst` holds the
review findings and the run that covers each, `doc/design_notes.rst` the
failures met while designing, with cause and fix, `doc/crossed_corners.rst`
the crossed-corner run of `make crossed` (generated by
`crossed/report.py`), and `doc/model_records.rst` the model's long records
of `make model-records` (generated by `model/records.py`). The datasheet's
row tables, `doc/datasheet_rows.rst`, are generated by
`doc/datasheet_rows.py` from the tables that a sign-off run leaves:

    python3 doc/datasheet_rows.py doc/datasheet_rows.rst \
      "signoff/irolux.toml:build/signoff/irolux/spec/table.md:the sign-off run of commit HASH" \
      "signoff/irolux_core.toml:build/signoff/irolux_core/spec/table.md:the sign-off run of commit HASH"

The plots in `doc/` are written by `make plots` (`doc/plots.py`),
`make model-records` and `make layout`.
