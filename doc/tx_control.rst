Control logic
=============

``tx_control`` is not built yet. Until it exists, ``betuwa`` brings
``fire_en`` and the trim code straight to its pins, and every bench holds
them static. This page holds the rules that the logic must follow when it is
written, because each one closes a case in which the generator fires a pulse
that nobody asked for or holds a wrong trim code.

Clock
-----

``tx_control`` is clocked by ``clk_sq``, which has the polarity of ``sq``
(``clk_in`` inverted). The squarer drives ``clk_sq`` from an inverter of its
own, beside the one that drives ``sq``. The pulse fires on the falling edge of
``clk_sq``. While ``sq`` is low the enable NAND output is high whatever
``fire_en`` does, so ``fire_en`` may only change in that half period.

Rules
-----

.. list-table::
   :header-rows: 1

   * - Signal
     - Rule
   * - ``fire_en``
     - Changes only on the falling edge of ``clk_sq``, so a change never makes a
       rising edge of ``sw1``. A disable therefore ends a burst without a pulse in
       the wrong half period.
   * - ``rst_n``
     - Asserted asynchronously but released and acted on through a synchroniser.
       It clears ``fire_en`` on a falling edge of ``clk_sq`` and returns the trim to
       code 3 one clock later, after the last pulse has left.
   * - ``tx_en``
     - Sampled by two flip-flops on ``clk_sq``.
   * - ``trim_in[2:0]``
     - Synchronised. The held code is updated only while firing is off and only
       when two successive samples agree, so a code that changes as firing starts
       is never captured torn.

Power
-----

The budget holds 0.065 mW for the control logic and the ``clk_sq`` wire. Both
power rows at typical must include the routed cells, clocked by ``clk_sq``,
once they exist.
