Real-number model
=================

The column has a timed SystemVerilog real-number model, ``model/column_model.sv``, for the chip's
simulations and for records too long for the transistors. The model closes the column's own loop:
the error between the bus current and the output current is integrated, and the integrator drives
the output current through a resonant pair, with the loop's bandwidth, resonance and quality
following the output current. On a fall the input device starves: it hands the error on over a lag
that grows as its current falls, and on a large fall it cuts off, so that the integrator takes no
more than the device's standing current and the bus holds the rest of the error until the device
conducts again. Two parts follow each move of the loop's current and decay, a slow one of some 200
ns that the loop's closed step carries and a mid one of 10 to 20 ns that the output copy carries,
and the output copy lags their sum. The load, the VREFL buffer and the hold capacitor follow the
copy's current as first-order lags. Every parameter is taken at each corner from block simulations
of the column, and the model bench compares the model's settling with the transistors' at the same
corner.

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
extracted, on commit b0775c3, whose core is that of commit 7e78d9a).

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

The output current carries two parts beyond the loop's current I. Each follows every move of I
with a share that follows the current, quadratic through its values at 0, 10 and 20 uA and held
beyond -10 and 30 uA as above (a share may change sign, so the quadratic is in the share itself,
not in its logarithm), and decays at its own time. The output copy's current I_C lags their sum:

.. code-block:: text

    dS/dt   = a_S(I) * dI/dt - S / slow_time
    dM/dt   = a_M(I) * dI/dt - M / mid_time
    dI_C/dt = (I + S + M - I_C) / copy_lag

After a step of I each part holds the mean of its share over the move, times the move, and returns
to nothing at its time. The parts are linear in the signal: a rise and a fall between the same
currents carry the same part with the opposite sign.

The load current I_L lags I_C, VREFL rises with it through the buffer's output resistance, and OUT
sits R_load above VREFL. The hold capacitor follows OUT while ``track`` is high and keeps its value
while it is low:

.. code-block:: text

    dI_L/dt   = (I_C - I_L) / tau_load
    VREFL     = vrefl + r_vrefl * I_L
    OUT       = VREFL + r_load * I_L
    dHOLD/dt  = (OUT - HOLD) / tau_hold   while track

The model integrates with a fixed step of ``time_step`` (20 ps): P, E and Q first, then D, then R
from the new D, then I, then S and M from the move of I, and each lag (I_C, I_L, HOLD) by its exact
exponential over the step.

Parameters
----------

Every parameter is measured by the model bench (``benches/model/run.py``) at its corner from the
runs of Model bench. The last column is the default, from the tt run named above.

============= ====== =========================================================================== ==============
Name          Unit   Taken from                                                                  tt
============= ====== =========================================================================== ==============
bandwidth_0   rad/s  loop run at 0 uA: w_L of the column's chain fitted to its steps (below)     117.715e6
bandwidth_10  rad/s  the same at 10 uA                                                           108.582e6
bandwidth_20  rad/s  the same at 20 uA                                                           112.797e6
resonance_0   rad/s  loop run at 0 uA: w_0 of the same fit                                       447.069e6
resonance_10  rad/s  the same at 10 uA                                                           430.013e6
resonance_20  rad/s  the same at 20 uA                                                           485.127e6
quality_0            loop run at 0 uA: q of the same fit                                         0.807831
quality_10           the same at 10 uA                                                           0.776723
quality_20           the same at 20 uA                                                           0.763064
slow_share_0  A/A    loop run at 0 uA: a_S of the same fit                                       12.5171e-6
slow_share_10 A/A    the same at 10 uA                                                           189.437e-6
slow_share_20 A/A    the same at 20 uA                                                           645.829e-6
slow_time     s      loop runs: the slow part's time, one for the three currents                 264.154e-9
mid_share_0   A/A    loop run at 0 uA: a_M of the same fit                                       21.2391e-3
mid_share_10  A/A    the same at 10 uA                                                           15.6479e-3
mid_share_20  A/A    the same at 20 uA                                                           16.0114e-3
mid_time      s      loop runs: the mid part's time, one for the three currents                  13.4935e-9
copy_lag      s      loop runs: the output copy's lag, one for the three currents                725.016e-12
gain          A/A    transfer run: line through the output current from 0 to 20 uA of bus        0.999666
                     current
