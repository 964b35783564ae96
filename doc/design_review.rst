Design review
=============

The plan was reviewed twice before circuit work, each time by reading the
specification and the plan and working concrete cases by hand. The table
holds every failing case that was found, how the design answers it, and the
test or run that covers it. A run named here is one that this project's
scripts make. Where the covering part is not built yet, the case stands in
``signoff/pending`` under the key given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Four step-wide lobes of 115 ps with 50 ps lobe edges peak at 3.5 GHz or lower, because the
       sqrt(5)/(2 pi sigma) rule holds for a true fifth derivative and not for the four-tap sum.
     - breaks psd_peak
     - Step of 100 ps and former edges of 25 ps sigma at typical. The error budget computes the peak,
       1 GHz level and width from the sum through the output network (4.14 GHz at typical).
     - ``make budget`` (outer weight and step tables), ``pulse.peak_ghz`` at every corner.
   * - 2
     - A trim with no interval above 10% reaches only 1.95x, and code 4 cannot bring the slow corner back.
     - breaks psd_peak at ss
     - Code 3 nominal and the reset value, I = I0 (1 + code/7), so 0.71 to 1.43 of the nominal step.
     - ``make budget`` (trim table), and the ``trim`` bench, which tries every code at each corner
       and holds ``trim/codes.csv`` to its choice (``trim_code`` row).
   * - 3
     - Equal gate area on every branch makes the PMOS lobes 0.4 to 0.5 of the NMOS ones. The net
       charge returns through the DC block as a baseline that stretches the width to several ns and
       lowers the 1 GHz rejection to 4 to 7 dB.
     - breaks width, lf_rejection
     - PMOS unit fingers sized for equal lobe charge (1.6/0.15 against 0.7/0.15), NAND and NOR
       formers sized for equal windows, DC block of 1.07 pF with two 20 kohm resistors (10 ns),
       eight periods simulated with the last three measured, the sine started at its crest.
     - ``make former`` (charge balance of the pair), ``pulse.net_charge_pct`` printed by the ``pulse``
       bench, and the ``width`` and ``lf_rejection`` rows.
   * - 4
     - A window of one period per edge also holds the falling edge, so a generator firing 5 ns late
       reads one pulse per edge.
     - breaks function checking
     - A pulse counts only in the first half period after the rising mid-level crossing of clk_in.
       A period that holds a pulse in its second half counts zero for its edge. The planted fault
       takes the squarer output one inverter early.
     - The late-pulse case in ``tests/test_measure.tcl``, and the fault
       ``tests/faults/squarer_early_tap.patch``, which ``spec:function_typical`` must catch.
   * - 5
     - sw5 loads one former only, so the fourth step is about 25% short. Former thresholds off
       mid-rail move positive and negative windows in opposite directions.
     - risk to lf_rejection and the model
     - A dummy cell input on sw5, former trip points near mid-rail, all four steps printed.
     - The ``delay`` bench (step1_ps to step4_ps) and ``make former`` (window widths).
   * - 6
     - 1 mA of inner lobe current gives 62 to 74 mV at ss, close to the 60 mV limit.
     - risk to amplitude
     - 1.3 mA at typical and 1.0 mA or more at ss, with the DC block's bottom plate on the pad.
     - The ``amplitude`` rows. The pair gives 1.2 mA at typical but 0.72 mA at ss_1v70_m20c
       (``make former CORNER=ss_1v70_m20c``), so the ss amplitude stays open with the corners.
   * - 7
     - Routed control logic in every run makes a pulse run about 130 s and CI too long.
     - risk to CI
     - Corner and mismatch runs simulate the squarer and the core with static control pins. The
       routed logic joins one enable bench at typical.
     - The CPU time of one ``pulse`` run in ``doc/design_notes.rst`` and the CI time.

Second review
-------------

These cases concern the control logic. Each rule below is part of
``tx_control`` (``rtl/tx_control.sv``), described in ``doc/tx_control.rst``.

Cases 8 and 9 both come from a fall of ``fire_en`` while ``sq`` is high, and a
hand run of the whole generator at typical shows it on the transistors. The
deck of the ``pulse`` bench was run once with ``fire_en`` falling at 64 ns,
1.5 ns after a falling clock edge. A full pulse of 45 mV left 0.8 ns later, in
the second half period. With ``fire_en`` falling at 59 ns, while ``sq`` was
low, no pulse followed. That run is not kept as a bench, because the gating
row comes with the control logic.

