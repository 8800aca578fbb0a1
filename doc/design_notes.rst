Design notes
============

These notes keep the failures met while building comet_sar, each with its
cause and fix, and the measurements that the design review asks to be
recorded. Every figure names the command that produced it. ``signoff sim``
stands for ``signoff sim signoff/comet_sar.toml``.

Sample switch at the corners
----------------------------

The transmission gate (NMOS 2 um, PMOS 3 um, two fingers each, minimum
length) is sized at ss_cold, where both devices are near threshold at 0.45 V
to 0.55 V. The bench steps a 1 kOhm source by 0.3 V into 0.45, 0.50 and
0.55 V, loads the switch with a 1.23 pF kit MIM capacitor and reads the
output after one period of tracking. Injection is the step of the held
value when the switch opens.

.. list-table:: ``signoff sim sample_switch``
   :header-rows: 1

   * - Run
     - Settling error (LSB)
     - Injection at 0.45, 0.50, 0.55 V (mV)
   * - ``--corner tt``
     - 0.000
     - 0.06, 0.12, 0.16
   * - ``--corner ss_cold``
     - 0.049
     - 0.17 to 0.19
   * - ``--corner ff_hot``
     - 0.000
     - -0.18 to -0.02
   * - ``--corner ss_cold --at temp=85`` (ss, 1.08 V, 85 C)
     - 0.000
     - 0.14 to 0.16

The worst settling error is 0.05 LSB against the 0.25 LSB target. The
injection varies by at most 0.16 mV over the input range, and both halves
inject alike, so the differential part is below 0.1 LSB.

Capacitor array on estimates
----------------------------

Until cdac_half is drawn, the wire loads come from the estimate in the
loaded wrapper of the array: 56 fF on the top plate (5 % of the array), about
one unit on each trim node, and 0.8 fF per unit on the bottom plates.

.. list-table:: array benches on the schematic with estimated wire loads
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``array_gain.gain_error_pct`` (row limit 10)
     - 4.86
     - 4.90
     - 4.82
   * - ``array_xtalk.top_plate_mv`` (row limit 0.2)
     - 0.094
     - 0.090
     - 0.095

array_gain ties every trim bit high, so that every trim plate steps with its
bit and an ideal array gives exactly zero. At code 8 it reads about 0.5 %
more, because the groups of 4, 2 and 1 units then stay at VREF.

The crosstalk figure scales almost linearly with the one coupling capacitance
that the estimate cannot pin down, the 0.05 fF from the aggressor to the
nearest top-plate strap behind the ring. At 0.15 fF the row would fail. The
drawn array decides it.

Trim weight, first look
-----------------------

``signoff sim trim_weight`` steps each of C8 to C5 alone at trim codes 0, 8
and 15 against a 32-unit reference step, on the schematic with the estimated
parasitic of about one unit on each trim node.

.. list-table:: weight error against 2^i units, in LSB
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - -0.80
     - -0.80
     - -0.80
   * - 8
     - 0.00
     - -0.005
     - -0.004
   * - 15
     - +0.69 to +0.70
     - +0.69
     - +0.69

At tt C8 weighs 255.20, 256.00 and 256.70 units at codes 0, 8 and 15. Code 8
gives one unit within 0.005 LSB and the range covers -0.80 to +0.69 LSB, as
planned for a = 2 and p near one unit. The review asks for this bench on the
extracted array at every corner, which waits for the layout.

The model's parameters
----------------------

The real-number model is not built yet. When it is, its bit and trim weights
must come from the front-end bench run on the extracted cdac_half, stepping
each bit and each trim group alone, with unit mismatch added on top. Weights
taken from the schematic or from array_gain alone would miss a layout error
on one bit (an 11 fF strap on C8's bottom plate makes C8 weigh 261 units and
leaves more than 2 LSB of DNL after trim), because array_gain steps every
plate together.

Whole converter on the stand-in cards
-------------------------------------

