Measurement
===========

The benches are plain ngspice decks. Each deck writes its waveforms with ``wrdata`` and its
step times and references with ``echo`` into its run folder. After the run, signoff starts
``python3 benches/post/BENCH.py`` from the project root with ``SIGNOFF_DIR`` set to that folder.
The script reads the files, computes the figures with the package ``measure`` (numpy and the
standard library) and prints them one a line as ``name = number``, in the unit of the figure.

A script prints nothing unless every figure of its bench was measured. On any fault it prints
one line ``error: BENCH: reason`` on stderr and exits 1: a missing file, column or key; text,
nan or inf where a number belongs; a row with the wrong number of fields; too few rows; a
measurement that cannot be decided. No default, zero or partial result is ever printed.
numpy runs with floating-point errors raised, so a division by zero or a log of zero fails too.

Where a bench measures a figure several times, each value is printed under the figure's name,
and signoff judges every one; the worst follows under ``NAME_worst``.

Records
-------

The deck sets both variables before any ``wrdata``::

   set wr_singlescale
   set wr_vecnames

Each file then holds one header line of vector names, the scale first (``time``, ``frequency``,
``v-sweep``, ``i-sweep``), and one row of whitespace-separated numbers a point. ngspice 45 writes
a complex (ac) vector as two columns under the same name, real part first, and a real vector
(the scale, or ``let m = abs(v(out))``) as one column. ``read_wrdata`` reads a name given twice
in a row as one complex vector; a name given twice apart (the scale repeated because
``wr_singlescale`` is not set, or a vector written twice) fails. A file without a header
(``wr_vecnames`` not set) fails. ngspice writes names in lower case; the scripts ask for lower
case. The columns the scripts read are ``let`` vectors of the names below, so the deck picks
its nodes::

   let out = v(xcolumn.out)
   wrdata settle.dat out

Transient time steps are uneven. Sampling interpolates linearly, and averages integrate
with the trapezoidal rule on the real time points. A time point repeated by ngspice keeps its
later value; time running backwards fails.

``params.txt`` holds one ``key = value`` a line, written with ``echo``, the first line with
``>`` and the rest with ``>>``. A value is a number with an optional SPICE scale (``100n``,
``2.5E-07``, ``1meg``), or a list of words where a key takes a list. A key given twice, a line
without ``=`` or a unit after the number (``100ns``) fails. A ``.param`` reaches ``echo``
through ``.csparam``::

   .csparam t_rise={t_rise}
   .control
   echo t_rise = $&t_rise > params.txt

Bench inputs
------------

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - script
     - files and columns
     - params.txt keys
     - prints
   * - settle.py
     - ``settle.dat``: ``time``, ``out`` (output voltage at OUT, rising with the pixel current, track held), ``hold`` (the hold capacitor)
     - ``t_rise`` (dark to 20 uA), ``t_fall`` (20 uA to dark), s
     - ``settling_ns`` at OUT rising, falling, then at the hold capacitor rising, falling; ``settling_ns_worst``
   * - loop.py
     - ``loop_v_C.dat``: ``frequency``, ``vreturn``, ``vforward``; ``loop_i_C.dat``: ``frequency``, ``ireturn``, ``iforward``; C = 0, 1, 10, 20 (uA)
     - none
     - ``pm_deg`` and ``ugf_mhz`` at 0, 1, 10, 20 uA in that order; ``pm_deg_worst``, ``ugf_mhz_worst``; ``ugf_ratio``
   * - aux.py
     - ``aux_v_L_C.dat`` and ``aux_i_L_C.dat`` as for loop, L = ``booster``, ``auxp``, ``auxn``
     - ``currents``: the list of C, e.g. ``currents = 0 20``
     - ``pm_deg`` and ``ugf_mhz`` for L in that order, C inner; ``pm_deg_worst``, ``ugf_mhz_worst``
   * - thd.py
     - ``thd.dat``: ``time``, ``out`` (output current or load voltage)
     - ``f0``, Hz
     - ``thd_db``
   * - match.py
     - ``match.dat``: ``iin`` (pixel current), ``iout`` (output current, same sign), A, swept over 0 to 20 uA
     - none
     - ``offset_na``, ``gain_error_pct``
   * - startup.py
     - ``startup.dat``: ``time``, ``idd`` (supply current, positive, A), ``vbus`` (V)
     - ``t_ramp`` (ramp start), ``t0`` (start of the first period), ``period``, ``track``, s; ``idd_ref``, A; ``vbus_ref``, V
     - ``startup_us``
   * - testmode.py
     - ``testmode.dat``: ``time``, ``hold``
     - ``t_sample`` (held sample of the first code 0), ``period``, s
     - ``min_step_lsb``, ``wrap_residual_lsb``
   * - readout.py
     - ``readout.dat``: ``time``, ``hold`` (the sequence at 10 MHz); ``readout_ref.dat``: ``time``, ``hold`` (the rows, each after a long settle)
     - ``t_sample``, ``period``, ``rows`` (the row read in each period), ``ref_t_sample``, ``ref_period``, ``ref_rows``
     - ``error_pct``

