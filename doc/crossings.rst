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
     - 13.8058 dB
     - 14.161 dB
     - 12.9572 dB
     - 13.6758 dB
     - 13.6477 dB
   * - s21_hg_peak
     - at most 100
     - 14.0002 dB
     - 14.312 dB
     - 13.3245 dB
     - 13.961 dB
     - 13.942 dB
   * - step
     - at least 8, at most 12
     - 9.77418 dB
     - 9.79506 dB
     - 9.0964 dB
     - 9.56561 dB
     - 9.60474 dB
   * - s11_hg
     - at most -9
     - -18.7445 dB
     - -19.0725 dB
     - -15.4804 dB
     - -17.8381 dB
     - -17.4886 dB
   * - s11_lg
     - at most -9
     - -14.0224 dB
     - -14.1165 dB
     - -14.6494 dB
     - -14.7998 dB
     - -14.9611 dB
   * - s22_hg
     - at most -9
     - -17.7047 dB
     - -18.9192 dB
     - -14.6859 dB
     - -18.9616 dB
     - -18.6361 dB
   * - s22_lg
     - at most -9
     - -11.5807 dB
     - -13.0048 dB
     - -22.1752 dB
     - -18.954 dB
     - -18.1875 dB
   * - mu_hg
     - at least 1
     - 1.11726
     - 1.10203
     - 1.09565
     - 1.09985
     - 1.10408
   * - mu_lg
     - at least 1
     - 1.11726
     - 1.11918
     - 1.09565
     - 1.10634
     - 1.10634
   * - nf_hg
     - at most 4
     - 1.83445 dB
     - 1.26867 dB
     - 2.06439 dB
     - 1.66073 dB
     - 1.65011 dB
   * - nf_hg_stretch
     - at most 3
     - 1.83445 dB
     - 1.26867 dB
     - 2.06439 dB
     - 1.66073 dB
     - 1.65011 dB
   * - startup
     - at least 11
     - 13.8935 dB
     - 14.2281 dB
     - 13.13 dB
     - 13.8084 dB
     - 13.7848 dB
   * - startup_release
     - at most 1
     - 0.00114658 %
     - 5.69408e-09 %
     - 0.0020588 %
     - 6.30957e-06 %
     - 6.05404e-05 %
