Mismatch
========

300 fixed-seed mismatch samples of the sp bench at each corner, from
``make mismatch`` (review/mismatch.tcl), on the schematic netlists (lna_core
from its leaves' LVS netlists) and on the extracted core (its parallel fingers
merged into m, as signed), with cgm_ref and lmatch from their schematics.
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
     - 14.73
     - 14.16
     - 173
     - 15.32
     - 1.16
     - 0.202
     - 0.199
     - 0
   * - schematic
     - slow_hot
     - 13.93
     - 13.46
     - 129
     - 14.53
     - 1.07
     - 0.185
     - 0.169
     - 0
   * - schematic
     - fast_cold
     - 15.10
     - 14.49
     - 173
     - 15.70
     - 1.21
     - 0.209
     - 0.207
     - 0
   * - extracted
     - tt
     - 13.73
     - 13.16
     - 184
     - 14.71
     - 1.55
     - 0.246
     - 0.227
     - 0
   * - extracted
     - slow_hot
     - 12.71
     - 12.22
     - 99
     - 13.70
     - 1.48
     - 0.234
     - 0.196
     - 0
   * - extracted
     - fast_cold
     - 14.46
     - 13.88
     - 184
     - 15.31
     - 1.43
     - 0.237
     - 0.233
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
     - 10.22 to 10.45
     - 9.82
     - 205
     - 10.84
     - 275
     - 1.02
     - 0.161
     - 0.141
     - 0
   * - schematic
     - slow_hot
     - 9.92 to 10.14
     - 9.54
     - 205
     - 10.48
     - 275
     - 0.94
     - 0.150
     - 0.127
     - 0
   * - schematic
     - fast_cold
     - 10.48 to 10.69
     - 10.04
     - 205
     - 11.13
     - 275
     - 1.09
     - 0.172
     - 0.157
     - 0
   * - extracted
     - tt
     - 9.63 to 9.83
     - 9.27
     - 101
     - 10.26
     - 254
     - 0.99
     - 0.162
     - 0.146
     - 0
   * - extracted
     - slow_hot
     - 9.33 to 9.51
     - 8.97
     - 101
     - 9.90
     - 254
     - 0.93
     - 0.149
     - 0.134
     - 0
   * - extracted
     - fast_cold
     - 9.92 to 10.12
     - 9.55
     - 101
     - 10.61
     - 254
     - 1.06
     - 0.174
     - 0.160
     - 0

Rows that the same runs missed (signoff sim's own lines):

- schematic, fast_cold: row s22_lg missed: -8.66288 dB (at most -9) at fast_cold; 5 values from -10.966 to -8.6629, 1 outside
