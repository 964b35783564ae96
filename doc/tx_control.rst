Control logic
=============

``tx_control`` is not built yet. Until it exists, ``betuwa`` brings
``fire_n`` and the trim code straight to its pins, and every bench holds
them static. This page holds the rules that the logic must follow when it is
written, because each one closes a case in which the generator fires a pulse
that nobody asked for or holds a wrong trim code.

Clock
-----

``tx_control`` is clocked by ``clk_sq``, which has the polarity of ``sq``
(``clk_in`` inverted). The squarer drives ``clk_sq`` from an inverter of its
own, beside the one that drives ``sq``. The enable gate is
c1 = NOR(``sq``, ``fire_n``), so the pulse fires on the falling edge of
``sq`` (the rising edge of ``clk_in``) while ``fire_n`` is low. While ``sq``
is high, c1 is low whatever ``fire_n`` does, so ``fire_n`` may only change in
that half period, on the rising edge of ``clk_sq``.

Rules
-----

.. list-table::
   :header-rows: 1

   * - Signal
     - Rule
   * - ``fire_n``
     - Changes only on the rising edge of ``clk_sq``, while ``sq`` is high and
       c1 low, so a change never makes a rising edge of c1. A disable ends a
       burst without a pulse in the wrong half period.
   * - ``rst_n``
     - Asserted asynchronously: it sets ``fire_n`` high and the trim to its
       reset code at once. A high ``fire_n`` can only hold c1 low or make it
       fall, so a reset at any time fires nothing. Its release is
       synchronised to ``clk_sq``.
   * - ``tx_en``
     - Sampled by two flip-flops on ``clk_sq``.
   * - ``trim_in[2:0]``
     - Synchronised. The held code is updated only while firing is off and only
       when two successive samples agree, so a code that changes as firing starts
       is never captured torn. Firing then stays off for the periods that the
       bias needs to settle.

The reset code is still open: the plan names code 3, but the trim search
chooses code 5 at ``tt_1v80_27c`` (``trim/codes.csv``), so the reset code is
set with the control logic.

Power
-----

The budget holds 0.065 mW for the control logic and the ``clk_sq`` wire. Both
power rows at typical must include the routed cells, clocked by ``clk_sq``,
once they exist.
