* laclna two-tone intermodulation, 2.435 and 2.440 GHz
.include $ROOT/spice/laclna.spice
.include $ROOT/benches/board.spice

.param lgnd=0.1n
.param gain_level=1
.param tone_dbm=-35

* board supply and return
VSUP vsup 0 {vdd}
RSUP vsup vsup_wire 1
LSUP vsup_wire vdd 1n
LGND vss 0 {lgnd}

* gain pin held for the run, enable pin high
VGAIN gain_drive 0 {gain_level*vdd}
RGAIN gain_drive gain_hi 1k
VEN en_drive 0 {vdd}
REN en_drive en 1k

* two tones in series, one 50 ohm source, tone_dbm available per tone
.param tone_low=2.435g
.param tone_high=2.44g
.param tone_peak={sqrt(8*50*1e-3*pow(10,tone_dbm/10))}
VTONE_LOW src tone_mid dc 0 sin(0 {tone_peak} {tone_low})
VTONE_HIGH tone_mid 0 dc 0 sin(0 {tone_peak} {tone_high})
RSRC src rfin 50
RLOAD rfout 0 50

XDUT rfin rfout gain_hi en vdd vss laclna_board

* The window is 200 ns from 220 ns on, which holds 487, 488, 486 and 489
* periods of 2.435, 2.440, 2.430 and 2.445 GHz, sampled at 128 points a
* 2.44 GHz period. The settling is long because a transient with a time
* constant of about 40 ns follows the tones' start. With 20 ns of settling it
* lowered the low-gain IIP3 of the extracted core by 0.6 dB at -35 dBm per
* tone and by 0.4 dB at -30 dBm.
.param tone_period={1/2.44g}
.param sample_step={tone_period/128}
.param settle=220n
.param window=200n

* The time step must stay fixed. Breakpoints (the pulse of the function bench)
* cut the steps after each edge, and on the schematic core that uneven grid
* moved IM3 by up to 6 dB as reltol and the largest step changed. With no
* breakpoint and a largest step of 1/64 period, ngspice holds every step at
* that value, and on the schematic core IM3 then agrees within 0.05 dB with
* steps of 1/128 period.
.options method=gear reltol=1e-4

.save v(src) v(rfout)
.tran {sample_step} {settle + window - sample_step} {settle} {tone_period/64}

.control
set num_threads=1
run

* Steps stay at the largest step, apart from the last, which ends on the stop
* time. The truncation-error control may cut a few short, and on the
* schematic core two cut steps left IM3 within 0.05 dB of a run with steps of
* 1/128 period, so up to one step in a thousand is allowed.
let raw_count = length(time)
let raw_steps = time[1, raw_count - 2] - time[0, raw_count - 3]
let uneven_steps = (raw_count - 2)*mean(raw_steps lt 0.999*vecmax(raw_steps))
echo "uneven_steps = $&uneven_steps"
if uneven_steps gt 31
  echo "Error: $&uneven_steps time steps were cut short"
  quit 1
end

* exactly the window, with no closing sample
linearize v(src) v(rfout)
let window_samples = length(time)
let window_first_ns = time[0]*1e9
if window_samples ne 62464
  echo "Error: the linearized window holds $&window_samples samples, not 62464"
  quit 1
end
if abs(window_first_ns - 220) gt 1e-6
  echo "Error: the linearized window starts at $&window_first_ns ns, not 220 ns"
  quit 1
end

set wr_singlescale
set wr_vecnames
wrdata twotone.txt v(src) v(rfout)
echo "window_samples = $&window_samples"
.endc

.end
