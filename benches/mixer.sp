* laclna_mx conversion gain into a passive mixer, and the mixer's linear stand-in
.include $ROOT/spice/laclna_mx.spice
.include $ROOT/benches/board_mx.spice
.include $ROOT/benches/mixer_ref.spice

.param lgnd=0.1n

* board supply and return
VSUP vsup 0 {vdd}
RSUP vsup vsup_wire 1
LSUP vsup_wire vdd 1n
LGND vss 0 {lgnd}

* tone exactly at the LO, -40 dBm available, from t = 0
.param lo_frequency=2.44g
.param lo_period={1/lo_frequency}
.param tone_peak={sqrt(8*50*1e-7)}
VTONE src 0 dc 0 ac 1 sin(0 {tone_peak} {lo_frequency} 0)
RSRC src rfin 50 noisy=0

* state length
* The baseband settles with tau = N (R_source + R_on) C_BB, which read 14 ns
* from the LO's start and 13 ns after the GAIN_HI edge at tt, and at most
* 21 ns at the slow corners. Each state holds seven of an allowance of 36 ns
* and then two four-period averages, in whole LO periods. The deck measures
* both time constants and fails if seven of either do not fit before the
* averages. The allowance leaves room for a mis-sized output: with Cc at a
* tenth of its area the baseband settles with 31 ns at slow_cold.
.param tau_bb=36n
.param state_periods={ceil(7*tau_bb/lo_period) + 8}
.param edge_at={state_periods*lo_period}

* gain pin: high, then low
* RGAINLOW pulls the pin low for the low-gain small-signal runs.
VGAIN gain_drive 0 pwl(0 {vdd} {edge_at} {vdd} {edge_at + 1n} 0)
RGAIN gain_drive gain_hi 1k
RGAINLOW gain_hi vss 1e12
VEN en_drive 0 {vdd}
REN en_drive en 1k

XDUT rfin mxin gain_hi en vdd vss laclna_mx_board

* mixer, its current into MXIN and its own LO supply
* The LO drivers have a supply of their own at the bench's VDD, so that the
* power read at VSUP is the amplifier's alone. RMIXLINK opens for the
* small-signal runs, which see the stand-in in the mixer's place.
VMIX mxin mixer_in dc 0
RMIXLINK mixer_in mixer_node 1m
VLOSUP lo_vdd vss {vdd}
XMIX mixer_node ip in qp qn lo_vdd vss mixer_ref lo_frequency={lo_frequency}

* linear stand-in and port 2, both open during the transient
RSTANDLINK mxin standin 1e12 noisy=0
RSTAND standin vss 1k noisy=0
CSTAND standin vss 10f
RPORTLINK mxin port2 1e12 noisy=0
RPORT port2 port2_emf 50 noisy=0
VPORT port2_emf 0 dc 0 ac 0

.include $ROOT/benches/nodeset.inc

* Gear integration, as in the function bench: the trapezoidal rule stops on a
* too small time step on the extracted core.
.options method=gear

.save v(mxin) i(vmix) v(ip) v(in) v(qp) v(qn) i(vsup) v(vsup)
* The step is held to one sample, 128 a period: at a quarter of that, Gear read
* MXIN's capacitive current 1.3% high and the stand-in's gain match 0.03 dB off.
.tran {lo_period/128} {2*state_periods*lo_period} 0 {lo_period/128}

.control
set num_threads=1
run
linearize v(mxin) i(vmix) v(ip) v(in) v(qp) v(qn) i(vsup) v(vsup)
set tran_plot = "$curplot"

let lo_frequency = 2.44e9
let omega = 2*pi*lo_frequency
let tone_emf = sqrt(8*50*1e-7)
let lo_step = time[1] - time[0]
if abs(lo_step*lo_frequency*128 - 1) gt 1e-6
  echo "Error: the transient is not linearized at 128 points per LO period"
  quit 1
end
let total_periods = (length(time) - 1)/128
let state_periods = total_periods/2
if abs(state_periods - floor(state_periods + 0.5)) gt 1e-6
  echo "Error: the transient does not hold two whole states"
  quit 1
end
let state_periods = floor(state_periods + 0.5)

* baseband I and Q magnitude of each LO period
let baseband_i = v(ip) - v(in)
let baseband_q = v(qp) - v(qn)
let period_magnitude = vector(2*state_periods)
let period = 0
while period lt 2*state_periods
  let first = 128*period
  let last = first + 127
  let mean_i = mean(baseband_i[first, last])
  let mean_q = mean(baseband_q[first, last])
  let period_magnitude[period] = sqrt(mean_i^2 + mean_q^2)
  let period = period + 1
end

