Crossings
=========

The specification's corner table covers slow and hot, slow and cold, and fast and cold, with the
resistor and capacitor corners following the devices. Its ranges (1.71 to 1.89 V, 0 to 85 C) also
allow the four crossings below, which the column is run at outside CI. Each block's shortest bench
runs once at each crossing, and every row of that bench is judged there as at the corners.

==================== ======= ======== ====== ============ ==================================================
Crossing             Devices Supply   Temp   Res and cap  Reason
==================== ======= ======== ====== ============ ==================================================
ss_cold_high         ss      1.89 V   0 C    high         slow and cold at the high supply
ff_hot_low           ff      1.71 V   85 C   low          fast and hot at the low supply (node A, class AB gap)
ss_passives_low      ss      1.71 V   85 C   low          slow devices against fast passives (the shortest
                                                          filter, the highest clamp leak)
ff_passives_high     ff      1.89 V   0 C    high         fast devices against slow passives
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

Every figure below is from ``make crossings`` on the schematic (junction areas and estimated wire
loads, nothing extracted), with the core of commit b3c31e0 and the bias and bus clamp of this
branch. Each entry is the worst value that the bench prints. All 28 runs finished and every judged
row is met at every crossing.

============================= ======== ============ ========== =============== ================
Figure                        Limit    ss_cold_high ff_hot_low ss_passives_low ff_passives_high
============================= ======== ============ ========== =============== ================
filter_us                     >= 1     1.781        1.181      1.105           1.903
clamp leak_na                 <= 20    0.153        5.08       7.82            0.071
clamp full_depth_mv                    368          339        324             388
loop pm_deg                   >= 55    63.8         55.5       56.4            61.9
loop ugf_mhz                           30.1         20.8       20.2            30.4
loop ugf_ratio                         0.901        0.953      0.927           0.897
aux pm_deg                    >= 45    50.8         51.0       49.7            52.2
bus shift_mv                  <= 10    0.833        1.868      1.719           0.962
settle settling_ns            <= 80    65.8         67.5       68.6            65.2
testmode min_step_lsb         >= 0.5   0.978        0.983      0.977           0.976
testmode wrap_residual_lsb             0.032        0.021      0.019           0.022
============================= ======== ============ ========== =============== ================

Two figures without a row sit outside the plan's budgets. The main loop's unity-gain frequency is
20.8 MHz at ff_hot_low and 20.2 MHz at ss_passives_low against the 22 MHz that the plan budgets for
THD, and the loop's margin at ff_hot_low (55.5 degrees) is within half a degree of its limit.
Neither thd nor the overload, supply disturbance and readout benches were run at the crossings.

An earlier run of the same benches, before the core had its node A clamp and replica-held driver,
found the bus clamp leaking 19.2 nA at ff_hot_low and 27.6 nA at ss_passives_low with a 200 mV
margin. The margin is now 250 mV (see Design failures).
