Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it from
the PDK's model cards without circuit simulation. A second reading of the plan, also without
simulation, added four cases (R1 to R4). After the first transistor build missed ten rows,
mostly at ss_cold, the plan was read again against that build, which added findings 11 to 17
and moved REFLO to 0.75 of REF. Drawing the comparator core added findings L1 to L4, and drawing the other blocks L5 to L8. A review
of the macro with its core drawn added findings 18 to 22 and 25. Its finding 23
concerns the compaction of the core and enters this table with the work that covers it.
Findings 24 and 26 were covered by drawing the divider, refdiv, deglitch filter and hold-off.
Every finding below names the row, testbench or run of a configuration in ``signoff/`` that
covers it. Figures quoted in findings 24 and 26 come from the whole ``signoff run`` on this
tree, with every block extracted from its layout. Those quoted in the other findings come from
the runs on the tree where each was covered, with the comparator core extracted and the other
blocks as schematics, except where a probed copy of a testbench deck is named. Rows that are
not met yet are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A plain skewed first gate at 0.3 V sits in subthreshold and moves about 0.26 V over
       -40 to 125 °C. VCMP must move twice that, reaching 0 V at ff_hot and leaving the
       headroom at ss_cold.
     - high
     - The first gates are current-starved from a replica nfet whose gate follows REFLO
       (0.672 V), so their threshold follows REFLO. The trim testbench prints VCMP within 4
       mV of REFLO at -40, 27 and 125 °C.
     - rows ``trip`` (-40, 27 and 125 °C at every corner), ``function``, ``loading``
   * - 2
     - The VCMP loop carried the whole gain of both gates. Stable at 45° it slewed only a
       few mV/ms, and a bang-bang pump would limit-cycle near balance at ss_cold.
     - high
     - The loop is linear, driven by unit copies of the first gates' diode currents, with
       the MOS capacitor as its dominant pole. Phase margin 60.1 to 154° over the corners at
       1.5 and 1.98 V. VCMP is precharged rather than slewed at start-up (finding 15).
     - rows ``cmfb_stability`` (VDD 1.5 and 1.98 V), ``cmfb_startup``, ``response``
   * - 3
     - The 32-unit trim ladder makes SENSE's Thevenin impedance swing with the code, which
       turns the summer current drift into trip drift at the end codes.
     - high
     - refdiv carries a replica of the ladder with an identical tree on the same code, and
       the two impedances agree within 0.66 kΩ at all 32 codes (``divider_tb``, schematic). The loading
       drift is 0.10 to 0.12 mV.
     - row ``loading`` at codes 0, 16 and 31, each at its own trip
   * - 4
     - A hold-off stack with a pfet sits near 1.6 V at tt, and any threshold stack spreads
       more than 0.5 V over temperature. At ss_cold HOLD would assert NRST in the 1.50 V
       dip.
     - high
     - Hold-off on nfet thresholds only, with about 0.2 V of hysteresis. HOLD falls at 0.98
       to 1.13 V on a slow ramp down (``bias`` testbench).
     - rows ``reset_hold`` (the ``ramp`` testbench prints V_HO), ``dip``, ``function``,
       ``alive_above_hold``
   * - 5
     - After a rejected dip the hysteresis switch engaged, so the comparator recovered with
       only a few mV of overdrive and NRST asserted at ff_hot.
     - high
     - The hysteresis switch follows RESET, the Schmitt trigger output, so a rejected dip
       never engages it. τ is 0.91 µs at tt (finding 19).
     - row ``dip`` at every corner
   * - 6
     - A 150 mV supply step couples through the summer gates into both summer nodes and
       VCMP, and a slow summer adds its recovery to the response.
     - medium
     - The summer gates follow VDD through a low-pass of about 3 µs, and the divider has a
       speed-up capacitor across its upper string so SENSE follows the step. Response 1.45
       to 2.54 µs.
     - row ``response`` at every corner
   * - 7
     - The trim range covered an offset σ of 3 mV but the offset row allows 4 mV, and code
       16 ignored the drop across the 10 kΩ source.
     - medium
     - Gain to VDD is 2.41, code 16 is centred with the 10 kΩ drop counted (1.6200 V at tt on the schematic before the layout),
       and units are 1 µm wide. The untrimmed trip stays within -25.9 to +30.7 mV at 3σ at tt.
     - rows ``trip``, ``untrimmed_stretch``. The trim procedure's tests refuse a result
       outside 0 to 31 (``tests/test_trim.py``).
   * - 8
     - The trimmed budget left out the trip jitter and the summer mismatch times the VCMP
       drift.
     - medium
     - Both terms are in the budget. The jitter is a model estimate from ``.noise``, 0.93 to
       0.98 mV rms at VDD, under the 1 mV (3σ of 3 mV) that the budget allows.
     - row ``model`` (jitter printed by the ``model`` testbench, labelled an estimate in the
       datasheet), ``make yield``
   * - 9
     - An nfet MOS capacitor at 0.3 V is depleted, and a pfet one in a well on VSS depletes
       below about 0.2 V.
     - low
     - pfet MOS capacitor in accumulation, with VCMP near 0.63 to 0.68 V at every corner.
     - rows ``cmfb_stability`` and ``cmfb_startup`` at ff_hot
   * - 10
     - The CI estimate came to about 26 minutes for 100 runs of up to 2 minutes.
     - low
     - Faults aim at short testbenches, and the cost of every testbench is held down by its
       step limit and ramp length. CI prints each testbench's longest run and fails on none.
     - the CI log's time for each configuration
   * - R1
     - A drop from 1.8 to 0.9 V in 100 ns lands below the comparator's working range but
       above HOLD's falling threshold. The latch keeps OK high and NRST stays up.
     - high
     - The hold-off's reservoir node asserts HOLD on any fast drop, and summer-alive resets
       the latch below about 1.35 to 1.37 V (finding 14). Met at every corner.
     - row ``brownout_deep`` (``deepdrop`` testbench)
   * - R2
     - The summer pulls VCMP towards the inputs, so N rests at a mid level. If the latch
       reads that level as undecided, a brown-out is never latched, and a slow pump leaves
       no time in the response budget.
     - high
     - The latch is reset by P low alone (finding 13), so a brown-out waits for no loop. P
       falls 0.70 to 1.29 µs after the step, OK 0.70 to 1.39 µs.
     - rows ``response``, ``function``, ``offset`` (30 mismatch samples)
   * - R3
     - With 12 mV of offset the two summer currents differ by offset/2R, which flows through
       the whole Thevenin impedance of SENSE and drifts with temperature.
     - medium
     - The impedances of SENSE and REFLO are matched at every code, and the drift with 12 mV
       forced either way at code 8 is 0.36 to 0.59 mV.
     - rows ``loading`` and ``loading_offset`` (12 mV of offset either way, code 8)
   * - R4
     - The reset hold window closed when OK rose, so a false release hidden by the filter
       delay would pass.
     - medium
     - The ``ramp`` testbenches follow the power-up with a brown-out and a slow ramp back
       up, which gives the rising trip at the same corner and code, and the window ends
       there whatever OK did.
     - rows ``reset_hold``, ``ramp_fast``, ``ramp_slow``
   * - 11
     - The replica nfet on REFLO at 0.45 V is 0.17 V under its threshold at ss, -40 °C, so
       every bias and pump current spreads about 225 times over the corners.
     - high
     - REFLO moved to 0.75 of REF and the replica rebuilt as a long w=3 l=10 device. Its
       current (now two halves of w=1.5 l=9.2, finding L2) is 0.29, 0.71 and 1.27 µA at
       ss_cold, tt and ff_hot, a spread of 4.4.
     - ``replica_tb`` testbench at each corner (``benches/blocks.toml``, schematic), rows
       ``cmfb_stability``, ``cmfb_startup``, ``response``, ``reset_hold``, ``function``,
       ``hysteresis``
   * - 12
     - The loading bench held VDD at 1.62 V at codes 0 and 31, whose trips are near 1.54 and
       1.70 V, where the comparator is decided and VCMP rests anywhere.
     - medium
     - The loading testbench finds each code's own trip from the unloaded copies and holds
       VDD there.
     - row ``loading``
   * - 13
     - A falling step moves only SUMP, so both buffers read low after a step to 1.55 V, and
       a reset that needs N high waits for VCMP.
     - high
     - The latch is reset by P low alone (or HOLD, summer-alive low or bias-ready low) and
       set only by P high, N low and the enables. A 100 ns dip moves SUMP by only 5 mV of its
       10 mV margin behind the summer arms, so OK does not move (probed copy of the dip at tt,
       schematic), and the deglitch capacitor fault is caught by the ``glitch`` row instead
       (finding 20).
     - rows ``response``, ``dip``, ``glitch``
   * - 14
     - Every nfet that passes 0.672 V with its gate on VDD stops below about 1.25 to 1.43 V,
       while HOLD falls near 1 V. A fast drop to 1.3 V at ss_cold froze the summed nodes
       with the latch set.
     - high
     - Summer-alive (a summer replica on VDD against a pfet unit) resets the latch and
       precharges VCMP. It falls at 1.35 to 1.37 V, 0.24 to 0.37 V above HOLD.
     - rows ``brownout_deep``, ``alive_below_dip``, ``alive_above_hold``
   * - 15
     - HOLD cannot preset VCMP to 0.672 V, because VDD is under V_HO while HOLD is high.
     - medium
     - VCMP is precharged from an eight-replica diode copy of REFLO while bias-ready or
       summer-alive is low. A start-up pull-down brings PBIAS down after a fast power-up,
       and bias-ready follows once the mirror works. VCMP settles in 1.96 to 3.89 µs.
     - row ``cmfb_startup`` at every corner
   * - 16
     - The jitter budget sat under the kT/C floor of the two summed nodes.
     - low
     - Jitter budgeted at 3 mV (3σ). The ``model`` testbench integrates the ``.noise`` of the
       comparator and both dividers over the comparator's band and fails if the estimate falls
       under half the kT/C floor of P's summed node (223 fF, 0.66 mV rms at VDD). It reads
       0.93 to 0.98 mV rms.
     - row ``model`` (``model`` testbench at every corner), stretch row ``trip_stretch``
   * - 17
     - The hysteresis switch follows RESET, so for about a microsecond after its first
       decision the comparator has no hysteresis, and OK toggled on a slow ramp at ff_hot.
     - medium
     - One nfet unit more on P's sink while OK is low gave 9 to 17 mV of fast hysteresis at
       VDD in the schematic before the layout. Its switch sits on the unit's drain side, because on the source side its gate
       kick made OK toggle 293 times on one slope. OK makes one edge a slope at every
       corner.
     - rows ``hyst_edges``, ``hysteresis``
   * - L1
     - The extracted core is one flat netlist, so the common-mode loop could no longer be
       opened between the cmfb output and the summer as the ``cmfb`` testbench did with the
       schematic's subcircuits.
     - medium
     - The loop closes outside the cell, from port VCMP to port VCMPIN, which the top level
       joins. The testbench opens it there with the whole extracted cell, and loads VCMP
       with a second cell's summer.
     - row ``cmfb_stability`` (VDD 1.5 and 1.98 V) on the extracted core
   * - L2
     - Common-centroid inputs need each input and the replica in two halves, and in this PDK
       two w=1.5 l=10 halves carry 8% less than one w=3 l=10 device, which moves every bias
       current. Fingered precharge devices carried 10% more.
     - medium
     - The halves are w=1.5 l=9.2 in the schematic and the layout, and every other device is
       drawn with the schematic's finger width.
     - rows ``offset`` (extracted, ``signoff/comparator.toml``), ``cmfb_startup``, ``trip``;
       LVS
   * - L3
     - Wiring on P, the second gate's output, adds directly to the response: 20 fF more on P
       cost 0.43 µs at ss_cold.
     - high
     - P's buffer and the hysteresis switch sit beside the second gates, P runs on the track
       next to its row, the sink mirror's units are w=0.5 l=4 and P's buffer is short.
       P carries 17 fF of extracted wiring.
     - row ``response`` at every corner on the extracted core
   * - L4
     - A gradient across the first-gate inputs or the summer arms is an offset that trim
       removes only at 27 °C.
     - medium
     - Inputs and replica in one common-centroid row with dummies at both ends, summer arms
       interleaved in ABBA order with dummies, paired nets on tracks of the same span with
       VCMPIN between the summed nodes.
     - row ``offset`` on the extracted core, LVS fault ``input_half_on_sumn``
   * - L5
     - The narrower divider unit halves the string's poly capacitance. A speed-up capacitor
       halved with it left SENSE behind a fast fall of VDD, so the ``glitch`` dip no longer
       took OK low at tt and the response rose to 2.68 µs at ss_cold (schematic taps).
     - high
     - The speed-up capacitor stays at 0.5 pF, above the string's own capacitance. With
       every block extracted the response reads 1.76, 2.55 and 1.47 µs, and OK stays low for
       0.40 and 0.56 µs in the ``glitch`` dip at tt and ff_hot.
     - rows ``response``, ``glitch_reaches_ok``, ``glitch``, ``dip``
   * - L6
     - SENSE and REFLO are nodes of several hundred kΩ, so coupling from VDD or a TRIM line
       moves the trip with every edge, and the trees' drawn junctions leak at 125 °C.
     - high
     - SENSE and REFLO run on the same path below the tree's last level, cross no VDD or
       TRIM line and keep 8 µm from the nearest TRIM track. Every switch has minimum source
       and drain. The taps drift 0.53, 0.47 and 0.62 mV over -40 to 125 °C at tt, ss_cold
       and ff_hot.
     - rows ``taps_drift`` (``signoff/taps.toml``), ``trip``, ``loading``
   * - L7
     - The extraction adds capacitance on FILT, the filter's 0.42 MΩ node, which lengthens
       the rejection and the delay alike.
     - medium
     - FILT runs on the filter's channel beside VSS and away from VDD, RESET and NRST, and
       carries 107 fF, about 16 fF of it wiring. The drawn filter rejects 0.93, 1.10 and
       0.85 µs, about 5% over its schematic, and the response keeps 0.45 µs to its limit.
     - rows ``deglitch_reject`` (``signoff/deglitch.toml``), ``response``
   * - L8
     - A planted fault that patches only the schematic of a drawn block no longer reaches the
       testbenches, which simulate the extraction, and fails LVS instead.
     - medium
     - The filter capacitor fault types its slip in the schematic and in the layout script
       drawn from it, and the discharge fault wires the filter's HOLD pin to VDD at the top
       level, which is still a schematic.
     - faults ``deglitch_cap_decimal`` (row ``glitch``) and ``deglitch_discharge_gate`` (row
       ``dip``)
   * - 18
     - ``cmfb_startup`` read 4.97 µs at ff_hot against 5 µs, where REFLO was still settling
       from the kick of a 1 µs power-up (0.730 V at 1 µs against 0.662 V at rest). Any
       capacitance that the drawn refdiv adds on REFLO would fail a locked row.
     - high
     - A string of 24 units from REF is switched onto REFLO for about 2 µs after a fast rise
       of VDD and draws nothing outside that window. READY's timer grew from 0.13 to 0.2 pF,
       so READY waits at ss_cold until the first gates have left VDD, and the precharge
       source went from w=32 to w=28. The project's target of 4.0 µs is met: 3.89, 1.96 and 2.39 µs
       at tt, ss_cold and ff_hot. The timer is a MIM capacitor, and at the crossing corner
       ss, -40 °C with low passives the testbench reads 8.79 µs (7.44 µs before), which is
       open (``doc/failures.md``).
     - row ``cmfb_startup`` at every corner; ``signoff sim`` of ``startup`` at the crossing
       corners of ``benches/crossings.toml``
   * - 19
     - ``response`` read 2.81 µs at ss_cold against 3 µs. P falls after 1.29 µs and the
       filter took 1.42 µs, because the filter's delay at ss_cold with high passives was 1.82
       times its rejection at ss with low passives. The drawn filter adds wiring on OK and
       FILT.
     - high
     - Not fixed within the specification. The filter's delay and its rejection are the same
       RC discharge, so their ratio is the spread of res_high_po times that of the MIM
       capacitor, 1.81 between ss_cold and ss with low passives. A pfet capacitor in
       accumulation cut it to 1.43 and the response to 2.33 µs, but the specification makes
       the filter a res_high_po and cap_mim_m3_1 RC, so it was withdrawn. The MIM filter is
       sized for the 0.6 µs rejection (0.42 MΩ on 1.9 pF), which rejects 0.87, 1.05 and
       0.75 µs at tt, ss_cold and ff_hot and 0.64 µs at the worst crossing (``deglitch_tb``,
       schematic). The response reads 1.75, 2.54 and 1.45 µs at tt, ss_cold and ff_hot, so the
       project's target of 2.4 µs is missed at ss_cold after three attempts
       (``doc/failures.md``). It would need a faster comparator at ss_cold.
     - row ``response`` at every corner, ``deglitch_tb`` at the corners and crossings
       (``make blocks``, ``make crossings``)
   * - 20
     - No row exercised the deglitch filter. The 100 ns dip never moves OK, so a filter
       capacitor typed a hundredfold too small passed every row.
     - medium
     - The ``glitch`` testbench dips from 1.70 to 1.50 V for 0.35 µs at code 16. OK stays
       low for 0.40 and 0.56 µs at tt and ff_hot with every block extracted, under the
       filter's rejection, and does not move at ss_cold, where the comparator took 1.29 µs.
       NRST stays at 1.499 V. The capacitor fault, now a tenfold slip in the length of both
       units in the schematic and the layout, takes NRST to 0 V at tt and ff_hot. ``make glitch`` gives the
       longest tolerated dip at five depths.
     - own rows ``glitch`` (every corner) and ``glitch_reaches_ok`` (tt and ff_hot), fault
       ``deglitch_cap_decimal``; ``make glitch``
   * - 21
     - The model's untrimmed σ at code 16 (6.1, 5.8 and 6.4 mV) was under the macro's (8.1,
       6.0 and 9.75 mV), so the trimmed-trip yield was optimistic. Its comparator deck drove
       the inputs stiffly, and its loading deck held SENSE equal to REFLO on another
       comparator, which also left the model 0.28 to 0.51 mV under the macro.
     - medium
     - The comparator deck drives each input through its tap's simulated Thevenin
       resistance and reads the offset and the loading on one comparator. The divider's and
       refdiv's resistor mismatch was already sampled (0.49 and 0.23 to 0.24 mV at VDD over
       100 samples). Over 100 samples the model's untrimmed σ at each corner's own
       temperature is 8.37, 6.81 and 9.72 mV against the macro's 8.66, 6.98 and 10.06 mV,
       2.4% to 3.4% under.
       At 30 samples each the two read 16% to 20% apart, within the scatter of 30 samples
       (about ±13% on each σ), so ``make yield`` draws on 100 samples. The model now agrees
       with the macro within 0.026 to 0.045 mV.
     - ``make yield``, the ``untrimmed`` testbench at every corner (30 and 100 samples), row
       ``model``
   * - 22
     - The hysteresis row is judged at the trimmed code only, while the segment is fixed and
       the tap ratio moves with the code.
     - low
     - ``make hyst-codes`` runs the ``hyst`` testbench's triangle on each code's own trip at
       codes 0, 8, 16, 24 and 31. The hysteresis stays within 30 to 50 mV at every code and
       corner, from 31.9 mV (code 0, ss_cold) to 47.2 mV (code 31, ff_hot).
     - ``make hyst-codes``, row ``hysteresis``
   * - 25
     - The kit's res_high_po model file sets ``isnoisy=0``, so the jitter estimate was
       thought to leave out the thermal noise of both taps, about 0.26 mV rms at VDD.
     - low
     - The models that the testbenches include (the kit's combined continuous set) make
       res_high_po noisy, and each tap's ``.noise`` density is within 0.2% of 4kTR of its
       simulated resistance. The ``model`` testbench checks each tap against its 4kTR and
       adds any missing part over the same band (0.013 mV), and prints the taps' whole
       share (0.25 to 0.27 mV).
     - row ``model`` (jitter estimate), ``make yield``
   * - 24
     - Only the comparator was drawn, so the wiring of the other blocks, the resistor arrays'
       parasitics and the trees' junction leakage at 125 °C were unchecked, and an integrator
       had no GDS of the macro.
     - high
     - Divider and refdiv (``layout/taps.tcl``, refdiv's replica ladder and tree drawn as
       copies of the divider's), the deglitch filter and the hold-off are drawn, each with its
       own configuration and row on its extraction. Every testbench of
       ``signoff/shovane.toml`` simulates all five extracted blocks, and every row holds. The
       taps drift 0.53, 0.47 and 0.62 mV, the filter rejects 0.93, 1.10 and 0.85 µs and HOLD
       falls at 1.312, 1.396 and 1.193 V at tt, ss_cold and ff_hot. The top level, its LEF and
       the ``macro_function`` row wait for the macro's drawing and stand in
       ``signoff/pending``.
     - rows ``taps_drift``, ``deglitch_reject``, ``holdoff_release``, every row of
       ``signoff/shovane.toml``; fault ``taps_tree_gates_exchanged`` (LVS)
   * - 26
     - The PDK's Magic generators draw res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 µm,
       and the divider's and refdiv's unit was w=1 µm, which cannot be drawn from them.
     - high
     - Every unit moved to w=0.69 l=25.9 (12.44 kΩ against 12.43 kΩ), which keeps every ratio
       and halves the unit's area and poly capacitance, at 0.84% body mismatch against 0.58%.
       Every row was rerun on the schematic before drawing. All held but
       ``glitch_reaches_ok``, because the speed-up capacitor had been halved with the poly
       capacitance, and it held again at 0.5 pF (``doc/failures.md``). The untrimmed trip at
       code 16 reads -20.4 to +24.3 mV with the taps drawn (30 samples, tt).
     - rows ``taps_drift``, ``trip``, ``untrimmed_stretch``, ``glitch_reaches_ok``
   * - 27
     - A fall from 1.8 to 0.7 V in 2 µs left NRST at 0.75 V 19 µs after VDD settled, at ss_cold.
     - high
     - Hold-off reservoir raised to 1.8 pF, with 0.2 pF on DET.
     - rows ``brownout_falls``, ``brownout_return``
