# heron-current

heron-current is a two-range current-input ADC for a wearable electrochemical
sensor chip on IHP SG13G2. It is an asynchronous hourglass converter: a
capacitive TIA holds the sensor input at VB, and whenever the integrator
output reaches VR+ or VR- an hourglass switch reverses the terminals of its
feedback capacitor. Each flip moves one charge packet of C x 1.0 V, flips at
VR+ count up and flips at VR- count down, and the first difference of the
count over a frame is a signed word with first-order noise shaping. RNG
selects 10 pF (high range, 5 uA full scale) or 0.5 pF (low range, 250 nA).

## Block diagram

```
            VREF (2.0 V)      IBIAS (2 uA)
               |                  |
           +--------+         +--------+
           | ladder |         |  bias  |-------------------------------+
           +--------+         +--------+                               |
          VR+  VB  VR-            | IB_OTA                             |
           |   |    |   +---------v---- heron_core (drawn) ----------+ |
 IN -------+---|----|---+-[ ota ]--+-- VOUT                          | |
 (sensor)  |   |    |   | [ hourglass_switch: 8 x tswitch ]          | |
           |   |    |   | [ capacitor_bank: 7 x 7 cap_cmim ]         | |
           |   |    |   +--------------------------------------------+ |
           |   |    |              ^ SH0/SH1, SL0/SL1                  |
           |   |    +--[ comparator_lo ]--CPL--+                       |
           |   +-------[ comparator_hi ]--CPH--+                       |
           |                                   v                       |
           |            [ flip_control: schmitt_trigger, direction_arbiter,
           |              blanking_timer, toggle_flop, gate_driver ]<-- RNG
           |                             | FLIP_UP FLIP_DN RANGE       |
           |                       [ down_shifter x3 ] (VDDD 1.2 V)    |
           |                             v                             |
           |                       [ heron_logic ] 4 MHz, SystemVerilog
           |                             v
           |                       word[19:0], word_valid, word_range, word_settled
```

The analog macro `heron_afe` (spice/heron_afe.spice) instantiates the drawn
core `heron_core` and the leaf schematics in sch/. The core holds the OTA,
the hourglass switch and the capacitor bank, and is drawn by
layout/heron_core.py with IHP's PCells. The logic `heron_logic` is in rtl/.

## Results

The tables give every row with the bench that made its figure and the
netlist it was judged on. The figures are from `bash .ci/run` on a clean
clone of b9c60a2 (2026-12-20), at tt (3.3 V, 27 C), slow (ss, 3.0 V, 0 C)
and fast (ff, 3.6 V, 70 C). "Extracted" means that the bench simulated
heron_core as extracted from its layout, with the other blocks as
schematics with estimated wire loads. Rows that are not met, or whose part
is not built, are listed in signoff/pending with their reason.

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| Flip-rate deviation, 50 nA to 5 uA, high range, extracted | at most 1% | 1.79% | 1.52% | 1.97% | linearity | unmet, pending |
| Gain ratio, low over high, extracted | 19.4 to 20.6 | 20.05 | 20.06 | 20.05 | ratio | met |
| Gain ratio, 10 mismatch samples at tt, extracted | 19.4 to 20.6 | 19.97 to 20.07 | | | ratio | met |
| OTA offset, mean and 3 sigma of 30 samples, schematic | within 5 mV | -2.15 to +1.69 mV | | | offset | met |
| Zero-input leakage at 70 C, low range, extracted | at most 5 pA | 0.41 pA | 0.32 pA | 1.63 pA | leakage | met |
| Input-referred noise, 1 Hz to 1 kHz, .noise estimate, schematic | at most 1 pA rms | 0.256 pA high, 0.176 pA low | | | noise | met |
| Dynamic range, model | at least 125 dB | not built | | | model | pending |
| Model against transistors | within 2% | not built | | | model | pending |
| Power, both domains and reference, 5 uA, extracted core and logic as kit cells | at most 0.8 mW | 0.483 mW (analog 0.452, logic 0.011, reference 0.020) | | | power | met |
| Whole converter at +-4 uA, words against charge, extracted | at most 1.5 counts (tt), 2 (all) | 0 counts | 0.27 counts | 0.89 counts | convert | met |
| Loop phase margin, range and switch break, schematic | at least 60 deg | 76.6 deg | 79.7 deg | 72.8 deg | stability | met |
| Settling after power-up and from either rail, extracted | at most 20 us | 12.45 us | 13.35 us | 11.78 us | startup | met |
| Logic bench, reset test, flow slack and routing | 0 failures, 0 unknowns, no negative slack | not built | | | logic, reset, flow | pending |
| Dynamic range stretch, model | at least 135 dB | not built | | | model | stretch |
| Leakage stretch at 27 C, extracted | at most 0.5 pA | 0.042 pA | 0.054 pA | 0.604 pA | leakage | stretch, missed at fast |

