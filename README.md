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
           | ladder |         |  bias  |----------------------------+
           +--------+         +--------+                            |
          VR+  VB  VR-            | IB_OTA                          |
           |   |    |             v                                 |
 IN -------+---|----|---+----[ ota ]---+--- VOUT                    |
 (sensor)  |   |    |   |              |                            |
           |   |    |   +--[ hourglass_switch + capacitor_bank ]----+
           |   |    |              ^ SH0/SH1, SL0/SL1               |
           |   |    +--[ comparator_lo ]--CPL--+                    |
           |   +-------[ comparator_hi ]--CPH--+                    |
           |                                   v                    |
           |                           [ flip_control ]<-- RNG      |
           |                             | FLIP_UP FLIP_DN RANGE    |
           |                       [ down_shifter x3 ] (VDDD 1.2 V) |
           |                             v                          |
           |                       [ heron_logic ] 4 MHz, SystemVerilog
           |                             v
           |                       word[19:0], word_valid, word_range, word_settled
```

The analog macro `heron_afe` (spice/heron_afe.spice) instantiates the nine
leaf schematics in sch/. The logic `heron_logic` is in rtl/.

## Results

The table gives every row of the specification with the bench that made its
figure. The figures are from `signoff run signoff/heron.toml` of this
revision on a clean clone (CI, 2026-12-19), at tt (3.3 V, 27 C), slow (ss,
3.0 V, 0 C) and fast (ff, 3.6 V, 70 C). All come from the schematics with
estimated wire loads, because the core is not drawn yet, so no row is signed
off as extracted. Rows that are not met, or whose part is not built, are
listed in signoff/pending with their reason.

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| Flip-rate deviation, 50 nA to 5 uA, high range | at most 1% | 1.73% | 1.44% | 1.91% | linearity | unmet, pending |
| Gain ratio, low over high | 19.4 to 20.6 | 20.12 | 20.11 | 20.11 | ratio | met |
| Gain ratio, 10 mismatch samples at tt | 19.4 to 20.6 | 20.10 to 20.14 | | | ratio | met |
| OTA offset, mean and 3 sigma of 30 samples | within 5 mV | -2.44 to +1.84 mV | | | offset | met |
| Zero-input leakage at 70 C, low range | at most 5 pA | 0.154 pA | 0.159 pA | 0.138 pA | leakage | met |
| Input-referred noise, 1 Hz to 1 kHz (.noise estimate) | at most 1 pA rms | 0.256 pA high, 0.177 pA low | | | noise | met |
| Dynamic range, model | at least 125 dB | not built | | | model | pending |
| Model against transistors | within 2% | not built | | | model | pending |
| Power, both domains and reference, 5 uA | at most 0.8 mW | 0.478 mW (analog 0.448, logic 0.009, reference 0.020) | | | power | met |
| Whole converter at +-4 uA, words against charge | at most 1.5 counts (tt), 2 (all) | 0 counts | 0.27 counts | 0.89 counts | convert | met |
| Loop phase margin, range and switch break | at least 60 deg | 76.1 deg | 79.2 deg | 72.4 deg | stability | met |
| Settling after power-up and from either rail | at most 20 us | 12.6 us | 13.1 us | 11.9 us | startup | met |
| Logic bench, reset test, flow slack and routing | 0 failures, 0 unknowns, no negative slack | not built | | | logic, reset, flow | pending |
| Dynamic range stretch, model | at least 135 dB | not built | | | model | stretch |
| Leakage stretch at 27 C | at most 0.5 pA | 0.038 pA | 0.056 pA | 0.028 pA | leakage | met |

The noise figure of the high range is the worse of the two; the phase margin
is the worse of the range and the switch break in the high range, which is
the worse range. The project adds rows of its own from its design review:
the far-side margin when the blanking ends (at least 10 mV; 32 mV at tt, 34 mV at slow,
30 mV at fast), the recovery after a flip (at most 1 us; 557 ns worst, at
fast), and one count each way at +5 pA and -5 pA in the low range at 70 C
(bench deadzone, +1 and -1 at tt, slow and fast).

![Flip-rate deviation from the least-squares gain at each corner](doc/linearity.png)

The plot shows the deviation of each linearity point from the gain fitted
through zero (`make plots` after a sign-off run). The compression at full
scale comes from the 24 ns and 35 ns comparator delays.

## Set-up

The tools (ngspice, xschem, Icarus Verilog, Yosys, OpenROAD, KLayout) and
the IHP SG13G2 kit under PDK_ROOT come with the machine. Two commands
prepare a checkout:

```
python3 -m pip install pytest
make all
```

`make all` netlists the leaf schematics, compiles the logic for
co-simulation and maps it to sg13g2_stdcell gates for the power bench.

## Tests and sign-off

`make test` runs the project's own tests (the flip-rate extractor and the
gain fits on synthetic trains, the gate-level netlist writer, and the Icarus
cases of the logic). It is the test command that CI runs.

Sign-off uses the `signoff` command, which is a required tool of the
project. `signoff run signoff/heron.toml` runs every bench of the
specification rows at the typical, slow and fast corners and with fixed-seed
mismatch where a row asks for it, and judges each figure against the locked
limits in signoff/heron.limits.toml. Its last line decides: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending.

| Command | Does |
|---|---|
| `make sch CORNER=slow TEMP=0` | block benches on the schematics through `signoff sim` |
| `make tran RANGE=hi IIN=2u CORNER=tt TEMP=27` | the whole converter with its logic on 20 us frames, printing the words |
| `make test` | the project's tests |
| `make signoff` | `signoff run signoff/heron.toml` |
| `bash .ci/run` | what CI runs: install, build, tests, sign-off, pending list |

`make pex`, `make model`, `make flow` and `make datasheet` are not built yet
(see signoff/pending).

## Documents

- doc/datasheet.rst: the datasheet.
- doc/design_review.rst: faults found in the plan and the runs that cover them.
- doc/failures.rst: design failures met, with cause and fix.
