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

Failures and fixes
------------------

FAILURES