Other columns in a file are ignored.

Settling
--------

``settling_time(t, y, t_step, band, final=None, final_window=None, t_end=None)`` returns the
time from ``t_step`` to the last exit of ``y`` from ``|y - final| <= band`` before ``t_end``
(default the end of the record), interpolated linearly between the last sample outside and
the next. ``final`` defaults to the time-weighted mean over ``final_window`` before ``t_end``,
itself by default the last quarter of ``t_step`` to ``t_end``. It fails when ``y`` is already
inside the band at ``t_step`` (no step there, or the step came earlier), when ``y`` ends outside
the band, or when the last exit falls inside the final window (the record is too short to
give the final value).

``step_size(t, y, t_before, t_step, t_after)`` returns the settled values before and after a
step, each the mean of the last quarter of its segment, and their difference.
``settled_value(t, y, start, stop, band)`` is that mean, failing when ``y`` moves more than
``band`` about it.

settle.py measures ``out`` and then ``hold``, the node that is finally sampled, since a slow
switch leaves the capacitor off while OUT has settled. For each it calls
``both_edges(t, y, t_rise, t_fall, band)``, which takes three segments, record start to ``t_rise``, ``t_rise`` to ``t_fall``,
``t_fall`` to record end, and the settled level of each from its last quarter. The model bench uses
the same function for the model and for the transistors. The band of each
edge is 0.1% of its step. It fails when OUT does not rise at ``t_rise`` and fall at ``t_fall``
(swapped keys or an inverted output), or when the dark level before ``t_rise`` is not settled
within the band. Each settled quarter needs at least four time points: keep the maximum
step of the transient at 1 ns or less.

Harmonic distortion
-------------------

``thd_db(t, y, f0, harmonics=10, periods=4)`` takes the last ``periods`` whole periods of the
record, resamples them uniformly at 1024 points a period, and takes the amplitudes ``A_k`` of
harmonics 1 to ``harmonics`` from the discrete Fourier transform:

.. math::

   \mathrm{THD} = 20 \log_{10} \frac{\sqrt{\sum_{k=2}^{10} A_k^2}}{A_1}