* measured tau, from the ratio of the magnitude's change over two successive
* windows of one allowance each (a seventh of the state before its averages),
* starting one allowance into the state. This needs no final value: a 63%
* point against the state's last average read 80 ns where the tail ran with
* 108 ns, because that average was itself far from final. The time
* constants are checked before the 0.02 dB settling, whose failure alone
* does not say how much longer the state must be.
let window = floor((state_periods - 8)/7)
let high_first_step = period_magnitude[2*window] - period_magnitude[window]
let high_second_step = period_magnitude[3*window] - period_magnitude[2*window]
let low_first_step = period_magnitude[state_periods + 2*window] - period_magnitude[state_periods + window]
let low_second_step = period_magnitude[state_periods + 3*window] - period_magnitude[state_periods + 2*window]

* A step under 1e-4 of the magnitude (about 0.001 dB) is below the ripple
* between periods, where a fast baseband has already settled. Such a second
* step is raised to that floor, which can only lengthen the measured tau.
* Where even the first step is under twice the floor, the state's move (the
* whole magnitude after the LO's start, the step after the edge) had shrunk
* under it within one allowance, which bounds tau at window/ln(move/(2 floor));
* a move too small for that bound to reach one window is taken at one window,
* because it cannot upset the 0.02 dB check.
let high_floor = 1e-4*period_magnitude[3*window]
let low_floor = 1e-4*period_magnitude[state_periods + 3*window]
let high_move = period_magnitude[3*window]
let low_move = abs(period_magnitude[state_periods - 1] - period_magnitude[state_periods + 3*window])
let high_settled = abs(high_first_step) lt 2*high_floor
let low_settled = abs(low_first_step) lt 2*low_floor
if high_settled = 0
  if abs(high_second_step) lt high_floor
    let high_second_step = high_floor*(2*(high_first_step gt 0) - 1)
  end
  if high_first_step*high_second_step le 0
    echo "Error: the high-gain baseband does not settle monotonically"
    quit 1
  end
  if abs(high_second_step) ge abs(high_first_step)
    echo "Error: the high-gain baseband does not decay towards a final value"
    quit 1
  end
  let tau_high = window/(lo_frequency*ln(high_first_step/high_second_step))
else
  let tau_high = window/(lo_frequency*ln(max(high_move/(2*high_floor), exp(1))))
end
if low_settled = 0
  if abs(low_second_step) lt low_floor
    let low_second_step = low_floor*(2*(low_first_step gt 0) - 1)
  end
  if low_first_step*low_second_step le 0
    echo "Error: the low-gain baseband does not settle monotonically"
    quit 1
  end
  if abs(low_second_step) ge abs(low_first_step)
    echo "Error: the low-gain baseband does not decay towards a final value"
    quit 1
  end
  let tau_low = window/(lo_frequency*ln(low_first_step/low_second_step))
else
  let tau_low = window/(lo_frequency*ln(max(low_move/(2*low_floor), exp(1))))
end
let settle_limit = (state_periods - 8)/lo_frequency
let tau_high_ns = 1e9*tau_high
let tau_low_ns = 1e9*tau_low
echo "Note: measured tau $&tau_high_ns ns after the LO's start, $&tau_low_ns ns after the edge"
if 7*tau_high gt settle_limit
  echo "Error: seven measured baseband time constants do not fit in the high-gain state"
  quit 1
end
if 7*tau_low gt settle_limit
  echo "Error: seven measured settling time constants do not fit in the low-gain state"
  quit 1
end

* four-period averages ending at each state's end
let high_last = state_periods - 1
let low_last = 2*state_periods - 1
let high_final = mean(period_magnitude[high_last - 3, high_last])
let high_before = mean(period_magnitude[high_last - 7, high_last - 4])
let low_final = mean(period_magnitude[low_last - 3, low_last])
let low_before = mean(period_magnitude[low_last - 7, low_last - 4])
let high_drift = db(high_final/high_before)
let low_drift = db(low_final/low_before)
echo "Note: last two four-period averages differ by $&high_drift dB in high gain, $&low_drift dB in low gain"
if abs(db(high_final/high_before)) gt 0.02
  echo "Error: the high-gain baseband has not settled within 0.02 dB"
  quit 1
end
if abs(db(low_final/low_before)) gt 0.02
  echo "Error: the low-gain baseband has not settled within 0.02 dB"
  quit 1
end

* conversion gain over the source EMF/2
let conv_hg = db(2*high_final/tone_emf)
let conv_lg = db(2*low_final/tone_emf)
let conv_step = conv_hg - conv_lg

