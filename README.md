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

Figures printed by `signoff run` on this tree, which `make test` runs. In every testbench of `signoff/shovane.toml` each of the five blocks (divider, refdiv, comparator, deglitch and holdoff) is the netlist extracted from its layout (capacitance only), and the top level that wires them is a schematic with estimated wire loads, so the source of each figure below is "extracted blocks" in that sense. The offset row is judged on the extracted core alone by `signoff/comparator.toml`, and each of the other drawn blocks has one row of its own on its extraction alone (`signoff/taps.toml`, `signoff/deglitch.toml`, `signoff/holdoff.toml`). Every row is met at tt, ss_cold and ff_hot. The margin is the distance from the worst corner's figure to the limit, in the row's unit and as a share of the limit (for a range, to its nearer end). The datasheet, `doc/datasheet.md`, gives every figure with its source and run, the trip model, the trip jitter estimate and the trim yield.

| Row | Limit | tt | ss_cold | ff_hot | Margin at the worst corner | Met |
|---|---|---|---|---|---|---|
| trip (trimmed, -40 to 125 °C), mV | ≤ 20 | 2.90 | 2.69 | 3.39 | 16.6 mV (83%) | yes |
| trip_stretch, mV | ≤ 10 | 2.90 | 2.69 | 3.39 | 6.6 mV (66%) | yes (stretch) |
| untrimmed_stretch (code 16, mean ± 3σ, 30 samples), mV | ±40 | -20.4 to +24.3 | | | 15.7 mV (39%) | yes (stretch) |
| offset (σ, 30 samples, core alone), mV | ≤ 4 | 3.22 | | | 0.78 mV (20%) | yes |
| reset_hold, V | ≤ 0.2 | 4.6e-6 | 3.8e-6 | 5.0e-6 | 0.2 V (100%) | yes |
| hysteresis, mV | 30 to 50 | 38.6 | 35.6 | 43.3 | 5.6 mV (19%) | yes |
| response, µs | ≤ 3 | 1.76 | 2.55 | 1.47 | 0.45 µs (15%) | yes |
| dip (lowest NRST), V | ≥ 1.2 | 1.500 | 1.500 | 1.499 | 0.30 V (25%) | yes |
| supply_current, µA | ≤ 20 | 5.10 | | | 14.9 µA (74%) | yes |
| model (model against transistors, trimmed trip), mV | ≤ 5 | 0.013 | 0.022 | 0.031 | 4.97 mV (99.4%) | yes |
| function_typical, function (errors) | 0 | 0 | 0 | 0 | | yes |
| cmfb_stability at 1.5 / 1.98 V, degrees | ≥ 45 | 60.2 / 112 | 62.4 / 154 | 60.1 / 96.3 | 15.1° (34%) | yes |
| cmfb_startup, µs | ≤ 5 | 4.08 | 1.83 | 2.40 | 0.92 µs (18%) | yes |
| loading, mV | ≤ 2 | 0.11 | 0.12 | 0.10 | 1.88 mV (94%) | yes |
| loading_offset (12 mV offset, code 8, own row), mV | ≤ 2 | 0.47 | 0.36 | 0.59 | 1.41 mV (71%) | yes |
| brownout_deep (errors, own row) | 0 | 0 | 0 | 0 | | yes |
| brownout_falls (errors, falls of 1, 2 and 5 µs, own row) | 0 | 0 | 0 | 0 | | yes |
| brownout_return (highest NRST after 5 µs at 0.6 V, own row), V | ≤ 0.2 | 1.8e-5 | 1.8e-5 | 1.6e-5 | 0.2 V (100%) | yes |
| glitch (lowest NRST, 0.35 µs dip to 1.50 V, own row), V | ≥ 1.2 | 1.499 | 1.500 | 1.499 | 0.30 V (25%) | yes |
| glitch_reaches_ok (OK low in that dip, own row), µs | ≥ 0.1 at tt and ff_hot | 0.40 | | 0.56 | 0.30 µs (300%) | yes |
| alive_below_dip (own row), V | ≤ 1.5 | 1.371 | 1.366 | 1.346 | 0.13 V (8.6%) | yes |
| alive_above_hold (own row), V | ≥ 0 | 0.264 | 0.223 | 0.370 | 0.223 V | yes |
| ramp_fast, 1 µs power-up (own row), V | ≤ 0.2 | 2.1e-5 | 6.7e-3 | 2.0e-5 | 0.193 V (97%) | yes |
| ramp_slow, 1 ms power-up (own row), V | ≤ 0.2 | 3.5e-6 | 3.1e-6 | 4.0e-6 | 0.2 V (100%) | yes |
| ref_late, REF absent until 60 µs (own row), V | ≤ 0.2 | 5.9e-6 | 6.4e-6 | 4.9e-6 | 0.2 V (100%) | yes |
| hyst_edges (own row) | ≤ 1 | 1 | 1 | 1 | | yes |
| taps_drift (divider and refdiv alone, code 16), mV | ≤ 2 | 0.53 | 0.47 | 0.62 | 1.38 mV (69%) | yes |
| deglitch_reject (deglitch alone, 1 pF), µs | ≥ 0.6 | 0.93 | 1.10 | 0.85 | 0.25 µs (42%) | yes |
| holdoff_release (holdoff alone, 1 V/ms), V | 0.7 to 1.5 | 1.312 | 1.396 | 1.193 | 0.104 V (6.9%) | yes |
| DRC errors and LVS of comparator, divider, refdiv, deglitch and holdoff | 0, match | 0, match | | | | yes |

