Behavioural model
=================

The model in ``pinstack/model.py`` describes the driver as one half circuit of
its differential path. It has three nodes: the pre-driver output d, the M1 gate
g and the drain o of M3. Every figure it gives (gain at any frequency, both band
edges, OIP3 and IM3 for any two tones, the noise figure and the output-stage
current at any trim code) comes from the same nodal equations. Its parameters
are fitted at each corner by the command bench ``model`` (``benches/model.py``)
from simulations of the blocks on their own, each as its extracted layout.
The same bench then simulates the whole driver and prints how far the
model is from it.

Equations
---------

The pre-driver is a Norton source. Its current into node d per volt at the pins is

.. math::

   G_{pre}(s) = g_{m,pre} \frac{s/\omega_c}{1 + s/\omega_c} \frac{1}{1 + s/\omega_p}

where the first fraction is the input coupling and the second the pair's pole.
Its output admittance is :math:`Y_D = 1/R_D + sC_D`.

Each arm of the core is a shunt-feedback stage. Node d reaches the M1 gate
through Cc, the gate sees Rb and its own capacitance, and the feedback returns
from the drain through Rf and Cfb:

.. math::

   Y_c = sC_c, \quad Y_g = 1/R_b + sC_g, \quad
   Y_f = \frac{1}{R_f + 1/(sC_{fb})} + sC_{bridge}, \quad
   G_m(s) = \frac{g_{m}}{1 + s/\omega_m}, \quad Y_o = g_o + sC_o

:math:`C_{bridge}` is the drawn feedback path's own capacitance from drain to
gate, 6 to 12 fF in the fits, which holds the feedback above a few GHz. The
load :math:`Y_L` is the pad, the bond wire into the 50 ohm arm and the choke,
with the fixture's values. The nodal equations are

.. math::

   \begin{bmatrix}
   Y_D + sC_{in} + Y_c & -Y_c & 0 \\
   -Y_c & Y_c + Y_g + Y_f & -Y_f \\
   0 & G_m - Y_f & Y_o + Y_f + Y_L
   \end{bmatrix}
   \begin{bmatrix} v_d \\ v_g \\ v_o \end{bmatrix}
   =
   \begin{bmatrix} -G_{pre} v_{pin} \\ 0 \\ 0 \end{bmatrix}

and the gain is :math:`v_o/v_{pin}` times the bond wire's divider into the arm.
Inside the band the loop gain is about 2, so the gain is close to
:math:`g_{m,pre} (R_D \| R_{in}) \cdot R_f/R_D` and the stack's closed-loop
transimpedance is set by Rf. At the lower edge the zeros of Cc, Cfb and the
choke take over, at the upper edge the pair's pole, :math:`C_D` and the stack's
pole.

Third order comes from two memoryless laws. The pair's port current has a
cubic term :math:`c_{3} u^3` in the pin voltage seen through the input
network, and the stack's drain current has :math:`K_2 v_g^2 + K_3 v_g^3`. The
model carries them through the network as nonlinear currents (the usual
Volterra method): the square law gives second-order voltages at
:math:`f_1 + f_2`, :math:`2f_1` and :math:`f_2 - f_1` on the gate, which mix
with the first-order gate voltage into third-order current. The IM3 product at
:math:`2f_1 - f_2` is

.. math::

   v_{IM3} = \tfrac{3}{4} A^3 \, |H_3(f_1, f_1, -f_2)|

and OIP3 is read at -40 dBm per tone, where the third order is exact.

The noise figure takes the source's noise and the pre-driver's own noise at
its output, in the ratio found in the pre-driver's block run, and the core's
own output noise with its input held by the pre-driver's fitted output
impedance. The source's share is referred to 290 K. The trim is a base current
and one step per bit, so the current at code k is the base plus the steps of
the bits set in k.

Fitting
-------

Each corner gets its own fit, from six block runs at the trimmed code:

.. list-table::
   :header-rows: 1

   * - Run
     - Block and drive
     - Parameters
   * - predriver_sp
     - pre-driver, 50 ohm ports at the pins and on its outputs (through 1 F), core input held
     - :math:`g_{m,pre}`, :math:`\omega_c`, :math:`\omega_p`, :math:`R_D`, :math:`C_D`
   * - core_sp
     - core, 50 ohm ports at its input and on the drains, choke on the drains
     - :math:`C_{in}`, :math:`C_c`, :math:`R_b`, :math:`C_g`, :math:`R_f`, :math:`C_{fb}`, :math:`C_{bridge}`, :math:`g_m`, :math:`\omega_m`, :math:`g_o`, :math:`C_o`
   * - predriver_noise
     - pre-driver from 50 ohm sources, outputs open
     - own noise over the source's
   * - core_noise
     - core from :math:`R_D \| C_D`, into the real load
     - core and load noise at the output
   * - predriver_tone
     - pre-driver, two tones at 990 and 1010 MHz, outputs shorted through 1 F
     - :math:`c_3`
   * - core_tone
     - core from 50 ohm sources, two tones, real load; then codes 0 to 15
     - :math:`K_2` (from :math:`f_1 + f_2` on one side), :math:`K_3`, trim steps

The S-parameters are turned into the half circuit's Y-parameters of the
differential mode, and the choke is taken off the core's drain port. The linear
parameters come from a least-squares fit from 1 MHz to 10 GHz, each
Y-parameter weighed by its own size. The core's fit cannot tell a capacitance
on d from one on g, since Cc joins them at every frequency that matters, so
:math:`C_{in}` and :math:`C_g` share out the same total between them. The
third-order coefficients are solved from the measured phasors with the fitted
linear network around them, so the square law's share of IM3 is taken off
before :math:`K_3` is read. The transients run 100 ns to settle and are read
over one common period of 100 ns.

The bench then simulates the whole driver (AC from 1 MHz to 20 GHz, .noise at
1 GHz, the current at every code) and prints the model's gain, band edges,
noise figure and trim current beside these. The rows model_gain (at most 0.5 dB,
the specification's), model_f_high and model_f_low (10 %), model_nf (0.5 dB) and
model_trim (1 % of 40 mA) hold them at every corner. model_fit.json in each
run folder keeps the fitted parameters, which ``make twotone`` and the datasheet
read.

Limits of the model
-------------------

The laws are memoryless and weak, so the model's IM3 holds below compression
and says nothing about the 1-dB point, which the p1db bench measures. The
second-order voltages of each arm are carried through the differential half
circuit, although they are common-mode. The two arms share only vb1, which the
follower holds, so this is close. The noise of the pre-driver and the core are
added without correlation, which the .noise comparison at every corner shows to
be within a few hundredths of a dB.
