Real-number model
=================

The column has a timed SystemVerilog real-number model, ``model/column_model.sv``, for the chip's
simulations and for records too long for the transistors. The model closes the column's own loop:
the error between the bus current and the output current is integrated, and the integrator drives
the output current through a resonant pair, with the loop's bandwidth, resonance and quality
following the output current. On a fall the input device starves: it hands the error on over a lag
that grows as its current falls, and on a large fall it cuts off, so that the integrator takes no
more than the device's standing current and the bus holds the rest of the error until the device
conducts again. The load, the VREFL buffer and the hold capacitor follow the output current
as first-order lags. Every parameter is taken at each corner from block simulations of the column,
and the model bench compares the model's settling with the transistors' at the same corner.

Ports
-----

============ ========= ===========================================================
Port         Type      Function
============ ========= ===========================================================
pixel[4]     real in   photocurrent of each row's pixel, A
row_sel[3:0] logic in  a selected row's pixel sinks its current from the bus
dac_code     logic in  test DAC code, 0 to 7
track        logic in  the sample-and-hold tracks while high
out          real out  OUT, V
hold         real out  held output, V
vrefl        real out  VREFL, V
============ ========= ===========================================================

The model runs in Icarus (``iverilog -g2012``), with ``timeunit 1ns`` and ``timeprecision 1ps``.
The plusarg ``+params=FILE`` names a file of ``name value`` lines in SI units. A file must give
every parameter of the table below, and an unknown name, a line that is not a name and a number, a
missing parameter or a time, rate, frequency, quality or current that is not positive stops the
simulation with ``$fatal``. Without the plusarg the model takes its defaults, the tt figures of the
model bench run named in the model (``signoff sim signoff/coolcolumn.toml model --corner tt``, core
extracted, on commit 31e9883).

Equations
---------

The bus current is the sum of the selected pixels and the DAC, and the output current I moves
towards a target that the core's node A clamp bounds:

.. code-block:: text

    I_bus    = sum of pixel[k] over the selected rows + dac_code * dac_unit
    I_target = min(gain * I_bus + offset, clamp)

The error is integrated at the loop's low-frequency bandwidth w_L, and the integrator's output D
drives the output current through a resonant pair of frequency w_0 and quality q. The rate of the
output current is bounded by the slew limits:

.. code-block:: text

    dD/dt = w_L(I) * E
    dR/dt = w_0(I)^2 * (D - I) - w_0(I) / q(I) * R
    dI/dt = R,  within -slew_fall .. slew_rise

w_L, w_0 and q each follow the output current as a quadratic in their logarithm through their
values at 0, 10 and 20 uA, so that they and their slopes are continuous at every current (a line
between the three points put 0.04% steps into the held transfer at 10 and 20 uA). The quadratic is
held at its values for -10 and 30 uA beyond those currents, which the column never carries. While
the rate R is held at a slew limit, D and R stop, so that the loop leaves the slew from where it
stands. D is the integrator's output in amperes, so a w_L that follows the current changes only the
rate of integration and the loop gain at each current is exactly the one read there. In small
signal the loop gain is

.. code-block:: text

    T(s) = w_L / s * w_0^2 / (s^2 + s w_0 / q + w_0^2)

and the output current answers its target with T / (1 + T), one real pole near w_L and a complex
pair near w_0.

E is the error that reaches the integrator. The error current reaches node A through the input
device, a common gate that carries its standing current I_S (sense_current) less the error. Its
conductance follows its current, so on a fall the bus takes the error first and the device hands
it on, as P, over a lag that grows as the device starves, input_lag at half its standing current:

.. code-block:: text

    dP/dt = (I_target - I - P) / tau_P,   tau_P = input_lag * (-P) / (I_S + P)   while P < 0
    P     = I_target - I                                                          otherwise

(tau_P is taken at the mean of P and the error over each time step, the error held at -I_S, and P is
held at or below 0 on a fall). A rise passes straight on, and so does a small signal, whose tau_P is
input_lag times its share of I_S. The device can carry no less than nothing. While P is above -I_S,
E is P. On a fall larger than I_S the device cuts off: node A then slews on I_S alone, and the rest
of the error charges the bus. The device conducts again only once the bus has given that charge Q
back, so node A slews on past the point where the error has shrunk below I_S, and the output
overshoots:

.. code-block:: text

    E = P                         while Q = 0 and P >= -I_S
    E = -I_S,  dQ/dt = P + I_S    otherwise, until Q is back to 0

Q is the bus's charge in ampere-seconds, negative while it is held. A rise, and a fall smaller than
I_S, never reach the limit. With input_lag 0 the device passes every error at once and only cuts
off.

The load current I_L lags I, VREFL rises with it through the buffer's output resistance, and OUT
sits R_load above VREFL. The hold capacitor follows OUT while ``track`` is high and keeps its value
while it is low:

.. code-block:: text

    dI_L/dt   = (I - I_L) / tau_load
    VREFL     = vrefl + r_vrefl * I_L
    OUT       = VREFL + r_load * I_L
    dHOLD/dt  = (OUT - HOLD) / tau_hold   while track

The model integrates with a fixed step of ``time_step`` (20 ps): P, E and Q first, then D, then R
from the new D, then I, and each lag (I_L, HOLD) by its exact exponential over the step.

Parameters
----------

Every parameter is measured by the model bench (``benches/model/run.py``) at its corner from the
runs of the next section. The last column is the default, from the tt run named above.

============= ====== =========================================================================== ==============
Name          Unit   Taken from                                                                  tt
============= ====== =========================================================================== ==============
bandwidth_0   rad/s  loop run at 0 uA: w_L of the loop fitted to the closed step (below)         150.983e6
bandwidth_10  rad/s  the same at 10 uA                                                           146.435e6
bandwidth_20  rad/s  the same at 20 uA                                                           133.506e6
resonance_0   rad/s  loop run at 0 uA: w_0 of the same fit                                       419.491e6
resonance_10  rad/s  the same at 10 uA                                                           433.902e6
resonance_20  rad/s  the same at 20 uA                                                           423.080e6
quality_0            loop run at 0 uA: q of the same fit                                         1.05988
quality_10           the same at 10 uA                                                           1.03388
quality_20           the same at 20 uA                                                           1.06316
gain          A/A    transfer run: line through the output current from 0 to 20 uA of bus        0.998364
                     current
offset        A      the same line at zero bus current                                           140.404e-9
clamp         A      transfer run: output current with 40 uA on the bus                          24.6277e-6
r_load        ohm    transfer run: slope of OUT less VREFL against the output current            15008.2
vrefl         V      transfer run: line through VREFL against the output current, at zero        0.550138
r_vrefl       ohm    the slope of that line                                                      96.8569
dac_unit      A      transfer run: output current at code 7 with no pixel, less offset, over 7   2.48478e-6
                     times gain
