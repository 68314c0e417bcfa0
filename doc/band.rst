Model across the channels
=========================

The real-number model was fitted by benches/model.tcl to its transistor runs on the
extracted lna_core at each corner (transistor figures in model/CORNER/transistor.txt),
then run in Icarus at the sixteen IEEE 802.15.4 channel centres by review/band.tcl
(`make band`). Gain is the small-signal gain of a tone at the channel centre, and P1dB the
input power at which the model's gain there is 1 dB down. The model's noise figure is one
number per mode, taken from .noise at 2.44 GHz, so it is the same at every channel.

tt
--

.. list-table::
   :header-rows: 1

   * - Channel
     - MHz
     - Gain, high (dB)
     - Gain, low (dB)
     - NF, high (dB)
     - NF, low (dB)
     - P1dB, high (dBm)
     - P1dB, low (dBm)
   * - 11
     - 2405
     - 13.93
     - 4.17
     - 1.64
     - 4.83
     - -11.69
     - -4.08
   * - 12
     - 2410
     - 13.92
     - 4.17
     - 1.64
     - 4.83
     - -11.67
     - -4.08
   * - 13
     - 2415
     - 13.90
     - 4.16
     - 1.64
     - 4.83
     - -11.66
     - -4.08
   * - 14
     - 2420
     - 13.88
     - 4.16
     - 1.64
     - 4.83
     - -11.64
     - -4.07
   * - 15
     - 2425
     - 13.87
     - 4.15
     - 1.64
     - 4.83
     - -11.62
     - -4.07
   * - 16
     - 2430
     - 13.85
     - 4.15
     - 1.64
     - 4.83
     - -11.61
     - -4.06
   * - 17
     - 2435
     - 13.83
     - 4.14
     - 1.64
     - 4.83
     - -11.59
     - -4.05
   * - 18
     - 2440
     - 13.81
     - 4.13
     - 1.64
     - 4.83
     - -11.57
     - -4.05
   * - 19
     - 2445
     - 13.80
     - 4.13
     - 1.64
     - 4.83
     - -11.55
     - -4.04
   * - 20
     - 2450
     - 13.78
     - 4.12
     - 1.64
     - 4.83
     - -11.53
     - -4.03
   * - 21
     - 2455
     - 13.76
     - 4.11
     - 1.64
     - 4.83
     - -11.52
     - -4.02
   * - 22
     - 2460
     - 13.74
     - 4.10
     - 1.64
     - 4.83
     - -11.50
     - -4.02
   * - 23
     - 2465
     - 13.72
     - 4.09
     - 1.64
     - 4.83
     - -11.48
     - -4.01
   * - 24
     - 2470
     - 13.70
     - 4.08
     - 1.64
     - 4.83
     - -11.45
     - -4.00
   * - 25
     - 2475
     - 13.67
     - 4.07
     - 1.64
     - 4.83
     - -11.43
     - -3.99
   * - 26
     - 2480
     - 13.65
     - 4.06
     - 1.64
     - 4.83
     - -11.41
     - -3.98

slow_hot
--------

