Real-number model
=================

The column has a timed SystemVerilog real-number model, ``model/column_model.sv``, for the chip's
simulations and for records too long for the transistors. The output current answers its target
through a second-order loop whose natural frequency and damping follow the output current. The
load, the VREFL buffer and the hold capacitor follow it as first-order lags. Every parameter is
taken at each corner from block simulations of the column, and the model bench compares the model's
settling with the transistors' at the same corner.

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
missing parameter or a time, rate or frequency that is not positive stops the simulation with
``$fatal``. Without the plusarg the model takes its defaults, the tt figures of the model bench run
named in the model (``signoff sim signoff/coolcolumn.toml model --corner tt``, core extracted, on
commit 2c7acad).

Equations
---------

The bus current is the sum of the selected pixels and the DAC, and the output current I moves
towards a target that the core's node A clamp bounds:

.. code-block:: text

    I_bus    = sum of pixel[k] over the selected rows + dac_code * dac_unit
    I_target = min(gain * I_bus + offset, clamp)

The error current charges the bus. The loop moves I at a rate set by that charge Q and by the error
itself, and the rate is bounded by the slew rates:

.. code-block:: text

    dQ/dt = I_target - I
    dI/dt = wn(I)^2 * Q + 2 * zeta(I) * wn(I) * (I_target - I),  within -slew_fall .. slew_rise

wn and zeta are linear in I between their values at 0, 10 and 20 uA and flat outside. While the
rate is held at a slew rate, Q keeps growing, as the bus charges in the circuit when the input
device is cut off, and the overshoot that follows returns that charge. In small signal the loop
answers (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2).

The load current I_L lags I, VREFL rises with it through the buffer's output resistance, and OUT
sits R_load above VREFL. The hold capacitor follows OUT while ``track`` is high and keeps its value
while it is low:

.. code-block:: text

    dI_L/dt   = (I - I_L) / tau_load
    VREFL     = vrefl + r_vrefl * I_L
    OUT       = VREFL + r_load * I_L
    dHOLD/dt  = (OUT - HOLD) / tau_hold   while track

The model integrates with a fixed step of ``time_step`` (20 ps): Q first, then I from the new Q, and
each lag by its exact exponential over the step.

Parameters
----------

Every parameter is measured by the model bench (``benches/model/run.py``) at its corner from the
runs of the next section. The last column is the default, from the tt run named above.

=========== ====== ============================================================================ ==============
Name        Unit   Taken from                                                                   tt
=========== ====== ============================================================================ ==============
natural_0   rad/s  loop run at 0 uA: the frequency at which T / (1 + T) lags 90 degrees          213.81e6
natural_10  rad/s  the same at 10 uA                                                            206.65e6
natural_20  rad/s  the same at 20 uA                                                            230.54e6
damping_0          loop run at 0 uA: abs(T / (1 + T)) at dc over twice its value there          0.47351
damping_10         the same at 10 uA                                                            0.49155
damping_20         the same at 20 uA                                                            0.53804
gain        A/A    transfer run: line through the output current from 0 to 20 uA of bus current 0.998685
offset      A      the same line at zero bus current                                            129.5e-9
clamp       A      transfer run: output current with 40 uA on the bus                           27.833e-6
r_load      ohm    transfer run: slope of OUT less VREFL against the output current             15008.2
vrefl       V      transfer run: line through VREFL against the output current, at zero         0.550138
r_vrefl     ohm    the slope of that line                                                       96.885
dac_unit    A      transfer run: output current at code 7 with no pixel, less offset, over 7    2.4919e-6
                   times gain
tau_load    s      step run: area between VREFL plus r_load times the output current and OUT,   3.3009e-9
                   over 60 ns from each edge, over OUT's move; the larger of the two edges
tau_hold    s      step run: the same for HOLD behind OUT                                       0.16462e-9
slew_rise   A/s    step run: steepest rise of the output current                                2949.2
slew_fall   A/s    step run: steepest fall of the output current                                1571.7
time_step   s      fixed                                                                        20e-12
=========== ====== ============================================================================ ==============

The second order read from T / (1 + T) is exact for a loop of one integrator and one pole, which
lags 90 degrees at wn with a magnitude of 1 / (2 zeta). The column's loop has more poles and a
compensation zero, so the reading is a summary, and the bus charge above makes the model's small-
signal step overshoot more than that plain second order. Of the forms tried (Design failures), this
one follows the transistors best.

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
parameters. Any failed simulation or measurement ends it with an error. One corner took 43 to 61 s
on this machine.

Each edge gets 300 ns, not the settle bench's 200 ns, so that a slower column (the planted fault
below) still settles inside its record. The settled level is the mean of the last quarter of each
edge's record, and OUT creeps by about 0.3 mV (0.1% of the step) over the 100 ns after a rising
step, so the transistors' rising figure here differs from the settle bench's by up to 11 ns (51.9
against 62.5 ns at tt).

Figures of ``signoff sim signoff/coolcolumn.toml model --corner C``, core extracted, on commit
2c7acad. Settling of OUT, model and transistors, is in ns, rising edge then falling edge:

======== =========== =========== ========= ================ =================== ===========
Corner   Model       Transistors Error (%) wn / 2 pi (MHz)  zeta                Slew (uA/ns)
======== =========== =========== ========= ================ =================== ===========
tt       57.0, 83.6  51.9, 79.6  10.0      34.0, 32.9, 36.7 0.474, 0.492, 0.538 2.95, 1.57
ss_hot   70.1, 98.8  65.6, 97.6  6.9       28.5, 27.9, 30.2 0.520, 0.526, 0.572 2.34, 1.28
ss_cold  55.0, 79.5  66.1, 95.4  **16.7**  37.0, 35.7, 38.8 0.461, 0.495, 0.539 2.96, 1.58
ff_cold  53.2, 76.8  55.9, 71.6  7.3       36.1, 34.6, 38.3 0.448, 0.465, 0.524 3.28, 1.79
======== =========== =========== ========= ================ =================== ===========

