Mismatch
========

300 fixed-seed mismatch samples of the sp bench at each corner, from
``make mismatch`` (review/mismatch.tcl), on the schematic netlists (lna_core
from its leaves' LVS netlists, cgm_ref and lmatch from their sheets) and on
the drawn cells as signed: lna_core, cgm_ref and lmatch extracted, their
parallel fingers merged into m, with the top level from spice/laclna.spice.
Each instance of the merged extraction takes one width and one length draw
for all the fingers that its m stands for. Values are taken at the five band
points. The spread is the highest less the least value over the nominal run
and the samples at that corner. Sigma is taken over every sampled value, and
over each sample's band mean. signoff's values.csv keeps each distinct value of
a sample once, so two band points that print the same figure count once.

S21 in high gain
----------------

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - Nominal least (dB)
     - Least (dB)
     - Worst sample
     - Highest (dB)
     - Spread (dB)
     - Sigma (dB)
     - Sigma of band mean (dB)
     - Samples under 11 dB
   * - schematic
     - tt
     - 14.72
     - 14.12
     - 173
     - 15.36
     - 1.23
     - 0.204
     - 0.203
     - 0
   * - schematic
     - slow_hot
     - 13.94
     - 13.45
     - 173
     - 14.58
     - 1.13
     - 0.185
     - 0.172
     - 0
   * - schematic
     - fast_cold
     - 15.06
     - 14.41
     - 173
     - 15.72
     - 1.30
     - 0.214
     - 0.212
     - 0
   * - extracted
     - tt
     - 13.74
     - 13.13
     - 155
     - 14.55
     - 1.42
     - 0.237
     - 0.218
     - 0
   * - extracted
     - slow_hot
     - 12.72
     - 12.22
     - 155
     - 13.53
     - 1.31
     - 0.228
     - 0.189
     - 0
   * - extracted
     - fast_cold
     - 14.47
     - 13.85
     - 155
     - 15.15
     - 1.30
     - 0.226
     - 0.223
     - 0

The step between the gain modes
-------------------------------

The specification holds the step to 10 +- 2 dB. The sampled values come from
the sp bench's row step_mismatch_fast_cold, run at each corner of the table.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - Nominal (dB)
     - Least (dB)
     - Its sample
     - Highest (dB)
     - Its sample
     - Spread (dB)
     - Sigma (dB)
     - Sigma of band mean (dB)
     - Samples outside 8 to 12 dB
   * - schematic
     - tt
     - 10.25 to 10.47
     - 9.84
     - 220
     - 10.90
     - 299
     - 1.06
     - 0.155
     - 0.135
     - 0
   * - schematic
     - slow_hot
     - 9.94 to 10.16
     - 9.57
     - 220
     - 10.52
     - 259
     - 0.96
     - 0.143
     - 0.120
     - 0
   * - schematic
     - fast_cold
     - 10.50 to 10.70
     - 10.07
     - 220
     - 11.17
     - 299
     - 1.10
     - 0.165
     - 0.150
     - 0
   * - extracted
     - tt
     - 9.64 to 9.84
     - 9.23
     - 237
     - 10.24
     - 59
     - 1.01
     - 0.162
     - 0.146
     - 0
   * - extracted
     - slow_hot
     - 9.33 to 9.52
     - 8.94
     - 237
     - 9.88
     - 17
     - 0.94
     - 0.149
     - 0.134
     - 0
   * - extracted
     - fast_cold
     - 9.93 to 10.13
     - 9.49
     - 237
     - 10.59
     - 165
     - 1.09
     - 0.177
     - 0.163
     - 0

Rows that the same runs missed (signoff sim's own lines):

- schematic, fast_cold: row s22_lg missed: -8.38476 dB (at most -9) at fast_cold; 5 values from -10.562 to -8.3848, 2 outside