* MXIN's fundamental and the mixer's input admittance, over the last eight
* periods of each state
let mxin_voltage = v(mxin)
let mixer_current = i(vmix)
let supply_current = i(vsup)
let supply_volts = v(vsup)
let low_state = 0
foreach mode high low
  let window_last = 128*state_periods*(1 + low_state) - 1
  let window_first = window_last - 8*128 + 1
  let window_time = time[window_first, window_last]
  let window_cos = cos(omega*window_time)
  let window_sin = sin(omega*window_time)
  let window_v = mxin_voltage[window_first, window_last]
  let window_i = mixer_current[window_first, window_last]
  let v_cos = 2*mean(window_v*window_cos)
  let v_sin = 2*mean(window_v*window_sin)
  let i_cos = 2*mean(window_i*window_cos)
  let i_sin = 2*mean(window_i*window_sin)
  let v_squared = v_cos^2 + v_sin^2
  let conductance = (i_cos*v_cos + i_sin*v_sin)/v_squared
  let susceptance = (i_cos*v_sin - i_sin*v_cos)/v_squared
  let standin_r_$mode = 1/conductance
  let standin_c_$mode = susceptance/omega
  let tran_gain_$mode = db(2*sqrt(v_squared)/tone_emf)
  let power_$mode = -1e3*mean(supply_current[window_first, window_last]*supply_volts[window_first, window_last])
  let low_state = 1
end

let found = 0
if length(conv_hg) + length(conv_lg) + length(standin_r_high) + length(standin_c_high) + length(standin_r_low) + length(standin_c_low) = 6
  let found = 1
end
if found = 0
  echo "Error: no conversion gain or no stand-in from the transient"
  quit 1
end
if standin_r_high le 0
  echo "Error: the mixer's input conductance in high gain is not positive"
  quit 1
end
if standin_r_low le 0
  echo "Error: the mixer's input conductance in low gain is not positive"
  quit 1
end
if standin_c_high le 0
  echo "Error: the mixer's input in high gain is not capacitive"
  quit 1
end
if standin_c_low le 0
  echo "Error: the mixer's input in low gain is not capacitive"
  quit 1
end

* stand-in in place of the mixer
* The transient's .save list would also starve the small-signal runs, so it
* is dropped first.
delete all
let r_value = {$tran_plot}.standin_r_high
let c_value = {$tran_plot}.standin_c_high
alter rmixlink resistance=1e12
alter rstandlink resistance=1m
alter rstand resistance=$&r_value
alter cstand capacitance=$&c_value

* band, high gain: 0.5 MHz grid
ac lin 168 2.4g 2.4835g
set band_hg = "$curplot"
let found = 0
if length(v(mxin)) = 168
  let found = 1
end
if found = 0
  echo "Error: no high-gain band sweep"
  quit 1
end
let grid_error = vecmax(abs(real(frequency) - 2.4e9 - 0.5e6*vector(168)))
if grid_error gt 1
  echo "Error: the band sweep is off its 0.5 MHz grid"
  quit 1
end
let gain = db(2*v(mxin))
let s11 = db(2*v(rfin) - 1)

* noise figure, high gain
* KLU gives wrong .noise results.
option sparse
noise v(mxin) vtone lin 168 2.4g 2.4835g
setplot previous
let found = 0
if length(inoise_spectrum) = 168
  let found = 1
end
if found = 0
  echo "Error: no input-referred noise spectrum"
  quit 1
end
let source_noise = 4*1.380649e-23*290*50
let nf = 10*log10(1 + inoise_spectrum^2/source_noise)
set noise_hg = "$curplot"

* mu on the two-port from RFIN to MXIN with the stand-in on MXIN
* Port 1 is the 50-ohm source, port 2 a 50-ohm termination at MXIN beside
* the stand-in, each driven in turn. The stand-in is part of the two-port, and
* port 2's 50 ohms is only the reference: the reference moves mu's value but
* not whether it exceeds 1.
alter rportlink resistance=1m
let low_state = 0
foreach mode hg lg
  if low_state = 1
    let r_value = {$tran_plot}.standin_r_low
    let c_value = {$tran_plot}.standin_c_low
    alter rstand resistance=$&r_value
    alter cstand capacitance=$&c_value
    alter rgainlow resistance=1
  end
  alter vtone acmag=1
  alter vport acmag=0
  ac dec 100 0.1g 10g
  let s11_wide = 2*v(rfin) - 1
  let s21_wide = 2*v(port2)
  set forward = "$curplot"
  alter vtone acmag=0
  alter vport acmag=1
  ac dec 100 0.1g 10g
  let s11_wide = {$forward}.s11_wide
  let s21_wide = {$forward}.s21_wide
  let s12_wide = 2*v(rfin)
  let s22_wide = 2*v(port2) - 1
  let found = 0
  if length(s11_wide) + length(s21_wide) + length(s12_wide) + length(s22_wide) = 804
    let found = 1
  end
  if found = 0
    echo "Error: the wide sweep in mode $mode has no complete two-port"
    quit 1
  end
  let delta = s11_wide*s22_wide - s12_wide*s21_wide
  let mu = real((1 - mag(s11_wide)^2) / (mag(s22_wide - delta*conj(s11_wide)) + mag(s12_wide*s21_wide)))
  let mu_least = vecmin(mu)
  let index = vector(length(mu))
  let at_least = mu le mu_least
  let least_ghz = real(frequency[vecmin(at_least*index + (1 - at_least)*length(mu))])/1e9
  set mu_plot_$mode = "$curplot"
  let low_state = 1
