Real-number model
=================

The column has a timed SystemVerilog real-number model, ``model/column_model.sv``, for the chip's
simulations and for records too long for the transistors. The model closes the column's own loop:
the error between the bus current and the output current is integrated, and the integrator drives
the output current through a resonant pair, with the loop's bandwidth, resonance and quality
following the output current. The load, the VREFL buffer and the hold capacitor follow the output
current as first-order lags. Every parameter is taken at each corner from block simulations of the
column, and the model bench compares the model's settling with the transistors' at the same corner.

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
on commit a3cd63f).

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

    dD/dt = w_L(I) * (I_target - I)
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

The load current I_L lags I, VREFL rises with it through the buffer's output resistance, and OUT
sits R_load above VREFL. The hold capacitor follows OUT while ``track`` is high and keeps its value
while it is low:

.. code-block:: text

    dI_L/dt   = (I - I_L) / tau_load
    VREFL     = vrefl + r_vrefl * I_L
    OUT       = VREFL + r_load * I_L
    dHOLD/dt  = (OUT - HOLD) / tau_hold   while track

The model integrates with a fixed step of ``time_step`` (20 ps): D first, then R from the new D,
then I, and each lag by its exact exponential over the step.

Parameters
----------

Every parameter is measured by the model bench (``benches/model/run.py``) at its corner from the
runs of the next section. The last column is the default, from the tt run named above.

============ ====== =========================================================================== ==============
Name         Unit   Taken from                                                                  tt
============ ====== =========================================================================== ==============
bandwidth_0  rad/s  loop run at 0 uA: w_L of the loop fitted to the closed step (below)         112.337e6
bandwidth_10 rad/s  the same at 10 uA                                                           108.315e6
bandwidth_20 rad/s  the same at 20 uA                                                           103.896e6
resonance_0  rad/s  loop run at 0 uA: w_0 of the same fit                                       361.829e6
resonance_10 rad/s  the same at 10 uA                                                           358.199e6
resonance_20 rad/s  the same at 20 uA                                                           429.870e6
quality_0           loop run at 0 uA: q of the same fit                                         1.22037
quality_10          the same at 10 uA                                                           1.13447
quality_20          the same at 20 uA                                                           1.09751
gain         A/A    transfer run: line through the output current from 0 to 20 uA of bus        0.998072
                    current
offset       A      the same line at zero bus current                                           156.19e-9
clamp        A      transfer run: output current with 40 uA on the bus                          25.369e-6
r_load       ohm    transfer run: slope of OUT less VREFL against the output current            15008.2
vrefl        V      transfer run: line through VREFL against the output current, at zero        0.550139
r_vrefl      ohm    the slope of that line                                                      96.811
dac_unit     A      transfer run: output current at code 7 with no pixel, less offset, over 7   2.49228e-6
                    times gain
tau_load     s      step run: area between VREFL plus r_load times the output current and OUT,  3.3380e-9
                    over 60 ns from each step, over OUT's move; the largest of the four steps
tau_hold     s      step run: the same for HOLD behind OUT                                      0.18752e-9
slew_rise    A/s    step run: steepest rise of the output current on the two rising 10 uA       2629.6
                    steps, times 2
slew_fall    A/s    step run: the same on the two falling 10 uA steps                           2230.8
time_step    s      fixed                                                                       20e-12
============ ====== =========================================================================== ==============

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

The large-signal parameters are never read from the 0 to 20 uA step that the agreement judges, since
a model fitted on that step agrees with it by construction. The step run moves the bus current in 10
uA steps (0, 10, 20, 10 and 0 uA). The column's steepest rate grows in proportion to its step, 1.29
and 1.32 uA/ns on the two rising 10 uA steps at tt against 2.79 uA/ns on a 20 uA step of the same
source (model bench at tt on 1768d3e and on 3528dcf, core extracted), so it has no fixed slew rate
below full scale. The limits are the half-scale rates scaled to a full-scale step. They bound a loop
whose parameters would let a full-scale edge rise faster than the column can, and in the runs below
no edge of the fitted model reaches them. The rising and falling limits differ, as the column's do,
but every loop parameter is the same on both edges.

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

