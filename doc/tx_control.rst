Control logic
=============

``tx_control`` (``rtl/tx_control.sv``) turns the sensor chip's asynchronous
enable and trim request into the two signals that the pulse core reads:
``fire_n``, the active-low enable of the delay line, and the held trim code.
It is clocked by ``clk_sq``, which has the polarity of ``sq`` (``clk_in``
inverted) and comes from an inverter of the squarer's own, beside the one that
drives ``sq``. It is placed and routed by the kit's stock OpenROAD flow on
sky130hd (``make control``).

The delay line's enable is c1 = NOR(``sq``, ``fire_n``). The pulse fires on
the falling edge of ``sq`` (the rising edge of ``clk_in``) while ``fire_n`` is
low. While ``sq`` is high, c1 is low whatever ``fire_n`` does, so ``fire_n``
changes only in that half period, on the rising edge of ``clk_sq``. A rise of
``fire_n`` can only hold c1 low or make it fall, and a falling wave fires no
former, so a disable or a reset never fires a pulse.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk_sq``
     - input
     - clock, the polarity of ``sq``
   * - ``rst_n``
     - input
     - asynchronous reset, active low
   * - ``tx_en``
     - input
     - firing enable, asynchronous
   * - ``trim_in[2:0]``
     - input
     - trim code request, asynchronous
   * - ``fire_n``
     - output
     - enable of the delay line, active low
   * - ``trim[2:0]``
     - output
     - trim code held for the delay line

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - ``RESET_CODE``
     - 5
     - trim code after reset, the code that the trim search picks at
       ``tt_1v80_27c`` (``trim/codes.csv``)
   * - ``HOLD_PERIODS``
     - 1
     - ``clk_sq`` edges for which firing stays off after a change of the held
       code or a reset, beyond the edge that takes the code

Rules
-----

.. list-table::
   :header-rows: 1

   * - Signal
     - Rule
   * - ``fire_n``
     - A flop on the rising edge of ``clk_sq``, so it changes while ``sq`` is
       high and c1 low. It goes low on an edge where the synchronised enable is
       high, the hold count is zero and the requested code is the held one,
       agreeing over two samples, and high on the edge after the synchronised
       enable falls. Once firing, a new request waits for the burst to end.
   * - ``rst_n``
     - Asserted, it clears a two-flop reset synchroniser at once, whose output
       sets ``fire_n`` high and the trim to ``RESET_CODE`` asynchronously. Its
       release passes the synchroniser, two ``clk_sq`` edges.
   * - ``tx_en``
     - Sampled by two flops on ``clk_sq``. Firing starts on the third rising
       edge of ``clk_in`` after the edge that first samples it, and a burst of N
       periods fires N pulses.
   * - ``trim_in[2:0]``
     - Two flops per bit, then a third that keeps the previous sample. The held
       code is updated only while ``fire_n`` is high and only when two successive
       samples agree, so a code that changes as firing starts, or whose bits
       arrive up to a quarter period apart, is never held torn. After every
       update, and after a reset, firing stays off for ``HOLD_PERIODS`` edges.

Reset during a pulse
--------------------

The reset needs no clock, but it reaches ``fire_n`` through the routed logic
after a delay: it clears the reset synchroniser, whose output then sets the
flop that drives ``fire_n``. A reset asserted after the rising edge of
``clk_in`` that fires a pulse leaves that pulse whole. One asserted shortly
before that edge, by about the reset's delay, raises ``fire_n`` as the edge
reaches c1, and can stop that pulse or cut it short. No pulse is fired by the
reset, and the next pulse after its release is whole. The RTL inside
``betuwa_model`` resets ``fire_n`` at once, so the model places this window
later than the part does.

Trim settling
-------------

The bias of the delay line settles over several nanoseconds after the trim
code moves. The ``enable`` bench measures the time from a change between codes
0 and 7, the largest, until the step is within 1% of its final value, and the
``trim_settle`` row holds it below the time that ``tx_control`` keeps firing
off after an update. With ``HOLD_PERIODS`` at 1, the first pulse after an
update comes at least two ``clk_sq`` edges and about 4 ns later, 23 ns in
all, against 10.5 ns measured at ``tt_1v80_27c`` and at ``ss_1v70_m20c``.

Timing
------

``flow/tx_control`` holds the flow's configuration and constraints. The flow
repairs and times the slow (``ss_100C_1v60``) and fast (``ff_n40C_1v95``)
Liberty corners with a 5% derate. ``fire_n`` and ``trim`` must settle within
4 ns of ``clk_sq`` at the port, which leaves 1 ns of the half period for the
core. The asynchronous inputs reach only the first stage of their
synchronisers. Their hold and removal checks are cut, and a 5 ns maximum delay
bounds the skew between the trim bits. The flow's merged report gives one worst
slack over both corners, so ``make control`` also times the routed database
with one corner loaded at a time, as sign-off does, into
``6_corner_slow.rpt`` and ``6_corner_fast.rpt``. ``tclsh
scripts/control_flow.tcl report`` reads those and the router's report and
prints the ``control_flow`` figures.

The routed netlist of kit cells, with each net's wire capacitance from the
flow's SPEF, is written to ``build/spice/tx_control.spice`` and joins the
transistors in the typical runs of the ``pulse`` and ``pulse_schematic``
benches, in the ``model`` bench's whole-generator run and in the ``enable``
bench.