.. list-table::
   :header-rows: 1

   * - Channel
     - MHz
     - Gain, high (dB)
     - Gain, low (dB)
     - NF, high (dB)
     - NF, low (dB)
     - P1dB, high (dBm)
     - P1dB, low (dBm)
   * - 11
     - 2405
     - 12.97
     - 3.58
     - 2.07
     - 5.59
     - -11.21
     - -4.02
   * - 12
     - 2410
     - 12.94
     - 3.57
     - 2.07
     - 5.59
     - -11.19
     - -4.01
   * - 13
     - 2415
     - 12.92
     - 3.56
     - 2.07
     - 5.59
     - -11.16
     - -4.00
   * - 14
     - 2420
     - 12.90
     - 3.55
     - 2.07
     - 5.59
     - -11.14
     - -3.99
   * - 15
     - 2425
     - 12.88
     - 3.53
     - 2.07
     - 5.59
     - -11.12
     - -3.98
   * - 16
     - 2430
     - 12.86
     - 3.52
     - 2.07
     - 5.59
     - -11.10
     - -3.97
   * - 17
     - 2435
     - 12.83
     - 3.51
     - 2.07
     - 5.59
     - -11.07
     - -3.95
   * - 18
     - 2440
     - 12.81
     - 3.50
     - 2.07
     - 5.59
     - -11.05
     - -3.94
   * - 19
     - 2445
     - 12.78
     - 3.48
     - 2.07
     - 5.59
     - -11.03
     - -3.93
   * - 20
     - 2450
     - 12.76
     - 3.47
     - 2.07
     - 5.59
     - -11.00
     - -3.91
   * - 21
     - 2455
     - 12.74
     - 3.45
     - 2.07
     - 5.59
     - -10.98
     - -3.90
   * - 22
     - 2460
     - 12.71
     - 3.44
     - 2.07
     - 5.59
     - -10.95
     - -3.88
   * - 23
     - 2465
     - 12.69
     - 3.42
     - 2.07
     - 5.59
     - -10.93
     - -3.87
   * - 24
     - 2470
     - 12.66
     - 3.41
     - 2.07
     - 5.59
     - -10.90
     - -3.85
   * - 25
     - 2475
     - 12.63
     - 3.39
     - 2.07
     - 5.59
     - -10.88
     - -3.83
   * - 26
     - 2480
     - 12.61
     - 3.37
     - 2.07
     - 5.59
     - -10.85
     - -3.82

fast_cold
---------

.. list-table::
   :header-rows: 1

   * - Channel
     - MHz
     - Gain, high (dB)
     - Gain, low (dB)
     - NF, high (dB)
     - NF, low (dB)
     - P1dB, high (dBm)
     - P1dB, low (dBm)
   * - 11
     - 2405
     - 14.56
     - 4.53
     - 1.23
     - 4.08
     - -11.96
     - -4.19
   * - 12
     - 2410
     - 14.56
     - 4.54
     - 1.23
     - 4.08
     - -11.96
     - -4.20
   * - 13
     - 2415
     - 14.55
     - 4.54
     - 1.23
     - 4.08
     - -11.95
     - -4.21
   * - 14
     - 2420
     - 14.54
     - 4.55
     - 1.23
     - 4.08
     - -11.94
     - -4.21
   * - 15
     - 2425
     - 14.54
     - 4.55
     - 1.23
     - 4.08
     - -11.94
     - -4.21
   * - 16
     - 2430
     - 14.53
     - 4.55
     - 1.23
     - 4.08
     - -11.93
     - -4.22
   * - 17
     - 2435
     - 14.52
     - 4.56
     - 1.23
     - 4.08
     - -11.92
     - -4.22
   * - 18
     - 2440
     - 14.51
     - 4.56
     - 1.23
     - 4.08
     - -11.91
     - -4.22
   * - 19
     - 2445
     - 14.50
     - 4.56
     - 1.23
     - 4.08
     - -11.90
     - -4.22
   * - 20
     - 2450
     - 14.49
     - 4.56
     - 1.23
     - 4.08
     - -11.89
     - -4.22
   * - 21
     - 2455
     - 14.48
     - 4.56
     - 1.23
     - 4.08
     - -11.88
     - -4.22
   * - 22
     - 2460
     - 14.47
     - 4.56
     - 1.23
     - 4.08
     - -11.87
     - -4.22
   * - 23
     - 2465
     - 14.46
     - 4.56
     - 1.23
     - 4.08
     - -11.86
     - -4.22
   * - 24
     - 2470
     - 14.44
     - 4.56
     - 1.23
     - 4.08
     - -11.84
     - -4.22
   * - 25
     - 2475
     - 14.43
     - 4.56
     - 1.23
     - 4.08
     - -11.83
     - -4.22
   * - 26
     - 2480
     - 14.42
     - 4.55
     - 1.23
     - 4.08
     - -11.82
     - -4.22

