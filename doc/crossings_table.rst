.. Written by scripts/crossings_table.py from the logs of make crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 (dB)
     - S11 worst (dB)
     - K least
     - delta greatest
     - iref after start-up (uA)
     - mirror error (%)
   * - ss_cold_nominal
     - 17.88
     - -15.83
     - 3.251
     - 0.7635
     - 72.21
     - -10.17
   * - ff_hot_low_supply
     - 14.64
     - -25.78
     - 4.071
     - 0.7073
     - 90.33
     - -3.95
   * - ss_hot_low_passives
     - 18.11
     - -24.77
     - 3.038
     - 0.7445
     - 115.3
     - -10.46
   * - ss_cold_low_passives
     - 17.21
     - -22.94
     - 3.193
     - 0.7331
     - 86.98
     - -10.53
   * - ff_hot_high_passives
     - 16.64
     - -12.03
     - 3.926
     - 0.7627
     - 67.57
     - 2.479
   * - ff_cold_high_passives
     - 16.16
     - -12.59
     - 3.881
     - 0.7577
     - 48.97
     - 2.576
   * - sf
     - 18.15
     - -16.41
     - 3.449
     - 0.7291
     - 80.77
     - -6.702
   * - fs
     - 18.37
     - -15.73
     - 3.167
     - 0.7633
     - 82.15
     - -5.357