offset        A      the same line at zero bus current                                           51.7687e-9
clamp         A      transfer run: output current with 40 uA on the bus                          24.3725e-6
r_load        ohm    transfer run: slope of OUT less VREFL against the output current            15008.2
vrefl         V      transfer run: line through VREFL against the output current, at zero        0.550135
r_vrefl       ohm    the slope of that line                                                      97.119
dac_unit      A      transfer run: output current at code 7 with no pixel, less offset, over 7   2.49259e-6
                     times gain
sense_current A      transfer run, dark operating point: drain current of the input device       14.6789e-6
                     (coa's device from node A to in_sense under m1_gate), every finger
input_lag     s      step run: the lag of a grid (0, 0.25 to 8 ns) whose half-scale steps of     1.41421e-9
                     OUT follow the transistors' most closely (below)
tau_load      s      step run: area between VREFL plus r_load times the output current and OUT,  3.33762e-9
                     over 60 ns from each step, over OUT's move; the largest of the four steps
tau_hold      s      step run: the same for HOLD behind OUT                                      187.069e-12
slew_rise     A/s    step run: steepest rise of the output current on the two rising 10 uA       2354.81
                     steps, times 2
slew_fall     A/s    step run: the same on the two falling 10 uA steps                           1992.18
time_step     s      fixed                                                                       20e-12
============= ====== =========================================================================== ==============

The column's chain is fitted at the three currents together. At each current the loop run gives T
by double injection, and its current injection gives the output current beside the fed-back one;
their ratio, normalised to its value at the sweep's first point, is the output copy C. The
column's output current answers the bus current with

.. code-block:: text

    H(s) = T / (1 + T) * C / (1 + s tau_load)

and its step, normalised to H at the sweep's first point, is the sine integral

.. code-block:: text

    s(t) = 2 / pi * integral from 0 to infinity of Re H(w) sin(w t) / w dw

with H flat below the sweep and zero above it, from 0.25 to 600 ns, as long as an edge of the judged
steps (``transfer_step`` in ``measure/model.py``). The model's chain in small signal, the loop's
T / (1 + T) followed by the parts, the copy's lag and the load's,

.. code-block:: text

    T / (1 + T) * (1 + a_S s slow_time / (1 + s slow_time) + a_M s mid_time / (1 + s mid_time))
                / (1 + s copy_lag) / (1 + s tau_load)

has its step in closed form (``column_step``). ``fit_column_steps`` fits w_L, w_0, q, a_S and a_M
at each current, and slow_time, mid_time and copy_lag common to the three, by least squares of the
three steps at once (Levenberg and Marquardt, the Jacobian by differences), each step from where it
last leaves 10% of its final value to 600 ns. Each point's error is weighed by 1 / max(abs(s(t) -
1), 0.3%), so that a tail near the 0.1% band counts as much as the edge. The fit starts from the
pair's fit to T at each current, with no parts and each time at the geometric middle of its range,
and keeps w_L, w_0 and q within a factor of 3 of that start, slow_time within 60 ns to 3 us,
mid_time within 8 to 60 ns, copy_lag within 0.3 to 5 ns, the slow shares within 1% and the mid
shares within 5% either way. A parameter at a bound that a step would cross is held out of that
step. The fit ends when a step lowers the sum by less than one part in a million, and a fit that
has not ended in 200 steps ends the bench with an error. The times are common so that each part's
share is one quantity at the three currents, whose mean over a move is what a large step carries.

The pair's fit to T, which starts this fit, is by least squares to log T, magnitude and phase
alike, from 300 kHz up to the first point past the 180 degree point where abs(T) falls below 0.3,
with w_L held at its 1 MHz reading (``resonant_loop``).

