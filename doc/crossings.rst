Crossings
=========

The specification's corner table covers slow and hot, slow and cold, and fast and cold, with the
resistor and capacitor corners following the devices. Its ranges (1.71 to 1.89 V, 0 to 85 C) also
allow the crossings below, which the column is run at outside CI. Each block's shortest bench
runs once at each crossing, and every row of that bench is judged there as at the corners.

==================== ======= ======== ====== ============ ==================================================
Crossing             Devices Supply   Temp   Res and cap  Reason
==================== ======= ======== ====== ============ ==================================================
ss_cold_high         ss      1.89 V   0 C    high         slow and cold at the high supply
ff_hot_low           ff      1.71 V   85 C   low          fast and hot at the low supply (node A, class AB gap)
ss_passives_low      ss      1.71 V   85 C   low          slow devices against fast passives (the shortest
                                                          filter, the highest clamp leak)
ff_passives_high     ff      1.89 V   0 C    high         fast devices against slow passives
tt_hot_rhigh_clow    tt      1.71 V   85 C   high, low    typical and hot with the passives apart
tt_hot_rlow_chigh    tt      1.71 V   85 C   low, high    the other way round
ff_hot_rhigh_clow    ff      1.71 V   85 C   high, low    fast and hot with the passives apart
ff_hot_rlow_chigh    ff      1.71 V   85 C   low, high    the other way round
==================== ======= ======== ====== ============ ==================================================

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

Every figure below is from the benches of ``make crossings`` (each run as ``signoff sim
crossings/crossings.toml BENCH --corner CROSSING``, four at a time) on commit 6817a4b, with the core
extracted from its layout and every other block as its schematic. Each entry is the worst value
that the bench prints (for the loop's unity-gain frequency, the least over its eight currents); the
settle bench runs 600 ns after each edge. All 56 runs finished, and every judged row is met.

================ ======= ========= ========= ========= ========= ========= ========= ========= =========
Figure           Limit   ss_cold   ff_hot    ss_pas    ff_pas    tt_hot    tt_hot    ff_hot    ff_hot
                         _high     _low      sives     sives     _rhigh    _rlow     _rhigh    _rlow
                                             _low      _high     _clow     _chigh    _clow     _chigh
================ ======= ========= ========= ========= ========= ========= ========= ========= =========
filter_us        >= 1    1.781     1.181     1.105     1.903     1.523     1.442     1.575     1.491
clamp leak_na    <= 20   0.153     5.08      7.82      0.071     0.785     6.38      0.570     5.08
loop pm_deg      >= 55   65.2      59.0      60.2      63.5      60.4      65.6      60.0      65.1
loop ugf_mhz             26.1      19.6      19.2      26.8      21.2      17.9      21.3      18.1
loop ugf_ratio           0.883     0.949     0.932     0.887     0.937     0.939     0.946     0.944
aux pm_deg       >= 45   55.8      62.8      60.1      57.8      68.3      66.7      68.3      68.1
bus shift_mv     <= 10   1.14      2.30      2.10      1.31      1.96      2.18      2.09      2.30
settling_ns      <= 80   61.1      62.1      59.9      59.8      58.7      62.2      75.4      63.6
testmode lsb     >= 0.5  0.979     0.975     0.978     0.977     0.978     0.978     0.973     0.975
================ ======= ========= ========= ========= ========= ========= ========= ========= =========

On commit ad9d945, before the booster's output loads went from 40 to 27 kOhm and the node A clamp's
comparator to a 20 uA tail (Design failures, Booster margin at cold high supply), the booster loop
had 42.2 and 43.6 degrees at ss_cold_high and ff_passives_high, and settling took 72.0 to 75.3 ns
at ss_cold_high, ff_passives_high and the two hot crossings with the resistors high; today the
slowest is ff_hot_rhigh_clow at 75.4 ns. On the earlier core of commit 80df0dc the same benches
missed settling at ff_hot_low and ss_passives_low (80.5 and 87.8 ns). Neither thd nor the overload,
supply disturbance and readout benches were run at the crossings.
