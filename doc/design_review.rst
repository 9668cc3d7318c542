Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it from
the PDK's model cards without circuit simulation. A second reading of the plan, also without
simulation, added four cases (R1 to R4), and each was then checked in simulation here. Every
finding below names the row, testbench or run of ``signoff/shovane.toml`` that covers it. Rows
that are not met yet are listed in ``signoff/pending`` with their figures. Figures quoted below
are from the schematic, in the whole ``signoff run``, except where a probed copy of a testbench
deck is named.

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
     - Inputs divided to 0.45 V. The first gates are current-starved from a replica nfet whose
       gate is on REFLO, so their threshold follows REFLO.
     - rows ``trip`` (-40, 27 and 125 °C at every corner), ``function``, ``loading``. The
       ``trim`` testbench prints VCMP at each temperature.
   * - 2
     - The VCMP loop carried the whole gain of both gates. Stable at 45° it slewed only a few
       mV/ms, and the bang-bang pump would limit-cycle near balance at ss_cold.
     - high
     - With the replica bias VCMP need not move after a supply step. HOLD presets VCMP to
       REFLO, so start-up needs no slewing.
     - rows ``cmfb_stability`` (VDD 1.5 and 1.98 V), ``cmfb_startup``, ``response``
   * - 3
     - The 32-unit trim ladder makes SENSE's Thevenin impedance swing by up to 80 kΩ with the code,
       which turns the summer current drift into 16 to 60 mV of trip drift at the end codes.
     - high
     - refdiv carries a replica of the ladder with an identical TG tree on the same code, so
       the two impedances track at every code. In the built comparator VCMP settles at REFLO,
       so SENSE carries the summer current. The series balance resistor was dropped and the
       divider unit cut to about 8.2 kΩ. The row is still missed and is listed in
       ``signoff/pending``.
     - row ``loading`` at codes 0, 16 and 31
   * - 4
     - A hold-off stack with a pfet sits near 1.6 V at tt, and any threshold stack spreads
       more than 0.5 V over temperature. At ss_cold HOLD would assert NRST in the 1.50 V dip.
     - high
     - Hold-off on nfet thresholds only, with at least 0.15 V of hysteresis. The latch,
       filter and driver hold the reset state from 0.7 V.
     - rows ``reset_hold`` (the ``ramp`` testbench prints V_HO), ``dip``, ``function``
   * - 5
     - After a rejected dip the hysteresis switch engaged, so the comparator recovered with
       only a few mV of overdrive and NRST asserted at ff_hot.
     - high
     - The hysteresis switch follows RESET, the Schmitt trigger output, so a rejected dip
       never engages it. τ raised to 1 µs.
     - row ``dip`` at every corner
   * - 6
     - A 150 mV supply step couples through the summer gates into both summer nodes and VCMP,
       and a slow summer adds its recovery to the response.
     - medium
     - Summer sized for speed, and 0.3 µs of the response budget for the coupled step.
     - row ``response`` at every corner
   * - 7
     - The trim range covered an offset σ of 3 mV but the offset row allows 4 mV, and code 16
       ignored the drop across the 10 kΩ source.
     - medium
     - Gain to VDD cut to 3.6, code 16 centred with the 10 kΩ drop counted, units at least
       1 µm wide.
     - rows ``trip``, ``untrimmed_stretch``. The trim procedure's tests refuse a result
       outside 0 to 31 (``tests/test_trim.py``).
   * - 8
     - The trimmed budget left out the trip jitter and the summer mismatch times the VCMP
       drift.
     - medium
     - Both terms are in the budget. The jitter is a model estimate from ``.noise``.
     - row ``model`` (not built yet, listed in ``signoff/pending``)
   * - 9
     - An nfet MOS capacitor at 0.3 V is depleted, and a pfet one in a well on VSS depletes
       below about 0.2 V.
     - low
     - pfet MOS capacitor in accumulation, with VCMP near 0.45 V.
     - rows ``cmfb_stability`` and ``cmfb_startup`` at ff_hot
   * - 10
     - The CI estimate came to about 26 minutes for 100 runs of up to 2 minutes.
     - low
     - Every testbench at most 2 minutes at one corner, faults on short testbenches.
     - the CI log's time for ``make test``
   * - R1
     - A drop from 1.8 to 0.9 V in 100 ns lands below the comparator's working range but
       above HOLD's falling threshold. The latch keeps OK high and NRST stays up.
     - high
     - The hold-off's read gate has a reservoir node that lags VDD by about 0.2 µs, so a fast
       drop turns its pfet hard on and asserts HOLD at any supply. Fast drops to 1.3, 1.1,
       0.9 and 0.7 V are a testbench of their own. Met at tt and ff_hot. At ss_cold NRST is
       not released again in time after two of the drops, which is listed.
     - row ``brownout_deep`` (``deepdrop`` testbench)
   * - R2
     - The summer pulls VCMP towards the inputs, so N rests at a mid level where the active
       pump path just conducts. If the latch reads that level as undecided, a brown-out is
       never latched, and a slow pump leaves no time in the response budget.
     - high
     - The case holds in a probed copy of the ``response`` deck at tt. After a step to
       1.55 V, P falls within about 0.3 µs, N falls with it, and OK waits about 1 µs for the
       pump to lift VCMP. Readers on N were
       added so that its resting level reads as decided, but the pump is not yet fast enough.
       Open, and listed with the ``response`` row and the deglitch capacitor fault, which the
       ``dip`` row cannot catch while a 100 ns dip never moves OK.
     - rows ``response``, ``function``, ``offset`` (30 mismatch samples), fault
       ``deglitch_cap_decimal``
   * - R3
     - With 12 mV of offset the two summer currents differ by offset/2R, which flows through
       the whole Thevenin impedance of SENSE and drifts with temperature.
     - medium
     - The divider unit was cut to about 8.2 kΩ, so SENSE's impedance is well under the plan's.
       With 12 mV forced either way at code 8 the SENSE part drifts at most 0.89 mV at VDD.
       The row is still missed, because where VCMP rests against REFLO drives current through
       REFLO's 0.6 to 0.8 MΩ. Open, and listed.
     - rows ``loading`` and ``loading_offset`` (12 mV of offset either way, code 8)
   * - R4
     - The reset hold window closed when OK rose, so a false release hidden by the filter
       delay would pass.
     - medium
     - The ``ramp`` testbench follows the 100 µs ramp with a brown-out and a slow ramp back
       up, which gives the rising trip at the same corner and code, and the window ends there
       whatever OK did. At ss_cold it shows NRST released at 1.67 V, which is listed.
     - row ``reset_hold``
