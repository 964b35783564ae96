Design notes
============

Each note gives a design failure met while the blocks were sized, its cause
and its fix, or where the design departs from the plan's numbers. Figures
come from the schematic unless a note says otherwise, and each names the
bench that made it.

Squarer
-------

Duty cycle with both first-stage devices long
   With the self-biased inverter at L = 1 um on both devices, sq had a 41%
   duty cycle at typical. The long PMOS has a threshold of about 0.96 V
   against 0.63 V at L = 0.15 um, which pulled the trip point down to 0.7 V,
   and the feedback resistor then held the average of the first stage at that
   level. The fix is a long NMOS (2/1) with a short PMOS (2/0.15), which puts
   the trip point at 0.89 V and the duty cycle at 49.5%.

Slow sq edges
   The first sizing gave sq edges of 122 to 141 ps, because the first stage's
   output ramps slowly (about 11 uA into its load) and the two inverters after
   it were small. The first stage and the middle inverter were doubled and
   the output drivers made 1.5/4.2, which gives 88 ps rise and 76 ps fall at
   typical into 10 fF.

Slow start after the supply ramp
   In the start-up run, sq switches during the ramp and then stays high for
   about 50 ns, while the input node recharges through the 107 kohm feedback
   resistor into the 1 pF coupling capacitor. It is not fixed, because the
   squarer is still steady 135 ns after the start of the ramp, against the
   400 ns target.

Idle current
   With clk_in stopped, every stage of the squarer rests near mid-rail and it
   draws about 150 uA (0.27 mW). The power rows are taken with the clock
   running, where it draws 37 uW at typical.

Pulse formers
-------------

Window widths with unequal tap loads
   In a first run of the four formers and the combiner from ideal taps through
   plain inverters, the inner positive lobe carried 14 fC a finger against
   22 fC for the outer one. Tap 3 drives the NOR former's 5 um series PMOS as
   well as a NAND input, so its rising edge arrived late and shortened the
   third window. The delay line must therefore give taps 2 to 4 one load and
   tap 1 and tap 5 the same load through dummies, which the delay-line design
   does.

Lobe current at the slow corner
   The former pair gives 1.2 mA lobes at typical but only 0.72 mA at
   ss_1v70_m20c (``make former CORNER=ss_1v70_m20c``), against the plan's
   1.0 mA. The slow PMOS and NMOS at 1.7 V and -20 C lose more current than the
   plan assumed. The branches and formers must grow by about 1.4 times when
   the corners are closed, so the amplitude row at ss stays open until then.

Charge balance across corners
   The pair is balanced within 0.6% at typical, but the positive lobe carries
   11% more charge at ss_1v70_m20c and 6% less at ff_1v90_85c, because the
   PMOS and NMOS move apart across corners. The balance target is 8% at every
   corner, so this also stays open with the corners.

