Crossings
=========

The specification's corner table covers slow and hot, slow and cold, and fast and cold, with the
resistor and capacitor corners following the devices. Its ranges (1.71 to 1.89 V, 0 to 85 C) also
allow the crossings below, which the column is run at outside CI. Each block's shortest bench
runs once at each crossing, and every row of that bench is judged there as at the corners.

======================== ======= ======== ====== ============ ==================================================
Crossing                 Devices Supply   Temp   Res and cap  Reason
======================== ======= ======== ====== ============ ==================================================
ss_cold_high             ss      1.89 V   0 C    high         slow and cold at the high supply
ff_hot_low               ff      1.71 V   85 C   low          fast and hot at the low supply (node A, class AB gap)
ss_passives_low          ss      1.71 V   85 C   low          slow devices against fast passives (the shortest
                                                              filter, the highest clamp leak)
ff_passives_high         ff      1.89 V   0 C    high         fast devices against slow passives
tt_hot_rhigh_clow        tt      1.71 V   85 C   high, low    typical and hot with the passives apart
tt_hot_rlow_chigh        tt      1.71 V   85 C   low, high    the other way round
ff_hot_rhigh_clow        ff      1.71 V   85 C   high, low    fast and hot with the passives apart
ff_hot_rlow_chigh        ff      1.71 V   85 C   low, high    the other way round
ss_hot_high_rlow_chigh   ss      1.89 V   85 C   low, high    slow and hot at the high supply, where node A
                                                              sits highest against VDD when dark
ff_hot_high_low          ff      1.89 V   85 C   low          fast and hot at the high supply, where the main
                                                              loop has its least margin
======================== ======= ======== ====== ============ ==================================================

The crossings live in ``crossings/crossings.toml``, which includes the sign-off configuration and
adds these corners, so that CI, which runs every configuration in ``signoff/``, does not run them.
``make crossings`` runs each bench at each crossing through ``signoff sim crossings/crossings.toml
BENCH --corner CROSSING`` and keeps the logs in ``build/crossings``.

========== ============================== ==================================================
Bench      Blocks                         Rows judged
========== ============================== ==================================================
references bias                           reference_filter
clamp      bus_clamp, bias                clamp_leak
loop       coa (booster, aux_p, aux_n)    loop_pm
aux        booster, aux_p, aux_n, bias    aux_pm
bus        pixel, coa, bias               bus_shift
settle     sample_hold, pixel, coa        settling
testmode   test_dac, sequencer            testmode
========== ============================== ==================================================

Results
-------

Every figure below is from the benches of ``make crossings``, run by ``signoff sim`` with the
crossings' configuration, six runs at a time, on commit 7e78d9a, with the
core extracted from its layout and every other block as its schematic. Each entry is the worst
value that the bench prints (for the loop's unity-gain frequency, the least over its eight
currents); the settle bench judges each edge against the level 2.25 to 3 us after it. All 70 runs
finished, and every judged row is met.

================ ======= ========= ========= ========= ========= ========= ========= ========= ========= ========= =========
Figure           Limit   ss_cold   ff_hot    ss_pas    ff_pas    tt_hot    tt_hot    ff_hot    ff_hot    ss_hot    ff_hot
                         _high     _low      sives     sives     _rhigh    _rlow     _rhigh    _rlow     _high     _high
                                             _low      _high     _clow     _chigh    _clow     _chigh    _rlow     _low
                                                                                                         _chigh
================ ======= ========= ========= ========= ========= ========= ========= ========= ========= ========= =========
filter_us        >= 1    1.781     1.181     1.105     1.903     1.523     1.442     1.575     1.491     1.395     1.181
clamp leak_na    <= 20   0.153     5.08      7.82      0.0713    0.785     6.38      0.57      5.08      9.73      6.52
loop pm_deg      >= 55   71.7      58.9      59.1      71.6      62.4      65.0      62.4      64.8      65.5      55.9
loop ugf_mhz             20.6      17.9      17.5      20.8      18.4      15.8      18.5      15.9      16.3      21.0
loop ugf_ratio           0.901     0.947     0.929     0.908     0.959     0.938     0.952     0.943     0.952     0.939
aux pm_deg       >= 45   63.8      62.6      59.9      66.1      68.3      66.4      68.3      67.8      65.1      62.6
bus shift_mv     <= 10   1.04      2.26      2.09      1.19      1.98      2.16      2.09      2.26      1.66      1.66
settling_ns      <= 80   54.8      70.3      57.7      53.8      65.5      60.3      67.8      63.0      52.7      64.4
testmode lsb     >= 0.5  0.979     0.974     0.975     0.975     0.972     0.975     0.973     0.974     0.977     0.973
================ ======= ========= ========= ========= ========= ========= ========= ========= ========= ========= =========

On commit 25acbae, before the booster's loads were drawn as units, the main loop kept 53.8 degrees
at ff_hot_high_low and the aux bench's post stopped at its booster loop, whose gain crossed 1 three
times (Design failures, Booster off its replica in the drawing).
On commit e923aed, whose settle bench took its final value 450 to 600 ns after each edge, the
extracted column settled in 48 to 59 ns at ss_hot_high_rlow_chigh by that bench, and in 215 to 230
ns against the level 2.25 to 3 us after each edge (Design failures, Slow tail from the node A source
near triode). On the earlier core of commit 80df0dc the same benches missed settling at ff_hot_low
and ss_passives_low (80.5 and 87.8 ns). Neither thd nor the overload, supply disturbance and readout
benches were run at the crossings.