Cases 8 and 9 were found with the NAND enable and the active-high
``fire_en``. Finding 18 replaced them with c1 = NOR(``sq``, ``fire_n``), under
which a disable or a reset can only make c1 fall; the rules for ``fire_n``
are in ``doc/tx_control.rst``, and the hand runs above were not repeated with
the NOR enable.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - An asynchronous reset while clk_in is low clears fire_en with sq high, so the enable NAND
       output rises and all four formers fire with no clock edge, and under the code-3 reset trim.
     - extra pulse
     - Replaced by finding 18. The reset sets fire_n high at once, which under the NOR enable can
       only make c1 fall, and its release is synchronised.
     - The ``control`` bench (a reset at every phase of a burst and at power-up, no pulse from it),
       ``control_reset``, and the ``enable`` bench on the transistors (``control_quiet``).
   * - 9
     - With clk_sq read as the squared clk_in, fire_en drops just after sq rises and fires a full
       pulse in the wrong half period at the end of every burst.
     - extra pulse
     - clk_sq has the polarity of sq (clk_in inverted), and the squarer drives it from its own
       inverter. An enable bench on transistors counts pulses through one enable and one disable.
     - ``xschem/squarer.sch`` (clk_sq beside sq), the ``enable`` bench with the routed tx_control
       (``control_gating``, ``control_quiet``).
   * - 10
     - trim_in changing at the last capturing edge can be captured torn (011 to 100 read as 000)
       and held for a whole burst, so the peak sits near 2.9 GHz.
     - breaks psd_peak
     - trim_in is synchronised and the held code is updated only when two successive samples agree.
       The bench skews the bits around the start of firing.
     - The ``control`` bench (trim_in changing at every edge around the start of firing, bits
       skewed by up to a quarter period) and its planted fault
       ``tests/faults/control_trim_while_firing.patch`` (``control_bench``).
   * - 11
     - Both power rows run the squarer and the core alone, while tx_control and its clock load draw
       about 0.065 mW more.
     - breaks power
     - The budget has a line for tx_control and the clk_sq wire. Both typical power runs must include
       its routed cells, clocked by clk_sq.
     - ``make budget`` (power lines), and the typical runs of ``pulse`` and ``pulse_schematic``,
       which carry the routed tx_control (``power``, ``power_schematic``).

Third review
------------