Negative lobes lost at the slow corner
   With the second delay line the NOR former's 5 um series pull-up brought its
   output only to 1.35 V at ss_1v70_m20c, so the negative lobes collapsed
   there, and at typical the NMOS lobes carried about 25% more charge than the
   PMOS ones (net charge -15%, width 2.2 ns through the DC block's tail). The
   NOR pull-up is now 24 um, each lobe is closed by a device of its own
   branch's type (the NAND's M4 and the NOR's M2 are widened) so that its tail
   follows that branch across corners, and the PMOS finger width centres the
   typical corner. The NMOS finger became 1.3/0.28 um (9 mV threshold sigma)
   for a branch charge sigma under 2%.

Balance on the drawn core
   The drawn NOR gate wires n2 and n4 carry about 3.5 fF more than p1 and p3,
   which moved the net charge at typical from -0.7% on the schematic to -5.3%
   on the extracted core. The PMOS finger grew from 3.3 to 3.5 um, which
   gives -2.8% at tt_1v80_27c, -6.1% at ss_1v70_m20c and +3.6% at
   ff_1v90_85c (``pulse`` bench on the extracted core).

Delay line, first design
------------------------

The notes in this section concern the first delay line, which the second
design below replaced.

Slow taps from single-stage starved cells
   The first delay line chained four single-stage starved cells and drove
   the formers from the cell outputs. It gave four steps of 100 ps on its own
   bench, but each tap then took 300 to 600 ps to swing, so the windows of
   neighbouring formers overlapped. In the whole circuit the branch gates
   swung only half-way and the pulse was 16 mV peak-to-peak with its PSD peak
   below 0.2 GHz. Its skewed cell switches also set the even steps by the
   PMOS switch threshold rather than by the trim current, so the step at
   ss_1v70_m20c with code 7 came out 48% long and at ff_1v90_85c did not
   follow the trim.

Restoring inverters inside each cell
   A cell of one starved inverter and two restoring inverters gave sharp taps
   but a step of at least 120 ps at any current, because the two inverters
   that drive a former-loaded tap take about 90 ps on their own, so the trim
   had nothing left to control.

Buffered taps
   The delay line now keeps the starved chain (c1 to c5) lightly loaded, so
   the starving current sets each step, and buffers every tap by two equal
   inverters into its formers. The buffer delay is common to all five taps,
   and the end taps carry dummy former inputs so that every buffer drives one
   load. The enable NAND's pull-up is starved like an even cell, so c1 rises
   with the chain's slope. The steps are 104, 99, 111 and 104 ps at code 3
   (``delay`` bench), and the trim moves the step from 122 to 82 ps between
   codes 0 and 7 in a hand run, against 143 to 71 ps for the ideal
   I0 (1 + code/7). The range is short because the switch and the buffer
   threshold add a fixed part, which the corner work must address.

Step mismatch
   The 30-sample mismatch run gives 11.8% sigma over mean for one step,
   against the 4% limit. The tap buffers' first inverters (down to
   0.075 um2) and the cell switches (0.15 to 0.3 um2) see the slow starved
   ramps, so their threshold mismatch moves the tap crossings by several ps.
   Enlarging them to L = 0.25 um with starving devices at L = 2 um cut the
   mismatch sources but added so much node capacitance that the switches,
   not the starving current, set the step, and the trim lost its effect. That
   attempt was not kept. A second attempt looked for the main sources on a
   hand bench of the delay line with its formers and combiner, 20 fixed
   seeds per sizing. As drawn, the steps gave 6.5 to 9% (23% for step 1).
   Tap buffers of four times the area (1/0.3 and 2/0.3) brought steps 2 to 4
   to about 4%, but the larger buffer inputs slowed the odd steps to 250 ps.
   Wider NMOS switches to recover the speed made the even steps slower
   instead, because a wide switch keeps conducting on the slow falling input
   and fights the starved pull-up. Neither sizing was kept, and the row
   stays open for the mismatch work. The step mismatch also unbalances the
   lobe charge, so 6 of 12 mismatch samples at typical miss the 12 dB
   rejection at 1 GHz.

