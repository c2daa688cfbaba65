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

The table gives every row of the specification with the run that made its
figure. All figures are from schematics with estimated wire loads, because
the core is not drawn yet. Rows that are not met, or whose part is not built,
are listed in signoff/pending with their reason.

The figures below are from `signoff sim signoff/heron.toml BENCH --corner tt`
runs of this revision on the schematics, unless the row says otherwise. The
slow and fast corners are run by `signoff run` in CI; their figures are in
build/signoff/heron/spec/table.md of each run.

| Row | Limit | Figure at tt | Bench | Status |
|---|---|---|---|---|
| Flip-rate deviation, 50 nA to 5 uA, high range | at most 1% | 1.72% | linearity | unmet, pending |
| Gain ratio, low over high | 19.4 to 20.6 | 20.12 | ratio | met at tt |
| Gain ratio, 10 mismatch samples | 19.4 to 20.6 | run in CI | ratio | see CI |
| OTA offset, mean and 3 sigma, 30 samples | within 5 mV | -2.48 to +1.88 mV | offset | met at tt |
| Zero-input leakage at 70 C, low range | at most 5 pA | 0.154 pA | leakage | met at tt |
| Input-referred noise, 1 Hz to 1 kHz | at most 1 pA rms | 0.256 pA (high), 0.177 pA (low) | noise | met |
| Dynamic range, model | at least 125 dB | not built | model | pending |
| Model against transistors | within 2% | not built | model | pending |
| Power, both domains and reference, 5 uA | at most 0.8 mW | run in CI | power | see CI |
| Whole converter, +-4 uA, tt | at most 1.5 counts | 0 counts | convert | met |
| Whole converter, every corner | at most 2 counts | 0 counts at tt | convert | see CI |
| Loop phase margin, range and break | at least 60 deg | 76.1 deg (high), 86.8 deg (low) | stability | met at tt |
| Settling after power-up and from either rail | at most 20 us | run in CI | startup | see CI |
| Logic bench, reset test, flow slack and routing | 0 failures, 0 unknowns, no negative slack | not built | logic, reset, flow | pending |
| Dynamic range stretch | at least 135 dB | not built | model | stretch |
| Leakage stretch at 27 C | at most 0.5 pA | 0.038 pA | leakage | met at tt |

The project adds four rows of its own from the design review: the far-side
margin when the blanking ends (at least 10 mV; 32 mV at tt), the recovery
after a flip (at most 1 us; 456 ns at tt), and one count each way at +5 pA
and -5 pA in the low range at 70 C (met at tt, bench deadzone).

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