At 20 uA at ss_hot_rhigh_clow, ss_hot_rlow_chigh and ss_cold the fit takes w_0 to its bound, three
times its start, with q of 0.25 to 0.37: two real poles rather than a ring. copy_lag sits at its
lower bound, 0.3 ns, at ss_hot_rhigh_clow and ss_hot_rlow_chigh, and slow_time at its upper bound,
3 us, at ff_cold, where the slow shares are under 0.01%. Elsewhere the fit stays inside its bounds,
w_L 0.85 to 1.01 times its start and q 0.79 to 0.92 times where w_0 is free (model bench on
b0775c3).

The large-signal parameters are never read from the 0 to 20 uA step that the agreement judges, since
a model fitted on that step agrees with it by construction. The step run moves the bus current in 10
uA steps (0, 10, 20, 10 and 0 uA). The column's steepest rate grows in proportion to its step, 1.29
and 1.32 uA/ns on the two rising 10 uA steps at tt against 2.79 uA/ns on a 20 uA step of the same
source (model bench at tt on 1768d3e and on 3528dcf, core extracted), so it has no fixed slew rate
below full scale. The limits are the half-scale rates scaled to a full-scale step. They bound a loop
whose parameters would let a full-scale edge rise faster than the column can. The rising and falling
limits differ, as the column's do, but every loop parameter is the same on both edges.

The input device's standing current is read, not fitted: the dc run takes the dark operating
point and sums the drain current of every device of coa between node A and in_sense under
m1_gate, found by its nets in the run's netlist, so that the schematic and the extracted layout
both give it (14.62 to 14.76 uA at the five corners on b0775c3).

The input device's lag is fitted last, once every other parameter is known. The model runs on the
step run's bus current (``benches/model/halfsteps.sv``: 0, 10, 20, 10 and 0 uA at the same times)
at each lag of the grid, none and 0.25 ns times powers of the square root of two up to 8 ns. Each
of the four steps of OUT, the transistors' and the model's, is taken as its error from its own
final value (the mean of the last quarter of its 150 ns) over its size, and the squared difference
is summed from where the transistors' step last leaves 10% of its size until the next edge
(``step_misfit``). The lag of the least sum is kept: 1.4 to 4 ns at the five corners on b0775c3
(Agreement). A 10 uA fall takes the device from about 14.7 to 4.7 uA, so the half-scale falls show
the lag and the rises do not; the lag is one figure for the whole device, read from all four steps,
never from the judged 0 to 20 uA step, and both edges get the same model.

Choice of the form
------------------

The loop runs show the column's loop gain as an integrator from 300 kHz to 5 MHz, where w abs(T)
stays within 5% of its 1 MHz value, followed by a roll-off steeper than one pole: the phase passes
-180 degrees at 54 to 77 MHz, with abs(T) of 0.33 to 0.43 there, and abs(T) falls more slowly than
1 / f just below the crossing. An integrator and a resonant pair is the shortest loop with both.

The transistors' full-scale edges carry two more things, which set their last exit from the 0.1%
band. The records below are of copies of the model bench's decks at ss_cold on the core of
7e78d9a, run outside the bench: the settle deck with the bus, fed-back and output currents saved,
the step deck at 600 ns a step, and the loop deck with the output current, as it now is.

- A tail of 0.02 to 0.08% of the step that decays over some 200 ns. The bus current is within 1 nA
  (0.005%) of its final value from 60 ns on, but the fed-back current still carries 13 nA (0.065%)
  at 100 ns: the tail is in the loop. The loop's closed step carries it too, 0.02, 0.055 and 0.20% at 100 ns at 0, 10 and 20
  uA, and the transistors' half-scale steps, 600 ns each, carry 0.035% on 0 to 10 uA and 0.11% on
  10 to 20 uA; the full-scale edge carries 0.065%, the mean over its move. The slow part is this
  tail, its share the closed step's at each current and its mean over a move what a step carries.