sense_current A      transfer run, dark operating point: drain current of the input device       14.583e-6
                     (coa's device from node A to in_sense under m1_gate), every finger
input_lag     s      step run: the lag of a grid (0, 0.25 to 8 ns) whose half-scale steps of     2e-9
                     OUT follow the transistors' most closely (below)
tau_load      s      step run: area between VREFL plus r_load times the output current and OUT,  3.33786e-9
                     over 60 ns from each step, over OUT's move; the largest of the four steps
tau_hold      s      step run: the same for HOLD behind OUT                                      187.524e-12
slew_rise     A/s    step run: steepest rise of the output current on the two rising 10 uA       3035.1
                     steps, times 2
slew_fall     A/s    step run: the same on the two falling 10 uA steps                           2598.66
time_step     s      fixed                                                                       20e-12
============= ====== =========================================================================== ==============

The loop parameters are fitted in two passes at each of the three currents. The pair is first
fitted by least squares to log T, magnitude and phase alike, from 300 kHz up to the first point past
the 180 degree point where abs(T) falls below 0.3, with w_L held at its 1 MHz reading. That fit
starts the second: the measured loop is closed, T / (1 + T), and stepped through the load's lag by
its sine integral,

.. code-block:: text

    s(t) = 2 / pi * integral from 0 to infinity of Re(H(w) / (1 + j w tau_load)) sin(w t) / w dw

with H flat below the sweep's first point and zero above its last. Its final value is its mean from
225 to 300 ns, as the settle measure takes a final value. w_L, w_0 and q are then fitted by least
squares to that step from where it last leaves 10% of its final value until 150 ns, the part that
settling to 0.1% depends on. The first fit alone matches T within a few percent but not the rate at
which the closed loop approaches its final value. At ss_cold on the schematic it gave a last 1%
that decays in about 6 ns where the transistors take about 10.6 ns, and the model was 25.5% off
there, against 10.4% with the second fit (Agreement).

A least-squares fit of three parameters still leaves the last 0.1% to chance: the closed step of T
keeps rings and tails of a few hundredths of a percent that the pair follows only roughly, and the
0.1% settling is the last exit from a band that these graze. At tt the second fit settles at 60.0
ns at 20 uA where the closed step of T settles at 47.0 ns, and the transistors' rising edge, which
ends at 20 uA, at 47.5 ns. A third pass therefore holds the settling: on a grid of nine factors
from exp(-0.2) to exp(0.2) on each of w_L, w_0 and q about the second fit, it keeps the least
squares of the same window among the loops whose closed step settles to 0.1% within 2% of the
closed step of T, and the loop of the nearest settling where none does (``match_settling`` in
``measure/model.py``). The closed step of T at the final current follows the transistors' rising
edges closely: 47.0, 63.5, 50.8, 58.5 and 49.5 ns at 20 uA against 47.5, 66.7, 52.2, 60.6 and 51.3
ns at tt, ss_hot_rhigh_clow, ss_hot_rlow_chigh, ss_cold and ff_cold (model bench on f63b61a, core
extracted, ``build/runs/m_C``).

The large-signal parameters are never read from the 0 to 20 uA step that the agreement judges, since
a model fitted on that step agrees with it by construction. The step run moves the bus current in 10
uA steps (0, 10, 20, 10 and 0 uA). The column's steepest rate grows in proportion to its step, 1.29
and 1.32 uA/ns on the two rising 10 uA steps at tt against 2.79 uA/ns on a 20 uA step of the same
source (model bench at tt on 1768d3e and on 3528dcf, core extracted), so it has no fixed slew rate
below full scale. The limits are the half-scale rates scaled to a full-scale step. They bound a loop
whose parameters would let a full-scale edge rise faster than the column can, and in the runs below
no edge of the fitted model reaches them. The rising and falling limits differ, as the column's do,
but every loop parameter is the same on both edges.

The input device's standing current is read, not fitted: the dc run takes the dark operating
point and sums the drain current of every device of coa between node A and in_sense under
m1_gate, found by its nets in the run's netlist, so that the schematic and the extracted layout
both give it (14.51 to 14.67 uA at the five corners on f941a90).

The input device's lag is fitted last, once every other parameter is known. The model runs on the
step run's bus current (``benches/model/halfsteps.sv``: 0, 10, 20, 10 and 0 uA at the same times)
at each lag of the grid, none and 0.25 ns times powers of the square root of two up to 8 ns. Each
of the four steps of OUT, the transistors' and the model's, is taken as its error from its own
final value (the mean of the last quarter of its 150 ns) over its size, and the squared difference
is summed from where the transistors' step last leaves 10% of its size until the next edge
(``step_misfit``). The lag of the least sum is kept: 2 or 2.8 ns at the five corners extracted on
31e9883. A 10 uA fall takes the device from about 14.5 to 4.5 uA, so the half-scale falls show the
lag and the rises do not; the lag is one figure for the whole device, read from all four steps,
never from the judged 0 to 20 uA step, and both edges get the same model.

Choice of the loop
------------------

The loop runs show the column's loop gain as an integrator from 300 kHz to 5 MHz, where w abs(T)
stays within 5% of its 1 MHz value, followed by a roll-off steeper than one pole: the phase passes
-180 degrees at 54 to 77 MHz, with abs(T) of 0.33 to 0.43 there, and abs(T) falls more slowly than
1 / f just below the crossing. An integrator and a resonant pair is the shortest loop
with both. The transistors' steps show the same two parts. After the slew, the output current
approaches its final value without overshoot at a rate near w_L (a time constant of about 10 ns at
ss_cold), and on the falling edge a ring of about 60 MHz, the frequency of the 180 degree point,
rides on that approach.

The previous model answered with a second order read from the 90 degree point of T / (1 + T),
whose bus charge added a zero. On the revised core it overshot a step by about 20% where the
transistors do not overshoot, and came within 10% only at tt (Design failures, Open: model
agreement at ff_cold).

A slow first-order tail, a pole-zero doublet, was the other candidate, and earlier models carried
one on the output copy, fitted to the half-scale steps (Agreement). On the core with the 10 pF
bypass on pref the column's tail is gone from the rising edges, whose 0.1% settling the closed
step of T at 20 uA gives within 5% at every corner (Parameters), and a slow part fitted to the
half-scale steps moved the rising edge at tt from 46.6 to 52.9 ns against the transistors' 47.5 ns,
so the model has none. What the falling edges carry beyond the loop is large-signal: after a fall of
20 uA the transistors overshoot by 7 to 18% of the step at 20 to 28 ns, where the closed step of T
at 0 uA does not overshoot, and their last exit from the band comes 6 to 22 ns after that step's
(Agreement). The input device is where the circuit is not symmetric in the edge: a fall takes its
current down from its standing 14.5 uA, and its conductance with it, so that the bus takes the
error first; on a fall of more than that current node A slews on it alone (the comment on node A's
source in coa) and keeps slewing while the bus gives its charge back. The model carries both, the
lag from the half-scale steps and the cut-off from the operating point.

Model bench
-----------

The model bench is one command bench of the models configuration (``[[bench]] name = "model"``),
which lists coa (extracted), bias, sample_hold, test_dac, pixel and the kit's buffer, and runs at
every corner. Its decks are in ``benches/model/`` and include the run's header and netlist:

========== =========================================================================================
Deck       Run
========== =========================================================================================
loop.sp    the main loop broken between in_force and in_sense, double injection as in the loop bench,
           40 points a decade from 1 kHz to 1 GHz, at 0, 10 and 20 uA of bus current
dc.sp      the dark operating point with the input device's drain current; the bus current from 0
           to 20 uA in 2.5 uA steps, then 35 and 40 uA, with a meter between coa and the load; the
           test DAC at code 7 with no pixel
step.sp    the bus current in 10 uA steps, 0, 10, 20, 10 and 0 uA at 150, 300, 450 and 600 ns with
           0.2 ns edges, track high, with the meter, to 750 ns
settle.sp  the transistors' steps, as the settle bench: row 1 at 20 uA selected at 300 ns and
           deselected at 900 ns, track high, to 1500 ns
========== =========================================================================================

The current sources of loop.sp, dc.sp and step.sp are bench sources at the far end of the bus
ladder, behind 10 MOhm. The bench names the input device for dc.sp from the run's netlist (every
device of coa from node A to in_sense under m1_gate), writes ``model_params.txt`` into the run's
folder, fits the input device's lag on the step run with the model in Icarus
(``benches/model/halfsteps.sv``, parameters in ``halfstep_params.txt``), runs the model on the
judged steps (``benches/model/steps.sv``) and measures both edges of OUT, model and transistors, to
0.1% of each step (the settle bench's measure). It prints ``settling_ns`` for the model's rising and
falling edge and ``error_pct``, the worse of the two edges' differences from the transistors in
percent of the transistors' figure, beside the transistors' figures and the parameters
(``sense_current_ua`` and ``input_lag_ns`` among them). Any failed simulation or measurement, and an
input device that the netlist does not hold, ends it with an error. One corner took 60 to 62 s of
CPU on this machine on 605509c at tt and ss_hot_rhigh_clow (user and system time of ``signoff
sim`` under ``/usr/bin/time``), the grid of the loop's third pass and the twelve runs of the lag's
grid a few seconds each.

Each edge of the judged steps gets 600 ns, a fifth of the settle bench's 3 us, and the final window
of each edge, its last quarter, must stay within a tenth of the band about its mean (``FINAL_SPREAD`` of
``measure/settling.py``, the settle bench's check), for the model and the transistors alike; a
window that still moves ends the bench with an error. The 0.1% band is taken about the mean of that
window, so a tail still moving there sets the band about a value the column has not reached. With
300 ns an edge (the bench of 545279e) the transistors' figures were 47.3 and 67.5 ns at tt and 72.1
and 75.0 ns at ss_hot_rhigh_clow (``build/runs/a_C``), where the settle bench on the same commit
gives 48.0 and 64.6, and 67.5 and 57.8 ns, for OUT (``signoff sim signoff/coolcolumn.toml settle
--corner C --out build/runs/s_C``, core extracted). The two records are the same waveform to 0.1
mV up to 300 ns after the rise; at ss_hot_rhigh_clow OUT is still rising by 0.015% of the step
(53 uV) between the short record's final window and the settle bench's, and the rising edge's last
exit from the band, 0.11% above the final value at 70 ns, lies just outside the band of the short
record and just inside that of the long one. With 600 ns an edge the transistors' figures here were
the settle bench's of that commit (Agreement); the settle bench now takes its final value 2.25 to 3
us after each edge. At commit 25acbae the two agreed for OUT within 0.7 ns at the five corners; at
commit 7e78d9a they differ by up to 7.8 ns, on the step to dark at ss_cold (61.5 ns in the model
bench, 69.3 ns for the worst of OUT and hold in the settle bench, core extracted), where a tail of
0.06 to 0.08% of the step is still decaying 150 ns after the edge. The half-scale step run keeps
150 ns a step: lengthened to 300 ns a step it gave the same input lag and figures at tt and
ss_hot_rlow_chigh and 18 s more CPU a corner (``build/runs/c_C``, working tree of 605509c).


Agreement
---------

Figures of ``signoff sim signoff/coolcolumn.toml model --corner C --out build/runs/b_C`` on commit
605509c, the model and bench of this document, on the core with the node A clamp comparator on a
20 uA tail and the booster's 27 kOhm output loads, with the core extracted and, where named, its
schematic (``--schematic``, ``build/runs/bs_C``). Settling of OUT in ns, rising edge then falling
edge, each edge's error in percent of the transistors' figure, and the input device's lag that the
bench fitted:

========================== =========== =========== ============ ============ =========
Corner                     Core        Model       Transistors  Error (%)    Lag (ns)
========================== =========== =========== ============ ============ =========
tt                         extracted   53.2, 56.4  48.0, 64.5   10.7, 12.4   2.0
ss_hot_rhigh_clow          extracted   69.4, 55.8  67.5, 57.8   2.8, 3.4     2.0
ss_hot_rlow_chigh          extracted   68.1, 57.7  47.7, 61.2   42.9, 5.7    2.8
ss_cold                    extracted   57.4, 55.0  60.0, 53.4   4.3, 3.0     2.0
ff_cold                    extracted   34.7, 53.6  31.9, 53.1   9.0, 0.9     2.8
tt                         schematic   34.9, 43.9  40.8, 47.2   14.4, 6.9    2.8
ss_hot_rlow_chigh          schematic   50.2, 42.6  38.5, 60.4   30.4, 29.5   2.0
========================== =========== =========== ============ ============ =========

model_agreement (10%) is met with the core extracted at ss_hot_rhigh_clow, ss_cold and ff_cold,
and missed at tt (12.4%) and ss_hot_rlow_chigh (42.9%), and on the schematic at tt (14.4%) and
ss_hot_rlow_chigh (30.4%); the row stays in ``signoff/pending``. The bench of 545279e, with 300 ns
an edge, gave the same model figures and 16.4, 25.6, 27.4, 3.7 and 34.8% at the five corners
(``build/runs/a_C`` at tt and ss_hot_rhigh_clow); the change is the transistors' figures alone,
now those of the settle bench. The input device carries 14.58, 14.67, 14.53, 14.60 and 14.51 uA
extracted. model_settling (88 ns) is met everywhere, 69.4 ns worst.

What is left:

- ss_hot_rlow_chigh extracted, rising edge: the closed step of T at 20 uA settles at 76.9 ns, with
  a slow overshoot of 0.10 to 0.11% of the step from 60 to 76 ns that is still 0.035% at 156 ns,
  and the third pass holds the loop at 20 uA to it (76.0 ns). The transistors' rise carries no such
  tail: it is 0.06% over at 68 ns and 0.05% under from 130 ns on. The half-scale 10 to 20 uA step
  of the step run shows the same, the transistors inside 0.1% of that step at 46.6 ns and the model
  at 68.4 ns (the same at ss_hot_rhigh_clow, 43.4 against 69.4 ns). The loop run at 20 uA thus
  holds a slow part that the column's large steps ending at 20 uA do not.
- tt extracted, rising edge: the loop at 20 uA alone settles at 47.0 ns (the closed step of T,
  46.3 ns), and the model with w_L, w_0 and q held at their 20 uA values rises in 46.9 ns; with the
  three following the current (21.3 to 22.0 MHz, 62.2 to 67.1 MHz, 0.97 to 1.07) the model leaves
  the rise ringing at the loop's 62 MHz, +0.40% at 36 ns, -0.41% at 44 ns and +0.11% at 52 ns,
  where the transistors approach from below (-0.44, -0.28, -0.10%), so the model settles at 53.2 ns.
- tt extracted, falling edge: the transistors overshoot by 8.6% of the step at 24 ns and ring to
  +0.10% at 64 ns; the model, with its lag of 2 ns, overshoots by 1.8% and is inside the band from
  56.4 ns. Over lags of none, 1, 2 and 4 ns the falling edge's error is 8.6, 15.6, 12.4 and 7.7%.
- The figures are the last exit from a 0.1% band that rings and tails of 0.05 to 0.1% graze, so a
  tail right to within a few hundredths of a percent moves a figure by 5 to 20 ns.

Attempts on the runs of 605509c (``build/runs/b_C``, core extracted), each with the worst error at
tt, ss_hot_rhigh_clow, ss_hot_rlow_chigh, ss_cold and ff_cold, in a script outside the bench with
the model in Icarus:

- the second fit of the loop alone, without the third pass: 1.5, 31.8, 9.2, 5.0 and 36.1%; the
  third pass (the bench): 12.4, 3.4, 42.9, 4.3 and 9.0%
- the second or the third pass at each corner, picked by the half-scale steps and the lag refitted
  for each: by the least squares of the lag's fit (``step_misfit``), 12.4, 31.7, 9.2, 4.3 and 36.1%;
  by the sum over the four half-scale steps of the difference in settling to 0.2% of the step (the
  judged edges' band in amperes), 12.4, 31.7, 9.2, 5.0 and 9.0%. The half-scale steps do not rank
  the two loops as the full-scale edges do; not taken
- the step run at 300 ns a step (bench runs ``build/runs/c_C`` at tt and ss_hot_rlow_chigh): the
  same lag and figures, 18 s more CPU a corner; not taken

The planted fault (``tests/faults/hold_capacitor_size.patch``, a 1 pF hold capacitor) is no longer
caught at ff_cold: on a copy of the tree of 605509c with the patch applied, ``make all layout`` and
``signoff sim signoff/coolcolumn.toml model --corner ff_cold`` give the model 85.4 and 84.8 ns, rising
and falling (model_settling met, 88 ns at most), where the transistors take 111.1 and 99.6 ns; on
545279e the model gives the same and the transistors, on 300 ns edges, 87.5 to 96.8 ns. With the fault
tau_load is 11.4 ns at every window from 30 to 140 ns, and the model's last 1% of the rise decays
with it (-0.65% at 64 ns, -0.04% at 96 ns) while the transistors' decays at 16 to 24 ns (-1.06% and
-0.15%).

Figures of ``signoff sim signoff/coolcolumn.toml model --corner C --out build/runs/n3_C`` on commit
31e9883 (300 ns an edge, the core before the clamp comparator), the model of this document, with the core extracted and, where named, its schematic
(``--schematic``). Settling of OUT in ns, rising edge then falling edge, each edge's error in
percent of the transistors' figure, and the input device's lag that the bench fitted:

========================== =========== =========== ============ ============ =========
Corner                     Core        Model       Transistors  Error (%)    Lag (ns)
========================== =========== =========== ============ ============ =========
tt                         extracted   46.6, 60.3  47.5, 63.4   1.8, 5.0     2.0
ss_hot_rhigh_clow          extracted   64.0, 72.1  66.7, 73.0   4.1, 1.2     2.8
ss_hot_rlow_chigh          extracted   50.5, 63.2  52.2, 77.4   3.1, 18.4    2.8
ss_cold                    extracted   58.3, 65.8  60.6, 72.7   3.8, 9.4     2.0
ff_cold                    extracted   49.4, 58.9  51.3, 60.7   3.6, 2.9     2.8
tt                         schematic   42.4, 48.9  42.7, 42.8   0.8, 14.4    1.4
ss_hot_rlow_chigh          schematic   53.2, 44.5  42.4, 67.9   25.5, 34.5   2.8
========================== =========== =========== ============ ============ =========

model_agreement (10%) is met at four corners with the core extracted, tt, ss_hot_rhigh_clow, ss_cold
(9.4%) and ff_cold, and missed at ss_hot_rlow_chigh (18.4%), and on the schematic at tt (14.4%) and
ss_hot_rlow_chigh (34.5%); the row stays in ``signoff/pending``. Every rising edge with the core extracted
is within 4.1%, where the bench of f63b61a was 24.4% off at tt. The input device carries 14.58,
14.67, 14.53, 14.60 and 14.51 uA at the five corners. model_settling (88 ns) is met everywhere, 72.1
ns worst, at ss_hot_rhigh_clow.

What is left:

- ss_hot_rlow_chigh extracted, falling edge: the transistors overshoot by 10.5% of the step at 28 ns,
  where the model, whose fall the lag now holds back from the start (49.5% of the step short at 16
  ns against the transistors' 34.1%), overshoots by 2.6%, and they keep a tail of 0.14, 0.12 and
  0.09% at 70, 75 and 80 ns, which sets their 77.4 ns; the model is inside the band from 63.2 ns on.
  The half-scale 20 to 10 uA step of the run of f63b61a (300 ns a step) carries the same tail, 0.12,
  0.11 and 0.09% at 70, 80 and 90 ns, and its 10 to 20 uA step less than half of it, so the tail
  follows the direction of the step, and the lag, which acts only while the device starves, does
  not make it.
- On the schematic at tt the transistors' fall settles at 42.8 ns, 3.8 ns before the model without
  its lag (46.6 ns, 8.9%, bench of f941a90), so the lag of 1.4 ns that the half-scale steps give
  there moves the wrong way.
- On the schematic at ss_hot_rlow_chigh the rising edge is 25.5% slow, the third pass holding the
  loop to the closed step of T at 20 uA, which settles at 75.3 ns with a tail that the transistors'
  rise (42.4 ns) does not show, and the falling edge 34.5% fast (44.5 against 67.9 ns), the
  transistors' fall carrying a tail of about 0.1% from 55 to 80 ns.

Attempts on the runs of f63b61a (``build/runs/m_C``, core extracted, the same transistors' figures
as above), each with the worst error at tt, ss_hot_rhigh_clow, ss_hot_rlow_chigh, ss_cold and
ff_cold, in a script outside the bench with the model in Icarus unless named as a bench run:

- the bench of f63b61a, slow part fitted on the half-scale steps (bench runs): 24.4, 20.1, 15.4, 9.4
  and 10.9%, the CI figures of b011ca6 to the digit
- the same without the slow part: 26.8, 13.4, 28.7, 11.8 and 12.8%
- the third pass of the loop fit, no cut-off, no slow part: 16.9, 13.3, 29.3, 18.0 and 26.2%
- the third pass and the cut-off, with the slow part refitted on the half-scale steps (bench runs of
  the working tree before f941a90, ``build/runs/n1_C``): 11.4, 26.7, 11.3, 6.0 and 8.0%; the fit
  took 0.09% over 69 and 1000 ns at tt, which moves the rising edge from 46.6 to 52.9 ns, and -0.51%
  over 2.3 and 40.5 ns at ss_hot_rhigh_clow, a lag in disguise
- the same with a single lag, or with the rise at most 20 ns, at tt, ss_hot_rlow_chigh and ss_cold:
  11.9, 24.1 and 6.3%, and 11.9, 12.7 and 6.0%
- the third pass and the cut-off, no slow part, no lag (bench runs of f941a90, ``build/runs/n2_C``):
  1.8, 7.4, 25.5, 14.4 and 10.05%, and on the schematic 8.9% at tt and 39.7% at ss_hot_rlow_chigh
  (rising edge 53.2 against 42.4 ns: the closed step of T at 20 uA settles at 75.3 ns there, with a
  tail that the transistors' rise does not show, and the third pass holds the loop to it)
- the same with the lag, the bench of 31e9883 (above): 5.0, 4.1, 18.4, 9.4 and 3.6%; its misfit on
  the half-scale steps picks 2 or 2.8 ns, and over lags from none to 10 ns (outside the bench) the
  judged falling edge's error runs at tt from 0.1% (none) through 5.0% (2 ns) to 9.0% (10 ns), at
  ss_hot_rlow_chigh from 25.5% to 8.2% and at ss_cold from 14.4% to 3.7%
- the cut-off at a fixed 12 uA instead of the input device's standing current (the third-pass loop
  computed outside the bench): 7.0, 8.7, 9.4, 8.5 and 4.7%, within 10% at every corner; 12 uA is no
  current of the circuit, which holds 14.5 to 14.7 uA in that device, so it is not taken; 14 uA
  gives 1.3, 6.2, 16.4, 13.4 and 9.1%
- the cut-off as a soft limit, the bus holding Q0 ln(I_S / (I_S + E)) as the device's conductance
  follows its current, Q0 from 0.05 to 2 ns times I_S, at tt and ss_hot_rlow_chigh: the rising edge
  at tt moves to 51.7 to 58.6 ns (8.9 to 23.4%), since the extra input pole enters the small signal
  that T already holds; not taken
- a falling slew limit with the integrator running on at the limit, 1.1 to 2.5 uA/ns, on the loop of
  f63b61a without its slow part: at ss_hot_rlow_chigh 28.6% at 2.5 uA/ns down to 3.3% at 1.1 uA/ns,
  at tt 11.6% up to 47.3%; no limit suits both, and none is read from anything but the judged step
- other loops fitted to the closed step of T at 0, 10 and 20 uA: the pair with a pole-zero doublet
  or with a zero, by least squares with and without weights that follow the error's size, or fitted
  to log T itself from 300 kHz; each missed the closed step's 0.1% settling by 6 to 30 ns at some
  corner and current

Earlier figures, with a slow part on the output copy: ``signoff sim signoff/coolcolumn.toml model
--corner C --out build/runs/c1.C`` on commit
44c2a13, core extracted (the compact floorplan; the bench writes every parameter, so the model's
defaults do not enter these runs). Settling of OUT, model and transistors, is in ns, rising edge
then falling edge, and the error is each edge's in percent of the transistors' figure. The slow
part's share is in percent of the step, its lags in ns:

================== =========== ============ ============ ======================
Corner             Model       Transistors  Error (%)    Slow part
================== =========== ============ ============ ======================
tt                 61.8, 65.3  62.0, 71.9   0.3, 9.2     0.476, 69.1, 115.7
ss_hot_rhigh_clow  71.3, 73.0  56.3, 71.8   26.7, 1.7    0.072, 48.5, 294.0
ss_hot_rlow_chigh  76.3, 74.8  67.7, 64.3   12.7, 16.4   0.208, 2.0, 261.7
ss_cold            72.0, 80.5  73.4, 79.9   2.0, 0.7     0.063, 2.0, 1000
ff_cold            100.0, 81.1 95.2, 99.7   5.0, 18.7    0.360, 34.0, 122.6
================== =========== ============ ============ ======================

The tt and ff_cold runs were repeated on commit 983ea85 (``build/runs/f1.C``), whose bench and
model differ only in an unused option and in tests, with the same figures to the last digit.

model_agreement (10%) is met at tt and ss_cold and missed at ss_hot_rhigh_clow (26.7%),
ss_hot_rlow_chigh (16.4%) and ff_cold (18.7%); the row stays in ``signoff/pending``. The
model's settling (model_settling, at most 88 ns) is met at four corners and missed at ff_cold,
100.0 ns, where the transistors take 95.2 and 99.7 ns in the same run: the model now carries the
column's tail, and at ff_cold the column itself is outside 88 ns on this bench.

On the final core (commit ad9d945: the 10 pF bypass on pref, which removed most of the column's
tail, and the booster's output columns), the same bench gives the following, core extracted
(``signoff sim signoff/coolcolumn.toml model --corner C``; settling in ns, the shorter and the longer
of the two edges, not in edge order):

================== =========== ============ ========= ================================
Corner             Model       Transistors  Error (%) Slow part (share %, rise, fall)
================== =========== ============ ========= ================================
tt                 59.1, 72.0  47.5, 63.4   24.4      0.153, 61.4, 943.4
ss_hot_rhigh_clow  80.1, 83.4  66.7, 73.0   20.1      -0.467, 4.6, 40.5
ss_hot_rlow_chigh  52.1, 65.5  52.2, 77.4   15.4      1.141, 200, 261.7
ss_cold            56.9, 65.8  60.6, 72.7   9.4       0.195, 200, 627.3
ff_cold            49.8, 54.1  51.3, 60.7   10.9      7.422, 140.3, 146.1
================== =========== ============ ========= ================================

model_settling is met at every corner there, and model_agreement only at ss_cold. With the column's
tail gone, the slow part fitted on the half-scale steps takes shares and lags (7.4% at ff_cold, a
negative share at ss_hot_rhigh_clow) that describe no tail of the judged edges; the fit and its bounds
were chosen on the earlier core and were not revisited.

The same runs with the slow part left out (the model on each run's ``loop_params.txt``, in a script
outside the bench), which is the model of commit 53d612e on today's core: tt 60.5 and 71.4 ns (2.4%),
ss_hot_rhigh_clow 70.9 and 73.1 (26.0%), ss_hot_rlow_chigh 57.6 and 57.0 (15.0%), ss_cold 71.4
and 80.6 (2.8%), ff_cold 57.5 and 61.1 (39.6%). The model bench of 53d612e itself (900 ns step
run) gave the same loop parameters and figures within 0.1 ns at tt, ss_hot_rhigh_clow,
ss_hot_rlow_chigh and ff_cold (``signoff sim ... model --corner C --out build/runs/base.C``).
The slow part brings ff_cold from 39.6% to 18.7%, its transistors' 95 to 100 ns now
followed on the rising edge within 5%, and moves the others by a few percent either way.

What is left:

- ss_hot_rhigh_clow, rising edge: the transistors' edge arrives some 3 ns later than the model's
  and then approaches without ringing, 0.47% short at 50 ns and inside the band from 56 ns on,
  while the model rings at the loop's 55 MHz, +1.09% at 40 ns and -0.68% at 50 ns, and leaves the
  band for good at 71 ns. The falling edge of the same run rings as the model does (within 1.7%).
  The half-scale steps show the same difference, rising and falling alike. It is the loop, not
  the slow part (0.07% of the step there), and a large-signal difference that the loop runs at
  0, 10 and 20 uA do not show.
- ss_hot_rlow_chigh: the slow part fitted to the four half-scale steps is 0.066% of the step at
  100 ns, the judged edges' tails 0.060 and 0.044% (Choice of the loop), and with the loop's own
  last ring at 0.03 to 0.06% it holds the model outside the band until 75 ns against the
  transistors' 64 to 68 ns. Without the slow part the model is 15% fast.
- ff_cold, falling edge: the transistors' tail is 0.111, 0.108 and 0.100% of the step at 80, 90
  and 100 ns, on the band's edge, so their figure is set by a few thousandths of a percent; the
  model's is 0.109, 0.093 and 0.088% there, and its falling edge enters the band at 81 ns.

The figures that the row judges are the last exit from a band that these tails graze for tens of
ns, so a tail right to 10% of itself moves a figure by 10 to 20 ns.

Attempts on these runs, each with the worst error at tt, ss_hot_rhigh_clow, ss_hot_rlow_chigh,
ss_cold and ff_cold, from the bench's records in a script outside the bench with the model in
Icarus, unless named as a bench run:

- no slow part (above): 2.4, 26.0, 15.0, 2.8 and 39.6%
- a single lag (slow_rise 0), the fall at least 30 ns: 12.3, 27.6, 16.4, 2.0 and 18.0%
- the same, each step's fit window 100 ns long: 12.5, 27.7, 16.6, 1.8 and 18.1%
- rise and fall, no bound on the fall: 9.2, 26.7, 16.4, 20.1 and 18.7%; at ss_cold the fit took
  82.5% of the step over 7 and 10 ns, a lag in disguise
- rise and fall, each step's fit window 100 ns long: 9.2, 26.4, 16.3, 20.1 and 18.7%
- rise and fall, the fall at least three loop time constants: 9.2, 26.7, 16.4, 10.8 and 18.7%
- rise and fall, the fall at least five loop time constants, the form in the bench: 9.2, 26.7,
  16.4, 2.0 and 18.7% (the bench runs above)
- the loop's quality at every current scaled by a factor fitted to the half-scale steps (OUT of
  the four steps from 15 to 120 ns), without the slow part, at ss_hot_rhigh_clow: of 0.6 to 1.0
  the fit picks 0.9 (10.8%, rising edge 62.3 ns), but with the resonance scaled too (0.85 to 1.16)
  it picks 0.8 and 1.16, 48.0%; at tt a quality of 0.9 gives 20.0% and at ff_cold 15.8%; not taken
- on the runs of 53d612e with the step run lengthened to 300 ns a step outside the bench, at tt,
  ss_hot_rhigh_clow, ss_hot_rlow_chigh and ff_cold: a single lag with no bound, 12.4, 27.4, 15.9
  and 17.7%; the two lags with each step's window from 0.7 times the model's own settling time,
  26.2, 31.8, 19.4 and 8.0% (the fit takes 26 to 54% of the step over about 10 ns at the first
  three), and from 1.3 times, 9.0, 27.6, 14.2 and 11.5%

Earlier figures, on commit 3528dcf with the model of that commit (no slow part), with the core of
commit 1768d3e drawn as a strip (extracted)
and the schematic, with and without ``--schematic``:

========================== ========== =========== ============ ============ ===========
Corner                     Core       Model       Transistors  Error (%)    Slew (uA/ns)
========================== ========== =========== ============ ============ ===========
tt                         extracted  57.4, 68.3  58.9, 66.0   2.6, 3.5     2.63, 2.23
ss_hot_rhigh_clow          extracted  59.1, 61.6  89.5, 83.3   33.9, 26.0   2.14, 1.88
ss_hot_rlow_chigh          extracted  66.8, 68.2  66.4, 61.7   0.7, 10.6    1.93, 1.62
ss_cold                    extracted  71.4, 69.7  72.2, 72.2   1.2, 3.4     2.67, 2.30
ff_cold                    extracted  49.1, 53.7  44.9, 60.4   9.3, 11.2    2.91, 2.49
tt                         schematic  47.1, 45.8  59.5, 51.4   20.8, 10.8   3.41, 2.91
ss_hot_rhigh_clow          schematic  50.5, 51.0  53.1, 49.3   4.8, 3.4     2.79, 2.50
ss_hot_rlow_chigh          schematic  55.7, 55.7  67.1, 45.6   17.0, 22.0   2.51, 2.13
ss_cold                    schematic  61.8, 56.9  69.0, 62.8   10.4, 9.4    3.55, 3.23
ff_cold                    schematic  38.7, 40.1  84.8, 63.0   54.4, 36.4   3.69, 3.10
========================== ========== =========== ============ ============ ===========

The extracted core is the drawing of commit 1768d3e, which predates the bleed on the nfet
cascodes, and the schematic has the bleed. The specification's agreement of 10% (model_agreement)
is met at tt and ss_cold with the core extracted, and on the schematic at ss_hot_rhigh_clow. It is
missed at the other corners, by 0.6 and 1.2 percentage points at ss_hot_rlow_chigh and ff_cold
extracted and at ss_cold on the schematic; the row stays in ``signoff/pending``. The model's
settling (model_settling, at most 88 ns) is met everywhere, 71.4 ns worst, at ss_cold extracted.

The large misses come from the transistors' tails, which the model does not carry. At
ss_hot_rhigh_clow extracted, the rising edge enters the 0.1% band at 58 ns, overshoots to +0.11%
of the step from 68 to 84 ns and leaves the band for good at 89.5 ns, where the settle bench's
row fails too (Design failures, on the layout). On the schematic at ff_cold the rising edge is
within 0.12% of its final value from 46 ns on and stays there until 84.8 ns. A tail of 0.1 to
0.2% of the step, with a time constant of 30 to 100 ns, sets the transistors' figure wherever it
is near the band, and a change of a few hundredths of a percent in it moves that figure by tens
of ns. The 10 uA steps of the step run show the same tails, in proportion to their step, so they
are linear in the signal. The closed loop of the measured T holds slow parts of 0.1 to 0.3% too,
but of other sizes and, at ff_cold on the schematic, of the other sign, so a model that followed
T exactly would not agree either. At tt on the schematic the transistors' rising edge is 0.34% of
the step short of its final value at 46 ns and 0.11% short at 58 ns, where the fitted model is
0.14% and 0.03% short and the closed loop of T is 0.07% short and then 0.09% beyond. A slow mode
outside the main loop, on the output copy, would do this, and the loop runs cannot see one.

On these records, the forms below were run in a script outside the bench (the model's equations
and the bench's parameters), each with its worst error over the ten runs above:

- the previous model (bus charge as the state, parameters linear between 0, 10 and 20 uA, the pair
  fitted to T, slew from the 0 to 20 uA step): 55.8% (ff_cold, schematic), and 11.1% at ff_cold
  extracted
- the previous model with the parameters smooth in the current: 60.9%, and 76.7 ns against 58.9 ns
  on the rising edge at tt extracted, since the charge's bandwidth then changes the loop gain by 27%
  near full scale
- the form now in the model with the pair fitted to T alone: 56.5%, and 37.5%, 22.4% and 19.4% at
  ss_hot_rhigh_clow, ss_hot_rlow_chigh and ff_cold extracted
- the same with the bandwidth fitted with the pair, the band from 300 kHz or 100 kHz up to abs(T) of
  0.3 or 0.5: 56.7 to 56.8%
- the form now in the model without slew limits, or with the integrator winding up at a slew
  limit: the same figures to 0.1 ns, since the fitted loop's steepest rate stays below the limits
- the closed-step fit without the load's lag, on the loop's current alone: 56.3%, and 30.7% at tt on
  the schematic and 23.0% at ff_cold extracted
- a slow tail added to the output current, its size and time constant fitted by least squares to
  the 10 uA steps of the step run after each step is within 2% of its final value: the fit takes a
  tail of about -100% over 3 to 6 ns, a lag in disguise, and leaves 52.6% worst

Each of these moves a corner by a few percent and leaves the worst one where it is.

Long records
------------

Three records run the model for longer than CI allows. Each takes the parameters of one model
bench run at tt, ``build/model/model_params.txt``, which ``make`` copies from
``signoff sim signoff/coolcolumn.toml model --corner tt`` when a cell, the layout, the model or the
model bench has changed. The figures below are from the parameters of the tt run on commit
31e9883 (``build/runs/n3_tt``, core extracted), which are the model's defaults, run as ``python3
scripts/model_records.py RECORD --params FILE``, the command that the make targets run; the
figures of earlier models follow each.

``make model-transfer`` steps the bus current from 0 to 20 uA in 0.05 uA steps. At each current it
reads OUT less VREFL after 1 us, settled, and the held value less VREFL after a dark period, at 10
MHz timing (80 ns of track, read 10 ns into the hold). It writes ``build/model/transfer.dat``, a
plain text file whose three columns are the bus current in uA, the settled output and the held
output in mV, both against VREFL, after three comment lines that start with ``#``.

On 31e9883 the settled curve lies on its line within 0.0000002% of full scale (14983.6 V/A, 2.107
mV at zero), and the held curve at 10 MHz within 0.0013% of its own line, worst at 20 uA, with a
slope 0.0027% below the settled one: the loop alone, now that no slow part leaves a remainder after
80 ns of track (each held point follows a rise from dark, which the input device's lag does not
touch). Its residual moves by at most 0.00003% of full scale from one 0.05 uA point to the next,
the largest at 20 uA, and by 0.000004% at 10 uA; the match bench's gain sigma of 0.457% (CI run of
b011ca6) is some 350 times the held curve's distance from its line. The record took 450 s. On
f941a90, without the lag, the figures were the same to the digits above (381 s).

With the parameters of 44c2a13 (slow part on the output copy):
the settled curve lies on its line within 0.0001% of full scale (14983.6 V/A, 2.106 mV at zero),
since the model's transfer is a line by its equations. That is justified by the transfer run of
the model bench, in which the transistors' output current lies within 0.33 nA (0.0017% of full
scale) of its line at the nine currents from 0 to 20 uA (``build/runs/c1.tt``). The held curve at
10 MHz lies within 0.023% of its own line, worst at 20 uA, and its slope is 0.028% below the
settled one: what is left of each step after 80 ns of track, the slow part's remainder among it
(0.012% and 0.015% with the parameters of 3528dcf, which had no slow part). Its residual from the
line moves by at most 0.00033% of full scale from one 0.05 uA point to the next, and by 0.00007%
at 10 uA and 0.00022% at 20 uA, where parameters linear between 0, 10 and 20 uA put steps of
0.04%. The match bench's slope, the figure that this nonlinearity stands beside, spreads with a
sigma of 0.447% over its 30 mismatch samples at tt (``signoff sim signoff/coolcolumn.toml match
--corner tt``, core extracted, commit a3cd63f, whose cells are those of 3528dcf), about twenty
times the held curve's distance from its line. The record took 7 min 41 s.
On the final core, with the model bench's parameters at tt (``make model-transfer``, commit
cfe9eef, the curve in the datasheet), the settled curve lies within 0.0002% of its line and the held
curve within 0.0192%, worst at 20 uA; the match bench's gain sigma there is 0.457% (CI run of commit
b011ca6).

