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

Figures printed by `signoff run` on this tree, which `make test` runs. In every testbench of `signoff/shovane.toml` the comparator core is the netlist extracted from its layout (capacitance only) and the other blocks are schematics, so the source of each figure below is "extracted core" in that sense. The offset row is judged on the extracted core alone by `signoff/comparator.toml`. Every row is met at tt, ss_cold and ff_hot. The margin is the distance from the worst corner's figure to the limit, in the row's unit and as a share of the limit (for a range, to its nearer end). The datasheet, `doc/datasheet.md`, gives every figure with its source and run, the trip model, the trip jitter estimate and the trim yield.

| Row | Limit | tt | ss_cold | ff_hot | Margin at the worst corner | Met |
|---|---|---|---|---|---|---|
| trip (trimmed, -40 to 125 °C), mV | ≤ 20 | 2.91 | 2.68 | 3.45 | 16.6 mV (83%) | yes |
| trip_stretch, mV | ≤ 10 | 2.91 | 2.68 | 3.45 | 6.6 mV (66%) | yes (stretch) |
| untrimmed_stretch (code 16, mean ± 3σ, 30 samples), mV | ±40 | -25.9 to +30.7 | | | 9.3 mV (23%) | yes (stretch) |
| offset (σ, 30 samples, core alone), mV | ≤ 4 | 3.22 | | | 0.78 mV (20%) | yes |
| reset_hold, V | ≤ 0.2 | 2.3e-6 | 1.8e-6 | 2.6e-6 | 0.2 V (100%) | yes |
| hysteresis, mV | 30 to 50 | 38.6 | 35.7 | 43.3 | 5.7 mV (19%) | yes |
| response, µs | ≤ 3 | 1.75 | 2.54 | 1.45 | 0.46 µs (15%) | yes |
| dip (lowest NRST), V | ≥ 1.2 | 1.500 | 1.500 | 1.500 | 0.30 V (25%) | yes |
| supply_current, µA | ≤ 20 | 5.10 | | | 14.9 µA (74%) | yes |
| model (model against transistors, trimmed trip), mV | ≤ 5 | 0.038 | 0.045 | 0.026 | 4.96 mV (99%) | yes |
| function_typical, function (errors) | 0 | 0 | 0 | 0 | | yes |
| cmfb_stability at 1.5 / 1.98 V, degrees | ≥ 45 | 60.2 / 112 | 62.4 / 154 | 60.1 / 96.3 | 15.1° (34%) | yes |
| cmfb_startup, µs | ≤ 5 | 3.89 | 1.96 | 2.39 | 1.12 µs (22%) | yes |
| loading, mV | ≤ 2 | 0.11 | 0.12 | 0.10 | 1.88 mV (94%) | yes |
| loading_offset (12 mV offset, code 8, own row), mV | ≤ 2 | 0.47 | 0.36 | 0.59 | 1.41 mV (71%) | yes |
| brownout_deep (errors, own row) | 0 | 0 | 0 | 0 | | yes |
| glitch (lowest NRST, 0.35 µs dip to 1.50 V, own row), V | ≥ 1.2 | 1.500 | 1.500 | 1.500 | 0.30 V (25%) | yes |
| glitch_reaches_ok (OK low in that dip, own row), µs | ≥ 0.1 at tt and ff_hot | 0.31 | | 0.54 | 0.21 µs (210%) | yes |
| alive_below_dip (own row), V | ≤ 1.5 | 1.371 | 1.366 | 1.346 | 0.13 V (8.6%) | yes |
| alive_above_hold (own row), V | ≥ 0 | 0.264 | 0.236 | 0.369 | 0.236 V | yes |
| ramp_fast, 1 µs power-up (own row), V | ≤ 0.2 | 5.8e-6 | 2.2e-5 | 5.6e-6 | 0.2 V (100%) | yes |
| ramp_slow, 1 ms power-up (own row), V | ≤ 0.2 | 1.7e-6 | 1.4e-6 | 2.0e-6 | 0.2 V (100%) | yes |
| ref_late, REF absent until 60 µs (own row), V | ≤ 0.2 | 1.1e-6 | 6.9e-7 | 6.5e-7 | 0.2 V (100%) | yes |
| hyst_edges (own row) | ≤ 1 | 1 | 1 | 1 | | yes |
| comparator DRC errors, LVS | 0, match | 0, match | | | | yes |
| comparator.area_um2 (gates nothing) | | 86,297 µm² | | | | |

