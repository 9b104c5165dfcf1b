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

Every figure below is from ``make crossings`` with the core extracted from its layout (the
crossings configuration includes the column's, whose coa has its layout key) and every other block
as its schematic, on the circuit of commit 80df0dc (the 15 uA input stage). Each entry is the worst
value that the bench prints. All 28 runs finished. Settling misses its 80 ns at two crossings,
marked in bold; every other judged row is met.

============================= ======== ============ ========== =============== ================
Figure                        Limit    ss_cold_high ff_hot_low ss_passives_low ff_passives_high
============================= ======== ============ ========== =============== ================
filter_us                     >= 1     1.780        1.180      1.104           1.902
clamp leak_na                 <= 20    0.153        5.08       7.82            0.071
clamp full_depth_mv                    368          339        324             388
loop pm_deg                   >= 55    75.5         64.6       66.9            69.7
loop ugf_mhz                           21.3         17.9       16.1            25.0
loop ugf_ratio                         0.832        0.956      0.938           0.885
aux pm_deg                    >= 45    51.1         52.9       48.9            48.5
bus shift_mv                  <= 10    0.913        1.886      1.869           0.980
settle settling_ns            <= 80    72.3         **80.5**   **87.8**        69.9
testmode min_step_lsb         >= 0.5   0.979        0.980      0.977           0.978
testmode wrap_residual_lsb             0.032        0.028      0.030           0.024
============================= ======== ============ ========== =============== ================

The two settling misses are the hot crossings with the passives low, where the main loop crosses
unity at 16.1 to 17.9 MHz. They are not mended yet and stand in the pending list
(crossings_settling). On the schematic, before the core was drawn (commit b3c31e0), the same crossings
settled in 67.5 and 68.6 ns. Neither thd nor the overload, supply disturbance and readout benches
were run at the crossings.

An earlier run of the same benches, before the core had its node A clamp and replica-held driver,
found the bus clamp leaking 19.2 nA at ff_hot_low and 27.6 nA at ss_passives_low with a 200 mV
margin. The margin is now 250 mV (see Design failures).
