Mismatch
========

S21 in high gain over 300 fixed-seed mismatch samples of the sp bench,
at the five band points, from ``make mismatch`` (review/mismatch.tcl) on the
schematics. The spread is the highest less the least S21 over the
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
     - 14.14
     - 13.58
     - 246
     - 15.02
     - 1.44
     - 0.224
     - 0.194
     - 0
   * - slow_hot
     - 13.13
     - 12.64
     - 246
     - 14.01
     - 1.37
     - 0.212
     - 0.159
     - 0