Where the step mismatch came from
   ``make contributions`` shifts the threshold of each delay-line transistor
   in turn by 10 mV (the kit's own ``delvto``), runs the ``delay`` bench at
   tt_1v80_27c and scales each step's change to that device's threshold sigma
   from the kit's mismatch model. On the first design it gave the table
   below (ps of step sigma, the largest groups only). The tap buffers' input
   NMOS (0.5/0.15 um, 44 mV) alone accounts for 10 to 16 ps, and the cells'
   NMOS switches for 3 to 5.5 ps on the steps that end in a falling cell
   output. The sum, 17.6, 11.1, 12.2 and 11.6 ps, agrees with the 30-sample
   run (22.1, 11.3, 12.5 and 11.9 ps).

   ========  ===========  ========  ======  ======  ======  ======
   Group     W/L (um)     Vt sigma  Step 1  Step 2  Step 3  Step 4
   ========  ===========  ========  ======  ======  ======  ======
   MB1N      0.5/0.15     44.2 mV    16.34   10.61   11.05   11.06
   MNW       1/0.15       20.4 mV     5.51    0.84    3.48    0.61
   MB1P      1/0.15       15.1 mV     2.12    2.27    2.27    2.29
   MBIASN    2/1           2.8 mV     1.26    0.14    1.37    0.08
   MPW       2/0.15       10.7 mV     0.55    1.20    0.26    1.29
   MB2N      2/0.15       11.2 mV     1.01    1.01    1.01    1.01
   ========  ===========  ========  ======  ======  ======  ======

Steps that split across corners
   The first line's odd steps end in a falling cell output, set by the NMOS
   starving current, and its even steps in a rising one, set by the PMOS
   current. Each crossing is sensed by the next cell's switch on a slow ramp,
   at a point near VDD minus the PMOS threshold for a rising input and near
   the NMOS threshold for a falling one. Those points and the two currents
   move apart across corners. At ff_1v90_85c the node-to-node delays were
   132, 75, 100 and 75 ps at code 3, and at ss_1v70_m20c with code 7 they
   were 137, 129, 108 and 129 ps. No sizing fixes this, because the
   composition of the steps alternates.

Delay line, second design
-------------------------

The second delay line makes every step of one starved fall and one restoring
rise. Each cell is an NMOS-starved inverter whose node x falls at the starving
current, sensed by a restoring inverter whose output t rises, so a cell passes
a rising edge. All five taps t0 to t4 rise on the firing edge, and the tap
buffers alternate in sense (two inverters for sw1, sw3 and sw5, three for sw2
and sw4). The enable gate c1 = NOR(sq, fire_n) is a starved NAND of the
inverted inputs with its own restoring inverter, so t0 has the edge of a cell
output. Only NMOS devices are starved, so one bias diode sets every step.

Equal steps at every corner
   On the schematic without wiring the four steps of one run stayed within 1
   to 2% of each other at tt_1v80_27c, ss_1v70_m20c and ff_1v90_85c at every
   code, where the first design split by up to 45%.

Fixed part of the step
   With a small sensing inverter the step did not fall below 70 ps at
   tt_1v80_27c and 95 ps at ss_1v70_m20c however large the starving current,
   because the restoring inverter flipped only once x had fallen to about
   0.4 V and then drove t slowly. The trim could then not reach 100 ps at
   ss_1v70_m20c. A restoring PMOS of 4 um per half cell with a 0.5 um NMOS
   flips earlier and drives t sharply, which brought the fastest code at
   ss_1v70_m20c to 80 ps with the drawn wiring estimated.

Wiring of an interleaved cell
   The first drawing split each cell's devices into halves at the two ends of
   the ABCD DCBA row and joined them with long wires. The extracted nodes x,
   m and t then carried 23 to 35 fF of wiring against about 10 fF of devices,
   and the extracted line gave 400 ps steps at code 4, unequal by up to 30%.
   Each cell is now two half cells in parallel, each with its own local x and
   m (about 1.2 fF of wiring each), placed in the interleave and joined only
   at t, whose five nets are drawn to one length (8.6 to 9.0 fF).

Trim law
   A resistor string with switched segments (step linear in the code) failed
   at ss_1v70_m20c, because its switches sit near 1 V, where neither an NMOS
   nor a PMOS switch conducts well when cold. The code now removes fingers
   of the bias diode through NMOS switches on its drain side, so the step is
   close to linear in the diode width and no switch carries a mid-rail
   voltage. The corners need a wide reach: at one code the step at
   ss_1v70_m20c is 1.8 to 2.4 times the one at ff_1v90_85c, mostly from the
   reference current (supply minus the diode's gate voltage, over a resistor
   that is 14% high at ss and 15% low at ff). With a linear law the interval
   between codes is therefore two to three times larger at ss than at ff.

Step mismatch, third attempt
   The two resizings of the first line above (attempts one and two) left the
   steps at 6.5 to 23%. The third attempt changed the architecture to this
   second line, after one reviewer's reading (findings 20 to 26 in
   ``doc/design_review.rst``): each slow ramp of x is sensed once, by the
   restoring inverter's PMOS (4/0.15 um per half cell, 7.6 mV sigma), whose
   output t rises sharply, so the tap buffers, first stage 2/0.15 um NMOS
   and 1/0.15 um PMOS, see only fast edges. The starving devices are
   10/0.5 um per half cell (1.7 mV), the cell switches 1.5/0.15 um (14.1 mV).
   The 30-sample ``delay`` run on the extracted core
   (``signoff run signoff/betuwa.toml``, 2026-12-24) gives 2.06, 1.45, 1.83
   and 2.10% for steps 1 to 4 against the 4% limit, and the 12-sample
   ``pulse`` runs give at least 23.4, 15.7 and 18.5 dB of 1 GHz rejection at
   tt_1v80_27c, ss_1v70_m20c and ff_1v90_85c against 12 dB.

   ``make contributions`` on the second line's schematic (tt_1v80_27c,
   code 5, without the core's wire estimates, so the steps are 74.3, 76.0,
   70.5 and 76.1 ps) gives the table below (ps of step sigma, the largest
   groups). No group dominates: the largest, the tap buffers' first-stage
   NMOS, gives about 0.9 ps, and the sum, 1.35, 1.30, 1.31 and 1.32 ps, is
   1.7 to 1.9% of the step, close to the 30-sample run on the extracted
   core.

   ========  ===========  ========  ======  ======  ======  ======
   Group     W/L (um)     Vt sigma  Step 1  Step 2  Step 3  Step 4
   ========  ===========  ========  ======  ======  ======  ======
   MBAN      2/0.15       11.2 mV     0.96    0.86    0.90    0.90
   MW        1.5/0.15     14.1 mV     0.40    0.45    0.40    0.45
   MRP       4/0.15        7.6 mV     0.43    0.34    0.32    0.32
   MBBN      2.4/0.15      9.8 mV     0.32    0.24    0.41    0.40
   MS        10/0.5        1.7 mV     0.38    0.38    0.36    0.38
   MBCP      2.9/0.15      8.9 mV     0.36    0.36    0.36    0.36
   MDL       5/0.5         2.5 mV     0.27    0.28    0.27    0.30
   MBBP      10.5/0.15     4.7 mV     0.23    0.19    0.21    0.21
   ========  ===========  ========  ======  ======  ======  ======

   MBAN, MBBN and MBCP are the first, second and third tap-buffer stages,
   MW the cell switches, MRP the restoring PMOS, MS the starving devices and
   MDL the bias diode's three trim legs (the size and sigma given are the
   smallest leg's).