The offset row is judged at tt only, and a run of the `offset` testbench at the other corners (`signoff sim signoff/comparator.toml offset --corner ss_cold,ff_hot --samples 30`, extracted core) gives σ = 2.61 mV at ss_cold and 3.80 mV at ff_hot. The replica current is 0.71 µA at tt, 0.29 µA at ss_cold and 1.27 µA at ff_hot (`signoff sim benches/blocks.toml replica_tb --corner tt,ss_cold,ff_hot`, schematic), a spread of 4.4. HOLD falls at 1.11, 1.14 and 0.98 V on a slow ramp down, and summer-alive at 1.37, 1.37 and 1.35 V (`bias` testbench). The `deepdrop` testbench drops VDD from 1.8 V to 1.3, 1.1, 0.9 and 0.7 V in 100 ns, and the `deepfall` testbench makes the same drops in 1, 2 and 5 µs. Each level is held for 20 µs, and NRST must be under 0.2 V about 10 and 19 µs after VDD reaches it and above 1.44 V 38 µs after VDD is back at 1.8 V. In `deepfall` NRST falls under 0.2 V at most 1.21, 0.19 and 0.79 µs after VDD reaches its level at tt, ss_cold and ff_hot, and 0.22 µs at ss, -40 °C with low passives (`signoff sim` of `deepfall` with that corner added). The same testbench then takes VDD to 0.6 V in 1 µs, holds it for 5 µs and brings it back in 1 µs, and NRST stays under 0.2 V from 1.0 V up to the rising trip (`brownout_return`). After a 1 µs power-up a start-up string in refdiv holds REFLO at its value for about 2 µs, and READY waits until the first gates have settled, so VCMP settles within 4.1 µs at the three corners. With the divider and refdiv extracted it takes 4.08 µs at tt, against 3.83 µs with them as schematics, which is over the project's own target of 4 µs, and at the crossing corner ss, -40 °C with low passives it takes 8.7 µs (`doc/failures.md`). The deglitch filter's resistor and MIM capacitor spread together, so its delay at ss_cold is 1.8 times its shortest rejection (`doc/failures.md`). The response therefore reads 2.55 µs at ss_cold, under the 3 µs limit but over the project's own target of 2.4 µs. The `glitch` row dips VDD from 1.70 to 1.50 V for 0.35 µs, which takes OK low at tt and ff_hot for less than the filter rejects, so it exercises the filter. Of the planted circuit faults, the deglitch filter's capacitor units with their length typed as 3.0 for 30 µm, in the schematic and in the layout drawn from it, are caught by the `glitch` row, the filter's HOLD pin wired to VDD at the top level by the `dip` row, and the divider's TRIM pins wired in reverse bit order by the `model` row. Of the layout faults, half of a first-gate input strapped to the wrong summed node is caught by LVS in `signoff/comparator.toml`, and two gates of the divider's tree exchanged by LVS in `signoff/taps.toml`. Each block testbench was also run once at the crossing corners (`doc/crossings.md`, schematic). The top level is not drawn yet, and stands in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | monitored rail and the macro's supply, 0 to 1.98 V |
| VSS | ground | |
| REF | input | 0.9 V reference, through 10 kΩ |
| TRIM4 to TRIM0 | input | trim code, static CMOS levels referred to VDD, TRIM4 is the MSB, code 16 is the default |
| NRST | output | reset, asserted low, push-pull, 1 pF load |

