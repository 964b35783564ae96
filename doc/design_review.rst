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
