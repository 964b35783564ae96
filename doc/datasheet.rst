Betuwa datasheet
================

Betuwa is an impulse-radio UWB pulse generator for SKY130 with 1.8 V
devices. It is clocked at 100 MHz, and while firing is enabled every rising
edge of the clock fires one approximate fifth-derivative Gaussian pulse into
a 50 ohm antenna port, with its spectral peak near 4 GHz. The clock is
squared inside, a delay line of four trimmed 100 ps steps opens four current
lobes of alternating sign, and their sum reaches the pad through an on-chip
DC block. The control logic (``tx_control``) synchronises the enable, the
trim code and the reset to the squared clock, so you can drive them from any
clock domain.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V supply and ground
   * - ``clk_in``
     - input
     - 100 MHz clock, a sine from a 50 ohm source, AC-coupled inside
   * - ``out``
     - output
     - antenna port, DC-blocked inside, for a 50 ohm load
   * - ``tx_en``
     - input
     - firing enable, active high, asynchronous
   * - ``trim_in[2:0]``
     - input
     - delay trim code, asynchronous. The reset code is 5, and a higher code
       gives a shorter step.
   * - ``rst_n``
     - input
     - reset, active low, asynchronous

``tx_en`` and ``trim_in`` are sampled by the control logic on the rising edge
of ``clk_sq``, the squared clock, which has the polarity of ``clk_in``
inverted. A sample is therefore taken shortly after each falling edge of
``clk_in``, half a period away from the edges that fire pulses.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.7 to 1.9 V
   * - Temperature
     - -20 to 85 C
   * - Clock
     - 100 MHz sine through 50 ohm (0.3 V source amplitude in every testbench)
   * - Load
     - 50 ohm antenna port with 250 fF of pad capacitance

The figures below come from the sign-off run at three corners: ``tt_1v80_27c``,
``ss_1v70_m20c`` (slow process at 1.7 V and -20 C, resistors and capacitors
high) and ``ff_1v90_85c`` (fast process at 1.9 V and 85 C, resistors and
capacitors low).

Normal operation
----------------

A transmission is a burst. Raise ``tx_en`` and hold it high for as many
clock periods as you want pulses. Firing starts on the third rising edge of
``clk_in`` after the first sample that sees ``tx_en`` high, and from then
every rising edge fires one pulse, 1 to 2 ns after the edge depending on
the corner. When ``tx_en``
falls, the second rising edge after the first sample that sees it low fires
the last pulse. A burst in which ``tx_en`` is sampled high N times therefore
holds N pulses. Because ``tx_en`` is asynchronous, its first and last samples
can each move by one period.

Set ``trim_in`` to the code of the part before the burst. The code moves the
mean delay step, which sets the PSD peak. Choose the code at the part's own
supply and temperature: it is the code whose pulse peaks nearest 4.1 GHz.
One code kept while the supply or temperature moves does not hold the peak
between 3.5 and 4.8 GHz. ``trim/codes.csv`` holds the code that the trim
search chose at each sign-off corner, and the step plot below shows the mean
step for every code. With these codes, a slow part peaks above 4.8 GHz at
1.9 V, and a fast part peaks below 3.5 GHz at 1.7 V or at -20 C.

The control logic takes a new code only while firing is off and only once two
successive samples agree, so a code that changes as a burst starts is never
captured torn. After a new code is taken, firing is held off while the delay
line's bias settles: the first pulse comes at least two ``clk_sq`` edges and
about 4 ns later, 23 ns after the code moves, against 10.5 ns that the bias
needs to bring the step within 1% for the largest change (0 to 7), at
``tt_1v80_27c`` and at ``ss_1v70_m20c`` alike. A code that you present
during a burst is therefore taken after the burst, and a burst that you start
during the settling time begins late.

Special cases
-------------