``make convert-nogate CORNER=...`` runs the convert deck on the kit's MOS
cards with only their gate-to-channel current switched off (see the failure
notes below for why). Each run converts the eight DC inputs in one transient
on the schematic with the synthesized logic, nominal devices, no mismatch.

.. list-table:: ``python3 benches/convert_nogate.py --corner CORNER``
   :header-rows: 1

   * - Input (V)
     - tt
     - ss_cold
     - ff_hot
   * - -0.7
     - 128
     - 130
     - 127
   * - -0.5
     - 238
     - 238
     - 236
   * - -0.3
     - 348
     - 348
     - 349
   * - -0.1
     - 456
     - 457
     - 455
   * - +0.1
     - 567
     - 566
     - 568
   * - +0.3
     - 675
     - 675
     - 675
   * - +0.5
     - 785
     - 784
     - 786
   * - +0.7
     - 894
     - 893
     - 897
   * - fit_error_lsb
     - 0.93
     - 0.73
     - 2.21
   * - power_uw (VDD, VREF)
     - 3.11 (2.89, 0.23)
     - 2.30 (2.05, 0.25)
     - 6.27 (6.06, 0.22)

The slope is about 547 codes/V, 7 % above the ideal 512 codes/V, which is the
top-plate attenuation by the array parasitic, the comparator input and the
switch junctions. At ff_hot the fit error of 2.2 LSB is above the 1.6 LSB of
the planned error budget, with a margin of 0.8 LSB to the 3 LSB row. Its
residuals alternate in sign between neighbouring inputs in the middle of the
range (+2.2 LSB at -0.3 V, -1.7 LSB at -0.1 V, +1.4 LSB at +0.1 V), while
at tt and ss_cold none exceeds 0.93 LSB. The cause has not been found yet.
Power at tt is 3.1 uW against the 5.0 uW budget and the 8 uW stretch row,
and at ff_hot the VDD part doubles to 6.1 uW, which has not been broken down
yet.

CPU time of the whole-converter run
-----------------------------------

The plan allows 8 CPU minutes for one whole-converter run. On the kit's
cards the convert runs took 19 CPU minutes for 35.6 us at tt and 21 CPU
minutes for 38.5 us in the first sample (four runs at once on the 8-core
machine), and the stand-in runs above took 22 to 24 minutes each for the
whole 40.8 us (three at once), so a whole run costs about 22 CPU minutes at
reltol 1e-4. A trial at reltol 1e-3 came to about 12.5. Matrix load, that
is device evaluation, takes 75 to 85 % of it. Each Newton iteration costs
about 12 ms, for about 1,700 PSP103 devices, of which 1,406 are in the
synthesized sar_ctrl (30 flip-flops of 32 devices each, and 93 gates) and
205 in the analog blocks. A run needs about 290 time points per clock
period at reltol 1e-4 (130 at 1e-3), with 4 to 5 iterations per point. The logic's share of the devices cannot
shrink much, since the register count is already the planned 30. The
budget is missed by a factor of about 3, so six convert runs in CI take
about 130 CPU minutes against the 48 planned. On 8 cores they run side by
side in about 25 minutes.

The whole CI run (``bash .ci/run`` on a fresh clone, with an empty HOME)
took 23.4 minutes and 97 CPU minutes on the 8-core machine. It ran signoff
and the stand-in side by side. On the kit's cards the convert runs stop
early, so a CI in which they ran through would cost about 130 CPU minutes
for convert alone, over the plan's 150 CPU minutes in all once the model,
the extraction and their faults are added. The plan's CPU table has to be
redone before those parts land.

Failures and fixes
------------------

Comparator second stage
   The first schematic used the usual double-tail second stage, with PMOS
   devices gated by the integrating nodes in parallel with an NMOS-tailed
   latch. The latch tripped before the first stage had integrated and drew
   crowbar current, and at ff_hot with a common mode of 0.05 V the
   integrating nodes reached the source voltage of the input pair (about
   0.55 V) before the PMOS devices released (about 1 V), so the input
   difference was lost and decisions came out wrong. The second stage now
   has NMOS devices driven by the integrating nodes, in series with a
   cross-coupled latch that CLK precharges high. It trips at the NMOS
   threshold and draws no crowbar current.