Steps of the trim law
   The plan gives each code a half-interval of 7.2% of the step. The
   ``trim`` bench on the extracted core gives mean steps of 158, 151, 136,
   127, 110, 99, 75 and 63 ps for codes 0 to 7 at tt_1v80_27c, so the
   interval from code 5 to code 6 is 24 ps, a half-interval of 12%, and at
   ss_1v70_m20c the interval below the chosen code is 42 ps (143 to
   101 ps), a half-interval of 21%. The bit 1 leg of
   the bias diode (15 um) is too strong beside the bit 0 leg (5 um), and the
   step is not inverse-linear in the diode width, because the diode's gate
   voltage and the switch resistance add a fixed part. The search still lands
   within 2.5% of 100 ps at the three corners (99.5, 101.2 and 102.4 ps) and
   within 7% at every crossing, with at least one code to spare at each end,
   but a corner that fell between two wide intervals would not. Leg widths
   in a binary ratio measured on the drawn core, and the bit 0 leg trimmed
   for the fixed part, close it; until then the case is listed in
   ``signoff/pending`` as ``trim_residual``.

Step drift
----------

Drift of the second design
   ``make drift`` runs the ``drift`` bench on the extracted core over the
   supply and temperature grid at each corner's process and trim code, and
   splits each change of the mean step from its 1.8 V and 27 C value into
   three shares. The current share is the change of the second cell's mean
   ramp slope, which carries the reference current and the charge that x
   shares with m when the switch turns on. The swing share is the change of
   the swing of x down to where the cell's output crosses mid-rail, and the
   fixed share is the change of the delay before x starts to fall. The
   table below comes from ``make drift JOBS=8`` on the extracted core of the
   design of commit fc2af1f (the 6 kohm reference, before any change for
   the operating range).

   ============  ====  ======  ====  =====  ======  =========  =====  =======  =====  =====
   Corner        Code  Supply  Temp  Step   Change  Reference  Swing  Current  Swing  Fixed
                       V       C     ps     %       uA         mV     %        %      %
   ============  ====  ======  ====  =====  ======  =========  =====  =======  =====  =====
   tt_1v80_27c   5     1.7     -20   119.4  +20.0   128.6      1322   +16.6    +0.5   +3.4
   tt_1v80_27c   5     1.7     27    111.1  +11.7   128.8      1277   +11.5    -2.7   +2.9
   tt_1v80_27c   5     1.7     85    102.8  +3.4    127.8      1228   +6.5     -6.1   +2.5
   tt_1v80_27c   5     1.8     -20   105.8  +6.4    141.9      1357   +3.6     +2.9   +0.4
   tt_1v80_27c   5     1.8     27    99.5   +0.0    141.7      1315   +0.0     +0.0   +0.0
   tt_1v80_27c   5     1.8     85    93.1   -6.4    140.3      1270   -3.5     -3.2   -0.2
   tt_1v80_27c   5     1.9     -20   94.8   -4.7    155.3      1392   -7.5     +5.4   -2.1
   tt_1v80_27c   5     1.9     27    90.0   -9.5    154.7      1354   -10.0    +2.7   -2.3
   tt_1v80_27c   5     1.9     85    85.1   -14.5   152.8      1312   -12.4    -0.2   -2.4
   ss_1v70_m20c  6     1.7     -20   101.2  +15.1   104.1      1503   +13.3    -1.1   +3.3
   ss_1v70_m20c  6     1.7     27    98.2   +11.7   103.6      1466   +11.9    -3.2   +2.9
   ss_1v70_m20c  6     1.7     85    95.1   +8.1    102.2      1418   +11.0    -5.9   +2.6
   ss_1v70_m20c  6     1.8     -20   89.9   +2.2    115.5      1559   +0.3     +2.1   +0.2
   ss_1v70_m20c  6     1.8     27    87.9   +0.0    114.6      1522   +0.0     +0.0   +0.0
   ss_1v70_m20c  6     1.8     85    85.9   -2.3    112.8      1475   +0.1     -2.7   -0.2
   ss_1v70_m20c  6     1.9     -20   81.0   -7.9    126.9      1612   -10.5    +5.2   -2.2
   ss_1v70_m20c  6     1.9     27    79.8   -9.3    125.7      1575   -10.0    +3.1   -2.3
   ss_1v70_m20c  6     1.9     85    78.5   -10.7   123.4      1530   -9.1     +0.5   -2.4
   ff_1v90_85c   1     1.7     -20   156.4  +26.2   160.9      1108   +22.7    +0.7   +3.2
   ff_1v90_85c   1     1.7     27    138.7  +11.9   161.8      1066   +12.2    -2.9   +2.7
   ff_1v90_85c   1     1.7     85    122.1  -1.5    161.3      1024   +2.5     -6.5   +2.5
   ff_1v90_85c   1     1.8     -20   137.5  +10.9   176.6      1137   +7.8     +3.2   +0.2
   ff_1v90_85c   1     1.8     27    124.0  +0.0    177.1      1100   +0.0     +0.0   +0.0
   ff_1v90_85c   1     1.8     85    111.1  -10.4   176.2      1062   -7.3     -3.2   -0.0
   ff_1v90_85c   1     1.9     -20   122.9  -0.9    192.3      1168   -4.6     +5.9   -2.0
   ff_1v90_85c   1     1.9     27    112.6  -9.2    192.5      1135   -10.3    +3.1   -2.1
   ff_1v90_85c   1     1.9     85    102.4  -17.4   191.0      1102   -15.8    +0.1   -2.1
   ============  ====  ======  ====  =====  ======  =========  =====  =======  =====  =====

   The mean step spans 34.5% of its nominal value at tt_1v80_27c, 25.8% at
   ss_1v70_m20c and 43.6% at ff_1v90_85c, against the 8% budget. The
   reference current, (vdd - Vgs) / R, rises by about 9% for each 0.1 V of
   supply and barely moves with temperature, and the current share follows
   it over supply. Over temperature the step falls by 10 to 20% at one
   supply although the reference current holds, so the cell itself speeds up
   when hot. A scratch run with an ideal 141 uA current in place of the
   resistor (schematic, code 5) confirmed it: the step still falls by 6 to
   7% for each 0.1 V and by 13 to 14% from -20 to 85 C at all three
   processes. Most of the swing of x is charge shared into m, whose
   capacitance is mostly the starving device's channel while it sits in
   triode, so the starving current sets only about 40% of the step.

