Real-number model
=================

The column has a timed SystemVerilog real-number model, ``model/column_model.sv``, for the chip's
simulations and for records too long for the transistors. The model closes the column's own loop:
the error current charges the bus, and the charge drives the output current through the loop's
integrator and a resonant pair, with the loop's bandwidth, resonance and quality following the
output current. The load, the VREFL buffer and the hold capacitor follow the output current as
first-order lags. Every parameter is taken at each corner from block simulations of the column,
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
missing parameter or a time, rate, frequency or quality that is not positive stops the simulation
with ``$fatal``. Without the plusarg the model takes its defaults, the tt figures of the model bench
run named in the model (``signoff sim signoff/coolcolumn.toml model --corner tt``, core extracted,
on commit 0f7840e).

Equations
---------

The bus current is the sum of the selected pixels and the DAC, and the output current I moves
towards a target that the core's node A clamp bounds:

.. code-block:: text

    I_bus    = sum of pixel[k] over the selected rows + dac_code * dac_unit
    I_target = min(gain * I_bus + offset, clamp)

The error current charges the bus. The charge Q, times the loop's low-frequency bandwidth w_L,
drives the output current through a resonant pair of frequency w_0 and quality q, and the rate of
the output current is bounded by the slew rates:

.. code-block:: text

    dQ/dt = I_target - I
    dR/dt = w_0(I)^2 * (w_L(I) * Q - I) - w_0(I) / q(I) * R
    dI/dt = R,  within -slew_fall .. slew_rise

w_L, w_0 and q are linear in I between their values at 0, 10 and 20 uA and flat outside. While the
rate R is held at a slew rate, Q and R stop, so that the loop leaves the slew from where it stands.
In small signal the loop gain is

.. code-block:: text

    T(s) = w_L / s * w_0^2 / (s^2 + s w_0 / q + w_0^2)

and the output current answers its target with T / (1 + T), one real pole near w_L and a complex
pair near w_0.

The load current I_L lags I, VREFL rises with it through the buffer's output resistance, and OUT
sits R_load above VREFL. The hold capacitor follows OUT while ``track`` is high and keeps its value
while it is low:

.. code-block:: text

    dI_L/dt   = (I - I_L) / tau_load
    VREFL     = vrefl + r_vrefl * I_L
    OUT       = VREFL + r_load * I_L
    dHOLD/dt  = (OUT - HOLD) / tau_hold   while track

The model integrates with a fixed step of ``time_step`` (20 ps): Q first, then R from the new Q,
then I, and each lag by its exact exponential over the step.

Parameters
----------

Every parameter is measured by the model bench (``benches/model/run.py``) at its corner from the
runs of the next section. The last column is the default, from the tt run named above.

============ ====== =========================================================================== ==============
Name         Unit   Taken from                                                                  tt
============ ====== =========================================================================== ==============
bandwidth_0  rad/s  loop run at 0 uA: w abs(T) at 1 MHz                                         109.605e6
bandwidth_10 rad/s  the same at 10 uA                                                           109.290e6
bandwidth_20 rad/s  the same at 20 uA                                                           119.562e6
resonance_0  rad/s  loop run at 0 uA: w_0 of the pair fitted to T (below)                       384.117e6
resonance_10 rad/s  the same at 10 uA                                                           382.490e6
resonance_20 rad/s  the same at 20 uA                                                           437.163e6
quality_0           loop run at 0 uA: q of the same fit                                         1.39553
quality_10          the same at 10 uA                                                           1.25573
quality_20          the same at 20 uA                                                           1.34876
gain         A/A    transfer run: line through the output current from 0 to 20 uA of bus        0.998072
                    current
offset       A      the same line at zero bus current                                           156.19e-9
clamp        A      transfer run: output current with 40 uA on the bus                          25.369e-6
r_load       ohm    transfer run: slope of OUT less VREFL against the output current            15008.2
vrefl        V      transfer run: line through VREFL against the output current, at zero        0.550139
r_vrefl      ohm    the slope of that line                                                      96.811
dac_unit     A      transfer run: output current at code 7 with no pixel, less offset, over 7   2.49228e-6
                    times gain
tau_load     s      step run: area between VREFL plus r_load times the output current and OUT,  3.3004e-9
                    over 60 ns from each edge, over OUT's move; the larger of the two edges
tau_hold     s      step run: the same for HOLD behind OUT                                      0.16453e-9
slew_rise    A/s    step run: steepest rise of the output current                               2791.6
slew_fall    A/s    step run: steepest fall of the output current                               1973.4
time_step    s      fixed                                                                       20e-12
============ ====== =========================================================================== ==============

The pair is fitted by least squares to log T, magnitude and phase alike, from 300 kHz up to the
first point past the 180 degree point where abs(T) falls below 0.3, with w_L held at its 1 MHz
reading. The fit starts from the 180 degree point, where the pair alone lags 90 degrees, so w_0 is
near that frequency and q near abs(T) there times w_0 over w_L.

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