The first-cut generator was read as netlists and waveforms, its benches were
rerun at the slow and fast corners with the highest and lowest codes, and the
plan for the corner, layout, model and control work was read against the built
design. The cases below are stated in this project's words. The covering runs
are those of the second delay line, which findings 12 and 13 led to.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The devices that sense the slow tap ramps are small NMOS of 30 to 52 mV threshold sigma, so a
       step's sigma reaches 11.8% (22% for step 1), and 6 of 12 pulse samples at typical fall below
       12 dB at 1 GHz.
     - breaks step_mismatch, lf_rejection
     - A contribution table came first (``make contributions``, in ``doc/design_notes.rst``). The
       second delay line senses each ramp once, with the restoring inverter's PMOS, and its tap buffers
       see sharp edges.
     - ``step_mismatch`` and ``step_mismatch_1``, ``_3``, ``_4`` (30 samples), ``lf_rejection``
       (12 samples at three corners), both on the extracted core.
   * - 13
     - Code 7 at ss_1v70_m20c leaves the peak at 3.7 GHz, and at ff_1v90_85c the odd steps (NMOS set)
       run up to 50% longer than the even ones (PMOS set). Interleaving lengthens the chain nets.
     - breaks psd_peak at ss and ff
     - Every step of the second line holds one starved fall and one restoring rise, so the four steps
       track at every corner. The code removes bias-diode fingers, the fixed part of the step was cut,
       and each cell is two local half cells joined only at t, with t nets of one length.
     - The ``trim`` bench and its ``trim_code`` row at three corners, ``core_step_spread`` in
       ``signoff/pulse_core.toml``, ``make crossings``, ``psd_peak`` on the extracted core.
   * - 14
     - A 4% step sigma leaves too little for 12 dB in every sample at ss and ff, where the nominal pulse
       already carries an odd-even split and a 7% net charge. Step 1 spreads twice as much and was not
       judged.
     - breaks lf_rejection, step_mismatch
     - All four steps are judged. The steps lie within a few percent of their mean at every corner,
       and the formers close each lobe with a device of its own branch's type, so the net charge
       tracks across corners.
     - ``step_mismatch`` rows, ``lf_rejection`` at three corners, ``core_step_spread``.
   * - 15
     - At ss_1v70_m20c with code 7 the pulse is 63 mV against 60 mV, before extraction adds gate and
       drain capacitance.
     - risk to amplitude
     - The formers and branches were resized (NOR series PMOS 24 um, PMOS fingers 3.5 um).
     - ``amplitude`` at every corner on the extracted core (119 mV at ss_1v70_m20c).
   * - 16
     - The benches add the schematic's wire estimates to the extracted core, and the delay bench
       holds code 3 and stops before ss taps cross.
     - CI, wrong figures
     - The core's estimates moved to ``spice/core_wire_loads.spice``, which only the
       ``pulse_schematic`` bench includes. The delay bench takes the code as a parameter, measures after
       the clock edge and stops 5.5 ns later. Taps and ``drain`` are labelled in the drawn core.
     - The ``delay`` bench at three corners, every row on the extracted core.
   * - 17
     - A model that fires per clock edge cannot show a pulse fired by the enable gate, and a length
       fault in the schematic alone is caught by LVS rather than by a model figure.
     - CI, fault not caught by its row
     - The model applies the enable gate and holds one step set per code and corner, and the length
       fault changes schematic and layout alike.
     - ``model/betuwa_model.sv`` (c1 = NOR(sq, fire_n), eight step sets per corner), the ``model``
       bench (``model_agreement``, ``model_peak``, ``model_params``), and the planted fault
       ``tests/faults/model_short_starving.patch`` (``model_params``).
   * - 18
     - With the NAND enable a reset is unknown at power-up or fires a pulse.
     - extra pulse
     - The enable is c1 = NOR(sq, fire_n) with fire_n active low, so a disable or a reset only makes
       c1 fall, and a falling wave fires no former.
     - ``xschem/delay_line.sch`` (enable stage), the ``control`` and ``enable`` benches.
   * - 19
     - The bias settles over several nanoseconds after a trim change, and firing may start on the next
       edge.
     - first pulses off frequency
     - tx_control holds firing off for HOLD_PERIODS edges after a code change, against the settling
       time that the enable bench measures.
     - ``enable.settle_ns`` (``trim_settle``), the ``control`` bench (no pulse within the hold).

Review of the second delay line
-------------------------------

