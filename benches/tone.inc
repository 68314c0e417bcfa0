* 2.44 GHz tone at -40 dBm available power, through 50 ohms into 50 ohms
.param tone_frequency=2.44g
.param tone_period={1/tone_frequency}
.param tone_peak={sqrt(8*50*1e-7)}

VTONE src 0 dc 0 sin(0 {tone_peak} {tone_frequency} {tone_start})
RSRC src rfin 50
RLOAD rfout 0 50

* A sine sets no breakpoints, so after coarse settling steps ngspice would
* step over the tone. The edges of this pulse, on a node of its own, put a
* breakpoint every 1/32 period from tone_start on. (A repeating PWL tone does
* this too, but ngspice-45 reads a wrong value at some of its repeats.)
VSTEPS tone_steps 0 pulse(0 1 {tone_start} {tone_period/32} {tone_period/32} {tone_period/32} {tone_period/8})
RSTEPS tone_steps 0 1k
