# Shovane datasheet

Shovane is a brown-out and power-on-reset macro for the 1.8 V core rail on SKY130. It runs from the rail that it watches and holds NRST low while VDD is below its falling trip of 1.620 V. The trip is trimmed once at 27 °C with a 5-bit code and holds within ±20 mV from -40 to 125 °C. The hysteresis above it is 30 to 50 mV.

A res_high_po divider taps VDD through a 32-step trim ladder and a five-level nfet tree (SENSE). A second divider of the same resistor unit takes 0.75 of the 0.9 V reference (REFLO, about 0.672 V), and carries a replica of the ladder and tree on the same code, so REFLO's impedance follows SENSE's. The comparator is op-amp-less and digital-based. An NMOS summer adds a common-mode correction (VCMP) to both inputs, two buffers of CMOS gates whose first gates are replica-biased to switch at REFLO form a differential stage, and a latch gives OK. An RC deglitch filter (0.42 MΩ res_high_po on a 1.9 pF MIM capacitor) and a Schmitt trigger drive NRST, and a hold-off on two nfet thresholds keeps NRST low at supplies too low for the comparator.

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

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | monitored rail and the macro's supply |
| VSS | ground | |
| REF | input | 0.9 V reference, through 10 kΩ |
| TRIM4 to TRIM0 | input | trim code, static CMOS levels referred to VDD, TRIM4 is the MSB, code 16 is the default |
| NRST | output | reset, asserted low, push-pull |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD, function | 0 | 1.8 | 1.98 | V |
| VDD, trip specified | 1.5 | | 1.98 | V |
| Temperature | -40 | | 125 | °C |
| REF source | | 0.9 | | V, through 10 kΩ |
| NRST load | | 1 | | pF |

The sign-off corners are tt (1.80 V, 27 °C), ss_cold (ss devices, 1.62 V, -40 °C, high resistors and capacitors) and ff_hot (ff devices, 1.98 V, 125 °C, low resistors and capacitors).

## Trim procedure

The trip rises by about 5 mV per code, and the reciprocal of the trip is linear in the code, because the tap ratio is. The production procedure (`shovane/trim.py`) reads the falling trip at two codes and returns the code whose predicted trip is nearest 1.620 V. The tester's flow at 27 °C is:

1. Set TRIM to 8, bring VDD to about 1.75 V and wait until NRST is high.
2. Lower VDD at no more than 20 mV/µs to about 20 mV above the expected trip, then ramp it down at 0.25 mV/µs and read VDD where NRST falls.
3. Repeat at code 24.
4. Run `python3 -m shovane.trim 8 V8 24 V24`, which prints the code, or `refused:` with the reason and exits with 2.
5. Strap or fuse TRIM to the code.

The trim testbench reads the trip at OK, the comparator's output. NRST follows OK through the deglitch filter after 0.74 to 1.15 µs (`deglitch_tb` at ff_hot and ss_cold, schematic), so at 0.25 mV/µs a reading of NRST is up to 0.3 mV lower than the trip at OK. The approach in step 2 is slow because a fall of about 100 mV/µs that stops within a few mV above the trip can reset the latch.

The procedure refuses, with a reason:

- a missing, non-numeric or non-finite reading, or a code that is not a whole number;
- a code outside 0 to 31, or both readings at the same code;
- a trip outside 1.45 to 1.80 V;
- a trip that falls as the code rises (non-monotonic readings);
- a step more than 30% off 5 mV per code;
- a target that needs a code outside 0 to 31.

## Electrical characteristics

Every figure below comes from `signoff run signoff/shovane.toml`, run by `make test` on this tree, unless the Run column names another command. In those testbenches each of the five blocks is the netlist extracted from its layout (capacitance only), and the top level that wires them is a schematic with estimated wire loads, which is what "extracted blocks" means in the Source column. The trip, hysteresis, trim and model testbenches sweep VDD themselves, and the trim and model testbenches set their own temperatures (-40, 27 and 125 °C) at each corner's process.