A reset fires nothing, whenever it comes. Asserting ``rst_n`` turns firing
off and returns the held code to 5 with no clock running. Its
release is synchronised to ``clk_sq``, and with ``tx_en`` already high the
first pulse comes on the fifth or sixth rising edge of ``clk_in`` after
``rst_n`` rises, depending on its phase, or later if ``trim_in`` asks for
another code than 5. A burst starts
only once the requested code is held, so the code that you set with
``tx_en`` is the one that fires.

A reset reaches ``fire_n``, the delay line's active-low enable, through the
control logic after a delay: it clears the reset synchroniser, whose output
then sets the flop that drives ``fire_n``. A reset asserted after the edge
that fires a pulse leaves that pulse whole. One asserted shortly before the
edge, by about that delay, can stop that pulse or cut it short. Disabling
with ``tx_en`` cannot do this, because the control logic turns firing off
half a period away from the firing edges. The model (``betuwa_model``)
resets ``fire_n`` at once, so it places this window later than the part
does.

At power-up the squarer needs time to settle before ``clk_sq`` is steady
(the row "Supply ramp to a steady squared clock" below). Keep ``rst_n`` low
or ``tx_en`` low until then.

Figures
-------

The table is written by ``make datasheet`` from the last sign-off run. Min
and Max are taken over the three corners and Typical is at ``tt_1v80_27c``.
A mismatch row gives the lowest sample at each corner, and a sigma/mean row
gives the statistic of its samples. The Netlist column says what was
simulated. The extracted core is the squarer's schematic with ``pulse_core``
extracted from its drawn layout (capacitance only). The schematic is the
squarer's schematic, with the core's schematic and its estimated wire loads
where the core is used. The model is ``betuwa_model`` with the RTL of
``tx_control``, and the routed cells are ``tx_control`` after place and
route.

.. include:: datasheet_table.rst

Both power rows at ``tt_1v80_27c`` simulate the routed ``tx_control``
clocked by ``clk_sq`` together with the squarer and the core. The routed
``tx_control`` has 50 kit cells on sky130hd, and its worst setup or hold
slack with a 5% derate is 0.447 ns at the slow corner (``ss_100C_1v60``) and
0.148 ns at the fast corner (``ff_n40C_1v95``), with no routing violation
(``control_flow``, routed cells).

Supply power and energy
-----------------------

The supply power at 100 MHz PRF is the energy per pulse times 100 MHz. The
table below is written by ``make datasheet`` from the nominal ``pulse`` runs
of the sign-off corners and of the seven crossings in
``signoff/crossings.toml``, each with the trim code of its process. Only the
typical run of the sign-off corners carries the routed ``tx_control``
clocked by ``clk_sq``. Every other run holds the control pins static without
the control logic, so its energy leaves out the share of ``tx_control``.

.. include:: power_table.rst

A large share of the supply current flows whether or not the part fires,
through the delay line's bias reference and the combiner's mid-rail divider,
so disabling with ``tx_en`` saves only part of the power. The energy rises
with the supply and with the fast process, and the highest lines are those
of the fast process at 1.9 V.

Emission
--------

An indoor UWB device is held to the limits of 47 CFR 15.517, as EIRP:

.. list-table:: Limits of 47 CFR 15.517 that the emission measurement judges
   :header-rows: 1

   * - Limit
     - Band
     - Bandwidth
     - EIRP (dBm)
   * - 15.517(c), average
     - 0.96 to 1.61 GHz
     - 1 MHz
     - -75.3
   * - 15.517(c), average
     - 1.61 to 1.99 GHz
     - 1 MHz
     - -53.3
   * - 15.517(c), average
     - 1.99 to 3.1 GHz
     - 1 MHz
     - -51.3
   * - 15.517(c), average
     - 3.1 to 10.6 GHz
     - 1 MHz
     - -41.3
   * - 15.517(c), average
     - above 10.6 GHz
     - 1 MHz
     - -51.3
   * - 15.517(d), GPS bands
     - 1164 to 1240 MHz and 1559 to 1610 MHz
     - 1 kHz
     - -85.3
   * - 15.517(e), peak
     - centred on the strongest emission
     - 50 MHz
     - 0