A slow first-order tail, a pole-zero doublet, was the other candidate. Scratch AC runs of the
closed-loop transfer from a bus current to the output current at 0, 10 and 20 uA, on the bench's
netlist at tt and ff_cold and outside the bench, are flat within 0.001% up to 100 kHz, and w abs(T)
rises by no more than about 5% from 300 kHz to 3 MHz. The tail that the transistors' steps show is
0.04 to 0.2% of the step, with a time constant of 30 ns to several hundred ns, short of the final
value at some corners and beyond it at others. The 10 uA steps of the step run show the same tail
in proportion to their step at each corner, so it is linear in the signal, but it is not the slow
part that the closed loop of T gives (Agreement), which puts it outside the main loop, on the
output copy, where the loop runs cannot see it. No tail of a size and time constant common to the
corners brings every edge within 10% when added to the resonant loop, and the longer ones hold the
model outside the band well past 80 ns (Design failures, Open: model agreement at ff_cold).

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
step.sp    the bus current in 10 uA steps, 0, 10, 20, 10 and 0 uA at 300, 450, 600 and 750 ns with
           0.2 ns edges, track high, with the meter, to 900 ns
settle.sp  the transistors' steps, as the settle bench: row 1 at 20 uA selected at 300 ns and
           deselected at 600 ns, track high, to 900 ns
========== =========================================================================================

The current sources of loop.sp, dc.sp and step.sp are bench sources at the far end of the bus
ladder, behind 10 MOhm. The bench then writes ``model_params.txt`` into the run's folder, runs the
model in Icarus on the same steps (``benches/model/steps.sv``) and measures both edges of OUT, model
and transistors, to 0.1% of each step (the settle bench's measure). It prints ``settling_ns`` for
the model's rising and falling edge and ``error_pct``, the worse of the two edges' differences from
the transistors in percent of the transistors' figure, beside the transistors' figures and the
parameters. Any failed simulation or measurement ends it with an error. One corner took about 55 s
on this machine.

Each edge gets 300 ns, not the settle bench's 200 ns, so that a slower column (the planted fault
below) still settles inside its record. The settled level is the mean of the last quarter of each
edge's record, and the slow tail above is still moving there, so the transistors' figures here
differ from the settle bench's by a few ns.

Agreement
---------

Figures of ``signoff sim signoff/coolcolumn.toml model --corner C --out build/runs/NAME``, with and
without ``--schematic``, on commit 3528dcf (the bench writes every parameter, so the model's
defaults do not enter these runs). Settling of OUT, model and transistors, is in ns, rising edge
then falling edge, and the error is each edge's in percent of the transistors' figure:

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
3528dcf, core extracted, which are the model's defaults, run as ``python3
scripts/model_records.py RECORD --params FILE``, the command that the make targets run.

``make model-transfer`` steps the bus current from 0 to 20 uA in 0.05 uA steps. At each current it
reads OUT less VREFL after 1 us, settled, and the held value less VREFL after a dark period, at 10
MHz timing (80 ns of track, read 10 ns into the hold). It writes ``build/model/transfer.dat``, a
plain text file whose three columns are the bus current in uA, the settled output and the held
output in mV, both against VREFL, after three comment lines that start with ``#``.

The settled curve lies on its line within 0.0001% of full scale (14979.3 V/A, 2.344 mV at zero),
since the model's transfer is a line by its equations. That is justified by the transfer run of
the model bench, in which the transistors' output current lies within 0.91 nA (0.0046% of full
scale) of its line at the nine currents from 0 to 20 uA. The held curve at 10 MHz lies within
0.012% of its own line, worst at 0 uA, and its slope is 0.015% below the settled one: what is
left of each step after 80 ns of track. Its residual from the line moves by at most 0.00016% of
full scale from one 0.05 uA point to the next, and by 0.00003% at 10 uA and 0.00005% at 20 uA,
where parameters linear between 0, 10 and 20 uA put steps of 0.04%. The match bench's slope, the
figure that this nonlinearity stands beside, spreads with a sigma of 0.447% over its 30 mismatch
samples at tt (``signoff sim signoff/coolcolumn.toml match --corner tt``, core extracted, commit
a3cd63f, whose cells are those of 3528dcf), thirty times the held curve's distance from its line.
The record took 6 min 30 s.