- An overshoot of 0.05 to 0.15% of the step from 30 to 60 ns. The output copy over the fed-back
  current overshoots by 0.1 to 0.2% at 30 ns and returns over about 20 ns in the loop runs, and in
  the transient the output current runs 30 nA (0.15%) ahead of the fed-back current at 30 ns and
  3 nA at 70 ns. The mid part and the copy's lag are this copy.

The closed step of T times the copy and the load's lag, averaged over 0, 10, 10 and 20 uA, follows
the transistors' rising edges within 0.01 to 0.03% of the step from 45 ns on at tt and
ss_hot_rhigh_clow, so a chain fitted to those steps carries what the edges need. The falling edges
are large-signal from the start: after a fall of 20 uA the transistors overshoot by 8.5 to 16% of
the step at 23 to 31 ns at tt, ss_hot_rhigh_clow, ss_hot_rlow_chigh and ff_cold, where the model,
whose input device cuts off, overshoots by 0 to 3.7%; at ss_cold neither overshoots.

Model bench
-----------

The model bench is one command bench of the models configuration (``[[bench]] name = "model"``),
which lists coa (extracted), bias, sample_hold, test_dac, pixel and the kit's buffer, and runs at
every corner. Its decks are in ``benches/model/`` and include the run's header and netlist:

========== =========================================================================================
Deck       Run
========== =========================================================================================
loop.sp    the main loop broken between in_force and in_sense, double injection as in the loop bench,
           40 points a decade from 1 kHz to 1 GHz, at 0, 10 and 20 uA of bus current, with a meter
           between coa and the load that gives the output current in the current injection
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
percent of the transistors' figure, beside the transistors' figures and the parameters. Any failed
simulation, measurement or fit, and an input device that the netlist does not hold, ends it with an
error. The five corners took 450 s of CPU on this machine on b0775c3, 90 s a corner (user and
system time of ``signoff sim ... -j 5`` under ``/usr/bin/time``, on a loaded machine); the three
steps' sine integrals and the fit took 6 to 12 s a corner, timed alone on one thread.