It fails when the record is shorter than ``periods`` periods, when a time step in the window
exceeds ``1 / (20 harmonics f0)`` (5 ns at 1 MHz), or when the fundamental carries less than
half the alternating amplitude of the window (``f0`` is not the signal's frequency). thd.py
uses 10 harmonics over the last 4 periods: the deck runs its start-up and then at least 4 us.

Loop gain
---------

The loop is broken at a port pair: the return side is the node that the loop's last stage
drives (``in_force``, ``bst_out``, ``auxp_out``, ``auxn_out``), the forward side the node that
its first stage senses (``in_sense``, ``m1_gate``, ``casp_gate``, ``casn_gate``). The deck joins
them through a zero-volt source and injects at the forward side, after R. D. Middlebrook,
"Measurement of loop gain in feedback systems" (double injection)::

   .param acv=1 aci=0
   vinj forward return dc 0 ac {acv}
   iinj 0 forward dc 0 ac {aci}
   vsense forward forward_side dc 0

The voltage run (``acv=1``, ``aci=0``) writes ``vreturn = v(return)`` and
``vforward = v(forward)``. The current run (``acv=0``, ``aci=1``) writes ``ireturn = i(vinj)``,
the current from the injection node into the return side, and ``iforward = i(vsense)``, the
current into the forward side (or ``let iforward = 1 - i(vinj)`` without ``vsense``). Both runs
use the same sweep. Each DC operating point is the closed loop's, since both sources are zero
at DC. The loop gain is

.. math::

   T_v = -\frac{v_{return}}{v_{forward}}, \qquad T_i = \frac{i_{return}}{i_{forward}}, \qquad
   T = \frac{T_v T_i - 1}{T_v + T_i + 2}

which is exact for a single loop through the break, whatever the impedances on either side.
A negative-feedback loop has ``T`` positive at low frequency. Several currents in one deck::

   foreach current 0 1 10 20
     alterparam ipixel = {$current}u
     ...
     wrdata loop_v_{$current}.dat vreturn vforward

``phase_margin(f, T)`` unwraps the phase of ``T`` along the sweep and places it so that the
lowest frequency lies in (-270, 90] degrees: near 0 for negative feedback, near -180 for
positive feedback. It finds the one frequency where ``|T|`` falls through 1, interpolating
``log |T|`` and the phase linearly in ``log f``, and returns that frequency and
``180 + phase``. A positive-feedback loop therefore reads a negative margin. It fails when
``|T|`` never crosses 1, crosses more than once (the crossings are listed), rises through 1,
when the phase moves more than 90 degrees between two points, or on nan, zero or a falling
frequency. Sweep from well below the dominant pole (1 Hz) to well above the unity-gain
frequency (10 GHz) at 20 points a decade or more.

loop.py prints ``ugf_ratio``, the lowest of the four unity-gain frequencies over the highest.

Model parameters
----------------

``resonant_loop(f, loop_gain)`` reads the loop gain as an integrator and a resonant pair,
T = w_L / s * w_0^2 / (s^2 + s w_0 / q + w_0^2), and returns w_L and w_0 (rad/s) and q. w_L is w
abs(T) at 1 MHz, interpolated in log frequency. w_0 and q are fitted by least squares to log T,
magnitude and phase alike, from 300 kHz up to the first point past the 180 degree point where abs(T)
falls below 0.3, starting from w_0 at the 180 degree point and q equal to abs(T) there times w_0
over w_L. It fails when the loop gain does not start between -100 and 10 degrees (not negative
feedback), when the sweep does not hold 1 MHz, never lags 180 degrees or leaves fewer than ten
points to fit, on nan, and when the fit does not settle in 100 steps.

``transfer_step(f, transfer, times)`` returns the step of a transfer function by its sine integral,
2 / pi times the integral of Re H(w) sin(w t) / w, with H flat below the sweep and zero above it, on
a log grid up to 1 MHz and a 20 kHz grid above. It fails on a sweep that is not rising, holds fewer
than ten points or not 1 MHz, on a value that is zero, nan or infinite, and on times not after the
step. ``column_step(column, lag, times)`` returns the step of the model's small-signal chain
(Real-number model) in closed form from its eigenvalues, and fails on a column of other than eight
numbers, a time or rate that is not positive, and a loop that closes unstable.
``fit_column_steps(times, steps, lag, starts)`` fits that chain to one normalised step at each
current, by the weighted least squares of Real-number model, and returns the columns and the
weighted rms error; it fails on steps that do not rise from 0 to 1, on nan, on fewer than twenty
points after a step, on starts that are not three positive numbers a step, on a start that closes
unstable, and when the fit does not settle in 200 steps.

``lag_time_constant(t, source, follower, start, stop)`` returns tau of a first-order lag,
follower' = (source - follower) / tau, as the area between source and follower over the window
divided by the follower's move. It fails when the follower does not move or leads its source.
``steepest(t, y, start, stop, direction)`` returns the largest rate of rise (direction 1) or fall
(-1), from samples every 0.1 ns, and fails when there is none. ``worst_error_pct(model,
reference)`` returns the worst of abs(model - reference) / reference in percent.

Offset and gain
---------------

``fit_line(x, y, low, high)`` fits ``y = gain x + offset`` by least squares over the points with
``low <= x <= high``, at least three. ``offset_and_gain_error(x, y, ideal_gain=1)`` returns the
offset in the unit of ``y`` and ``(gain / ideal_gain - 1) 100`` in percent.

match.py fits ``iout`` against ``iin`` over 0 to 20 uA and prints the offset in nA and the gain
error in percent. The sweep must reach within 0.2 uA of both ends. Because the rows are judged
as a sigma over samples, a transfer that is broken rather than mismatched fails outright:
a gain further than 0.5 from 1 (a sign error), an offset beyond 2 uA, or a point more than
0.2 uA off the fitted line.

Start-up
--------

``period_averages(t, y, start, period)`` integrates ``y`` over each whole period from
``start``. ``startup_time(t, supply, bus, start, period, track, supply_reference,
bus_reference)`` returns the start of the first period from which every later period's
average supply current is within 5% of ``supply_reference`` and the bus, sampled at the end of
that period's track phase (``start + k period + track``), is within 10 mV of ``bus_reference``.
The references come from the circuit's normal operating point, not from the record, so a
circuit that settles into a wrong state fails. It fails when the last period misses either
reference, or when fewer than three good periods close the record.

startup.py prints ``startup_us`` from ``t_ramp`` to that period's start, judged over the dark
periods before ``t_bright``. The deck takes ``idd_ref``, ``vbus_ref`` and ``out_ref`` from a run
of the same circuit that starts with the supplies at their full value, from its operating point;
the start-up run starts from the operating point with both supplies at 0 V. After the dark
periods a 20 uA pixel is selected, and the script fails unless OUT at ``t_check`` is within 3 mV
(1% of full scale) of ``out_ref``, so a latched output stage that still draws a steady current
is caught. The deck keeps 15 dark periods after reset. With 12, the start-up run at ss_cold ended
with one good period where the script asks for three (startup bench with ``dark=12``, commit
f5bb3f1, extracted core, where start-up takes about 2.1 us), and in an earlier run with a coarser
time step OUT read 4.7 mV below ``out_ref`` (commit f63b61a).

Test sequence
-------------

testmode.py samples ``hold`` at ``t_sample + k period`` for ``k`` = 0 to 8: codes 0 to 7, then
code 0 after the wrap. With ``LSB = (h_7 - h_0) / 7``,
``min_step_lsb = min(h_{k+1} - h_k) / LSB``, negative where the output is not monotonic, and
``wrap_residual_lsb = (h_8 - h_0) / LSB``, signed. Both fail when ``h_7 <= h_0``.

Readout
-------

readout.py samples ``readout.dat`` at ``t_sample + k period`` for each entry of ``rows``, and at
the periods ``ref_periods`` for the settled reads of the rows ``ref_rows`` in the same record
(period -1 is the dark period settled from the operating point). A settled period that overlaps a
judged one fails, and so does a row that is read but never settled. Each pixel is compared with
the settled read of its own row. Full scale is the spread of the settled reads, so the sequence
holds a dark and a 20 uA pixel.
``worst_error_pct(held, reference, full_scale)`` is ``max |held - reference| / full_scale 100``.

The readout deck runs with ``reltol=1e-4``: at the default, the charge that the switch injects at
each hold varied by 0.6 mV with the time steps near the edge (see Design failures). The rows read
again settle to within 0.008% of full scale over the last period before their read (a run at
``reltol=3e-5``, tt, commit f63b61a).

Tests
-----

``python3 -m pytest -q tests`` runs the tests ``tests/test_measure_*.py``. Each measurement has
a known answer tight enough to show a factor of two, a swapped edge or a swapped sign; each
worst is picked from unequal values in both orders. The reader fails on text and nan in a
number column, on a wrong number of fields and on too few rows, and each script on a missing
file, column or key and on too short a record. The tests that run ngspice fail where it is not
installed: ``tests/cases/loop_injection.sp``, a three-pole loop broken and injected as above
with both signs, against its analytic margin; ``tests/cases/rc.sp``, a settling record of two
RC nodes (10 ns at ``out``, 20 ns at ``hold``) through settle.py and an ac record against
``tests/cases/rc_ac.dat``, which ngspice 45 wrote with complex and real columns.
``tests/test_column_model.py`` runs the real-number model in Icarus on ``tests/cases/model_step.sv``
with ``tests/cases/model_linear.txt`` and fails where Icarus is not installed.