Crossings
---------

``make crossings`` on the extracted core (``doc/crossings.rst``) misses four
of its 58 checks, each listed in ``signoff/pending``:

* At ss_1v70_85c the positive lobes lose more current than the negative
  ones when hot, so the net charge is -22%, the 99.9% width 1.66 ns through
  the DC block's tail and the 1 GHz rejection 10.4 dB. The branch balance is
  set at typical; a balance that tracks temperature is needed there.
* A part trimmed at ff_1v90_85c (code 1) peaks at 3.44 GHz at ff_1v90_m20c
  and 3.42 GHz at ff_1v70_85c, because the step grows by about 18% when cold
  or at 1.7 V. The search's own code there (3) meets every row, so a
  retrim, or a bias whose reference current tracks the supply less, closes
  it.
* At ss_1v70_m20c with resistors and capacitors low, code 6 peaks at up to
  4.80 GHz, on the limit, because the low reference resistor shortens the
  step.

``signoff/crossings.toml`` runs the nominal ``pulse`` bench at the seven
crossings in CI, each with the code of its process. Its run of 2026-12-24
(``signoff run signoff/crossings.toml -j 3``, extracted core) ends with
SIGNOFF OPEN and repeats the misses above: the peak is 3.42 GHz at
ff_1v70_85c and below 3.5 GHz at ff_1v90_m20c, the 99.9% width 1.65 ns and
the 1 GHz rejection 10.4 dB at ss_1v70_85c, and the net lobe charge lies
from -21.8% (ss_1v70_85c) to +4.9% (ff_1v90_85c_rc_high) against 3% at five
of the seven crossings. Function, amplitude and energy are met at every
crossing. The four misses are open in ``signoff/pending``.