Each edge of the judged steps gets 600 ns, a fifth of the settle bench's 3 us, and the final window
of each edge, its last quarter, must stay within a tenth of the band about its mean (``FINAL_SPREAD`` of
``measure/settling.py``, the settle bench's check), for the model and the transistors alike; a
window that still moves ends the bench with an error. The 0.1% band is taken about the mean of that
window. At commit 7e78d9a the transistors' figures of this bench and the settle bench's differ by up
to 7.8 ns, on the step to dark at ss_cold (61.5 ns here, 69.3 ns for the worst of OUT and hold in the
settle bench, core extracted), where a tail of 0.06 to 0.08% of the step is still decaying 150 ns
after the edge.

Agreement
---------

Figures of ``signoff sim signoff/coolcolumn.toml model --corner C --out build/m23d`` on commit
b0775c3, core extracted (the core of commit 7e78d9a). Settling of OUT in ns, rising edge then
falling edge, each edge's error in percent of the transistors' figure, and the input device's lag
that the bench fitted:

================== =========== ============ ============ =========
Corner             Model       Transistors  Error (%)    Lag (ns)
================== =========== ============ ============ =========
tt                 40.6, 54.9  41.5, 54.7   2.2, 0.4     1.4
ss_hot_rhigh_clow  58.6, 64.7  59.1, 62.5   0.8, 3.5     2.0
ss_hot_rlow_chigh  59.6, 57.3  57.5, 55.6   3.6, 3.1     2.0
ss_cold            53.8, 51.1  54.8, 61.5   1.8, 16.8    4.0
ff_cold            44.0, 50.1  43.3, 49.8   1.7, 0.5     1.4
================== =========== ============ ============ =========

The parts and the copy that the bench fitted, shares at 0, 10 and 20 uA in percent of the move:

================== ============================ ============================ ==========
Corner             Slow part                    Mid part                     Copy (ns)
================== ============================ ============================ ==========
tt                 0.001, 0.019, 0.065; 264 ns  2.12, 1.56, 1.60; 13.5 ns    0.73
ss_hot_rhigh_clow  -0.014, 0.051, 0.197; 239 ns 4.08, 2.66, 0.09; 11.6 ns    0.30
ss_hot_rlow_chigh  -0.064, 0.000, 0.176; 228 ns 1.13, 0.77, 0.10; 18.7 ns    0.30
ss_cold            0.030, 0.084, 0.337; 186 ns  0.69, 0.37, -1.11; 17.6 ns   0.88
ff_cold            0.000, 0.002, 0.007; 3 us    2.44, 1.78, 2.63; 11.1 ns    0.58
================== ============================ ============================ ==========

model_agreement (10%) is met at tt, ss_hot_rhigh_clow, ss_hot_rlow_chigh and ff_cold and missed at
ss_cold (16.8%); the row stays in ``signoff/pending``. model_settling (88 ns) is met everywhere, 64.7
ns worst.

What is left: the falling edge at ss_cold. The transistors fall faster, 17% of the step short at
19 ns against the model's 44%, reach -0.6% at 25 ns, dip to -1.3% at 31 ns, and then lie 0.12% over
at 43 ns and 0.10% over at 58 to 61 ns on a tail of 0.08%, which sets their 61.5 ns. The model's
fall approaches from below and sits on a tail of 0.08% from 65 ns, inside the band from 51.1 ns.
The transistors' falls carry more tail than their rises, 0.08 against 0.06% of the step at 100 ns
on the full-scale edges and 0.011% more on each 10 uA fall of the 600 ns half-scale steps, where
the model's parts, linear in the signal, carry the same on both; and the bump at 58 to 61 ns is
0.002% over the band. The gates of the class AB stage are the nodes whose residues differ most
between the edges: 100 ns after the edge gn lies 1.9 mV from its final value after the rise and
0.5 mV after the fall, gp 0.2 and 0.8 mV, against 2.8 and 3.3 mV on node A (a copy of the model
bench's settle deck at ss_cold with the core's nodes saved, run outside the bench on the netlist of
the run above). Attempts are in Design failures (Open: model agreement at five corners).

With every block as its schematic (the same bench with ``--schematic``, commit b683279, whose core
and model are those above) the row reads 6.1, 16.3, 9.3, 42.4 and 1.9% at tt, ss_hot_rhigh_clow,
ss_hot_rlow_chigh, ss_cold and ff_cold. Every rising edge is within 4.4%; the misses are falling
edges, 45.6 against 54.5 ns at ss_hot_rhigh_clow and 41.7 against 72.3 ns at ss_cold, where the
transistors' falls overshoot by 13.5% and 2.8% of the step at 25 ns; at ss_cold they come back on
a tail of 0.13% at 60 ns, where the model's lies at 0.10%. model_settling is met, 55.5 ns worst.

Long records
------------

Three records run the model for longer than CI allows. Each takes the parameters of one model
bench run at tt, ``build/model/model_params.txt``, which ``make`` copies from
``signoff sim signoff/coolcolumn.toml model --corner tt`` when a cell, the layout, the model or the
model bench has changed. The figures below are from the parameters of the tt run of commit b0775c3
(``build/m23d``, core extracted), which are the model's defaults, run as ``python3
scripts/model_records.py RECORD --params FILE``, the command that the make targets run.

``make model-transfer`` steps the bus current from 0 to 20 uA in 0.05 uA steps. At each current it
reads OUT less VREFL after 1 us, settled, and the held value less VREFL after a dark period, at 10
MHz timing (80 ns of track, read 10 ns into the hold). It writes ``build/model/transfer.dat``, a
plain text file whose three columns are the bus current in uA, the settled output and the held
output in mV, both against VREFL, after three comment lines that start with ``#``.

On b0775c3 the settled curve lies on its line within 0.00004% of full scale (15003.2 V/A, 0.777 mV
at zero), and the held curve at 10 MHz within 0.0016% of its own line, worst at 20 uA, with a slope
0.018% above the settled one: the parts' remainder after 80 ns of track, each held point following
a rise from dark. Its residual moves by at most 0.00003% of full scale from one 0.05 uA point to the
next, the largest near 20 uA, and by 0.000003% at 10 uA. The match bench's gain sigma of 0.387% at
tt (signoff run of 7e78d9a) is some 240 times the held curve's distance from its line. The record
took 561 s of CPU, and the datasheet's transfer curve is drawn from it (``scripts/plots.py``).

``make model-sequence`` reads 3000 periods at 10 MHz, each from a row chosen at random with a current
drawn at random from 0 to 20 uA in 1 nA steps (seed 1, Icarus's ``$random``). Each held value is
compared with the model's settled transfer line at the same current, in percent of full scale. On
b0775c3 no period is beyond 0.1%: the error has a mean of -0.0001%, an rms of 0.0104% and a worst
of +0.0287% of full scale, after a rise of more than half full scale (327 periods; worst -0.0273%
after the 367 falls of more than half, +0.0213% after the 2306 smaller steps). The parts' remainder
after 80 ns of track sets these figures. The record took 402 s of CPU.

``scripts/model_records.py thd`` runs the thd bench's signal on the model, 10 uA plus a 9 uA sine at
1 MHz on one row with track high, for 5 us, and takes THD of OUT over the last four periods with ten
harmonics, the thd bench's measure. On b0775c3 the model gives -60.48 dB (HD2 -64.4 dB, HD3 -62.7
dB, from the record's ``model_sine.dat``), and the thd bench at tt -55.45 dB (HD2 -56.7 dB, HD3
-61.6 dB; ``signoff sim signoff/coolcolumn.toml thd --corner tt --out build/thd_tt``, core
extracted, commit b0775c3). The sine's error stays far inside the input device's standing current,
so the cut-off does not act; the model's distortion comes from the loop parameters and the shares
following the output current. Its third harmonic is within 1.1 dB of the column's and its second 7.7
dB below, so it stands for part of the column's nonlinearity, and the thd bench stays the figure.

Planted fault
-------------

``fault_circuit_model`` draws the hold capacitor 22 um a side, about 1 pF instead of 200 fF
(``tests/faults/hold_capacitor_size.patch``, in sample_hold, no build). OUT then carries the larger
capacitor through the transmission gate, and the model bench measures tau_load at 11.4 to 18.5 ns.
Its row is model_settling (at most 88 ns), which the clean column meets at every corner
(Agreement).

The model bench of the patched column (``signoff sim signoff/coolcolumn.toml model --corner C -j 5``
in a clone of b0775c3 with the patch applied and the built layout copied in, core extracted)
misses model_settling at every corner. Settling in ns, rising edge then falling edge:

================== ============== ============== ================== =============
Corner             Model, clean   Model, fault   Transistors, fault tau_load (ns)
================== ============== ============== ================== =============
tt                 40.6, 54.9     121.4, 120.2   122.5, 115.4       15.0
ss_hot_rhigh_clow  58.6, 64.7     122.5, 124.3   128.5, 118.9       15.4
ss_hot_rlow_chigh  59.6, 57.3     120.9, 119.7   122.7, 110.9       14.6
ss_cold            53.8, 51.1     140.9, 144.3   150.9, 138.3       18.5
ff_cold            44.0, 50.1     94.4, 93.5     94.6, 87.5         11.4
================== ============== ============== ================== =============

The fault is caught at every corner, by 6.4 ns at ff_cold and by 33 to 56 ns elsewhere, and the
faulted model follows the faulted transistors within 8.0% (model_agreement would be met there). At
ff_cold the fit takes the mid shares to their bound, -5%, with the load's lag of 11.4 ns in the
chain.
