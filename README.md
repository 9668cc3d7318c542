# Shovane

Shovane is a trimmed brown-out and power-on-reset macro for the 1.8 V core rail of an automotive chip on SKY130. It runs from the rail it watches and holds NRST low while VDD is below its falling trip of 1.620 V, trimmed once at 27 °C with a 5-bit code, with 30 to 50 mV of hysteresis above it. A divider tap of VDD is compared with 0.75 of the 0.9 V reference (REFLO, about 0.672 V) by an op-amp-less, digital-based comparator after "Design and Analysis of Smart Voltage Comparator" (Chapter 3). An RC deglitch filter with a Schmitt trigger drives NRST, and a hold-off on nfet thresholds keeps NRST low below the comparator's working supply.

```
          TRIM[4:0] ----------------+
              |                     |
VDD --+--> divider ---- SENSE ------|--------+      comparator
      |        HYS <--- hysteresis switch <--|---------------------------------- RESET
      |                                      +--> summer --> first gate P --+
REF --+--> refdiv ----- REFLO ---------------+--> summer --> first gate N --+--> latch --> OK --> deglitch --> NRST
(0.9 V     (0.75 of REF, replica ladder)       ^     threshold = REFLO          |
 via 10k)                                    VCMP    (replica nfet on REFLO)    |
                     CM loop from the first gates, MOS capacitor, precharge, bias-ready, summer-alive
VDD -----> holdoff ---- HOLD --> latch reset, deglitch discharge, NRST pull-down
```

## Results

Figures from the schematic (no layout is drawn yet), printed by `signoff run signoff/shovane.toml` on this tree, which `make test` runs. Every row is met at tt, ss_cold and ff_hot except `model`, which is not built and stands in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Met |
|---|---|---|---|---|---|
| trip (trimmed, -40 to 125 °C) | ≤ 20 mV | 0.89 | 1.42 | 0.49 | yes |
| trip_stretch | ≤ 10 mV | 0.89 | 1.42 | 0.49 | yes (stretch) |
| untrimmed_stretch (code 16, mean ± 3σ, 30 samples) | ±40 mV | within ±26.1 | | | yes (stretch) |
| offset (σ, 30 samples) | ≤ 4 mV | 3.27 | | | yes |
| reset_hold | ≤ 0.2 V | 5.9e-7 | 7.5e-7 | 1.0e-7 | yes |
| hysteresis | 30 to 50 mV | 38.1 | 35.0 | 42.8 | yes |
| response | ≤ 3 µs | 1.80 | 2.46 | 1.54 | yes |
| dip (lowest NRST) | ≥ 1.2 V | 1.500 | 1.500 | 1.500 | yes |
| supply_current | ≤ 20 µA | 5.15 | | | yes |
| model | ≤ 5 mV | not built | | | no |
| function_typical, function (errors) | 0 | 0 | 0 | 0 | yes |
| cmfb_stability at 1.5 / 1.98 V | ≥ 45° | 63.3 / 113 | 63.6 / 148 | 64.3 / 101 | yes |
| cmfb_startup | ≤ 5 µs | 3.25 | 4.54 | 4.94 | yes |
| loading | ≤ 2 mV | 0.11 | 0.12 | 0.10 | yes |
| loading_offset (12 mV offset, code 8, own row) | ≤ 2 mV | 0.47 | 0.36 | 0.59 | yes |
| brownout_deep (errors, own row) | 0 | 0 | 0 | 0 | yes |
| alive_below_dip (own row) | ≤ 1.5 V | 1.382 | 1.388 | 1.347 | yes |
| alive_above_hold (own row) | ≥ 0 V | 0.275 | 0.257 | 0.370 | yes |
| ramp_fast, 1 µs power-up (own row) | ≤ 0.2 V | 5.4e-6 | 8.6e-6 | 5.6e-6 | yes |
| ramp_slow, 1 ms power-up (own row) | ≤ 0.2 V | 3.5e-7 | 3.2e-7 | 1.3e-7 | yes |
| ref_late, REF absent until 60 µs (own row) | ≤ 0.2 V | 1.7e-6 | 1.3e-6 | 3.1e-7 | yes |
| hyst_edges (own row) | ≤ 1 | 1 | 1 | 1 | yes |

