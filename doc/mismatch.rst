Mismatch
========

S21 in high gain over 300 fixed-seed mismatch samples of the sp bench,
at the five band points, from ``make mismatch`` (review/mismatch.tcl) on the
schematic netlists (lna_core from its leaves' LVS netlists). The spread is the highest less the least S21 over the
nominal run and the samples at that corner. Sigma is taken over every sampled
value, and over each sample's band mean.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal least (dB)
     - Least (dB)
     - Worst sample
     - Highest (dB)
     - Spread (dB)
     - Sigma (dB)
     - Sigma of band mean (dB)
     - Samples under 11 dB
   * - tt
     - 14.76
     - 14.06
     - 287
     - 15.39
     - 1.32
     - 0.212
     - 0.210
     - 0
   * - slow_hot
     - 13.94
     - 13.35
     - 287
     - 14.54
     - 1.19
     - 0.186
     - 0.172
     - 0