end

* band, low gain, with its own stand-in and port 2 open
alter rportlink resistance=1e12
alter vtone acmag=1
alter vport acmag=0
ac lin 168 2.4g 2.4835g
set band_lg = "$curplot"
let found = 0
if length(v(mxin)) = 168
  let found = 1
end
if found = 0
  echo "Error: no low-gain band sweep"
  quit 1
end
let gain = db(2*v(mxin))
let s11 = db(2*v(rfin) - 1)

* figures
compose band_index values 0 40 80 120 167
let gain_band_hg = {$band_hg}.gain
let gain_band_lg = {$band_lg}.gain
let s11_band_hg = {$band_hg}.s11
let s11_band_lg = {$band_lg}.s11
let nf_band_hg = {$noise_hg}.nf
let band_gain = vector(5)
let band_s11_hg = vector(5)
let band_s11_lg = vector(5)
let band_nf = vector(5)
let point = 0
while point lt 5
  let index = band_index[point]
  let band_gain[point] = real(gain_band_hg[index])
  let band_s11_hg[point] = real(s11_band_hg[index])
  let band_s11_lg[point] = real(s11_band_lg[index])
  let band_nf[point] = real(nf_band_hg[index])
  let point = point + 1
end
let standin_gain_db = band_gain[2]
let tran_gain_db = {$tran_plot}.tran_gain_high
let gain_match_db = standin_gain_db - tran_gain_db
let band_spread_db = vecmax(band_gain) - vecmin(band_gain)
let nf_hg_db = vecmax(band_nf)
let s11_hg_db = vecmax(band_s11_hg)
let s11_lg_db = vecmax(band_s11_lg)
let standin_lg_gain = real(gain_band_lg[80])
let conv_hg_db = {$tran_plot}.conv_hg
let conv_lg_db = {$tran_plot}.conv_lg
let conv_step_db = {$tran_plot}.conv_step
let standin_r_ohm = {$tran_plot}.standin_r_high
let standin_c_ff = 1e15*{$tran_plot}.standin_c_high
let standin_r_lg_ohm = {$tran_plot}.standin_r_low
let standin_c_lg_ff = 1e15*{$tran_plot}.standin_c_low
let tran_gain_lg_db = {$tran_plot}.tran_gain_low
let standin_gain_lg_db = standin_lg_gain
let tau_hg_ns = 1e9*{$tran_plot}.tau_high
let tau_lg_ns = 1e9*{$tran_plot}.tau_low
let power_hg_mw = {$tran_plot}.power_high
let power_lg_mw = {$tran_plot}.power_low
let mu_hg = {$mu_plot_hg}.mu_least
let mu_hg_ghz = {$mu_plot_hg}.least_ghz
let mu_lg = {$mu_plot_lg}.mu_least
let mu_lg_ghz = {$mu_plot_lg}.least_ghz
set figures = ( conv_hg_db conv_lg_db conv_step_db standin_r_ohm standin_c_ff standin_r_lg_ohm standin_c_lg_ff standin_gain_db tran_gain_db gain_match_db standin_gain_lg_db tran_gain_lg_db nf_hg_db s11_hg_db s11_lg_db band_spread_db mu_hg mu_hg_ghz mu_lg mu_lg_ghz tau_hg_ns tau_lg_ns power_hg_mw power_lg_mw )
foreach figure $figures
  let found = 0
  if length($figure) = 1
    let found = 1
  end
  if found = 0
    echo "Error: no figure $figure"
    quit 1
  end
end

* 2.400, 2.420, 2.440, 2.460 and 2.4835 GHz
let point = 0
while point lt 5
  let value = band_gain[point]
  echo "band_gain_hg_db = $&value"
  let value = band_nf[point]
  echo "band_nf_hg_db = $&value"
  let point = point + 1
end
foreach figure $figures
  let value = $figure
  echo "$figure = $&value"
end
.endc

.end