A slow first-order tail, a pole-zero doublet, was the other candidate, and the runs do not support
one that would matter. Scratch AC runs of the closed-loop transfer from a bus current to the output
current at 0, 10 and 20 uA, on the bench's netlist at tt and ff_cold and outside the bench, are
flat within 0.001% up to 100 kHz and show no pole-zero pair, and the loop gain shows none below 5
MHz. The tail that the step run does show is 0.04 to 0.1% of the step, with a time constant of 30
ns to several hundred ns. It has the same sign on both edges at one corner and changes sign between
corners (short of the final value at tt and ff_cold, beyond it at ss_hot and ss_cold), so it comes
from a large-signal state and not from the small-signal loop. The class AB servo's integrator node,
which moves by about 2.8 mV with a bright pixel (Design failures, Open: readout at tt), is one such
state. Added to the resonant loop, no tail of that size, of either sign, brings the rising edge at
ff_cold within 10% of the transistors', and the longer ones hold the model outside the band well
past 80 ns (Design failures, Open: model agreement at ff_cold).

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
dc.sp      the bus current from 0 to 20 uA in 2.5 uA steps, then 35 and 40 uA, with a meter between
           coa and the load; the test DAC at code 7 with no pixel
step.sp    20 uA of bus current from 300 to 600 ns with 0.2 ns edges, track high, with the meter,
           to 900 ns
settle.sp  the transistors' steps, as the settle bench: row 1 at 20 uA selected at 300 ns and
           deselected at 600 ns, track high, to 900 ns
========== =========================================================================================

The current sources of loop.sp, dc.sp and step.sp are bench sources at the far end of the bus
ladder, behind 10 MOhm. The bench then writes ``model_params.txt`` into the run's folder, runs the
model in Icarus on the same steps (``benches/model/steps.sv``) and measures both edges of OUT, model
and transistors, to 0.1% of each step (the settle bench's measure). It prints ``settling_ns`` for
the model's rising and falling edge and ``error_pct``, the worse of the two edges' differences from
the transistors in percent of the transistors' figure, beside the transistors' figures and the
parameters. Any failed simulation or measurement ends it with an error. One corner took about 60 s
on this machine.

Each edge gets 300 ns, not the settle bench's 200 ns, so that a slower column (the planted fault
below) still settles inside its record. The settled level is the mean of the last quarter of each
edge's record, and the slow tail above is still moving there, so the transistors' figures here
differ from the settle bench's by a few ns.

