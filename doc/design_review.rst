Design review findings
======================

Two reviews of the plan came before any cell was drawn. The first gave findings R1 to R10 (Design review of the architecture). The second, by reading the plan and the specification, gave five cases, S1 to S5 here. A third review, of the plan change that followed S1 to S5, gave R11 to R15 (Design review of the architecture, Review of the plan change after the first cells). This table keeps each finding with the case that fails, its severity, the fix that the plan or the library now carries, and the test or run that covers it. A part that is not built yet says so, with the issue where it will be built where one exists, and its open item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The clock pair of a 3-level stack is driven at L2 and not degenerated, so its tail sees VCC - 2 Vbe - V_Re, 1.47 V at 3.465 V and 125 C, over the 1.4 V limit. A bench with an ideal L2 source hides it.
     - high
     - A split resistor in every tail (stack rule 1), and every L2 input of a bench driven through a real npn13G2 follower (rule 5).
     - The ``stress`` bench on the extracted cml_latch with CK and CK_N through npn13G2 followers (``benches/stress/cml_latch.sp``), in ``signoff run`` at commit 4d42e72, at tt and ss, 3.135 and 3.465 V, -40 and 125 C: the tail XQTAIL reaches 1.268 V at tt, 3.465 V and 125 C, and the largest Vce in the cell is 1.360 V on XQCKN at ss, 3.465 V and -40 C, at a CK crossing. amux2 and rzgen join the bench when they are drawn (issues 9 and 10).
   * - R2
     - cml_load_term beside a 150 ohm load leaves 37.5 ohm, so a 2 mA tail gives 75 mV of swing against the 0.25 V row.
     - high
     - cml_load_term only terminates lines entering a block; every bench loads an output with a fan-out of one, the D input of a transparent cml_latch. Its datasheet says so.
     - The ``swing`` bench (``benches/swing.sp``) on the extracted cml_latch into the D input of a transparent cml_latch, in ``signoff run`` at commit 4d42e72: 0.2745 V at tt and 0.2701 V at ss against the 0.25 V row. ``tests/swing.test`` compares the tt figure on the schematic with I x RL by hand (0.277 V). The rivals join the bench when they are drawn (pending row ``plan:swing:rivals``).
   * - R3
     - In each half period one rzsum input sits at zero, so a plain summer's output common mode falls a whole swing and its input devices reach Vbc of about +0.45 V.
     - high
     - rzsum must give an L1 output within 30 mV with Vbc of 0.3 V or less (see also S1).
     - Not built yet; no issue is filed for rzsum. The row ``rzsum_level`` is pending.
   * - R4
     - A set ratio taken from static gains on the same extracted rzgen moves with the fault it should catch, so the a/b fit passes a halved gain.
     - high
     - The set ratio comes from the control currents alone; a second row holds a_max/b to 1.5 within 10 %.
     - Not built yet; no issue is filed for rzgen. The locked rows ``ab_ratio_error`` and ``gain_ratio_error`` are pending.
   * - R5
     - With equal gain and mixer tails a > b can't be set, and a GA voltage drifts with temperature.
     - medium
     - GA is a current pair into on-cell predistortion diodes, and the gain tail carries 1.5 times the mixer tail (see also S5).
     - Not built yet; no issue is filed for rzgen.
   * - R6
     - A diode-connected reference buffered by a follower has its collector one follower drop above its base, about 1.7 V across it, over BVCEO at every corner.
     - high
     - Stack rule 4: a series resistor between the follower input and the reference collector takes about 0.6 V.
     - The stress bench on the extracted cml_bias, at tt and ss, each at 3.135 and 3.465 V and -40 and 125 C (rows ``vce_max`` to ``ic_per_emitter_max``): QREF's largest Vce is 1.232 V, at ss, -40 C and 3.135 V (``signoff sim signoff/ufrez.toml stress``; the cml_bias datasheet names the commit). A slow power-up still takes QREF to 1.64 V below the supply range, which stands in ``signoff/pending``. A supply reaching its range within a few nanoseconds, before the bandgap core starts, takes QBUF and QPTAT over 1.4 V while VB is low, so the datasheet asks for a slow rise and the pending row names the case.
   * - R7
     - Modelling rzgen's RZ half as three-state gives a capacitance that is untrue and a bit order that is never checked.
     - medium
     - No three-state: rzgen is judged on its CK-high half, its RZ level has a row, and rival B is the cell rzmux2 with amux2's function.
     - Not built yet; no issue is filed for rzgen and rzmux2. The row ``rz_level`` is pending.
   * - R8
     - The rate study could read a time-out as a failing rate, pick from an empty set, and rank swing rather than speed.
     - medium
     - Every run ends as pass, fail or error, an error fails the study, the grid's ends are named, and the eye threshold is relative to each rival's own swing.
     - Not built yet; no issue is filed for the study.
   * - R9
     - rzgen's loads put 4 mA into one spot of a 2.52 mA rail, and 32 tails fed from one end of VB sit 26 to 39 mV low.
     - medium
     - Every cell spreads its supply connections and states its point currents; one cml_bias drives each row from its middle.
     - Every datasheet states its cell's point currents, and ``block/point_currents.txt`` carries them. The routed block (``make block``, ``doc/block.md``) puts its Metal4 stripes over the latches' loads and tails and over each termination resistor. ``tcl/ufrez/density.tcl`` judges every stripe and via array on OpenROAD's ``analyze_power_grid`` and every Metal1 rail on the stated point currents: in ``make test`` on the sources of commit b0432a5 the worst ratio is 0.795, on row 1's VEE rail beside bias1's tail resistor (2.003 mA on 2.52 um); stripes and via arrays stay at 0.185 or less. ``tests/density.test`` has the cases of the limits and one reported rail current against a hand calculation. signoff takes no figure from this bench, so ``make density`` stands in for the row ``current_density`` (``tool:`` row). The case of a stack beside rzgen's loads comes with rzgen (issue 10). The row ``bias_spread``: see R13.
   * - R10
     - With S serial minutes and W ngspice core-minutes, a 60 minute run on 8 cores bounds the 2-core run only while W stays under 160.
     - medium
     - The budget is set for 2 cores as well and timed with ``taskset -c 0,1`` once each release.
     - Timed at release 1's first logic cell: the whole ``.ci/run`` on a fresh clone of commit 3b1ecf1 with an empty HOME took 550 s on all 8 cores and 1087 s under ``taskset -c 0,1``, against 60 and 120 minutes. Of the 2-core run, the characterisation took 6.3 minutes and the flip-flop rate bench about 4. The timing is repeated once each release.