The natural frequency and the damping are at 0, 10 and 20 uA, and the slew rates rising then
falling. tau_load is 3.30, 4.31, 4.05 and 2.51 ns and tau_hold 0.16, 0.34, 0.33 and 0.09 ns at
tt, ss_hot, ss_cold and ff_cold.

The specification's agreement of 10% (model_agreement) is met at tt, ss_hot and ff_cold and missed
at ss_cold, where the model is 11 and 16 ns fast. At tt it is met by a small margin (9.96%). At
ss_cold the transistors' OUT comes within about 14% of a rising step in 20 ns and covers the rest
over the next 40 ns without ringing, and after a falling step it keeps a tail of 0.2 to 0.4 mV
until 100 ns. The step run, with an ideal current step on the
bus, shows the same, so the slow part belongs to the column, not to the pixel. The second order read
from the loop gain decays at a rate close to that tail but starts it from a smaller error. The row
stays in ``signoff/pending``. The model's settling (model_settling, at most 88 ns) is met at tt,
ss_cold and ff_cold and missed at ss_hot, where the model, like the transistors, settles in about
98 ns.

The tests of the model (``tests/test_column_model.py``) check its settled levels, the clamp and the
hold against its equations, a linear step against the closed form of its loop, and that every kind
of bad parameter file stops it. The measurements of the bench are in ``measure/model.py`` and
``measure/settling.py``, with tests in ``tests/test_measure_model.py``.

Long records
------------

Two records run the model for longer than CI allows. Both take the parameters of one model bench
run at tt, ``build/model/model_params.txt``, which ``make`` copies from
``signoff sim signoff/coolcolumn.toml model --corner tt`` when a cell, the layout, the model or the
model bench has changed. The figures below are from the tt run on commit 2c7acad, whose parameters
are the model's defaults.

``make model-transfer`` steps the bus current from 0 to 20 uA in 0.05 uA steps. At each current it
reads OUT less VREFL after 1 us, settled, and the held value less VREFL after a dark period, at 10
MHz timing (80 ns of track, read 10 ns into the hold). It writes ``build/model/transfer.dat``, a
plain text file whose three columns are the bus current in uA, the settled output and the held
output in mV, both against VREFL, after three comment lines that start with ``#``.

The settled curve lies on its line within 0.0001% of full scale (14988.5 V/A, 1.943 mV at zero),
since the model's transfer is a line by its equations. That is justified by the transfer run of
the model bench, in which the transistors' output current lies within 0.17 nA (0.0008% of full
scale) of its line at the nine currents from 0 to 20 uA. The held curve at 10 MHz lies within
0.0031% of its own line (worst at 9.85 uA) and its slope is 0.008% above the settled one: what is
left of each step after 80 ns of track. The record took 3 min 48 s.

``make model-sequence`` reads 3000 periods at 10 MHz, each from a row chosen at random with a current
drawn at random from 0 to 20 uA in 1 nA steps (seed 1, Icarus's ``$random``). Each held value is
compared with the model's settled transfer line at the same current, in percent of full scale.

============================================ ======= =================== ==================
Periods                                      Count   Worst error (%)     Beyond 0.1%
============================================ ======= =================== ==================
all                                          3000    +0.219              27
after a rise of more than half full scale    327     +0.009              0
after a fall of more than half full scale    367     +0.219              27
after a step of at most half full scale      2306    -0.011              0
============================================ ======= =================== ==================

Over all periods the error has a mean of +0.0032% and an rms of 0.0171% of full scale. Every period
beyond the specification's 0.1% follows a large fall, whose settling (83.6 ns in the model bench at
tt) is longer than the 80 ns of track, as the transistors' readout row at tt shows too. The record
took 2 min 53 s.

Planted fault
-------------

``fault_circuit_model`` draws the hold capacitor 22 um a side, about 1 pF instead of 200 fF
(``tests/faults/hold_capacitor_size.patch``, in sample_hold, no build). OUT then carries the larger
capacitor through the transmission gate, and the model bench measures tau_load at 11.4 to 19.4 ns.
Figures of ``signoff sim signoff/coolcolumn.toml model --corner C`` on commit 2c7acad with the
patch applied, settling in ns, rising edge then falling edge:

======== ============== ============= ================== ===========
Corner   Model, clean   Model, fault  Transistors, fault tau_load (ns)
======== ============== ============= ================== ===========
tt       57.0, 83.6     100.9, 85.0   127.0, 111.7       15.0
ss_hot   70.1, 98.8     130.6, 107.4  163.3, 145.3       19.4
ss_cold  55.0, 79.5     126.0, 116.1  156.3, 138.2       18.5
ff_cold  53.2, 76.8     75.5, 67.5    105.4, 71.3        11.4
======== ============== ============= ================== ===========

The fault's row is model_settling (at most 88 ns). The clean column meets it at tt, ss_cold and
ff_cold, and with the fault it is missed at tt and ss_cold. At ff_cold the larger lag filters the
model's ringing, and the model settles a little faster than without the fault. Each edge's record
of 300 ns holds the slowest of these, 163 ns.

signoff's faults check judges the row as a whole, over every corner, and model_settling already
fails at ss_hot without the fault, so the check counts no catch. A ``signoff run --only faults`` of
this fault alone, through a scratch configuration with the model bench only, reported that the row
fails without the fault too. model_agreement, the other row of the model, fails at ss_cold without
the fault. The fault stands in ``signoff/pending`` until model_settling is met at every corner,
which waits for the settling row at ss_hot.
