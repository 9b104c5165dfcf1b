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
crossings/crossings.toml BENCH --corner CROSSING``) on commit ad9d945, with the core extracted from
its layout and every other block as its schematic. Each entry is the worst value that the bench
prints; the settle bench runs 600 ns after each edge. All 56 runs finished. The booster loop misses
the specification's 45 degrees at the two cold crossings at 1.89 V with the passives high, marked in
bold; every other judged row is met.

================ ======= ========= ========= ========= ========= ========= ========= ========= =========
Figure           Limit   ss_cold   ff_hot    ss_pas    ff_pas    tt_hot    tt_hot    ff_hot    ff_hot
                         _high     _low      sives     sives     _rhigh    _rlow     _rhigh    _rlow
                                             _low      _high     _clow     _chigh    _clow     _chigh
================ ======= ========= ========= ========= ========= ========= ========= ========= =========
filter_us        >= 1    1.782     1.182     1.106     1.904     1.524     1.443     1.576     1.492
clamp leak_na    <= 20   0.153     5.08      7.82      0.071     0.785     6.38      0.570     5.08
loop pm_deg      >= 55   63.0      59.5      60.9      60.5      60.0      66.7      59.4      65.9
loop ugf_mhz             28.9      21.0      20.6      29.7      23.0      19.2      23.1      19.3
loop ugf_ratio           0.868     0.951     0.937     0.876     0.939     0.942     0.947     0.946
aux pm_deg       >= 45   **42.2**  62.7      60.0      **43.6**  60.2      66.9      62.7      68.3
bus shift_mv     <= 10   0.919     1.94      1.74      1.08      1.64      1.83      1.76      1.94
settling_ns      <= 80   72.0      57.1      61.5      74.0      73.5      56.3      75.3      57.5
testmode lsb     >= 0.5  0.980     0.980     0.977     0.978     0.974     0.977     0.977     0.980
================ ======= ========= ========= ========= ========= ========= ========= ========= =========

The two misses are the booster loop, whose output node carries 18.1 fF of wiring on the extracted
core (Layout of the amplifier core) and whose gain rises with the supply and the load resistors.
They stand in the pending list (crossings_aux). On the earlier core (commit 80df0dc) the same
benches missed settling at ff_hot_low and ss_passives_low (80.5 and 87.8 ns); both now settle in 57
to 62 ns. Neither thd nor the overload, supply disturbance and readout benches were run at the
crossings.