The noise figure is a .noise estimate of the integrating phase. The phase
margin is the worse of the range and the switch break. The rows of the
project's own follow.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Every word equals the toggle edges of its frame, +-4 uA | 0 counts | 0 | 0 | 0 | convert |
| Sum of the settled words against the charge, +-4 uA | at most 1.5 counts | 0 | 0.55 | 0.78 | convert |
| Flip rate against iin / (C x 1 V), +-4 uA | at most 5% | 3.62% | 3.50% | 3.81% | convert |
| Far-side margin against the ladder taps when the blanking ends | at least 10 mV | 43.3 mV | 42.3 mV | 43.4 mV | recovery |
| Recovery to 2 mV of the new ramp | at most 1 us | 203 ns | 222 ns | 264 ns | recovery |
| Net count at +5 pA and -5 pA, low range, 70 C | +1 and -1 | +1, -1 | +1, -1 | +1, -1 | deadzone |
| High range at +-50 nA, 10 mismatch samples: one flip each way, far-side margin | at least 10 mV | 40.6 to 44.5 mV | | | margin50 |
| Flip rate at twice full scale below iin / (C x 1 V) | at most 10% | 4.8% | 4.1% (make overrange) | 5.4% (make overrange) | overrange |
| Words two and three frames after four times full scale | at most 1.5 counts | 0 | 0.82 (make overrange) | 0.22 (make overrange) | overrange |
| Settled low-range words after a visit to the high range | at most 1.5 counts | 0 | 0.18 (make overrange) | 0.22 (make overrange) | range_change |
| Blanking | 450 to 900 ns | 622 ns | 624 ns | 614 ns | flip_control |
| One flip counted in each race case, 0, 50 and 200 ps, both orders | 1 | 1 | 1 | 1 | flip_control |
| Comparator delay at 0.5 mV/ns, upper and lower | at most 5 ns | 23.8, 34.9 ns | 24.3, 37.5 ns | 23.7, 32.2 ns | comparator (unmet, pending) |
| Comparator trip against the ladder, upper and lower | within 10 mV | 0.33, 0.14 mV | 0.22, -0.04 mV | 0.51, 0.51 mV | comparator |
| Comparator offset, mean and 3 sigma of 30 samples, upper and lower | within 10 mV | -8.5 to +8.1, -9.0 to +8.2 mV | | | comparator |
| OTA gain and GBW, both ranges | at least 80 dB, 8 MHz | 92.9 dB, 10.4 MHz | 93.8 dB, 10.0 MHz | 91.5 dB, 10.5 MHz | stability |
| OTA slew, recovery, overshoot | 3 V/us, 1 us, 20 mV | 6.46 V/us, 302 ns, 2.5 mV | 6.01 V/us, 197 ns, 1.5 mV | 6.97 V/us, 348 ns, 5.2 mV | ota_ac |
| OTA noise at 1 Hz and white | 5 uV, 40 nV per root Hz | 2.76 uV, 35.7 nV | 2.70 uV, 34.4 nV | 2.89 uV, 38.1 nV | ota_ac |
| OTA offset, mean and 3 sigma of 30 samples | within 3 mV | -2.15 to +1.69 mV | | | offset |
| heron_core DRC, LVS, extraction, layout slip caught | clean | pass | | | heron_core.toml |
| OTA gain in the extracted core | at least 80 dB | pass at tt, slow and fast | | | core |