The offset row is judged at tt only, and a run of the `offset` testbench at the other corners (`signoff sim signoff/comparator.toml offset --corner ss_cold,ff_hot --samples 30`, extracted core) gives σ = 2.61 mV at ss_cold and 3.80 mV at ff_hot. The replica current is 0.71 µA at tt, 0.29 µA at ss_cold and 1.27 µA at ff_hot (`signoff sim benches/blocks.toml replica_tb --corner tt,ss_cold,ff_hot`, schematic), a spread of 4.4. HOLD falls at 1.11, 1.13 and 0.98 V on a slow ramp down, and summer-alive at 1.37, 1.37 and 1.35 V (`bias` testbench). After a 1 µs power-up a start-up string in refdiv holds REFLO at its value for about 2 µs, and READY waits until the first gates have settled, so VCMP settles within 4 µs at the three corners. At the crossing corner ss, -40 °C with low passives it takes 8.8 µs (`doc/failures.md`). The deglitch filter's resistor and MIM capacitor spread together, so its delay at ss_cold (1.15 µs) is 1.8 times its shortest rejection, 0.64 µs at the crossing corner ss, -40 °C with low passives (`deglitch_tb`, schematic). The response therefore reads 2.54 µs at ss_cold, under the 3 µs limit but over the project's own target of 2.4 µs (`doc/failures.md`). The `glitch` row dips VDD from 1.70 to 1.50 V for 0.35 µs, which takes OK low at tt and ff_hot for less than the filter rejects, so it exercises the filter. Of the planted circuit faults, the deglitch filter capacitor typed a hundredfold too small is caught by the `glitch` row, the filter's HOLD discharge gate typed as VDD by the `dip` row, and the divider's TRIM pins wired in reverse bit order by the `model` row. Each block testbench was also run once at the crossing corners (`doc/crossings.md`, schematic). The divider, refdiv, deglitch filter, hold-off and the top level are not drawn yet, and stand in `signoff/pending`.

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
| `spice/refdiv.spice` | 0.75 of REF from the same unit (2.3 MΩ at tt), replica ladder and tree on the same code so REFLO's impedance follows SENSE's within 0.7 kΩ, 0.5 pF on REFLO, and a start-up string of 24 units switched onto REFLO for about 2 µs after a fast rise of VDD |
| `spice/comparator.spice` | replica nfet on REFLO, NMOS summer, first gates with a unit-diode load, second gates, common-mode loop with a pfet accumulation capacitor, VCMP precharge, bias start-up, bias-ready, summer-alive, latch, hysteresis switch |
| `spice/deglitch.spice` | 0.9 µs RC filter from OK (0.42 MΩ res_high_po on a 1.9 pF MIM capacitor), HOLD discharge, Schmitt trigger (RESET), NRST driver |
| `spice/holdoff.spice` | detector on two nfet thresholds with hysteresis, HOLD, NRST pull-down |
| `spice/shovane.spice` | top level, wiring only, which also closes the comparator's common-mode loop from VCMP to VCMPIN |
| `layout/comparator.tcl` | the comparator core drawn in Magic from the kit's device generators |

The strings, ladders and trees of divider and refdiv are typed out by `spice/gen_trim_tree.py` into a marked section of each file. The start-up string and its window in refdiv are written by hand outside that section. Every device is nfet_01v8, pfet_01v8, res_high_po or cap_mim_m3_1.