Benches
-------

Start-up bench with its enable unconnected
   The ``startup`` bench drove the generator's enable pin from a net of
   its own that no source drove, so the NOR gate's input floated. The
   squarer's start-up, which the bench measures, did not depend on it, but
   the core could fire or draw current in a way no part would. The pin is
   now on ``fire_n``, tied to the supply, so the core is held off as a part
   is at power-up.

Time step of the pulse bench
   With the routed ``tx_control`` in the typical run, the ``pulse`` bench's
   ``tran 1p`` line, which caps ngspice's step at 1 ps over the whole run,
   took over 20 minutes of CPU per run with three runs sharing the machine.
   On the static generator at tt_1v80_27c (the same deck at 1, 5 and 10 ps,
   scratch runs) the 5 ps cap moved the peak from 4.182 to 4.180 GHz, the
   1 GHz rejection from 31.40 to 31.66 dB, the amplitude from 177.0 to
   176.8 mV, the width by 0.04% and the power by 0.01%, in 27 s of CPU
   against 116 s. The 10 ps cap moved the peak by 0.2% and the amplitude by
   0.9%. The bench now runs with a 5 ps cap, which ngspice refines at every
   edge.

Time step of the trim bench
   The ``trim`` bench ran every code at one corner with a 1 ps cap and took
   513 to 548 s of wall time per corner in the sign-off. With a 5 ps cap, as
   in the ``pulse`` bench, the search at the three corners (``signoff sim
   signoff/betuwa.toml trim --samples 0 -j 1``, 2026-12-24, extracted core)
   gives every mean step within 0.1 ps of the 1 ps table in the README and
   the same codes (5, 6 and 1), in about 70 s of CPU per corner.

Model
-----

Lobes as charge between zero crossings
   The model's first lobe amplitudes were each lobe's charge, taken between
   the zero crossings of the branch current (drain held at mid-rail), over
   its step. The fit then wanted a 13.8 ps edge and the model peaked at
   4.32 GHz against 4.19 GHz on the transistors (3.1%), with 24.5 dB of 1 GHz
   rejection against 31.4 dB. The lobes overlap and cancel where they meet,
   so those charges read about 40% low, and a smoothed window whose area is
   held cannot reach the measured peaks (up to 1.5 times the mean). The
   amplitudes now follow by least squares with the edge and the delay of the
   first lobe searched (``measure/lobes.tcl``). At tt_1v80_27c code 5 that
   gives +0.91, -2.21, +2.03 and -0.74 mA with a 22.5 ps edge and 13.5% of
   the record's RMS left unfitted, and the model peaks at 4.185 GHz against
   4.192 GHz (0.17%), with 32.1 dB against 31.4 dB, 0.441 ns against
   0.446 ns and 180 mV against 177 mV (scratch run of ``benches/model.tcl``
   at typical on the extracted core, static control pins).

Branch currents into a held drain
   The drain voltage of the running generator moves by tens of mV, so the
   branch currents are read with drain held at mid-rail by a source, and the
   output network is taken apart by one AC point at 4 GHz (9.5 kohm
   mid-rail, 47 fF on drain, 1.12 pF DC block and 12 fF of the core's own on
   the pad at typical). The held-drain current through that network alone
   gives 4.189 GHz, so holding drain moves the peak by less than 0.1%.