``make model-sequence`` reads 3000 periods at 10 MHz, each from a row chosen at random with a current
drawn at random from 0 to 20 uA in 1 nA steps (seed 1, Icarus's ``$random``). Each held value is
compared with the model's settled transfer line at the same current, in percent of full scale.

On 31e9883 no period is beyond 0.1%: the error has a mean of +0.0008%, an rms of 0.0024% and a
worst of +0.0089% of full scale, after a fall of more than half full scale (367 periods; worst
-0.0039% after the 327 rises of more than half, +0.0074% after the 2306 smaller steps). The record
took 298 s. With the parameters of 44c2a13, with the slow part:

============================================ ======= =================== ==================
Periods                                      Count   Worst error (%)     Beyond 0.1%
============================================ ======= =================== ==================
all                                          3000    +0.131              89
after a rise of more than half full scale    327     -0.090              0
after a fall of more than half full scale    367     +0.131              89
after a step of at most half full scale      2306    +0.099              0
============================================ ======= =================== ==================

Over all periods the error has a mean of +0.0055% and an rms of 0.0466% of full scale. 89 periods,
all after a fall of more than half full scale, are beyond the specification's 0.1%: the slow part
leaves the held value high after a large fall, by up to 0.131% of full scale. With the parameters of
3528dcf, which had no slow part, no period was beyond 0.1% (worst -0.024%, rms 0.0089%), a bound on
the loop's own settling and not on the tail. The transistors' readout row at tt misses by a little
(0.111%, on the core of 3528dcf), which the model with its slow part now shows too. The record took
4 min 56 s.

``scripts/model_records.py thd`` runs the thd bench's signal on the model, 10 uA plus a 9 uA sine at
1 MHz on one row with track high, for 5 us, and takes THD of OUT over the last four periods with ten
harmonics, the thd bench's measure. On 31e9883 the model gives -58.06 dB (HD2 -58.3 dB, HD3 -70.9
dB, from the record's ``model_sine.dat``; -58.08 dB on f941a90, without the lag), and the thd bench
at tt -57.00 dB (HD2 -58.2 dB, HD3 -63.3 dB; ``signoff sim signoff/coolcolumn.toml thd --corner tt
--out build/runs/thd_n2.tt``, core extracted, commit f941a90, whose cells are those of 31e9883, 21
s). The sine's error stays far inside the input device's standing current, so the cut-off does not
act and the lag is a few tens of picoseconds; the model's distortion comes from the
loop parameters following the output current, and the third pass now spreads the bandwidth
evenly downward over the swing (151, 146 and 134 Mrad/s at 0, 10 and 20 uA), an even-order spread:
the model's second harmonic is now the column's to 0.1 dB and its third is 7.6 dB below.

With the parameters of 44c2a13 the model gave -60.23 dB (HD2 -72.5 dB, HD3 -60.5 dB), the
same with the slow part left out, since that part is linear, against the thd bench's -56.89 dB
(HD2 -58.3 dB, HD3 -62.5 dB; ``signoff sim signoff/coolcolumn.toml thd --corner tt --out
build/runs/thd.tt``, core extracted, commit 44c2a13). Its bandwidth then peaked at 10 uA (117, 128
and 116 Mrad/s at 0, 10 and 20 uA), an even spread over the swing, so its third harmonic led, and
with the parameters of 3528dcf (bandwidth falling from 112 to 104 Mrad/s) it gave -59.82 dB with
HD2 -59.8 dB. On 31e9883 the model's spectrum is within 1 dB of the column's THD and its second
harmonic, but it stands for the spread of the loop's time constant over the swing, not for the
column's whole nonlinearity (its third harmonic is 7.6 dB below the column's), and the thd bench
stays the figure.