Below 0.96 GHz the general limits of 15.209 apply, which are not judged
here. While ``tx_en`` is high the part sends a strictly periodic train, so
its power lies in lines 100 MHz apart. A line falls whole into any of the
bandwidths above, so its power, ``2 |PRF V(f_k)|^2 / 50 ohm`` with V the
spectrum of one period, is its level against every limit. The 1.2 and 1.6 GHz lines
fall into the two GPS bands and are held to the 1 kHz limit, and a 50 MHz
band centred on the strongest line holds that line alone. A line on a band
edge (3.1 and 10.6 GHz) is held to the lower of the two limits, because its
1 MHz band reaches into both.

``measure/emission.tcl`` reads a pulse record, takes the last whole period
after a rising crossing of ``clk_in``, computes every line up to 12 GHz
through a 0 dBi antenna and prints the least margin to each limit, with the
frequency and level of its line. You can run it on any record that holds
``clk_in`` and ``out``, in the ASCII or the binary raw format of ngspice::

   tclsh measure/emission.tcl build/signoff/betuwa/spec/pulse/tt_1v80_27c/record.raw

The table below is written by ``make datasheet`` from the nominal pulse
records of the sign-off corners, on the extracted core. A negative margin is
an excess over the limit.

.. include:: emission_table.rst

A strictly periodic train at 100 MHz does not meet the GPS-band limit, and
its lines between 0.96 and 1.61 GHz exceed the 1 MHz limit there too. The
limit in that band is 34 dB lower than between 3.1 and 10.6 GHz, so the
12 dB rejection row alone does not keep a pulse under it. Random pulse
polarity, which is later work, is what spreads these lines into a continuous
spectrum. Until then, at 100 MHz PRF into a 0 dBi antenna you must lower the
PRF or the pulse energy, dither the pulse positions, or filter before the
antenna, and check the emission with your own antenna and its gain.

Plots
-----

``make plots`` draws the plots below from the last sign-off run into
``doc/plots``. Each title names the run and the netlist.

.. image:: plots/pulse_corners.png

The output pulse at the three corners, one edge each, with time taken from
the rising mid-level crossing of ``clk_in``. The pulse is later at the slow
corner because the squarer and the delay line are slower there.

.. image:: plots/step_trim.png

The mean of the four delay steps for every trim code at the three corners,
from the trim search on the extracted core. The circled point at each corner
is the code that the search chose, the one whose pulse peaks nearest
4.1 GHz.

.. image:: plots/lf_rejection_spread.png

The PSD at 1 GHz below the peak for every mismatch sample at the three
corners, with the nominal value of each corner and the 12 dB limit.

.. image:: plots/psd_mask.png

The line spectrum of the model's output at ``tt_1v80_27c`` and 100 MHz PRF,
as EIRP through a 0 dBi antenna, against the 1 MHz average limits of
47 CFR 15.517(c), from the same measurement as the emission table. The plot
prints the model's least margin to those limits. The GPS-band and peak
limits are not drawn, and the emission table gives their margins on the
extracted core.

Budget against the measured spread
----------------------------------

``make budget`` prints the error budget of the four-tap sum through the
output network, and when a sign-off run exists, a last table that sets its
predictions against the measured spread:

* the step sigma that the budget allows (4% of the step) against the sigma
  over mean of each of the four steps from the ``delay`` bench,
* the spread of the net lobe charge that the measured step sigmas predict,
  alone and with the lobe weight sigma that the budget assumes (2% per lobe),
  against the sigma and range of the net charge over the pulse bench's
  mismatch samples,
* the 1 GHz rejection from a fixed-seed Monte Carlo of the four-tap sum with
  the measured step sigmas (its median and its lowest of 12) against the
  nominal pulse and the lowest sample at each corner,
* the budget's shift of the PSD peak at the slow and fast corners after trim
  against the measured peaks relative to ``tt_1v80_27c``.