Code held at reset against a new request
   The model bench at ss_1v70_m20c first peaked at 3.03 GHz against 4.32 GHz.
   Its stimulus raised ``tx_en`` with ``trim_in`` at code 6 from the release
   of reset, and the enable, two flops deep, turned firing on before the
   trim request had passed its three flops, so the whole burst fired at the
   reset code 5, which is slow at ss. A part released from reset with its
   code and its enable together would do the same. ``tx_control`` now starts
   a burst only when the request is held and settled, and the model at
   ss_1v70_m20c code 6 peaks at 4.23 GHz against 4.32 GHz.

Squarer delay while the input coupling settles
   The ``pulse`` bench measures the squarer's delay, from the rising
   mid-level crossing of ``clk_in`` to the fall of ``sq``, at the edge two
   periods before its stop. At tt_1v80_27c it reads 749 ps at 57.5 ns on
   the static generator and 485 ps at 97.5 ns in the typical run with
   ``tx_control``, whose record starts four periods later. The MIM coupling
   into the self-biased inverter starts from the operating point with the sine
   at its crest and is still settling, so the delay drifts for tens of
   nanoseconds. The pulse shape, and so every judged figure, does not move
   with it. The model takes its ``squarer_ps`` from the static run, so its
   pulses come up to about 0.3 ns later than on a settled part.

Control logic
-------------

Hold after a trim change
   The ``enable`` bench's settling run (core alone at 100 MHz, codes 0 and 7
   changed 0.5 ns and 5.5 ns before a firing edge) shows the step within 1%
   10.5 ns after a change to code 7 (2.5% at 5.5 ns) and 5.5 ns after a
   change to code 0, at tt_1v80_27c. The same run at ss_1v70_m20c gives the
   same 10.5 ns (3.2% at 5.5 ns). ``HOLD_PERIODS`` is 1, so the first pulse
   after an update comes at least two ``clk_sq`` edges and about 4 ns later,
   23 ns after the code moves.

Routed logic in the typical runs only
   The routed ``tx_control`` (50 kit cells, 55 routed nets) triples the
   device count that ngspice solves, so it joins the nominal run at
   tt_1v80_27c of the ``pulse`` and ``pulse_schematic`` benches, which the
   power rows judge, the ``model`` bench's whole-generator run at typical,
   and the ``enable`` bench. The mismatch samples and the other corners keep
   ``fire_n`` and the trim code on static pins (``benches/generator.spice``).
   Under ``tx_control`` the first pulse comes four periods later (reset
   release and the enable's synchroniser), so those runs are four periods
   longer and measure the same three edges after as many pulses.

Time step of the enable bench
   A ``tran 2p`` line caps ngspice's internal step at 2 ps, and the 245 ns
   enable sequence with the routed logic ran for over 9 minutes of CPU before
   it was stopped. The bench only counts pulses over 30 mV there, so it ran
   with a 10 ps cap, which ngspice refines at every edge, in about 9 minutes
   of CPU at tt_1v80_27c. The same deck with a 25 ps cap (scratch run of the
   design of commit fc2af1f) found the same pulse on every edge and none
   elsewhere, with amplitudes 0.2 to 3.5% lower (195 to 202 mV against
   202 mV), in 177 s, so the bench now runs with 25 ps. The settling run,
   which reads the step to 1%, keeps 2 ps.

Reset during a pulse
   Finding 25 asks that a reset raise ``fire_n`` only while ``clk_sq`` is
   high. The reset stays asynchronous, so that it stops firing with no
   clock running and at power-up. A reset that arrives within about half a
   nanosecond after a firing edge can cut that one pulse short, and the
   datasheet says so.

Planted faults
--------------

Half-length starving devices in the drawn half cell
   The model fault halves the length of the ten MS devices (0.5 to 0.25 um) in
   the schematic and the layout alike. The layout script derives the half
   cell's pitch from MS, so a plain change of its table row leaves no room for
   the other devices, and eight or six fingers moved the bias column into the
   trim inverters and shorted them. The patch therefore keeps the row's
   0.5 um finger slots and draws each gate at 0.25 um in its middle. LVS
   matches (``signoff run signoff/pulse_core.toml --only lvs`` on a patched
   copy); Magic reports 160 poly.4 spacings at the narrowed gates, which the
   fault's own run does not judge.

Half-length starving devices hardly move the step
   The plan expected the half-length starving devices to shrink the step and
   move the model's peak out of 3.5 to 4.8 GHz. On the patched extracted core
   (``signoff run --only faults``, model bench at tt_1v80_27c) the step at
   code 5 moved from 99.5 to 97.9 ps and the model peaked at 4.24 GHz, inside
   the ``model_peak`` row. At code 0 the steps grew instead (158 to 170 ps
   mean) and at code 7 they shrank (62.9 to 59.1 ps). The 0.25 um device's
   higher threshold, against the 0.5 um bias diode, takes back most of its
   doubled W/L, and the step has a fixed part that the current does not set
   (Steps of the trim law, above). The fault is therefore judged by
   ``model_params``, which the stale committed parameters fail by up to 8%
   (step 4 at code 0); ``model_peak`` stays as a row on the model's own peak.

Against the budget
------------------

The error budget predicts 4.14 GHz, 33.8 dB of 1 GHz rejection, 0.451 ns and
105 mV for the nominal design. The schematic gives 4.06 GHz, 32.2 dB,
0.452 ns and 91 mV at typical. The peak is 2% low because step 3 is 11% long
and the closing edges of the formers are slower (28 to 32 ps sigma) than the
opening ones (17 ps). The amplitude is 13% low because the lobes are
1.2 mA rather than 1.3 mA and overlap less than the budget's smoothed
windows.

That paragraph is of the first design. The second design on the extracted
core (``signoff run signoff/betuwa.toml``, 2026-12-24) gives 4.18 to
4.20 GHz, 31.4 dB, 0.446 ns and 177 mV at tt_1v80_27c with code 5. The
amplitude is 69% above the budget's because the formers and branches were
grown for the slow corner (120 mV at ss_1v70_m20c), and the power, 0.712 mW
without the control logic, stays under the budget's 0.95 mW for the same
parts. The budget's trim table (I0 (1 + code/7), code 3 nominal) is not
the drawn law: the code removes fingers of the bias diode, code 5 is the
typical choice and the intervals are wider than the budget's (Steps of the
trim law, above). The step sigma is 1.5 to 2.1% against the budget's 4%,
and the lowest 1 GHz rejection over 36 mismatch samples is 15.7 dB at
ss_1v70_m20c.