| Row | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| trimmed trip, worst of -40, 27, 125 °C | ±20 mV | 2.90 | 2.69 | 3.39 | extracted blocks | `trim` |
| code chosen by the production trim | | 15 | 15 | 15 | extracted blocks | `trim` |
| untrimmed trip at code 16, mean ± 3σ | ±40 mV (stretch) | -20.4 to +24.3 (30 samples) | -17.9 to +22.9 (100 samples) | -23.7 to +33.2 (100 samples) | extracted blocks | `untrimmed`, ss_cold and ff_hot by `signoff sim signoff/shovane.toml untrimmed --corner tt,ss_cold,ff_hot --samples 100` |
| comparator offset σ (30 samples) | ≤ 4 mV | 3.22 | 2.61 | 3.80 | extracted core alone | `offset` in `signoff/comparator.toml`, ss_cold and ff_hot by `signoff sim signoff/comparator.toml offset --corner ss_cold,ff_hot --samples 30` |
| highest NRST from 1.0 V to the rising trip, 100 µs ramp | ≤ 0.2 V | 4.6e-6 | 3.8e-6 | 5.0e-6 | extracted blocks | `ramp` |
| hysteresis | 30 to 50 mV | 38.6 | 35.6 | 43.3 | extracted blocks | `hyst` |
| NRST delay after a step from 1.70 to 1.55 V | ≤ 3 µs | 1.76 | 2.55 | 1.47 | extracted blocks | `response` |
| lowest NRST through a 100 ns dip to 1.50 V | ≥ 1.2 V | 1.500 | 1.500 | 1.499 | extracted blocks | `response` |
| lowest NRST through a 0.35 µs dip from 1.70 to 1.50 V, code 16 | ≥ 1.2 V | 1.499 | 1.500 | 1.499 | extracted blocks | `glitch` |
| time OK spends below VDD/2 in that dip | ≥ 0.1 µs at tt and ff_hot | 0.40 | 0.00 | 0.56 | extracted blocks | `glitch` (ss_cold not judged, because the dip is shorter than the comparator's delay there) |
| supply current at 1.8 V, at the corner's temperature | ≤ 20 µA | 5.10 | 2.92 | 9.19 | extracted blocks | `current`, ss_cold and ff_hot by `signoff sim signoff/shovane.toml current --corner ss_cold,ff_hot` |
| model against transistors, trimmed trip | ≤ 5 mV | 0.013 | 0.022 | 0.031 | model and extracted blocks | `model` |
| code chosen by the production trim on the model | | 15 | 15 | 15 | model | `model` |
| function checkpoints wrong | 0 | 0 | 0 | 0 | extracted blocks | `function` |
| common-mode loop phase margin at 1.5 / 1.98 V | ≥ 45° | 60.2 / 112 | 62.4 / 154 | 60.1 / 96.3 | extracted core alone | `cmfb` |
| VCMP settled after a 1 µs power-up | ≤ 5 µs | 4.08 | 1.83 | 2.40 | extracted blocks | `startup` |
| summer loading drift, codes 0, 16, 31 | ≤ 2 mV | 0.11 | 0.12 | 0.10 | extracted blocks | `loading` |
| summer loading drift with 12 mV offset, code 8 | ≤ 2 mV | 0.47 | 0.36 | 0.59 | extracted blocks | `loading` |
| deep brown-out checkpoints wrong, 100 ns falls | 0 | 0 | 0 | 0 | extracted blocks | `deepdrop` |
| deep brown-out checkpoints wrong, falls of 1, 2 and 5 µs | 0 | 0 | 0 | 0 | extracted blocks | `deepfall` |
| longest time from VDD at its low level to NRST under 0.2 V, falls of 1, 2 and 5 µs | | 1.21 µs | 0.19 µs | 0.79 µs | extracted blocks | `deepfall` |
| highest NRST from 1.0 V to the rising trip, after 5 µs at 0.6 V | ≤ 0.2 V | 1.8e-5 | 1.8e-5 | 1.6e-5 | extracted blocks | `deepfall` |
| summer-alive falls, slow ramp down | ≤ 1.5 V | 1.371 | 1.366 | 1.346 | extracted blocks | `bias` |
| summer-alive above HOLD's fall | ≥ 0 V | 0.264 | 0.223 | 0.370 | extracted blocks | `bias` |
| highest NRST, 1 µs power-up | ≤ 0.2 V | 2.1e-5 | 6.7e-3 | 2.0e-5 | extracted blocks | `ramp_fast` |
| highest NRST, 1 ms power-up | ≤ 0.2 V | 3.5e-6 | 3.1e-6 | 4.0e-6 | extracted blocks | `ramp_slow` |
| highest NRST, REF absent until 60 µs | ≤ 0.2 V | 5.9e-6 | 6.4e-6 | 4.9e-6 | extracted blocks | `reflate` |
| OK edges on each slope of the hysteresis triangle | ≤ 1 | 1 | 1 | 1 | extracted blocks | `hyst` |
| trip jitter at VDD, rms, 27 °C (estimate) | | 0.96 | 0.93 | 0.98 | model (`.noise`, extracted blocks) | `model` |
| divider and refdiv trip drift, -40 to 125 °C, code 16 | ≤ 2 mV | 0.53 | 0.47 | 0.62 | extracted divider and refdiv | `taps` in `signoff/taps.toml` |
| longest OK low pulse that leaves NRST above 0.9 VDD, 1 pF | ≥ 0.6 µs | 0.93 | 1.10 | 0.85 | extracted deglitch | `deglitch` in `signoff/deglitch.toml` |
| VDD where HOLD falls, 1 V/ms rising ramp | 0.7 to 1.5 V | 1.312 | 1.396 | 1.193 | extracted holdoff | `holdoff` in `signoff/holdoff.toml` |
| cell areas: comparator, divider, refdiv, deglitch, holdoff | | 86,297, 25,515, 39,933, 2,805 and 9,344 µm² | | | layout | `signoff run` of each block's configuration |

The offset, untrimmed-trip and supply-current rows are judged at tt alone, as the specification asks, and their figures at ss_cold and ff_hot come from the runs named in the table, which judge nothing. HOLD falls at 1.11, 1.14 and 0.98 V on a slow ramp down (`bias`). Every drawn block has no DRC error and matches its schematic in LVS (`signoff run` of `signoff/comparator.toml`, `signoff/taps.toml`, `signoff/deglitch.toml` and `signoff/holdoff.toml`, each SIGNOFF PASS). The top level is not drawn yet, so the areas are those of the blocks alone, 163,894 µm² in all.

## Brown-out

The comparator decides down to about 1.37 V, where summer-alive resets the latch, and the hold-off takes over below HOLD's falling threshold. The hold-off's detector is static, so on a slow fall it asserts HOLD at that threshold. Its reservoir (RV, 1 MΩ on 1.8 pF) follows VDD about three times more slowly than DET, so through a faster fall the pfet between them is driven well past its threshold and sets HOLD as soon as the read gate lets go.

Two testbenches take VDD from 1.8 V to 1.3, 1.1, 0.9 and 0.7 V, hold each level for 20 µs and return in 1 µs, with 1 pF on NRST at code 16. `deepdrop` makes each fall in 100 ns, and `deepfall` makes each in 1, 2 and 5 µs. At every level NRST must be under 0.2 V about 10 and 19 µs after VDD reaches it, and above 1.44 V 38 µs after VDD is back at 1.8 V. `deepfall` then takes VDD to 0.6 V in 1 µs, holds it for 5 µs and brings it back in 1 µs, and its highest NRST from 1.0 V up to the rising trip is judged against 0.2 V, as in the power-up rows.

| `deepfall`, extracted blocks | tt | ss_cold | ff_hot | ss, -40 °C, low passives |
|---|---|---|---|---|
| checkpoints wrong | 0 | 0 | 0 | 0 |
| longest time from VDD at its low level to NRST under 0.2 V | 1.21 µs | 0.19 µs | 0.79 µs | 0.22 µs |
| highest NRST on the return from 0.6 V | 1.8e-5 V | 1.8e-5 V | 1.6e-5 V | 1.8e-5 V |

The last column is a crossing corner outside the sign-off corners (`signoff sim` of `deepfall` with that corner of `benches/crossings.toml` added to `signoff/shovane.toml`), and the other three come from `signoff run`. The time counts as zero where NRST is under 0.2 V before VDD reaches its level.

## Trip model

The model (`shovane/model.py`) gives the falling trip at a code and a temperature from block figures taken at the same corner:

V_trip(code, T) = [k_ref(T) · V_REF · (1 - δ_src(T)) - V_os(T) - V_load(T)] / k_div(code, T)

| Term | Testbench deck, written by `benches/model.py` | tt, 27 °C |
|---|---|---|
| k_div | divider alone at 1.62 V, SENSE / VDD at every code at -40, 27 and 125 °C | 0.41483 at code 16 |
| k_ref, δ_src | refdiv behind the 10 kΩ source, REFLO over the REF pin, and the drop across the source | 0.7500, 0.43% |
| R_th | SENSE's and REFLO's Thevenin resistance at code 16, from a 1 Hz probe in the divider and refdiv decks | 573 kΩ each |
| V_os | comparator alone, each input behind its tap's R_th, the sources' REFLO - SENSE where OK falls on a 0.10 mV/µs ramp (the macro's trip ramp seen at SENSE), less V_load | -1.12 mV |
| V_load | the same run, the pins' difference less the sources' 1 µs before OK falls | -0.16 mV |

Between the three temperatures each term is interpolated by the parabola through them. The `model` testbench runs the production trim on the model's trips at codes 8 and 24 at 27 °C, simulates the whole macro at the model's code at -40, 27 and 125 °C, and prints the worst difference. The summer draws the input difference through its arms, so at the trip each tap carries a current set by the comparator's own offset, and the loading is about 0.145 of the offset. The model therefore reads the offset and the loading on one comparator driven through the taps' resistances. Where it read them apart, with the inputs stiff and the loading at zero input difference, it sat 0.28 to 0.51 mV under the transistors. Read together they agree with the transistors within 0.038, 0.045 and 0.026 mV at tt, ss_cold and ff_hot.

The trip jitter is an estimate, because ngspice's transient devices make no noise. The `model` testbench runs `.noise` on the comparator with the divider and refdiv at the model's trip and code, refers the noise at P's first-gate output to SENSE, integrates it from 1 kHz to the comparator's band edge (where the gain from SENSE falls 3 dB below its low-frequency value) and refers it to VDD. It reads 0.96, 0.93 and 0.98 mV rms at tt, ss_cold and ff_hot. The kit's res_high_po makes its thermal noise in `.noise` in the models that the testbenches include (the combined continuous set), so the estimate holds the taps' noise. The testbench takes each tap's 4kTR from its simulated resistance, compares it with the tap's own `.noise` density at 1 kHz, and adds any part that is missing, white over the same band (0.013 mV). The taps' whole 4kTR over the band is 0.25 to 0.27 mV rms at VDD. The kT/C floor of the summed node that P reads (223 fF from an AC probe at 100 MHz, doubled at SENSE by the summer and referred to VDD) is 0.66 mV rms, and the testbench fails if its estimate falls under half of that floor. The budget's 3 mV at 3σ holds.

## Trim yield

`make yield` (outside CI) runs the `model` testbench at each corner, runs the model's block decks on 100 fixed-seed mismatch samples at each corner (`benches/yield.toml`), and draws 1,000 parts whose terms spread with the samples' covariance, so the offsets at the three temperatures of one part move together. Each part is trimmed with the production procedure from its trips at codes 8 and 24 at 27 °C, and its worst trip error at -40, 27 and 125 °C is judged. With jitter, each reading and each judged trip carries a draw of the jitter estimate.

| `make yield`, 100 samples, 1,000 parts, seed 1 | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator offset σ at 27 °C in the samples, inputs behind the taps' R_th | 3.00 mV | 2.86 mV | 3.15 mV |
| its change from 27 to -40 °C and to 125 °C, σ | 0.54, 0.45 mV | 0.57, 0.49 mV | 0.51, 0.43 mV |
| untrimmed trip at code 16, σ at VDD in the samples, at the corner's temperature | 8.33 mV (27 °C) | 6.76 mV (-40 °C) | 9.68 mV (125 °C) |
| its terms alone: k_div, reference, V_os, V_load | 0.67, 0.38, 7.24, 1.05 mV | 0.67, 0.38, 5.85, 0.86 mV | 0.67, 0.38, 8.51, 1.12 mV |
| the same σ on the whole macro (`untrimmed` testbench, 100 samples, extracted blocks) | 8.30 mV | 6.81 mV | 9.48 mV |
| trimmed trip, worst of three temperatures, 99.7th percentile, static | 6.09 mV | 5.95 mV | 6.10 mV |
| the same with jitter | 8.11 mV | 7.42 mV | 7.59 mV |
| largest of 1,000 parts, with jitter | 8.97 mV | 9.65 mV | 8.65 mV |
| refused by the trim | 0 | 0 | 0 |
| yield within ±20 mV, with jitter | 100.0% | 100.0% | 100.0% |
| yield within ±10 mV, with jitter | 100.0% | 100.0% | 100.0% |

The offset figures are the spread of the 100 samples of the comparator deck, from their logs. The whole-macro row comes from `signoff sim signoff/shovane.toml untrimmed --corner tt,ss_cold,ff_hot --samples 100`, which judges nothing. Every other figure is printed by `make yield` (`build/yield/report.txt`). The model's untrimmed σ is 0.4% over, 0.7% under and 2.1% over the macro's at tt, ss_cold and ff_hot. The terms do not add in squares (their root sum square is 7.35, 5.96 and 8.62 mV), because V_os and V_load move together: the summer draws the offset through the taps, so V_load is about 0.145 of V_os. The divider's and refdiv's own resistor mismatch is the small k_div and reference share, which the narrower unit (w=0.69 against w=1) raised from 0.49 and 0.23 mV.

Before the divider, refdiv, deglitch filter and hold-off were drawn, at 30 samples each, the model read 7.63, 6.32 and 8.81 mV and the macro 9.43, 7.56 and 11.0 mV, 19%, 16% and 20% apart. Thirty samples give each σ to about ±13%. The macro's seeds go by sample number, so its first 30 of 100 samples are the 30 of that run, and over 100 samples the two came within 3.4% of each other, as they do here. The gap at 30 samples is the scatter of two small sample sets, not a missing term (`doc/failures.md`). Trim removes the constant part of every term, and only the change over temperature reaches the trimmed trip.

The block decks draw their own mismatch, so the divider's and refdiv's samples are not the comparator's, which is right, because these are separate devices. The loading is read on the same comparator as the offset. Most of the loading that follows the offset is removed by trim, because the `loading` testbench shows that with 12 mV of offset it changes by at most 0.6 mV at VDD between -40 and 125 °C.

## Transient immunity

A dip must outlast the comparator's delay to move OK, and OK then stays low after VDD returns until the common-mode loop lifts N, so the filter sees more than the dip itself. `make glitch` (outside CI) finds the longest dip from 1.70 V that leaves NRST above 1.2 V, at code 16 with 10 ns edges, by bisection to 20 ns. The width is the time at the dip's minimum. The five depths of one bisection step share one run, 20 µs apart, and the run checks that OK and NRST are high again before each dip. Every figure is from the whole macro with every block extracted.

| Dip to | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1.60 V | 1.54 µs | 2.28 µs | 1.26 µs |
| 1.55 V | 0.78 µs | 1.16 µs | 0.64 µs |
| 1.50 V | 0.54 µs | 0.80 µs | 0.42 µs |
| 1.40 V | 0.30 µs | 0.44 µs | 0.28 µs |
| 1.30 V | 0.16 µs | 0.26 µs | 0.20 µs |

Below about 1.37 V summer-alive resets the latch at once, so the tolerated width falls to 0.16 to 0.26 µs at 1.30 V. The `glitch` row's 0.35 µs dip to 1.50 V lies 0.07 µs under the shortest of these widths (ff_hot).

![Longest tolerated dip against its depth](glitch_immunity.png)

## Hysteresis over the trim range

`make hyst-codes` (outside CI) runs the `hyst` testbench's triangle at codes 0, 8, 16, 24 and 31, each moved onto its code's falling trip as the production fit predicts it from codes 8 and 24. The hysteresis stays within 30 to 50 mV at every code and corner, and grows with the code by about 0.25 mV a step, because the segment is fixed while the tap ratio moves. OK makes one edge on each slope everywhere. At code 16 the figures are within 0.02 mV of the `hysteresis` row's. Every figure is from the whole macro with every block extracted.

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 34.7 mV | 31.8 mV | 39.2 mV |
| 8 | 36.6 mV | 33.6 mV | 41.2 mV |
| 16 | 38.6 mV | 35.6 mV | 43.4 mV |
| 24 | 40.6 mV | 37.6 mV | 45.4 mV |
| 31 | 42.4 mV | 39.4 mV | 47.2 mV |

![Hysteresis against the TRIM code](hysteresis_code.png)

## Plots

The plots are drawn by `make plots` from the run folders of a `signoff sim` or `signoff run` of the `model`, `trim` and `response` testbenches, and by `make sim` for the function testbench.

![Trimmed trip against temperature, model and whole macro](trip_temperature.png)

![Falling trip against the TRIM code at 27 °C](trip_code.png)

![Power-up, brown-out, recovery, dip and power-down at tt](function_tt.png)

![Response to the 100 ns dip and to the step to 1.55 V](response.png)

![Comparator core layout](comparator_layout.png)

![Divider layout](divider_layout.png) ![Refdiv layout](refdiv_layout.png) ![Hold-off layout](holdoff_layout.png)

![Deglitch filter layout](deglitch_layout.png)

## Known limitations

- The response reads 2.55 µs at ss_cold against the 3 µs limit. The filter's resistor and MIM capacitor spread together, so its delay at ss_cold is 1.8 times its shortest rejection (0.63 µs at ss, -40 °C with low passives, `deglitch_tb` on the schematic, `doc/crossings.md`), and a shorter response needs a faster comparator at ss_cold (`doc/failures.md`).
- With every block extracted, VCMP settles 4.08 µs after a 1 µs power-up at tt, against 3.83 µs with the divider and refdiv as schematics. The limit is 5 µs (`doc/failures.md`).
- A fall of about 100 mV/µs that ends within a few mV above the trip can reset the latch, because it pulls both summed nodes down together. NRST follows only if OK stays low for longer than the filter rejects.
- At ss, -40 °C with low resistors and capacitors, a crossing corner outside the sign-off corners, VCMP settles 8.7 µs after a 1 µs power-up, against 5 µs at the sign-off corners (`signoff sim` of `startup` with that corner of `benches/crossings.toml` added to `signoff/shovane.toml`, extracted blocks). READY's timer is a MIM capacitor and follows the capacitor corner, while the first gates it waits for do not. NRST stays low meanwhile: the `ramp_fast` testbench at the same crossing corner reads a highest NRST of 6.1e-3 V up to the rising trip (`signoff sim` of `ramp_fast` there, extracted blocks), so the cost is a later first decision, not a false release.