Note that the budget's pulse carries no net charge at its nominal point,
whereas the drawn core carries a few percent that differs between corners.
The Monte Carlo therefore spreads a balanced pulse, and a corner whose
nominal pulse is unbalanced starts from a lower rejection than the budget's
median. The budget's peak shift is the bound after trim, with the step at
the edge of its residual, and does not predict the sign of the shift.

Model
-----

``model/betuwa_model.sv`` is a real-number SystemVerilog model of the whole
generator with the same ports, for the sensor chip's simulations. ``out`` is
a ``real`` that carries the pad voltage into the 50 ohm load and the pad
capacitance (parameters ``LOAD_OHM`` and ``PAD_FF``), and ``vdd`` and
``vss`` are carried for pin compatibility only. The model contains the RTL
of ``tx_control``, so its firing, trim and reset behaviour follows the
control logic that is built into the part. Compile it with ``rtl/tx_control.sv``, for example
with Icarus Verilog::

   iverilog -g2012 -o sim model/betuwa_model.sv rtl/tx_control.sv your_top.sv
   vvp sim +betuwa_params=model/params/ss_1v70_m20c.params

Each corner has a parameter file in ``model/params``, generated from the
extracted core: the squarer delay, the delay to the first lobe and the four
steps for every trim code, the former edge, the four lobe currents and the
output network. Select one with ``+betuwa_params=FILE``, which overrides the ``PARAMS``
parameter. A run at one corner stands for that corner only, so run your
checks once for each file.

The model warns and counts every firing that a clock edge did not cause,
every lobe that falls in the second half period, every firing with an
unknown enable or trim code, and every pulse that a reset cuts short. It
draws a cut pulse whole, so your testbench must treat a cut firing as a
failed pulse. ``tclsh model/run_model.tcl -params FILE -record RAW -code N``
writes the model's output as a record that the project's pulse measurement
reads.

At ``tt_1v80_27c`` and code 5 the model peaks at 4.186 GHz against
4.190 GHz on the extracted core (0.11%), with 32.1 dB of 1 GHz rejection
against 31.7 dB and 180 mV against 177 mV (``model`` bench, ``make model``).
At the other corners the model's peak is 2.1% low (``ss_1v70_m20c``) and
0.5% high (``ff_1v90_85c``). The squarer delay in each parameter file is
taken at the sixth clock edge after the bench starts, while the input
coupling still settles, and a settled part fires up to about 0.3 ns
earlier. This moves the pulse in time only. The control testbench around the model and the reset test
in Icarus report no failed check and no unknown output (``control``).

What is not verified
--------------------

* Only the three corners are signed off. ``doc/crossings.rst`` holds seven
  process, supply and temperature crossings, and its misses are listed in
  ``signoff/pending``. A part kept at its table code also fails the peak row
  outside that record: a slow part at 1.9 V and a fast part at 1.7 V and
  -20 C.
* The trim codes lie further apart than the plan allows, so a trimmed part
  can lie up to half an interval from 100 ps (the step plot, and
  ``trim_residual`` in ``signoff/pending``).
* Mismatch is sampled 12 times per corner for the pulse and 30 times at
  ``tt_1v80_27c`` for the delay steps. Rare parts beyond these samples are
  not covered.
* The extraction holds capacitance only, and the squarer is simulated from
  its schematic.
* The emission is measured on the nominal pulse of the three sign-off
  corners only, for the strictly periodic train, and that train does not
  meet the GPS-band limit or the 1 MHz limit below 1.61 GHz (Emission). The
  crossings, the mismatch samples, random polarity and a real antenna's gain
  are not checked, and the general limits below 0.96 GHz are not judged.
* The routed ``tx_control`` runs on the transistors at ``tt_1v80_27c`` only
  (the ``enable`` bench and both power rows). At the other corners, at the
  crossings and in the mismatch samples the control pins are held static, so
  their energy leaves out the control logic.
* Clock amplitude, jitter and supply noise other than the testbench values
  are not simulated.
