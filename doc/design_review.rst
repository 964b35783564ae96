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

These cases concern the control logic, which is not built yet. Each rule below
is part of the description of ``tx_control`` in ``doc/tx_control.rst`` and
stands in pending until the logic and its bench exist.

Cases 8 and 9 both come from a fall of ``fire_en`` while ``sq`` is high, and a
hand run of the whole generator at typical shows it on the transistors. The
deck of the ``pulse`` bench was run once with ``fire_en`` falling at 64 ns,
1.5 ns after a falling clock edge. A full pulse of 45 mV left 0.8 ns later, in
the second half period. With ``fire_en`` falling at 59 ns, while ``sq`` was
low, no pulse followed. That run is not kept as a bench, because the gating
row comes with the control logic.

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
     - rst_n is synchronised. It clears fire_en only after sq has fallen, while the NAND output is
       already high, and the trim returns to code 3 one clock later.
     - pending ``control_reset_sync``.
   * - 9
     - With clk_sq read as the squared clk_in, fire_en drops just after sq rises and fires a full
       pulse in the wrong half period at the end of every burst.
     - extra pulse
     - clk_sq has the polarity of sq (clk_in inverted), and the squarer drives it from its own
       inverter. An enable bench on transistors counts pulses through one enable and one disable.
     - ``xschem/squarer.sch`` (clk_sq beside sq), pending ``control_gating``.
   * - 10
     - trim_in changing at the last capturing edge can be captured torn (011 to 100 read as 000)
       and held for a whole burst, so the peak sits near 2.9 GHz.
     - breaks psd_peak
     - trim_in is synchronised and the held code is updated only when two successive samples agree.
       The bench skews the bits around the start of firing.
     - pending ``control_trim_capture``.
   * - 11
     - Both power rows run the squarer and the core alone, while tx_control and its clock load draw
       about 0.065 mW more.
     - breaks power
     - The budget has a line for tx_control and the clk_sq wire. Both typical power runs must include
       its routed cells, clocked by clk_sq.
     - ``make budget`` (power lines), pending ``power_with_control``.