## Blocks

| File | Block | Layout, cell area (`signoff run` of its configuration) |
|---|---|---|
| `spice/divider.spice` | res_high_po string (unit w=0.69 l=25.9, about 12.4 kΩ), 32-unit trim ladder across an 8-unit shunt, hysteresis segment, five-level nfet tree, 0.5 pF speed-up capacitor across the upper string | drawn by `layout/taps.tcl`, 25,515 µm² (`signoff/taps.toml`) |
| `spice/refdiv.spice` | 0.75 of REF from the same unit (2.3 MΩ at tt), replica ladder and tree on the same code so REFLO's impedance follows SENSE's within 0.7 kΩ, 0.5 pF on REFLO, and a start-up string of 24 units switched onto REFLO for about 2 µs after a fast rise of VDD | drawn by `layout/taps.tcl`, 39,933 µm² (`signoff/taps.toml`) |
| `spice/comparator.spice` | replica nfet on REFLO, NMOS summer, first gates with a unit-diode load, second gates, common-mode loop with a pfet accumulation capacitor, VCMP precharge, bias start-up, bias-ready, summer-alive, latch, hysteresis switch | drawn by `layout/comparator.tcl`, 86,297 µm² (`signoff/comparator.toml`) |
| `spice/deglitch.spice` | 0.9 µs RC filter from OK (0.42 MΩ res_high_po on two MIM units of 0.97 pF), HOLD discharge, Schmitt trigger (RESET), NRST driver | drawn by `layout/deglitch.tcl`, 2,805 µm² (`signoff/deglitch.toml`) |
| `spice/holdoff.spice` | detector on two nfet thresholds with hysteresis, a 1.8 pF reservoir that sets it through a falling VDD, HOLD, NRST pull-down | drawn by `layout/holdoff.tcl`, 9,344 µm² (`signoff/holdoff.toml`) |
| `spice/shovane.spice` | top level, wiring only with estimated wire loads, which also closes the comparator's common-mode loop from VCMP to VCMPIN | not drawn yet (`signoff/pending`) |

`layout/common.tcl` holds the procedures that the block scripts share: the grid, the device cells read back from the PDK's generators, taps, rows of devices and of passives with their channels, pins, and the pads, tracks, stubs and spines that join them.

The strings, ladders and trees of divider and refdiv are typed out by `spice/gen_trim_tree.py` into a marked section of each file. The start-up string and its window in refdiv are written by hand outside that section. Every device is nfet_01v8, pfet_01v8, res_high_po or cap_mim_m3_1.