![Flip-rate deviation from the least-squares gain at each corner](doc/linearity.png)

The plot shows the deviation of each linearity point from the gain fitted
through zero in the CI run of 61fe51e (`make plots` after a sign-off run). The compression at full
scale comes from the 24 ns and 35 ns comparator delays.

![Layout of heron_core](doc/heron_core_layout.png)

The drawn core is 65,900 um2. The bank's 7 x 7 units sit above the four
switch cells of the high quad, and the OTA with its Miller capacitor is to
the right. The low unit, CFIX and the two switch pairs of the low quad sit
in the centre of the bank, so that each low-range plate carries about 10 fF
of wiring (8.6 fF and 10.3 fF extracted).

## Simulation time

A sign-off run is budgeted at 150 core-minutes of ngspice. The CI run of
b9c60a2 took 403 core-minutes and 66 minutes on 8 cores, because a flip
still costs about 1,750 time points against the plan's 250. On a 2-core
machine it would not finish within CI's two hours. With the extracted
core's parallel fingers merged and trapezoidal integration, the benches
that finished in one sign-off run spent 204 core-minutes, but converter
runs stopped at the slow corner, so both were reverted. The table of runs,
flips, time points and minutes for each bench, and what was done and tried
to make a flip cheaper, are in heron-current simulation time, sections 2
and 3. `.ci/run` prints the same table at its end.

## Set-up

The tools (ngspice, xschem, Icarus Verilog, Yosys, KLayout) and the IHP
SG13G2 kit under PDK_ROOT come with the machine, and so does `signoff`, the
project's sign-off command. Two commands run on a fresh checkout and do
their own set-up (netlists, layout, logic builds and the test runner):

```
make tran        # the whole converter with its logic, 2 uA high range, tt
make test        # the project's tests
```

## Tests and sign-off

`make test` runs the project's own tests (the flip-rate extractor, the gain
fits, the power sum and the simulation-time table on synthetic inputs, the
gate-level netlist writer, and the Icarus cases of the logic). It is the
test command that CI runs.

Sign-off uses the `signoff` command, which is a required tool of the
project. `signoff run signoff/heron.toml` runs every bench of the
specification rows at the typical, slow and fast corners and with fixed-seed
mismatch where a row asks for it, and judges each figure against the locked
limits in signoff/heron.limits.toml. `signoff run signoff/heron_core.toml`
judges the drawn core's DRC, LVS and extraction. Its last line decides: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending.

| Command | Does |
|---|---|
| `make sch BENCH=comparator CORNER=slow TEMP=0` | block benches on the schematics through `signoff sim` |
| `make tran RANGE=hi IIN=2u CORNER=tt TEMP=27` | the whole converter with its logic on 20 us frames, printing the words |
| `make layout` | draws heron_core into build/gds |
| `make pex` | the layout, then DRC, LVS and extraction of heron_core through signoff |
| `make overrange` | over-range and range-change runs at tt, slow and fast |
| `make test` | the project's tests |
| `make signoff` | `signoff run signoff/heron.toml` |
| `make budget` | the ngspice time of the last sign-off run, bench by bench |
| `bash .ci/run` | what CI runs: install, build, tests, sign-off, time table, pending list |

`make model`, `make flow` and `make datasheet` are not built yet (see
signoff/pending).

## Documents

- heron-current two-range current-input ADC (doc/datasheet.rst): the datasheet.
- heron-current review (doc/design_review.rst): faults found in the plan and the runs that cover them.
- heron-current failures (doc/failures.rst): design failures met, with cause and fix.
- heron-current crossed corners (doc/crossed_corners.rst): block benches at the crossed corners.
- heron-current simulation time (doc/simulation_time.rst): where the ngspice time of a sign-off run goes.