Planted fault
-------------

``fault_circuit_model`` draws the hold capacitor 22 um a side, about 1 pF instead of 200 fF
(``tests/faults/hold_capacitor_size.patch``, in sample_hold, no build). OUT then carries the larger
capacitor through the transmission gate, and the model bench measures tau_load at 11.4 to 19.4 ns.
Its row is model_settling (at most 88 ns), which the clean column meets at every corner
(Agreement).

The model bench of the patched column (``signoff sim signoff/coolcolumn.toml model --corner C`` in
a copy of the working tree of 31e9883 with the patch applied, core extracted) misses model_settling
at three of the four corners that were run. Settling in ns, rising edge then falling edge:

================== ============== ============== ================== ============= ========
Corner             Model, clean   Model, fault   Transistors, fault tau_load (ns)  Lag (ns)
================== ============== ============== ================== ============= ========
tt                 46.6, 60.3     113.0, 117.9   125.3, 116.8       15.0          8
ss_hot_rhigh_clow  64.0, 72.1     115.3, 120.5   131.8, 120.8       15.4          8
ss_cold            58.3, 65.8     136.9, 142.8   158.4, 143.4       18.5          8
ff_cold            49.4, 58.9     86.6, 85.1     96.8, 88.5         11.4          2.8
================== ============== ============== ================== ============= ========

