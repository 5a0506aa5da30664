MRD in triode
=============

MRD, the readout transistor of every pixel, is an sg13_hv_nmos of W/L = 1.2 um / 8 um. The
drain-voltage feedback loop holds its drain at VREF = 0.4 V, and its gate moves over a 1 V window
from V_T + 0.47 V to V_T + 1.47 V. V_T is found at each corner on a replica of MRD by maximum-gm
extrapolation at 50 mV of drain, less 25 mV. In triode the drain current is

.. code-block:: text

   I_D = BETA * (V_OV - N * V_D / 2) * V_D        with V_OV = V_G - VT

so the slope of current against gate is BETA * V_D. The gain is set by the drain voltage that the
loop holds, and the current stays linear in the gate as long as BETA does not change with V_OV and
the device stays in triode.

The feedback pixel that we follow, in *Current Mode Image Sensor With Improved Linearity and
Fixed-Pattern Noise* (IEEE Transactions on Circuits and Systems I, 2014), biases a 0.9 um / 0.6 um
readout device at 1.3 V of drain, in moderate velocity saturation (sections II.B and III.A). We
work in triode at 0.4 V instead, for two reasons:

- A 0.4 V drain leaves the 3.0 V supply room for the conveyor and the amplifier.
- The drain voltage, which the loop holds, then sets the gain directly.

The figures below come from the kit's device models on a bare device (schematic), at the four
corners of the specification. They were made by ``make design-note``.

Operation at 0.4 V
------------------

The output curves in the first figure show where the window sits. The fitted equation (see Device
equation) puts the triode edge, V_DSAT = V_OV / N, at 0.4 V for a gate 0.45 to 0.48 V above the
bench's V_T. The bottom of the window is therefore right at the edge of triode, and the rest of it
is inside triode.

.. list-table:: MRD with its drain at 0.4 V
   :header-rows: 1

   * - Corner
     - V_T (V)
     - Gate above V_T where V_DSAT = 0.4 V (V)
     - Current at the top (uA)
     - Gain (uA/V)
     - Deviation from the best-fit line (% of full scale)
   * - tt
     - 0.683
     - 0.466
     - 10.16
     - 8.30
     - 1.11
   * - ss_hot
     - 0.639
     - 0.479
     - 7.10
     - 5.81
     - 1.17
   * - ss_cold
     - 0.797
     - 0.461
     - 12.33
     - 10.05
     - 1.38
   * - ff_cold
     - 0.718
     - 0.448
     - 14.48
     - 11.76
     - 1.13

The gain is the slope of the best-fit line over the window, and the deviation is its worst distance
from the current over the line's span. The device alone spends 1.1 to 1.4% of the specification's
2% linearity limit, which is why the rest of the column is held to small shares of it.

The gain is proportional to the held drain voltage. Between 0.1 and 0.4 V of drain the gain divided
by V_D varies by 0.69 to 0.87% at each corner, so every point lies on a line through the origin
(lower right of the first figure). Above about 0.5 V the bottom of the window leaves triode and the
gain falls away from that line. Note that proportionality cuts both ways, because a 1% error in the
held drain voltage is a 1% gain error. The loop must hold the drain, not the far end of the column
line, and the row-gain bench, with both lines raised by 25%, shows that it does.

.. figure:: design_note_region.png

   MRD's output curves at tt with the fitted V_DSAT, its current over the window at 0.4 and 1.3 V
   at tt, the deviation from the best-fit line at all four corners, and the gain against V_D with
   a line through the origin and the 0.4 V point. Made by ``make design-note`` from the kit's device
   models (schematic, a bare device).

Why not 1.3 V
-------------

Velocity saturation makes the current linear in the gate only when E_C * L is well below the
overdrive. The source paper's 0.6 um channel reaches that in part, which the paper calls moderate
velocity saturation. MRD's channel is 8 um long, so E_C * L is some tens of volts against an
overdrive of at most 1.5 V. At 1.3 V of drain MRD is simply saturated over the whole window and its
current follows a square law. A square law whose threshold is the bench's V_T deviates from its
best-fit line by 8.5% over this window, and the kit gives 8.15 to 8.31% at the four corners.

.. list-table:: MRD with its drain at 1.3 V
   :header-rows: 1

   * - Corner
     - Current at the top (uA)
     - Gain (uA/V)
     - Deviation from the best-fit line (% of full scale)
   * - tt
     - 17.42
     - 15.43
     - 8.20
   * - ss_hot
     - 12.09
     - 10.73
     - 8.15
   * - ss_cold
     - 21.00
     - 18.56
     - 8.18
   * - ff_cold
     - 24.79
     - 21.87
     - 8.31

The headroom would not allow it either. With the drain at 0.4 V the architecture plan (*Column
readout architecture*, Budgets) puts X at 0.40 to 0.50 V and Y at 1.2 to 2.0 V at ss_cold and 3.0 V.
A drain at 1.3 V lifts X and Y by at least 0.9 V, so Y would reach about 2.1 to 2.9 V. That is
beyond the amplifier's output range of 1.0 to 2.2 V and within 0.1 V of the supply. The conveyor and
the load would also have to carry up to 25 uA instead of 15 uA.

Device equation
---------------

The column's real-number model describes MRD by the equation below, with the parameter names used
here. V_DE limits the drain voltage smoothly at the triode edge.