The second delay line was read by one reviewer with the specification, the plan
and a description of the change, who worked the cases by hand and with a
reconstruction of the line. The figures in the cases are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The two tap-buffer kinds line up with lobe polarity, so any delay difference between them widens
       the positive windows and narrows the negative ones, with a sign that flips between ss and ff.
     - risk to lf_rejection
     - The buffers were skewed towards their firing edge and made faster, and the dummy loads of the
       two-inverter taps were matched to the three-inverter ones on the extracted core.
     - ``core_step_spread`` at three corners, ``net_charge_pct`` printed by the ``pulse`` bench.
   * - 21
     - Slow tap buffers with small first stages dominate the step mismatch (3.3 to 4.1% in a 40-seed
       reconstruction).
     - risk to step_mismatch
     - Skewed 2/1 um first stages with sharp t edges at their inputs.
     - ``step_mismatch`` rows (1.7 to 2.0% on the extracted core).
   * - 22
     - The step has a fixed part of 49 to 69 ps, mostly the restoring edge, so the trim interval at
       ss reaches 29 ps.
     - risk to psd_peak
     - A 4 um restoring PMOS per half cell with a 0.5 um NMOS, which flips early and drives t sharply.
       The residual at ss is still larger than the plan's 7.2%, see ``doc/design_notes.rst``.
     - The ``trim`` bench (each code's mean step), ``psd_peak`` at three corners.
   * - 23
     - The bias reference draws about 0.3 mW, over the plan's line for the delay line.
     - risk to power
     - Not changed. The generator draws 0.71 mW at typical on the extracted core against 1.2 mW.
     - ``power`` and ``power_schematic``.
   * - 24
     - In an ABCD DCBA row the nets of a split cell differ in length 7:5:3:1, and each fF on a
       starved node moves a step by about 13 ps.
     - risk to step spread
     - Each cell is two half cells with local x and m nodes (1 fF each), joined only at t, and the five
       t nets are drawn to one length.
     - ``core_step_spread`` on the extracted core.
   * - 25
     - A reset that raises fire_n 30 to 70 ps after a firing edge leaves a runt on t0 and a pulse with
       its first lobe cut short.
     - note
     - Not changed. The reset raises fire_n at once, so that a reset stops firing with no clock
       running. The cut pulse is a single short pulse at the reset, and the datasheet states it.
     - ``doc/tx_control.rst`` and ``doc/datasheet.rst`` (reset during a pulse).
   * - 26
     - The static NOR dummy on sw1 swings its full Miller load, which the real former inputs on sw3 and
       sw5 do not, so step 1 runs about 8% short.
     - risk to step spread
     - The end-tap dummies were resized (24/4 um on sw1, minimum on sw5), and the buffers' dummy loads
       were then matched on the extracted core.
     - ``core_step_spread``.

Review of the signed-off generator
----------------------------------

The signed-off generator was read with its sign-off runs, the runs of
``make crossings`` and hand calculations. Cases 27 to 33 concern the built
design. The figures are those of the review, and the last column names the
run that now measures each case on the extracted core. The fixes of cases 27
to 29 and 33 need a new delay-line reference and new lobes, which are not
built yet, so those cases stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - At ss_1v70_85c with code 6 the positive lobes fall to about 38% and the negative ones to about
       58% of their typical height, because each lobe is set by how far its former swings the branch
       gate within one step. The net charge is -22%, its tail through the DC block gives a 99.9% width
       of 1.65 ns, and the 1 GHz rejection is 10.4 dB.
     - breaks width and lf_rejection at a crossing
     - Open. The lobe height must come from device ratios and the shared reference, every former must
       complete its swing within half a step at ss_1v70_85c, and the net charge must stay within 3% at
       every corner and crossing, with 1% as the nominal target.
     - ``crossing_width``, ``crossing_lf_rejection`` and ``crossing_net_charge`` in
       ``signoff/crossings.toml`` (-21.8%, 1.65 ns and 10.4 dB at ss_1v70_85c in the run of
       2026-12-24), open in ``signoff/pending``.
   * - 28
     - The reference current is (vdd - Vgs) / R, so at one code the step follows the supply, the
       temperature and the resistor corner. A part trimmed at ff_1v90_85c peaks at 3.42 GHz at 1.7 V
       and 3.44 GHz at -20 C. The cell's swing and restoring threshold also follow the supply.
     - breaks psd_peak at a crossing
     - Open. ``make drift`` splits the step's change into current, swing and fixed shares (span 34.5%,
       25.8% and 43.6% at the tt, ss and ff processes, ``doc/design_notes.rst``, Step drift), and the
       reference is to be chosen from it so that the step moves 8% or less over supply and
       temperature at one code.
     - ``make drift``, ``crossing_peak`` in ``signoff/crossings.toml`` (open in
       ``signoff/pending``).
   * - 29
     - At tt the interval from code 5 to 6 is 24% of the step, and at ss 42 ps. The spread from ss to ff
       at one code is about 2 to 1, more than seven intervals of 10% can cover with a code to spare.
     - risk to psd_peak at a crossing
     - The search now keeps the code whose peak is nearest 4.1 GHz and prints the largest interval and
       the reversals of the law (32%, 41% and 24% at the three corners, no reversal). A law with every
       interval 10% or less and a row that holds it come with the new reference.
     - The ``trim`` bench (``largest_interval_pct``, ``reversals``), ``trim_residual`` in
       ``signoff/pending``.
   * - 30
     - The periodic train's 1.6 GHz line falls in the GPS band from 1559 to 1610 MHz, whose limit is
       -85.3 dBm in 1 kHz (15.517(d)), so the train is about 26 dB over there, not 16.7 dB as the
       datasheet stated from the 1 MHz limit alone.
     - datasheet wrong
     - The datasheet states the 1 MHz, GPS-band and peak limits of 15.517 and the periodic train's
       margin to each at the three corners (GPS-band margins -13.3 and -25.8 dB at typical). Random
       polarity and its margin come with the polarity mode.
     - ``measure/emission.tcl`` and its tests (``tests/test_emission.tcl``), the emission table of
       ``make datasheet``.
   * - 31
     - The two inner lobes have equal weights, so the sign of the first large lobe flips between
       corners with no change in the circuit (-1 at tt and ss, +1 at ff in the run of 2026-12-24).
     - polarity mode
     - Comes with the polarity mode: the polarity of a pulse is the sign of its correlation with a
       reference pulse, tested with a pulse of equal inner lobes.
     - ``polarity`` in ``signoff/pending``.
   * - 32
     - Away from the table codes the model's lobes do not follow the code: at ss_1v70_m20c code 3 it
       gives +57 and -69 mV against +90 and -86 mV on the transistors, and at ff_1v90_85c code 3 a net
       charge of +10.3% against +1.9%.
     - model wrong away from the table
     - Open. The model is to hold lobes measured at every code and corner, with a row on amplitude
       and 1 GHz agreement at a code other than the table's.
     - ``model_codes`` in ``signoff/pending``.
   * - 33
     - About 189 uA flows with firing off, 140 uA of it through the 6 kohm reference and 45 uA through
       the mid-rail divider, so the part draws 7.8 pJ per pulse at tt and about 1 mW at ff whether or
       not it transmits.
     - energy
     - Open. A reference of 20 uA or less comes with the new delay line, and a power-down input that
       stops the squarer's bias, the reference and the divider comes with the power-down mode.
     - ``energy_corners`` in ``signoff/betuwa.toml`` and ``crossing_energy`` (12 pJ, the power limit
       at 100 MHz), the power table of ``make datasheet`` (5.3 to 9.9 pJ over the corners and
       crossings), ``reference`` and ``power_down`` in ``signoff/pending``.

