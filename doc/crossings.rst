Crossings
=========

Before the corners count as closed, the shortest bench of each block runs once
at the crossings of the specification's ranges, outside CI, by ``make
crossings`` (review/crossings.tcl). Each cell gives the worst value of the row
at that crossing as signoff sim judged it, on the extracted lna_core, other cells from their schematics.
A row missed at a crossing is marked MISSED.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - slow_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - fast_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs
   * - sf
     - sf
     - 1.2
     - 27
     - typ
   * - fs
     - fs
     - 1.2
     - 27
     - typ

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
     - sf
     - fs
   * - s21_hg
     - at least 11
     - 14.3615 dB
     - 14.6346 dB
     - 13.3947 dB
     - 14.1739 dB
     - 14.138 dB
   * - s21_hg_peak
     - at most 100
     - 14.579 dB
     - 14.8172 dB
     - 13.7868 dB
     - 14.4834 dB
     - 14.4584 dB
   * - step
     - at least 8, at most 12
     - 10.4453 dB
     - 10.3393 dB
     - 9.42669 dB
     - 10.1185 dB
     - 10.173 dB
   * - s11_hg
     - at most -9
     - -20.6262 dB
     - -22.2229 dB
     - -15.2837 dB
     - -18.8133 dB
     - -18.1923 dB
   * - s11_lg
     - at most -9
     - -15.338 dB
     - -15.5234 dB
     - -16.4558 dB
     - -16.716 dB
     - -16.9813 dB
   * - s22_hg
     - at most -9
     - -19.8715 dB
     - -20.966 dB
     - -14.035 dB
     - -18.1618 dB
     - -17.856 dB
   * - s22_lg
     - at most -9
     - -11.4508 dB
     - -12.5733 dB
     - -23.9308 dB
     - -18.0098 dB
     - -17.5941 dB
   * - mu_hg
     - at least 1
     - 1.11727
     - 1.11919
     - 1.09566
     - 1.10635
     - 1.10635
   * - mu_lg
     - at least 1
     - 1.11727
     - 1.11919
     - 1.09567
     - 1.10635
     - 1.10635
   * - nf_hg
     - at most 4
     - 1.73081 dB
     - 1.18966 dB
     - 1.9312 dB
     - 1.54937 dB
     - 1.54652 dB
   * - nf_hg_stretch
     - at most 3
     - 1.73081 dB
     - 1.18966 dB
     - 1.9312 dB
     - 1.54937 dB
     - 1.54652 dB
   * - startup
     - at least 11
     - 14.4609 dB
     - 14.7171 dB
     - 13.58 dB
     - 14.3187 dB
     - 14.2881 dB
   * - startup_release
     - at most 1
     - 0.00114658 %
     - 5.69408e-09 %
     - 0.0020588 %
     - 6.30958e-06 %
     - 6.05405e-05 %