Second review
-------------

The second review's cases came from reading the plan. Each was checked with the shortest simulation that shows it. The decks for the parts that are not drawn yet are in ``benches/review``; make does not run them. Each is run directly by ngspice (``ngspice -b DECK`` in that folder) beside a copy of the kit's ``.spiceinit``, with ``PDK=ihp-sg13g2`` set.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - rzsum with 2 mA tails and 150 ohm loads, A switched and B at zero: a bleed of I/2 from an HV PMOS has only about 80 mV across it at the high output, and a plain cascode leaves the load currents and so the common mode unchanged while its input devices saturate.
     - high
     - L2 inputs through internal followers, a cascode on both pairs, and an injection just under I/2 at each cascode emitter, where the PMOS has about one Vbe of headroom. With Nx = 2 input devices this met the 30 mV row at tt, at ss and at 3.465 V and 125 C, with 1 mV of margin at ss.
     - The case held at schematic level (``benches/review/rzsum_level_*.sp``): the plain summer sat 161 to 185 mV under its target with input Vbc of 0.44 to 0.46 V, the bleed 76 to 86 mV under it with the swing down to 0.145 V, the cascode 209 to 238 mV under it with input Vbc of 0.82 to 0.89 V. rzsum is not built yet; the rule and the row ``rzsum_level`` stand in ``signoff/pending``.
   * - S2
     - The rate study never sets the data-to-clock phase, so bench skew can decide the ranking.
     - high
     - D1 staggered from D0 by one output bit, and each rival judged at its best data-to-clock phase over a full clock period.
     - Not built yet: neither rival exists to simulate. The rule stands in the study's pending row.
   * - S3
     - rzmux2's gain setting acts as an equaliser, and the study does not fix it.
     - medium
     - The ranking runs both rzgen cells at a = b (x = 2/3); a rate reached at another x is reported on its own line with the setting.
     - Not built yet: rzmux2 does not exist to simulate. The rule stands in the study's pending row.
   * - S4
     - With a reference current that follows VCC - 2 Vbe, the swing falls under 0.25 V at 3.135 V and -40 C and passes 0.30 V at 3.465 V and 125 C.
     - high
     - cml_bias takes its reference current from a bandgap-like voltage over an rppd resistor, so the swing of a unit tail into an rppd load no longer follows VCC or Vbe.
     - The case held for the plan's circuit (``benches/review/bias_plan_*.sp``): 0.245 V at ss, 3.135 V and -40 C, and 0.357 V at tt, 3.465 V and 125 C, with the same 32 loaded unit tails as the bias bench. The project's row ``bias_swing`` (0.25 to 0.30 V, at tt and ss, each at 3.135, 3.3 and 3.465 V and -40, 25 and 125 C) now holds on the extracted cml_bias, from 0.265 to 0.285 V.
   * - S5
     - The GA pins drive the gain quad's bases, which must sit within about 0.3 V of VCC to keep the L2 D pair's Vbc at 0.3 V or less, so a source feeding current into a pin has at most that much headroom. An ideal bench source hides it.
     - medium
     - rzgen feeds its GA diodes from wide HV PMOS mirrors on the cell, the user draws current out of pins with ample headroom, and its benches drive GA through transistor sources.
     - The case held at schematic level (``benches/review/rzgen_ga_*.sp``): the D pair reached Vbc of 0.3 V at 0.31 to 0.32 V of headroom; a small PMOS source ran in triode and set x = 0.27 at ss where 1/3 was asked, while a 200 um mirror held 0.315 to 0.332. The same runs showed the quad splitting at 0.21 to 0.23 with 100 uA of GA current, so the diodes must run near the quad's current density. rzgen is not built yet; the rule stands in ``signoff/pending``.