.. code-block:: text

   V_OV   = V_G - VT
   V_DSAT = V_OV / N
   V_DE   = V_D / (1 + (V_D / V_DSAT)**M)**(1/M)
   I_D    = BETA * (V_OV - N * V_DE / 2) * V_DE / (1 + THETA * V_OV + THETA2 * V_OV**2)

.. list-table:: Parameters
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
   * - VT
     - V
     - threshold of the equation (not the bench's V_T)
   * - BETA
     - A/V^2
     - current factor
   * - N
     - 1
     - slope factor
   * - THETA
     - 1/V
     - mobility reduction, first order
   * - THETA2
     - 1/V^2
     - mobility reduction, second order
   * - M
     - 1
     - sharpness of the triode edge

``measure/mrd.py`` fits all six by least squares to the kit's currents over the window at drains of
0.30, 0.35, 0.40 and 0.45 V. The residual is the worst model error in % of the current's span at the
same drain, and the fit fails above 0.5%.

.. list-table:: Fitted parameters
   :header-rows: 1

   * - Corner
     - VT (V)
     - BETA (uA/V^2)
     - N
     - THETA (1/V)
     - THETA2 (1/V^2)
     - M
     - Residual (%)
   * - tt
     - 0.6065
     - 16.48
     - 1.357
     - -0.284
     - 0.110
     - 3.99
     - 0.24
   * - ss_hot
     - 0.5741
     - 12.01
     - 1.359
     - -0.254
     - 0.103
     - 4.11
     - 0.23
   * - ss_cold
     - 0.7016
     - 18.86
     - 1.391
     - -0.341
     - 0.130
     - 3.93
     - 0.29
   * - ff_cold
     - 0.6184
     - 21.85
     - 1.370
     - -0.319
     - 0.114
     - 3.73
     - 0.22

The worst residual is at the top of the window at 0.45 V at every corner. From 0.30 to 0.40 V it
is at most 0.18%.

We added THETA2 because a single mobility term cannot follow the kit. Over the window the fitted
mobility factor first rises and then levels off, so THETA comes out negative and THETA2 positive.
This agrees with the kit's PSP model, which includes Coulomb scattering (the mobility rises as the
channel charge grows) besides the usual reduction at high field. With THETA2 held at zero, a
one-off fit to the same tables (not part of the target) left 0.66 to 0.83%, and its deviation at
0.4 V came out at 0.63 to 0.81% against the kit's 1.13 to 1.38%.

Edge and mobility parts
-----------------------

We split the fitted equation's deviation at 0.4 V into two parts, each in % of the full-scale
current change:

- The triode-edge part is what the V_DE limit adds. It is the deviation of the equation with THETA
  and THETA2 at zero, less that of the same equation with V_DE replaced by V_D (which is a straight
  line).
- The mobility part is the rest, which is what THETA and THETA2 add.

The two parts add up as curves, not as worst values, and the split belongs to the fitted equation
rather than to the device. With THETA2 held at zero the one-off fit above put most of the bow into
the edge part.

.. list-table:: Deviation at 0.4 V and its parts (% of full scale)
   :header-rows: 1

   * - Corner
     - Kit
     - Equation
     - Edge part
     - Mobility part
     - Kit, window from V_T + 0.42 V
     - Kit, window from V_T + 0.52 V
   * - tt
     - 1.11
     - 1.22
     - 0.50
     - 1.22
     - 1.54
     - 1.46
   * - ss_hot
     - 1.17
     - 1.26
     - 0.56
     - 1.27
     - 1.48
     - 1.49
   * - ss_cold
     - 1.38
     - 1.50
     - 0.47
     - 1.51
     - 1.58
     - 1.81
   * - ff_cold
     - 1.13
     - 1.02
     - 0.45
     - 0.89
     - 1.83
     - 1.13

The edge part is a bend at the bottom of the window, where V_DSAT meets the held drain, and it
lifts the bottom end by about 0.5%. The mobility part is an S-shaped bow whose worst point is the
top of the window, 0.9 to 1.5% below the line. The worst deviation of the device is set by the
mobility part. Moving the window 50 mV down puts more of it beyond the edge, which raises the kit's
deviation at every corner. Moving it 50 mV up takes it further into mobility reduction, which raises
the deviation at three corners and leaves ff_cold where it was (last two columns). The window
therefore starts at V_T + 0.47 V.

.. figure:: design_note_split.png

   Deviation from the best-fit line at 0.4 V at each corner, the kit device's points against the
   fitted equation, and the equation's triode-edge and mobility parts. Made by ``make design-note``
   from the kit's device models (schematic, a bare device).

How the figures are made
------------------------

``make design-note`` runs ``bench/mrd_region.sp`` through ``signoff sim bench/device.toml
mrd_region --corner C`` at tt, ss_hot, ss_cold and ff_cold, one corner a call because the deck has
no supply. The deck finds V_T on its replica as the column's benches do, sweeps a second device of
MRD's size (source and bulk at 0 V) over gates from V_T + 0.3 to V_T + 1.6 V at drains from 0.05 to
1.5 V, and sweeps the drain from 0 to 1.5 V at five gates across the window. Its post script
(``python3 -m measure.mrd``) prints the figures of this note for that corner. The target then copies
the window's part of each run into ``runs/mrd_region/`` and runs ``doc/design_note_plot.py``, which
fits the equation to those tables, writes ``runs/mrd_region/parameters.txt`` and draws both
pictures. Every table in this note is taken from ``parameters.txt``. The configuration sits outside
``signoff/``, so CI does not run it.
