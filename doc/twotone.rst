Two-tone IIP3
=============

Two tones 5 MHz apart (2.435 and 2.440 GHz) drive the amplifier from 50 ohms. The
transistor figures come from one transient per mode and level (220 ns of settling, then a
200 ns window) on the extracted
lna_core at tt (review/twotone.sp, `make twotone-transistor`); the transistors were not
run at the other corners. The model's AM-AM law has its third-order term set so that its
two-tone IIP3 at tt meets the transistors' at the lower tone level (model/third_order.txt,
written by review/twotone_model.tcl), and the same offset above the law's saturation power
is used at every corner. IIP3 is per tone, from the weaker fundamental and the stronger
third-order product. The model was fitted to the transistor figures of the model bench at
each corner (model/CORNER/transistor.txt) and run in Icarus.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Tone level (dBm)
     - IIP3, model (dBm)
     - IIP3, transistors (dBm)
     - P1dB, model (dBm)
   * - tt
     - hg
     - -35.01
     - 2.17
     - 2.16
     - -11.571
   * - tt
     - hg
     - -30.01
     - 1.75
     - 2.14
     - -11.571
   * - tt
     - lg
     - -35.01
     - 7.54
     - 7.54
     - -4.047
   * - tt
     - lg
     - -30.01
     - 7.55
     - 8.06
     - -4.047
   * - slow_hot
     - hg
     - -35.01
     - 2.71
     - not run
     - -11.050
   * - slow_hot
     - hg
     - -30.01
     - 2.34
     - not run
     - -11.050
   * - slow_hot
     - lg
     - -35.01
     - 8.05
     - not run
     - -3.940
   * - slow_hot
     - lg
     - -30.01
     - 8.05
     - not run
     - -3.940
   * - fast_cold
     - hg
     - -35.01
     - 1.57
     - not run
     - -11.910
   * - fast_cold
     - hg
     - -30.01
     - 1.33
     - not run
     - -11.910
   * - fast_cold
     - lg
     - -35.01
     - 7.51
     - not run
     - -4.222
   * - fast_cold
     - lg
     - -30.01
     - 7.51
     - not run
     - -4.222