Figures of ``signoff sim signoff/coolcolumn.toml model --corner C``, core extracted, on commit
0f7840e (the bench writes every parameter, so the model's defaults do not enter these runs). Settling of OUT, model and transistors, is in
ns, rising edge then falling edge:

======== =========== =========== ========= ================= ================= ================ ===========
Corner   Model       Transistors Error (%) w_L / 2 pi (MHz)  w_0 / 2 pi (MHz)  q                Slew (uA/ns)
======== =========== =========== ========= ================= ================= ================ ===========
tt       60.7, 64.5  58.9, 66.0  3.1       17.4, 17.4, 19.0  61.1, 60.9, 69.6  1.40, 1.26, 1.35 2.79, 1.97
ss_hot   72.0, 77.2  75.2, 70.3  9.8       13.9, 14.3, 15.3  52.3, 52.1, 58.2  1.39, 1.26, 1.34 2.25, 1.56
ss_cold  65.2, 75.5  72.2, 72.2  9.7       16.6, 16.4, 17.8  63.0, 62.5, 69.8  1.63, 1.46, 1.56 2.83, 1.99
ff_cold  49.9, 59.0  44.9, 60.4  **11.0**  20.3, 20.0, 21.8  66.4, 65.0, 75.2  1.29, 1.15, 1.22 3.10, 2.24
======== =========== =========== ========= ================= ================= ================ ===========

The loop parameters are at 0, 10 and 20 uA, and the slew rates rising then falling. tau_load is
3.30, 4.31, 4.05 and 2.51 ns and tau_hold 0.16, 0.34, 0.32 and 0.09 ns at tt, ss_hot, ss_cold and
ff_cold.

The specification's agreement of 10% (model_agreement) is met at tt, ss_hot and ss_cold and missed
at ff_cold, where the model's rising edge is 5.0 ns slow (11.0%). There the transistors' rising
edge approaches its final value without ringing after 40 ns, while the model's resonant pair, read
at 20 uA with a quality of 1.22, still rings by 0.1% of the step at 55 ns. The column's falling edge
rings at the same 60 to 65 MHz. The damping is not a large-signal effect: a 1 uA step at 20 uA has
the same shape as the 20 uA step, a pause at 92% and a slow approach, and the closed loop of the
measured loop gain, stepped by its sine integral, follows it. The loop gain holds the response and
the resonant pair, fitted to it, loses it. A loop with a zero and two pairs keeps it and meets every
rising edge, but then misses the fall at ss_hot, which ends dark on a slow closed-loop mode that
a large step excites less than the linear model does (Design failures, Open: model agreement at
ff_cold). At ss_hot and ss_cold the agreement is met by 0.2 and 0.3 percentage points. A 0.1% band
is left on the last ring or on the slow tail, so a small change in the loop moves these figures by
several ns (Design failures, Open: model agreement at ff_cold). The row stays in
``signoff/pending``. The model's settling (model_settling, at most 88 ns) is met at every
corner, 77.2 ns worst at ss_hot.

The tests of the model (``tests/test_column_model.py``) check its settled levels, the clamp and the
hold against its equations, a linear step against the closed form of its loop, and that every kind
of bad parameter file stops it. The measurements of the bench are in ``measure/model.py`` and
``measure/settling.py``, with tests in ``tests/test_measure_model.py``.

Long records
------------

Two records run the model for longer than CI allows. Both take the parameters of one model bench
run at tt, ``build/model/model_params.txt``, which ``make`` copies from
``signoff sim signoff/coolcolumn.toml model --corner tt`` when a cell, the layout, the model or the
model bench has changed. The figures below are from the tt run that ``make`` made on commit
0526904, whose parameters are the model's defaults.

``make model-transfer`` steps the bus current from 0 to 20 uA in 0.05 uA steps. At each current it
reads OUT less VREFL after 1 us, settled, and the held value less VREFL after a dark period, at 10
MHz timing (80 ns of track, read 10 ns into the hold). It writes ``build/model/transfer.dat``, a
plain text file whose three columns are the bus current in uA, the settled output and the held
output in mV, both against VREFL, after three comment lines that start with ``#``.

The settled curve lies on its line within 0.0001% of full scale (14979.3 V/A, 2.344 mV at zero),
since the model's transfer is a line by its equations. That is justified by the transfer run of
the model bench, in which the transistors' output current lies within 0.91 nA (0.0046% of full
scale) of its line at the nine currents from 0 to 20 uA. The held curve at 10 MHz lies within
0.043% of its own line (worst at 20 uA) and its slope is 0.037% below the settled one: what is
left of each step after 80 ns of track. The record took 6 min 6 s, of which about 1 min was the tt
model bench run that ``make`` started first.

``make model-sequence`` reads 3000 periods at 10 MHz, each from a row chosen at random with a current
drawn at random from 0 to 20 uA in 1 nA steps (seed 1, Icarus's ``$random``). Each held value is
compared with the model's settled transfer line at the same current, in percent of full scale.

============================================ ======= =================== ==================
Periods                                      Count   Worst error (%)     Beyond 0.1%
============================================ ======= =================== ==================
all                                          3000    +0.051              0
after a rise of more than half full scale    327     -0.048              0
after a fall of more than half full scale    367     +0.051              0
after a step of at most half full scale      2306    -0.038              0
============================================ ======= =================== ==================

Over all periods the error has a mean of +0.0012% and an rms of 0.0193% of full scale. No period is
beyond the specification's 0.1%. The transistors' readout row at tt misses by a little (0.111%),
from the slow tail that the model does not carry (Choice of the loop), so this record bounds the
loop's own settling and not that tail. The record took 3 min 20 s.

Planted fault
-------------

``fault_circuit_model`` draws the hold capacitor 22 um a side, about 1 pF instead of 200 fF
(``tests/faults/hold_capacitor_size.patch``, in sample_hold, no build). OUT then carries the larger
capacitor through the transmission gate, and the model bench measures tau_load at 11.4 to 19.4 ns.
Its row is model_settling (at most 88 ns), which the clean column meets at every corner.

A ``signoff run --only faults -j 2`` of this fault alone, through a scratch configuration with the
model bench, its two rows and the fault (commit 0526904), reported it caught by model_settling: 7 of
the 8 values are beyond 88 ns, the worst 148.9 ns at ss_hot. Settling in ns, rising edge then
falling edge, from that run's model bench at each corner:

======== ============== ============== ================== ===========
Corner   Model, clean   Model, fault   Transistors, fault tau_load (ns)
======== ============== ============== ================== ===========
tt       60.7, 64.5     113.1, 115.8   130.7, 125.2       15.0
ss_hot   72.0, 77.2     146.1, 148.9   165.2, 155.0       19.4
ss_cold  65.2, 75.5     138.2, 140.3   158.4, 144.4       18.5
ff_cold  49.9, 59.0     86.9, 89.1     122.4, 114.2       11.4
======== ============== ============== ================== ===========

At ff_cold the faulted model's rising edge stays within the row (86.9 ns). Each edge's record of 300
ns holds the slowest of these, 165 ns. The faults check took 193 s with two simulations at a time.
