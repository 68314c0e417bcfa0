* Transducer gain of the tone over whole periods
* Runs in a plot linearized at 128 points per tone period, with window_start
* (from the first point of the plot) and window_periods set in tone periods, and
* leaves tone_gain_db.
unlet tone_gain_db
let tone_frequency = 2.44e9
let found = 0
if length(time) > 128
  let found = 1
end
if found = 0
  echo "Error: no linearized transient for the tone"
  quit 1
end
let tone_step = time[1] - time[0]
if abs(tone_step*tone_frequency*128 - 1) gt 1e-6
  echo "Error: the transient is not linearized at 128 points per tone period"
  quit 1
end

* window, as sample indices
let window_first = floor(128*window_start + 0.5)
let window_last = window_first + 128*window_periods - 1
if window_first lt 0
  echo "Error: the tone window starts before the saved transient"
  quit 1
end
if window_last gt length(time) - 1
  echo "Error: the tone window ends after the transient"
  quit 1
end

* fundamental of source EMF and output
let window_source = v(src)
let window_output = v(rfout)
let window_time = time[window_first, window_last]
let window_source = window_source[window_first, window_last]
let window_output = window_output[window_first, window_last]
let window_cos = cos(2*pi*tone_frequency*window_time)
let window_sin = sin(2*pi*tone_frequency*window_time)
let source_amplitude = 2*sqrt(mean(window_source*window_cos)^2 + mean(window_source*window_sin)^2)
let output_amplitude = 2*sqrt(mean(window_output*window_cos)^2 + mean(window_output*window_sin)^2)
let tone_gain_db = db(2*output_amplitude/source_amplitude)