Comparator output latch
   A NAND SR latch straight on the latch nodes loaded them differently
   depending on the held state. Through clock feedthrough this gave about
   6 mV of imbalance and wrong decisions at ff_hot. Two equal inverters now
   buffer the latch nodes into a NOR SR latch.

Comparator tail
   With a 1u/1u tail the decision at ss_cold was fast enough that even a
   tail at minimum width passed the decision row (28 ns), so the planted
   fault was not caught. The tail was lengthened to 1u/2u for its own
   reason: less current, a better gm/Id of the input pair, and use of the
   20 ns budget at ss_cold. The design decides in 13.8 ns at ss_cold and the
   fault now takes 48.4 ns.

Time step of the whole-converter run
   ``.tran 1n`` also caps the largest time step at 1 ns in ngspice, so the
   first convert runs took about 580 time points per clock period, most of
   them on quiet stretches. The step is now given as 10 ns.

Convergence of the whole-converter run
   The whole converter stops with "timestep too small" at a clock or
   comparator edge, at a time that moves with every change of settings
   (after 1 to 38 us of the 40.8 us run). The node that ngspice names is
   only the first node of the netlist. The same stop comes with the
   synthesized sar_ctrl alone, driven by a clock and fixed decision inputs,
   so no analog block is needed for it.

   With ``set ngdebug`` ngspice reports a NaN node voltage, and after the
   stop every PSP103 instance shows NaN currents. The kit's PSP103 cards,
   compiled through OSDI, produce the NaN at some Newton iterate. Each retry
   at a shorter step appears to start from that iterate, so the run cannot
   recover (read from the ngspice source, not tested). The NaN needs the gate-to-channel current branch of the model:
   with ``swigate=0`` (or ``iginvlw=0``) in a private copy of the cards, the
   logic alone ran its 61 clock periods in 8 runs out of 8 at tt, ss and ff,
   while every run with the kit's cards stopped between 0.67 and 17.7 us.
   Tolerances (reltol 1e-3 and 1e-4, abstol up to 1e-7, vntol, gmin,
   rshunt, cshunt), integration method and order, a smaller largest step,
   KLU, pivoting, and 1 fF on every logic net only moved the stop. So did
   the supplies fed without series resistance, which is why the bench now
   feeds them straight from its sources.

   The kit's cards are what signoff simulates, so the rows of the convert
   bench stand on the pending list as a tool item. As the smallest check of
   its own, ``make convert-nogate`` runs the same deck on the kit's cards
   with only ``swigate`` set to 0, in a copy made outside the repository.
   This drops the gate tunnelling current, which adds to the leakage of the
   floating top plates. Its effect on the codes has not been measured, so
   these figures describe the converter but sign nothing off.

   Before the cause was found, ``signoff sim signoff/comet_sar.toml convert
   --corner tt`` with the kit's cards reached 35.6 us at tt, and the first
   seven codes were 456, 675, 238, 895, 128, 785 and 348 for -0.1, 0.3,
   -0.5, 0.7, -0.7, 0.5 and -0.3 V, a slope of 547 codes/V (7 % above the
   ideal 512, the top-plate attenuation) and at most 0.81 LSB from their
   line.

ngspice output redirection
   ``let`` lines with ``>`` or ``<`` in a ``.control`` block are read as
   output redirection. The benches compare with ``gt`` and ``lt``.

Parameters in stand-alone reruns
   signoff writes its ``.param`` lines for vdd and the row's parameters
   before the deck's own defaults. A plain ``ngspice -b`` rerun of such a
   deck takes the later default, so stand-alone reruns of the compare bench
   at first used a common mode of 0.5 V where 0.05 V was meant. signoff's
   own runs apply the row's value (checked on v(inp)).