The fault is caught: model_settling misses at tt by 30 ns and at the two slow corners by 32 to 55
ns, where the patched column's half-scale steps give the top of the lag's grid, 8 ns. At ff_cold the
faulted model stays 1.4 ns inside the row, where the model of f941a90, without the lag, gave 86.6
and 92.3 ns: the lag of 2.8 ns that the patched column's half-scale steps give brings the falling
edge in from 92.3 to 85.1 ns, while the patched transistors take 88.5 ns. The model of 44c2a13, with
its slow part, gave 150.0 and 149.8 ns at tt and 132.4 and 128.0 ns at ff_cold, and the model of
3528dcf, with neither the slow part nor the third pass, 88.2 and 88.5 ns at ff_cold.
ss_hot_rlow_chigh was not run with the fault on 31e9883.

On 605509c (600 ns an edge, a copy of the tree with the patch applied, ``make all layout``, core
extracted) the fault is caught at tt: the model takes 112.7 and 115.2 ns, rising and falling,
against 88 ns (tau_load 15.0 ns, lag 5.7 ns), where the patched transistors take 134.0 and 124.2
ns. At ff_cold it is not (model 85.4 and 84.8 ns, transistors 111.1 and 99.6 ns, Agreement), as on
31e9883. Each edge's record of 600 ns holds the slowest of these.