In the comparator every current ratio is a count of identical units (a pfet of w=4 l=4, an nfet of w=1 l=4, and in the second gates' sink mirror an nfet of w=0.5 l=4), because both devices change their current per micron with width in this PDK. Each first gate is a replica-biased inverter whose load is seven source units and one diode unit, so its threshold is REFLO and the diode current carries the common-mode error into the loop. The latch is reset by P low, HOLD, summer-alive low or bias-ready low, and set only by P high with N low, so an assertion needs only the buffer that SENSE drives.

A supply fall of about 100 mV/µs that ends within a few mV of the trip can reset the latch, because it pulls both summed nodes down together (see `doc/failures.md`). NRST then follows only if the fall leaves OK low for longer than the filter rejects.

## Layout

The comparator core, with its hysteresis switch, is drawn by `layout/comparator.tcl`, which places the sky130 PDK's own Magic device generators and wires them (`make layout` writes `build/layout/comparator.gds`). Devices stand in rows, and every device is drawn with the schematic's finger width, because LVS merges parallel fingers but the PDK's current per micron depends on the finger width. Each source and drain rises on metal2 to a metal3 track of its net above its row, each gate falls to one below it, and metal4 spines join a net's tracks where they are shortest.

- The first-gate inputs of both buffers and the replica are split into halves of w=1.5 l=9.2 and placed in one common-centroid row (dummy, SENSE side, REFLO side, replica, replica, REFLO side, SENSE side, dummy).
- The twelve summer nfets are interleaved in ABBA order between dummies, so both arms share one centroid. SENSE and REFLO, the summed nodes and the first-gate outputs run in pairs on tracks of the same span, with VCMPIN between the summed nodes.
- P, the node that decides a brown-out, runs on the track next to its row with its latch buffer and the hysteresis switch beside the second gates, and carries 17 fF of wiring (extracted, `signoff extract signoff/comparator.toml`).
- The MOS holding capacitor has an n-well of its own on VSS. The summer gate filter (1 MΩ res_high_po in 20 segments and four 16 µm MIM units) and the 0.2 pF timer capacitor (8 by 12.5 µm, because a 10 µm square breaks metal4's wide-plate spacing to the next spine) stand in rows of their own.

The ports are labelled on metal4, VDD, VSS, INP, INN, HOLD, RESET, HYS and OK on spines at the left edge, VCMP and VCMPIN where they lie. The cell is 86,297 µm² (`signoff run signoff/comparator.toml`), with no DRC error in the kit's KLayout deck and in Magic's full rules, and it matches the schematic in LVS. `make layout-plot` draws `doc/comparator_layout.png` with a Python that has the klayout module (`PYTHON_EXE`).

## Trim

`shovane/trim.py` is the production procedure. It takes the falling trip at two codes, fits the reciprocal of the trip against the code and returns the code nearest 1.620 V, or refuses with a reason.

```
python3 -m shovane.trim 8 1.582 24 1.662
```

## Running

The project needs ngspice, Magic, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy, SciPy, Matplotlib and pytest, and the `signoff` command, which runs the benches at every corner and judges each row against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. There are two configurations: `signoff/shovane.toml` judges the whole macro's rows, and `signoff/comparator.toml` judges the drawn comparator core alone (DRC, LVS and the offset row on its extracted netlist).

```
make sim     # function bench on the whole macro at tt, writes doc/function_tt.png
make test    # pytest, then the layout and signoff run on each configuration
make plots   # datasheet plots in doc/ from the run folders of a signoff run
make yield   # trimmed-trip spread of 1,000 parts from the model's mismatch samples, outside CI
make glitch  # longest tolerated dip at five depths, writes doc/glitch_immunity.png, outside CI
make hyst-codes  # hysteresis at codes 0, 8, 16, 24 and 31, writes doc/hysteresis_code.png, outside CI
```

`make plots` reads the `model`, `trim` and `response` testbenches at tt, ss_cold and ff_hot from `build/signoff/shovane`, where `signoff run signoff/shovane.toml` leaves them, and writes `doc/trip_temperature.png`, `doc/trip_code.png` and `doc/response.png`. It runs no simulation, and it fails without drawing when a file or a figure is missing. `PLOT_ROOT` points it at another run folder, such as one that `signoff sim signoff/shovane.toml model trim response --corner tt,ss_cold,ff_hot --out DIR` leaves. The committed plots come from `make plots` after `make test` on this tree.

`make blocks` runs the block testbenches (divider with refdiv, comparator, deglitch, holdoff, replica current) at tt on the schematics, and `make crossings` runs them at the crossing corners and writes `doc/crossings.md`. They print figures for design work and judge nothing. `make lock` copies the locked limits. CI prints the longest run of each bench and the time of each configuration after `make test`, and fails on none of them.

## Documents

- `doc/datasheet.md` is the datasheet.
- `doc/design_review.rst` is the review table, with the row or run that covers each finding.
- `doc/failures.md` records each design failure with its cause and fix.
- `doc/crossings.md` holds the block testbenches' figures at the crossing corners.
- `doc/comparator_layout.png` is a plot of the drawn comparator core.
- `doc/trip_temperature.png` shows the trimmed falling trip against temperature, from the model and from the whole macro.
- `doc/trip_code.png` shows the falling trip against the TRIM code at 27 °C, from the model with the macro's readings at codes 8 and 24.
- `doc/response.png` shows VDD, OK and NRST through the 100 ns dip and the step to 1.55 V.
- `doc/function_tt.png` shows the function testbench at tt (`make sim`).
- `doc/glitch_immunity.png` shows the longest dip from 1.70 V that leaves NRST high, against the dip's depth (`make glitch`).
- `doc/hysteresis_code.png` shows the hysteresis against the TRIM code (`make hyst-codes`).
- `signoff/pending` lists every row that is not met yet, with its figure and what was tried, and the parts not built yet.