Run time
--------

One ``pulse`` run at typical on the extracted core (``signoff sim
signoff/betuwa.toml pulse --corner tt_1v80_27c --samples 0 -j 1``, eight
periods with the last three measured) took 91 s of CPU on an idle machine,
against 49 s on the schematic before the core was drawn; the extracted
capacitors and the larger second delay line account for the difference. In
the full sign-off, with eight ngspice runs sharing the cores, the 39 ``pulse``
runs took 154 s of wall time each on average.

One ``trim`` run (every code at one corner, each to one period past the third
rising edge) took 513 to 548 s of wall time on the extracted core in the same
run, before its 5 ps cap (Benches, above). ``signoff run
signoff/crossings.toml -j 3`` (seven ``pulse`` runs on the extracted core)
took under two minutes of wall time.

``bash .ci/run`` on a clean clone (commit 09da09a, eight cores, no other
load) took 25.3 minutes of wall time and 110 minutes of
CPU. With the trim bench at a 5 ps cap, the enable bench at 25 ps and the
crossings configuration added, it took 16.2 minutes of wall time and 66
minutes of CPU (commit c9ffbfa, eight cores, with two single-core scratch
simulations running during its first minutes). It includes the flow for ``tx_control`` (about a minute), the model and
enable benches, the typical runs with the routed logic at a 5 ps step limit,
and the three planted faults of ``signoff/betuwa.toml`` (294 s).

Before the control logic and the 5 ps step limit, the full ``signoff run signoff/betuwa.toml -j 5`` (12 mismatch samples at
three corners, 30 delay samples, the trim search at three corners and the
planted fault) took 41 minutes of wall time and 174 minutes of CPU, with a
three-job ``make contributions`` sharing the machine.
``signoff run signoff/pulse_core.toml -j 3`` (extraction, DRC, LVS, the
``core`` bench at three corners and the planted layout fault) took 69 s.
``make crossings`` on the extracted core took 115 minutes of CPU, or
21 minutes on six cores.
``make contributions JOBS=3`` (114 devices on the schematic) took
62 minutes of CPU, or 27 minutes of wall time.