In the comparator every current ratio is a count of identical units (a pfet of w=4 l=4, an nfet of w=1 l=4, and in the second gates' sink mirror an nfet of w=0.5 l=4), because both devices change their current per micron with width in this PDK. Each first gate is a replica-biased inverter whose load is seven source units and one diode unit, so its threshold is REFLO and the diode current carries the common-mode error into the loop. The latch is reset by P low, HOLD, summer-alive low or bias-ready low, and set only by P high with N low, so an assertion needs only the buffer that SENSE drives.

A supply fall of about 100 mV/µs that ends within a few mV of the trip can reset the latch, because it pulls both summed nodes down together (see `doc/failures.md`). NRST then follows only if the fall leaves OK low for longer than the filter rejects.

## Layout

Each block is drawn by a Magic script of its own, which places the sky130 PDK's own Magic device generators and wires them (`make layout` writes `build/layout/CELL.gds` for every cell). Every block has no DRC error in the kit's KLayout deck and in Magic's full rules, and matches its schematic in LVS (`signoff run` of its configuration).

### Comparator

The comparator core, with its hysteresis switch, is drawn by `layout/comparator.tcl`. Devices stand in rows, and every device is drawn with the schematic's finger width, because LVS merges parallel fingers but the PDK's current per micron depends on the finger width. Each source and drain rises on metal2 to a metal3 track of its net above its row, each gate falls to one below it, and metal4 spines join a net's tracks where they are shortest.

- The first-gate inputs of both buffers and the replica are split into halves of w=1.5 l=9.2 and placed in one common-centroid row (dummy, SENSE side, REFLO side, replica, replica, REFLO side, SENSE side, dummy).
- The twelve summer nfets are interleaved in ABBA order between dummies, so both arms share one centroid. SENSE and REFLO, the summed nodes and the first-gate outputs run in pairs on tracks of the same span, with VCMPIN between the summed nodes.
- P, the node that decides a brown-out, runs on the track next to its row with its latch buffer and the hysteresis switch beside the second gates, and carries 17 fF of wiring (extracted, `signoff extract signoff/comparator.toml`).
- The MOS holding capacitor has an n-well of its own on VSS. The summer gate filter (1 MΩ res_high_po in 20 segments and four 16 µm MIM units) and the 0.2 pF timer capacitor (8 by 12.5 µm, because a 10 µm square breaks metal4's wide-plate spacing to the next spine) stand in rows of their own.

The ports are labelled on metal4, VDD, VSS, INP, INN, HOLD, RESET, HYS and OK on spines at the left edge, VCMP and VCMPIN where they lie. The cell is 86,297 µm².

### Divider and refdiv

`layout/taps.tcl` draws both cells, so that refdiv's replica ladder and tree come from the same procedure at the same coordinates as the divider's, and the two Thevenin impedances agree as drawn.

- Every resistor is the one res_high_po unit (w=0.69 l=25.9), standing vertically in slots 1.8 µm apart, in rows 33 µm apart. Each row has 34 slots with a dummy unit at each end, and every dummy and spare slot has its ends joined and tied to a neighbouring node. Series units join end to end on metal1 bars, and a parallel group has bars across all its units.
- In the divider the 32-unit ladder is the bottom row, and each of its joints falls straight on metal2 to a first-level switch of the tree. The next row holds the 8-unit shunt and the first 24 units of the lower string. Above it the upper string's 88 units climb to VDD in the left 19 slots, and the rest of the lower string, its parallel groups and the hysteresis segment climb to VSS in the right 13.
- In refdiv the ladder row and the tree are the divider's. The row above holds the arms from lad32 and lad0, with 15 spare slots on `middle` between them. The string from `middle` to REF and then the start-up string take the left 11 slots, and the lower string the right 21. The start-up window stands above the rows, with its 2 MΩ resistor snaked on top.
- The tree stands in five bands under the ladder, each with its inverter at its left end and the TRIM ports at the left edge. Every switch is a device of its own with minimum source and drain, so the drawn junctions, which leak at 125 °C, equal the schematic's.
- SENSE runs on metal3 below the last-level switches (y = -75.6 µm, x = 15.0 to 42.6 µm) and falls on metal4 at x = 28.8 µm to the bottom edge. That band is mirrored, so its TRIM4 tracks lie about 8 µm above SENSE on the far side of the switches. SENSE crosses no VDD or TRIM line, and the nearest inverter track is about 16 µm away. REFLO takes the same path in refdiv, with the start-up switch's drain and a metal4 drop onto its 0.5 pF MIM capacitor added. VDD and VSS are metal4 rails at x = -20 µm and x = 62 µm.

The divider is 25,515 µm² with 622 fF of wiring, and refdiv 39,933 µm² with 807 fF.

### Deglitch filter

`layout/deglitch.tcl` places the transistors in two rows at the left, the nfets on a VSS tap and the pfets in an n-well on a VDD tap, one finger each at the schematic's width. The filter resistor (a snake of 14 segments of 32.5 µm) and the two MIM units stand beside them on the lower channel. FILT runs on that channel's top track next to VSS, with RESET on the far side, and never enters the p row's strip channel, where VDD, RESET and NRST run. It carries 107 fF, of which about 91 fF belong to the MIM units and 16 fF to the wiring, with 1.1 fF to VDD, 0.8 fF to RESET and 0.15 fF to NRST (`signoff extract signoff/deglitch.toml`). The cell is 2,805 µm².

### Hold-off

`layout/holdoff.tcl` stacks, from the bottom, the three resistors, the nfets, the pfets and the MIM capacitors. The resistors are snakes turned over, with their ends on the channel above them, so that no spine crosses a resistor body. The detector (xmd1) and the read gate's two nfets (xmr1, xmr2) stand side by side in one orientation between dummies. DET, RS, X and XB each run on a spine of their own near the left edge, the tracks of X and XB no longer than 5.4 µm, and X carries 13.9 fF of wiring, 3.48 fF of it to VDD, which helps its MIM lift X in a fast power-up (`signoff extract signoff/holdoff.toml`). The MIM row holds, in order, the capacitors of X, XB and DET and the 30 by 30 µm reservoir. The cell is 9,344 µm².

`make layout-plot` draws `doc/CELL_layout.png` for every drawn cell with a Python that has the klayout module (`PYTHON_EXE`).

## Trim

`shovane/trim.py` is the production procedure. It takes the falling trip at two codes, fits the reciprocal of the trip against the code and returns the code nearest 1.620 V, or refuses with a reason.

```
python3 -m shovane.trim 8 1.582 24 1.662
```

## Running

The project needs ngspice, Magic, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy, SciPy, Matplotlib and pytest, and the `signoff` command, which runs the benches at every corner and judges each row against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. There are five configurations: `signoff/shovane.toml` judges the whole macro's rows on the five extracted blocks, and `signoff/comparator.toml`, `signoff/taps.toml` (divider and refdiv), `signoff/deglitch.toml` and `signoff/holdoff.toml` judge each drawn block alone (DRC, LVS and its own row on its extracted netlist).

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
- `doc/comparator_layout.png`, `doc/divider_layout.png`, `doc/refdiv_layout.png`, `doc/deglitch_layout.png` and `doc/holdoff_layout.png` are plots of the drawn cells.
- `doc/trip_temperature.png` shows the trimmed falling trip against temperature, from the model and from the whole macro.
- `doc/trip_code.png` shows the falling trip against the TRIM code at 27 °C, from the model with the macro's readings at codes 8 and 24.
- `doc/response.png` shows VDD, OK and NRST through the 100 ns dip and the step to 1.55 V.
- `doc/function_tt.png` shows the function testbench at tt (`make sim`).
- `doc/glitch_immunity.png` shows the longest dip from 1.70 V that leaves NRST high, against the dip's depth (`make glitch`).
- `doc/hysteresis_code.png` shows the hysteresis against the TRIM code (`make hyst-codes`).
- `signoff/pending` lists every row that is not met yet, with its figure and what was tried, and the parts not built yet.