Review of the plan for the operating range, polarity and power-down
-------------------------------------------------------------------

One reviewer read the specification and the plan for the operating range,
the polarity mode and the power-down input against the built design and the
cases above, and worked concrete cases by hand. Cases 34, 37 and 38 come
with the polarity and power-down modes and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - Both polarities take their positive lobes from PMOS branches and their negative ones from NMOS
       branches, so a P against N imbalance has the same sign in both pulses and leaves a line whole
       in the 1 kHz GPS bandwidth. A 2.8% imbalance gives about -77 dBm at 1.6 GHz against -85.3 dBm,
       while the sum carries only about 0.1% of one pulse's energy.
     - polarity mode, emission
     - Comes with the polarity mode: symmetry judged on the spectrum of the sum of both pulses at 1.2
       and 1.6 GHz, lobe balance within 1% nominal from one reference, and the GPS-band margin
       measured on every record.
     - ``polarity`` in ``signoff/pending``; the balance part is ``crossing_net_charge``.
   * - 35
     - The core's static 374 uA at tt is 6.7 pJ of the 7.8 pJ per pulse. A 20 uA reference saves about
       2.2 pJ, and the mid-rail divider cannot shrink below 45 uA while its RC with the 1 pF DC block
       stays 10 ns, so a 4 pJ target is out of reach.
     - energy targets
     - Energy of 5.1 pJ or less at tt and 7 pJ or less at every corner, with a breakdown per block in
       the design notes. These rows come with the power-down mode.
     - ``power_down`` in ``signoff/pending``.
   * - 36
     - A reference seven times smaller at the same current density has a diode seven times weaker on
       the same 1.2 pF bias node, so settling after a code change grows from 10.5 ns to about 65 ns
       against the 23 ns hold.
     - breaks trim_settle with the new reference
     - A settling budget for the new reference, met by a leg switched on only during the hold or by
       less capacitance on the node. With today's reference ``trim_settle`` is 10.5 ns.
     - ``trim_settle`` (enable bench), ``reference`` in ``signoff/pending``.
   * - 37
     - A power-down that acts as an asynchronous reset raises fire_n while a pulse runs down the line
       and cuts it, and a squarer stopped with sq low adds a firing edge.
     - power-down mode
     - Comes with the power-down mode: pd passes the enable's synchroniser, fire_n rises on a clk_sq
       edge, and the analog parts stop one edge later with sq parked high.
     - ``power_down`` in ``signoff/pending``.
   * - 38
     - The routed logic on transistors costs about 2.4 s of CPU per simulated nanosecond, so a standby
       bench with three release phases at three corners would take CI to about 44 minutes.
     - CI time
     - Comes with the power-down mode: standby current from a short transient with static pins at
       every corner, one release with the routed logic at typical, and the phase sweep as a make
       target.
     - ``power_down`` in ``signoff/pending``.

Datasheet corrections
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - A part kept at its table code misses the peak row over supply and temperature. A reset stops
       or cuts a pulse only if asserted before its edge.
     - datasheet
     - Datasheet, README and ``doc/tx_control.rst`` corrected.
     - ``doc/crossings.rst``; no reset bench.