Review of the plan change
-------------------------

This review read the plan as changed after S1 to S5. R11 was shown with a short ngspice deck of the fixed rzsum, and the others are hand calculations. None of the parts they touch is built yet, so each rule stands in ``signoff/pending`` under the part it belongs to.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - rzsum's fixed injection J, just under I/2, cuts a cascode off once the idle input carries about 17 mV of leftover, which the 30 mV RZ-level row allows and every crossover with equal bits exceeds. The input device behind it then reaches Vce of 1.43 V (30 mV leftover, 3.135 V, -40 C) to 2.0 V (both inputs switched).
     - high
     - A clamp at each cascode emitter node takes J when its cascode cuts off, and J is derived from VB so that it tracks the tail current.
     - Not built yet; no issue is filed for rzsum and rzmux2. The stress and headroom benches of both cells will run with both inputs switched the same way and with the idle input at the RZ-level limit. The rule stands in the pending rows ``plan:rzsum:clamp`` and ``plan:rzmux2:stress_r11``.
   * - R12
     - rzgen's loads carry 2.5 times the mixer tail at every x, so 0.25 V at a = b and the bias cell's high point gives the mixer quad Vbc of 0.302 V at a = b and 0.336 V at x = 1, with the output common mode 37 mV below L1.
     - medium
     - A common-mode correction in rzgen that follows x, or an equivalent that keeps the swing from growing 1.25 times.
     - Not built yet (issue 10). rzgen's headroom and swing benches will run at x = 1/3, 2/3 and 1, at both corners and all four supply and temperature combinations. The rule stands in the pending row ``plan:rzgen:common_mode``.
   * - R13
     - Tail current follows VB minus the local VEE, 0.25 % a millivolt, and one via stack at its current limit can drop 14.4 mV, so a tail runs 3.6 % low while a bench with ideal supplies reads 0 %.
     - medium
     - The bias-spread bench adds each tail's VEE drop relative to its row's cml_bias, from OpenROAD's power-grid analysis of the routed block.
     - The ``biasrow`` bench (``tcl/ufrez/biasrow.tcl``) on the RC extractions of cml_bias and cml_latch, a row of 32 tails for each row of the routed block, with each tail's VEE from ``analyze_power_grid`` on the block (``build/block/vee_drops.txt``). In ``signoff run`` at commit "Rail metal at each corner's temperature: the Process Specification's TC1 in the rails and bias-spread benches", with the rail's Metal3 at each corner's temperature (TC1 from the SG13G2 Process Specification, section 2.13), the row ``bias_spread`` gives 0.83 % at tt and 2.18 % at ss against 3 %, with each tail's VEE at most 1.77 mV above its cml_bias's. A first grid with one Metal5 strap for each supply gave up to 3 mV there and 2.87 % at ss, so each rail now has a Metal5 strap of its own and each VEE stripe 25 cuts a level. ``tests/biasrow.test`` holds the VB drop to a hand calculation from the rail's resistance and the base currents.
   * - R14
     - rzsum's input pairs with 58 ohm a side are linear only to about 0.17 V against rzgen's 0.6 V differential output, so x = 1/3 delivers a ratio of about 0.6 and x = 1 about 0.36, and nothing checked it.
     - medium
     - rzsum stays linear over rzgen's full output (gain compression at most 5 %), and a tap-fit row on rzmux2 holds the delivered ratio within 0.05 of the set one at x = 1/3 and 1.
     - Not built yet; no issue is filed for rzsum and rzmux2. The rules stand in the pending rows ``plan:rzsum:linear`` and ``plan:rzmux2:tap_fit``.
   * - R15
     - Read together, the release rule and the full pending list mean that releases 1 and 2 can never be cut.
     - not a fault
     - Both rules stand. The first release cut is the one that empties the list, and releases 1 and 2 are milestones.
     - Every row of ``signoff/pending`` names its release, and ``tests/docs.test`` (``pending-release``) fails on a row that does not.