The replica current is 0.72 µA at tt, 0.31 µA at ss_cold and 1.24 µA at ff_hot (`bias` testbench), a spread of 4.0. HOLD falls at 1.11, 1.13 and 0.98 V on a slow ramp down, and summer-alive at 1.38, 1.39 and 1.35 V. The offset row is judged at tt only, and a run of the `offset` testbench at the other corners (`signoff sim signoff/shovane.toml offset --corner ss_cold,ff_hot`) gives σ = 2.67 mV at ss_cold and 3.84 mV at ff_hot. The start-up row has little margin at ff_hot (4.94 µs against 5 µs), where REFLO itself is still settling from the kick of a 1 µs power-up. The deglitch capacitor fault is not caught by the `dip` row, because a 100 ns dip does not move OK (see `signoff/pending`). Each block testbench was also run once at the crossing corners (`doc/crossings.md`).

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
| `spice/divider.spice` | res_high_po string (unit w=1 l=38, about 12.7 kΩ), 32-unit trim ladder across an 8-unit shunt, hysteresis segment, five-level nfet tree, speed-up capacitor across the upper string |
| `spice/refdiv.spice` | 0.75 of REF from the same unit (2.3 MΩ at tt), replica ladder and tree on the same code so REFLO's impedance follows SENSE's within 0.7 kΩ, 0.5 pF on REFLO |
| `spice/comparator.spice` | replica nfet on REFLO, NMOS summer, first gates with a unit-diode load, second gates, common-mode loop with a pfet accumulation capacitor, VCMP precharge, bias start-up, bias-ready, summer-alive, latch, hysteresis switch |
| `spice/deglitch.spice` | 1.1 µs RC filter from OK, HOLD discharge, Schmitt trigger (RESET), NRST driver |
| `spice/holdoff.spice` | detector on two nfet thresholds with hysteresis, HOLD, NRST pull-down |
| `spice/shovane.spice` | top level, wiring only |

The strings, ladders and trees of divider and refdiv are typed out by `spice/gen_trim_tree.py` into a marked section of each file. Every device is nfet_01v8, pfet_01v8, res_high_po or cap_mim_m3_1.

In the comparator every current ratio is a count of identical units (a pfet of w=4 l=4 and an nfet of w=1 l=4), because both devices change their current per micron with width in this PDK. Each first gate is a replica-biased inverter whose load is seven source units and one diode unit, so its threshold is REFLO and the diode current carries the common-mode error into the loop. The latch is reset by P low, HOLD, summer-alive low or bias-ready low, and set only by P high with N low, so an assertion needs only the buffer that SENSE drives.

A supply fall of about 100 mV/µs that ends within a few mV of the trip can reset the latch, because it pulls both summed nodes down together (see `doc/failures.md`). NRST then follows only if the fall leaves OK low for longer than the filter rejects.

## Trim

`shovane/trim.py` is the production procedure. It takes the falling trip at two codes, fits the reciprocal of the trip against the code and returns the code nearest 1.620 V, or refuses with a reason.

```
python3 -m shovane.trim 8 1.582 24 1.662
```

## Running

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy, SciPy, Matplotlib and pytest, and the `signoff` command, which runs the benches at every corner and judges each row against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

```
make sim     # function bench on the whole macro at tt, writes doc/function_tt.png
make test    # pytest, then signoff run on each configuration
```

`make blocks` runs the block testbenches (divider with refdiv, comparator, deglitch, holdoff) at tt, and `make crossings` runs them at the crossing corners and writes `doc/crossings.md`. They print figures for design work and judge nothing. `make lock` copies the locked limits. CI prints the longest run of each bench and the time of each configuration after `make test`, and fails on none of them.

## Documents

- `doc/design_review.rst` is the review table, with the row or run that covers each finding.
- `doc/failures.md` records each design failure with its cause and fix.
- `doc/crossings.md` holds the block testbenches' figures at the crossing corners.
- `signoff/pending` lists every row that is not met yet, with its figure and what was tried, and the parts not built yet.