``make model-sequence`` reads 3000 periods at 10 MHz, each from a row chosen at random with a current
drawn at random from 0 to 20 uA in 1 nA steps (seed 1, Icarus's ``$random``). Each held value is
compared with the model's settled transfer line at the same current, in percent of full scale.

============================================ ======= =================== ==================
Periods                                      Count   Worst error (%)     Beyond 0.1%
============================================ ======= =================== ==================
all                                          3000    -0.024              0
after a rise of more than half full scale    327     +0.010              0
after a fall of more than half full scale    367     -0.024              0
after a step of at most half full scale      2306    -0.020              0
============================================ ======= =================== ==================

Over all periods the error has a mean of -0.0039% and an rms of 0.0089% of full scale. No period is
beyond the specification's 0.1%. The transistors' readout row at tt misses by a little (0.111%),
from the slow tail that the model does not carry (Choice of the loop), so this record bounds the
loop's own settling and not that tail. The record took 4 min 20 s.

``scripts/model_records.py thd`` runs the thd bench's signal on the model, 10 uA plus a 9 uA sine at
1 MHz on one row with track high, for 5 us, and takes THD of OUT over the last four periods with ten
harmonics, the thd bench's measure. The model gives -59.82 dB (HD2 -59.8 dB, HD3 -82.5 dB), where
the thd bench at tt gives -62.53 dB (HD2 -70.4 dB, HD3 -63.5 dB; ``signoff sim
signoff/coolcolumn.toml thd --corner tt``, core extracted, commit 1768d3e, whose cells are those of
3528dcf). The model's distortion comes from its loop parameters following the output current, so its
HD2 stands for the spread of the loop's time constant over the swing. With the previous form (the
bus charge as the state, parameters linear between 0, 10 and 20 uA) the same parameters gave -53.11
dB (HD2 -53.1 dB), the second harmonic that the charge's bandwidth put into the loop gain. Both are
short of the transistors' -62.5 dB, so the model's spectra overstate the column's second harmonic by
about 10 dB and bound it rather than estimate it.

Planted fault
-------------

``fault_circuit_model`` draws the hold capacitor 22 um a side, about 1 pF instead of 200 fF
(``tests/faults/hold_capacitor_size.patch``, in sample_hold, no build). OUT then carries the larger
capacitor through the transmission gate, and the model bench measures tau_load at 11.4 to 19.4 ns.
Its row is model_settling (at most 88 ns), which the clean column meets at every corner.

The model bench of the patched column (``signoff sim signoff/coolcolumn.toml model --corner C`` in
a copy of commit 3528dcf with the patch applied, core extracted) misses model_settling at both
corners that were run. Settling in ns, rising edge then falling edge:

======== ============== ============== ================== ===========
Corner   Model, clean   Model, fault   Transistors, fault tau_load (ns)
======== ============== ============== ================== ===========
tt       57.4, 68.3     115.1, 116.2   130.7, 125.2       15.0
ff_cold  49.1, 53.7     88.2, 88.5     122.4, 114.2       11.4
======== ============== ============== ================== ===========

At ff_cold the faulted model is beyond the row by only 0.2 and 0.5 ns, and the fault is caught
there by a narrow margin, but at tt it is beyond by 27 ns. The other three corners were not run on
this commit. On commit 0526904 a ``signoff run --only faults -j 2`` of this fault alone, through a
scratch configuration with the model bench, its two rows and the fault, reported it caught by
model_settling with 7 of the 8 values beyond 88 ns, the worst 148.9 ns at ss_hot. Each edge's
record of 300 ns holds the slowest of these.
