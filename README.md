# Shovane

Shovane is a trimmed brown-out and power-on-reset macro for the 1.8 V core rail of an automotive chip on SKY130. It runs from the rail it watches and holds NRST low while VDD is below its falling trip of 1.620 V, trimmed once at 27 °C with a 5-bit code, with 30 to 50 mV of hysteresis above it. A divider tap of VDD is compared with half of the 0.9 V reference by an op-amp-less, digital-based comparator after "Design and Analysis of Smart Voltage Comparator" (Chapter 3). An RC deglitch filter with a Schmitt trigger drives NRST, and a hold-off on nfet thresholds keeps NRST low below the comparator's working supply.

```
          TRIM[4:0] ----------------+
              |                     |
VDD --+--> divider ---- SENSE ------|--------+      comparator
      |        HYS <--- hysteresis switch <--|---------------------------------- RESET
      |                                      +--> summer --> buffer P --+
REF --+--> refdiv ----- REFLO ---------------+--> summer --> buffer N --+--> latch --> OK --> deglitch --> NRST
(0.9 V     (2:1, replica trim ladder)              ^     threshold = REFLO      |
 via 10k)                                        VCMP    (replica bias)         |
                                     CM feedback + MOS cap, preset while HOLD
VDD -----> holdoff ---- HOLD --> latch reset, VCMP preset, deglitch discharge, NRST pull-down
```

## Results

Figures from the schematic (no layout is drawn yet), printed by the CI run of `make test` (`signoff run signoff/shovane.toml`) on this tree. Met rows are marked yes, and every row marked no stands in `signoff/pending` with what was tried.

| Row | Limit | tt | ss_cold | ff_hot | Met |
|---|---|---|---|---|---|
| trip (trimmed, -40 to 125 °C) | ≤ 20 mV | 7.41 | 4.83 | 6.78 | yes |
| trip_stretch | ≤ 10 mV | 7.41 | 4.83 | 6.78 | yes (stretch) |
| untrimmed_stretch (code 16, mean ± 3σ, 30 samples) | ±40 mV | -35.3 to 31.0 | | | yes (stretch) |
| offset (σ, 30 samples) | ≤ 4 mV | 2.80 | | | yes |
| reset_hold | ≤ 0.2 V | 1.1e-5 | 1.67 | 2.2e-5 | no |
| hysteresis | 30 to 50 mV | 38.5 | 55.0 | 21.9 | no |
| response | ≤ 3 µs | 2.11 | 6.00 | 1.36 | no |
| dip (lowest NRST) | ≥ 1.2 V | 1.500 | 1.500 | 1.500 | yes |
| supply_current | ≤ 20 µA | 9.41 | | | yes |
| model | ≤ 5 mV | not built | | | no |
| function_typical (errors) | 0 | 0 | | | yes |
| function (errors) | 0 | 0 | 2 | 0 | no |
| cmfb_stability at 1.5 / 1.98 V | ≥ 45° | 27.1 / 49.1 | 63.6 / 180 (no crossing) | -96.3 / -3.5 | no |
| cmfb_startup | ≤ 5 µs | 7.85 | 12.4 | 5.36 | no |
| loading | ≤ 2 mV | 8.88 | 8.09 | 10.35 | no |
| loading_offset (12 mV offset, code 8, own row) | ≤ 2 mV | 6.22 | 8.58 | 13.3 | no |
| brownout_deep (errors, own row) | 0 | 0 | 2 | 0 | no |

The comparator at ss_cold is the main open problem. Its replica nfet runs at VGS = 0.45 V in deep subthreshold, so every bias and pump current is about 400 times smaller than at ff_hot, and no common-mode loop tried so far holds its phase margin over that spread. At ss_cold and VDD = 1.5 V the `cmfb` bench prints the summer's highest node (0.450 V, so 1.05 V of gate drive on the summer nfets) and VCMP (0.449 V). These bound how far the inputs' common mode could rise to give the replica more current. The deglitch capacitor fault is not caught by the `dip` row, because a 100 ns dip never moves OK (see `doc/failures.md`).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | monitored rail and the macro's supply, 0 to 1.98 V |
| VSS | ground | |
| REF | input | 0.9 V reference, through 10 kΩ |
| TRIM4 to TRIM0 | input | trim code, static CMOS levels referred to VDD, TRIM4 is the MSB, code 16 is the default |
| NRST | output | reset, asserted low, push-pull, 1 pF load |

## Blocks

| File | Block |
|---|---|
| `spice/divider.spice` | res_high_po string (unit w=2 l=50, about 8.2 kΩ), 32-unit trim ladder across one unit, hysteresis segment, five-level TG tree |
| `spice/refdiv.spice` | 2:1 divider of REF (unit w=1 l=100, 2.1 MΩ), replica ladder and tree on the same code, 2 pF on REFLO |
| `spice/comparator.spice` | NMOS summer, replica-biased buffers, CM feedback pump with a pfet accumulation capacitor, SR latch, hysteresis switch |
| `spice/deglitch.spice` | 1 µs RC filter from OK, HOLD discharge, Schmitt trigger (RESET), NRST driver |
| `spice/holdoff.spice` | detector on two nfet thresholds with hysteresis, HOLD, NRST pull-down |
| `spice/shovane.spice` | top level, wiring only |

The trim selector of divider and refdiv is typed out by `spice/gen_trim_tree.py` into a marked section of each file. Every device is nfet_01v8, pfet_01v8, res_high_po or cap_mim_m3_1.

## Trim

`shovane/trim.py` is the production procedure. It takes the falling trip at two codes, fits the reciprocal of the trip against the code and returns the code nearest 1.620 V, or refuses with a reason.

```
python3 -m shovane.trim 8 1.655 24 1.575
```

## Running

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy, SciPy, Matplotlib and pytest, and the `signoff` command, which runs the benches at every corner and judges each row against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

```
make sim     # function bench on the whole macro at tt, writes doc/function_tt.png
make test    # pytest, then signoff run on each configuration
```

`make blocks` runs the block testbenches (divider with refdiv, comparator, deglitch, holdoff) at tt. They print figures for design work and judge nothing. `make lock` copies the locked limits. CI prints the longest run of each bench after `make test`, and fails if one takes more than 2 minutes.

## Documents

- `doc/design_review.rst` is the review table, with the row or run that covers each finding.
- `doc/failures.md` records each design failure with its cause and fix.
- `signoff/pending` lists every row that is not met yet, with its figure and what was tried, and the parts not built yet.
