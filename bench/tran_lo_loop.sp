rawmix LO amplitude loop, whole front end with the RF port terminated: LO start and a 1 dB step of its drive

.include ../netlist/rawmix_fe.spice
.include ../netlist/mixer_core.spice

.param lo_open = {sqrt(8 * 50 * 1e-3)}
.param lo_step = {lo_open * (pow(10, -1 / 20) - 1)}

Vsup vcc 0 {vdd}
Xfe vcc 0 rfin loin ifp ifn pd code3 code2 code1 code0 rawmix_fe

Rrf rfin 0 50

* LO of 0 dBm available from t = 0, 1 dB less from 3 ns; 282 whole LO periods, so the step keeps the phase
Vlo losrc lostep dc 0 sin(0 {lo_open} 94G)
Vlo_step lostep 0 dc 0 sin(0 {lo_step} 94G 3n)
Rlo losrc loin 50

Cifp ifp 0 1p
Cifn ifn 0 1p
Rif ifp ifn 10k

Vpd pdsrc 0 0
Rpd pdsrc pd 500
Vcode codesrc 0 {vdd}
Rc3 codesrc code3 500
Rc2 codesrc code2 500
Rc1 codesrc code1 500
Rc0 codesrc code0 500

.save v(xfe.lop_core) v(xfe.lon_core) v(vcc) v(xfe.lop) v(xfe.lon) v(xfe.xlo.cascode_emitter) v(xfe.xlo.collector_n) v(xfe.xlo.collector_p) v(xfe.xlo.control_n) v(xfe.xlo.control_p) v(xfe.xlo.control_sink_emitter) v(xfe.xlo.control_tail) v(xfe.xlo.detector_low) v(xfe.xlo.detector_peak) v(xfe.xlo.detector_sink_emitter) v(xfe.xlo.error_n) v(xfe.xlo.error_p) v(xfe.xlo.error_tail) v(xfe.xlo.follower_emitter) v(xfe.xlo.helper_collector) v(xfe.xlo.level_emitter) v(xfe.xlo.level_low) v(xfe.xlo.level_sink) v(xfe.xlo.pair_tail) v(xfe.xlo.reference_collector) v(xfe.xlo.reference_emitter) v(xfe.xlo.replica) v(xfe.xlo.replica_sink_emitter) v(xfe.xlo.sink_emitter) v(xfe.xlo.tail_bias) v(xfe.xlo.tail_dump) v(xfe.xlo.tail_emitter) v(xfe.xlo.tail_steer)
.save @q.xfe.xlo.xq1.qnpn13g2[ic] @q.xfe.xlo.xq2.qnpn13g2[ic] @q.xfe.xlo.xq3.qnpn13g2[ic] @q.xfe.xlo.xq4.qnpn13g2[ic] @q.xfe.xlo.xq5.qnpn13g2[ic] @q.xfe.xlo.xq6.qnpn13g2[ic] @q.xfe.xlo.xq7.qnpn13g2[ic] @q.xfe.xlo.xq8.qnpn13g2[ic] @q.xfe.xlo.xq9.qnpn13g2[ic] @q.xfe.xlo.xq10.qnpn13g2[ic] @q.xfe.xlo.xq11.qnpn13g2[ic] @q.xfe.xlo.xq12.qnpn13g2[ic] @q.xfe.xlo.xq13.qnpn13g2[ic] @q.xfe.xlo.xq14.qnpn13g2[ic] @q.xfe.xlo.xq15.qnpn13g2[ic] @q.xfe.xlo.xq16.qnpn13g2[ic] @q.xfe.xlo.xq17.qnpn13g2[ic] @q.xfe.xlo.xq18.qnpn13g2[ic] @q.xfe.xlo.xq19.qnpn13g2[ic] @q.xfe.xlo.xq20.qnpn13g2[ic] @q.xfe.xlo.xq21.qnpn13g2[ic] @q.xfe.xlo.xq22.qnpn13g2[ic]

* The search for the operating point misses the running state when hot, so the analysis starts from a
* temperature sweep up from 0 C (rawmix/start.py)
.control
.include ../build/probe/start.ctl
.endc

.control
* Trapezoidal integration: Gear damps the 94 GHz tanks at this step
option method=trap
tran 0.4p 6n
rusage totiter traniter tranpoints trantime
let vlo = v(xfe.lop_core) - v(xfe.lon_core)
let itail = @q.xfe.xlo.xq20.qnpn13g2[ic]
let control = v(xfe.xlo.control_p) - v(xfe.xlo.control_n)
meas tran lo_swing_vpp pp vlo from=2.5n to=3n
meas tran lo_swing_step_vpp pp vlo from=5.5n to=6n
meas tran tail_avg avg itail from=2.5n to=3n
meas tran lo_control_v avg control from=2.5n to=3n
meas tran lo_control_step_v avg control from=5.5n to=6n
let detected = v(xfe.xlo.detector_peak) - v(xfe.xlo.replica)
meas tran lo_detected_v avg detected from=2.5n to=3n
let vlo_buffer = v(xfe.lop) - v(xfe.lon)
meas tran lo_buffer_vpp pp vlo_buffer from=2.5n to=3n
let lo_tail_ma = tail_avg * 1e3
echo lo_tail_ma = $&lo_tail_ma

* Envelopes: swing and tail current over windows of two LO periods
linearize vlo itail
let points = length(vlo)
let width = 53
let windows = floor(points / width)
let env = vector(windows)
let tail = vector(windows)
let ends = vector(windows)
let k = 0
while k < windows
  let first = k * width
  let last = first + width - 1
  let piece = vlo[first,last]
  let env[k] = vecmax(piece) - vecmin(piece)
  let piece = itail[first,last]
  let tail[k] = mean(piece)
  let ends[k] = time[last]
  let k = k + 1
end

* Settled values before and after the step
let env_start = 0
let env_step = 0
let tail_start = 0
let tail_step = 0
let count_start = 0
let count_step = 0
let k = 0
while k < windows
  if ends[k] > 2.5n & ends[k] <= 3n
    let env_start = env_start + env[k]
    let tail_start = tail_start + tail[k]
    let count_start = count_start + 1
  end
  if ends[k] > 5.5n
    let env_step = env_step + env[k]
    let tail_step = tail_step + tail[k]
    let count_step = count_step + 1
  end
  let k = k + 1
end
let env_start = env_start / count_start
let env_step = env_step / count_step
let tail_start = tail_start / count_start
let tail_step = tail_step / count_step

* Last window outside 0.5% of the settled value, overshoot past it
let settle_start = 0
let settle_step = 0
let tail_settle_start = 0
let tail_settle_step = 0
let over_start = 0
let over_step = 0
let k = 0
while k < windows
  if ends[k] <= 3n
    if abs(env[k] - env_start) > 0.005 * env_start
      let settle_start = ends[k]
    end
    if abs(tail[k] - tail_start) > 0.005 * tail_start
      let tail_settle_start = ends[k]
    end
    let over_start = max(over_start, env[k] - env_start)
  else
    if abs(env[k] - env_step) > 0.005 * env_step
      let settle_step = ends[k] - 3n
    end
    if abs(tail[k] - tail_step) > 0.005 * tail_step
      let tail_settle_step = ends[k] - 3n
    end
    let over_step = max(over_step, tail[k] - tail_step)
  end
  let k = k + 1
end
let lo_env_vpp = env_start
let lo_env_step_vpp = env_step
let lo_start_overshoot_pct = 100 * over_start / env_start
let lo_start_settle_ns = settle_start * 1e9
let lo_step_settle_ns = settle_step * 1e9
let lo_tail_start_settle_ns = tail_settle_start * 1e9
let lo_tail_step_settle_ns = tail_settle_step * 1e9
let lo_tail_step_ma = (tail_step - tail_start) * 1e3
let lo_step_overshoot_pct = 100 * over_step / abs(tail_step - tail_start)
let lo_loop_settle_ns = max(lo_start_settle_ns, lo_step_settle_ns)
echo lo_env_vpp = $&lo_env_vpp
echo lo_env_step_vpp = $&lo_env_step_vpp
echo lo_start_overshoot_pct = $&lo_start_overshoot_pct
echo lo_start_settle_ns = $&lo_start_settle_ns
echo lo_step_settle_ns = $&lo_step_settle_ns
echo lo_tail_start_settle_ns = $&lo_tail_start_settle_ns
echo lo_tail_step_settle_ns = $&lo_tail_step_settle_ns
echo lo_tail_step_ma = $&lo_tail_step_ma
echo lo_step_overshoot_pct = $&lo_step_overshoot_pct
echo lo_loop_settle_ns = $&lo_loop_settle_ns

* Buffer devices at the end of the run: lowest VCE of those above 10 uA on average, highest VCE of any
setplot tran1
let vce_low = 10
let vce_high = 0
let vce_q1 = v(xfe.xlo.reference_collector) - v(xfe.xlo.reference_emitter)
let ic_q1 = @q.xfe.xlo.xq1.qnpn13g2[ic]
meas tran ic_q1_w avg ic_q1 from=5n to=6n
meas tran vce_q1_w min vce_q1 from=5n to=6n
meas tran vcemax_q1_w max vce_q1 from=5n to=6n
if ic_q1_w > 10u
  let vce_low = min(vce_low, vce_q1_w)
  let vce_high = max(vce_high, vcemax_q1_w)
end
let vce_q2 = v(xfe.xlo.tail_steer) - v(xfe.xlo.tail_emitter)
let ic_q2 = @q.xfe.xlo.xq2.qnpn13g2[ic]
meas tran ic_q2_w avg ic_q2 from=5n to=6n
meas tran vce_q2_w min vce_q2 from=5n to=6n
meas tran vcemax_q2_w max vce_q2 from=5n to=6n
if ic_q2_w > 10u
  let vce_low = min(vce_low, vce_q2_w)
  let vce_high = max(vce_high, vcemax_q2_w)
end
let vce_q3 = v(xfe.xlo.follower_emitter) - v(xfe.xlo.sink_emitter)
let ic_q3 = @q.xfe.xlo.xq3.qnpn13g2[ic]
meas tran ic_q3_w avg ic_q3 from=5n to=6n
meas tran vce_q3_w min vce_q3 from=5n to=6n
meas tran vcemax_q3_w max vce_q3 from=5n to=6n
if ic_q3_w > 10u
  let vce_low = min(vce_low, vce_q3_w)
  let vce_high = max(vce_high, vcemax_q3_w)
end
let vce_q4 = v(xfe.xlo.level_sink) - v(xfe.xlo.level_emitter)
let ic_q4 = @q.xfe.xlo.xq4.qnpn13g2[ic]
meas tran ic_q4_w avg ic_q4 from=5n to=6n
meas tran vce_q4_w min vce_q4 from=5n to=6n
meas tran vcemax_q4_w max vce_q4 from=5n to=6n
if ic_q4_w > 10u
  let vce_low = min(vce_low, vce_q4_w)
  let vce_high = max(vce_high, vcemax_q4_w)
end
let vce_q5 = v(vcc) - v(xfe.xlo.follower_emitter)
let ic_q5 = @q.xfe.xlo.xq5.qnpn13g2[ic]
meas tran ic_q5_w avg ic_q5 from=5n to=6n
meas tran vce_q5_w min vce_q5 from=5n to=6n
meas tran vcemax_q5_w max vce_q5 from=5n to=6n
if ic_q5_w > 10u
  let vce_low = min(vce_low, vce_q5_w)
  let vce_high = max(vce_high, vcemax_q5_w)
end
let vce_q6 = v(xfe.xlo.collector_p) - v(xfe.xlo.pair_tail)
let ic_q6 = @q.xfe.xlo.xq6.qnpn13g2[ic]
meas tran ic_q6_w avg ic_q6 from=5n to=6n
meas tran vce_q6_w min vce_q6 from=5n to=6n
meas tran vcemax_q6_w max vce_q6 from=5n to=6n
if ic_q6_w > 10u
  let vce_low = min(vce_low, vce_q6_w)
  let vce_high = max(vce_high, vcemax_q6_w)
end
let vce_q7 = v(xfe.xlo.collector_n) - v(xfe.xlo.pair_tail)
let ic_q7 = @q.xfe.xlo.xq7.qnpn13g2[ic]
meas tran ic_q7_w avg ic_q7 from=5n to=6n
meas tran vce_q7_w min vce_q7 from=5n to=6n
meas tran vcemax_q7_w max vce_q7 from=5n to=6n
if ic_q7_w > 10u
  let vce_low = min(vce_low, vce_q7_w)
  let vce_high = max(vce_high, vcemax_q7_w)
end
let vce_q8 = v(xfe.xlo.helper_collector) - v(xfe.xlo.tail_bias)
let ic_q8 = @q.xfe.xlo.xq8.qnpn13g2[ic]
meas tran ic_q8_w avg ic_q8 from=5n to=6n
meas tran vce_q8_w min vce_q8 from=5n to=6n
meas tran vcemax_q8_w max vce_q8 from=5n to=6n
if ic_q8_w > 10u
  let vce_low = min(vce_low, vce_q8_w)
  let vce_high = max(vce_high, vcemax_q8_w)
end
let vce_q9 = v(xfe.xlo.level_low) - v(xfe.xlo.cascode_emitter)
let ic_q9 = @q.xfe.xlo.xq9.qnpn13g2[ic]
meas tran ic_q9_w avg ic_q9 from=5n to=6n
meas tran vce_q9_w min vce_q9 from=5n to=6n
meas tran vcemax_q9_w max vce_q9 from=5n to=6n
if ic_q9_w > 10u
  let vce_low = min(vce_low, vce_q9_w)
  let vce_high = max(vce_high, vcemax_q9_w)
end
let vce_q10 = v(vcc) - v(xfe.xlo.detector_peak)
let ic_q10 = @q.xfe.xlo.xq10.qnpn13g2[ic]
meas tran ic_q10_w avg ic_q10 from=5n to=6n
meas tran vce_q10_w min vce_q10 from=5n to=6n
meas tran vcemax_q10_w max vce_q10 from=5n to=6n
if ic_q10_w > 10u
  let vce_low = min(vce_low, vce_q10_w)
  let vce_high = max(vce_high, vcemax_q10_w)
end
let vce_q11 = v(vcc) - v(xfe.xlo.detector_peak)
let ic_q11 = @q.xfe.xlo.xq11.qnpn13g2[ic]
meas tran ic_q11_w avg ic_q11 from=5n to=6n
meas tran vce_q11_w min vce_q11 from=5n to=6n
meas tran vcemax_q11_w max vce_q11 from=5n to=6n
if ic_q11_w > 10u
  let vce_low = min(vce_low, vce_q11_w)
  let vce_high = max(vce_high, vcemax_q11_w)
end
let vce_q12 = v(xfe.xlo.detector_low) - v(xfe.xlo.detector_sink_emitter)
let ic_q12 = @q.xfe.xlo.xq12.qnpn13g2[ic]
meas tran ic_q12_w avg ic_q12 from=5n to=6n
meas tran vce_q12_w min vce_q12 from=5n to=6n
meas tran vcemax_q12_w max vce_q12 from=5n to=6n
if ic_q12_w > 10u
  let vce_low = min(vce_low, vce_q12_w)
  let vce_high = max(vce_high, vcemax_q12_w)
end
let vce_q13 = v(vcc) - v(xfe.xlo.replica)
let ic_q13 = @q.xfe.xlo.xq13.qnpn13g2[ic]
meas tran ic_q13_w avg ic_q13 from=5n to=6n
meas tran vce_q13_w min vce_q13 from=5n to=6n
meas tran vcemax_q13_w max vce_q13 from=5n to=6n
if ic_q13_w > 10u
  let vce_low = min(vce_low, vce_q13_w)
  let vce_high = max(vce_high, vcemax_q13_w)
end
let vce_q14 = v(xfe.xlo.replica) - v(xfe.xlo.replica_sink_emitter)
let ic_q14 = @q.xfe.xlo.xq14.qnpn13g2[ic]
meas tran ic_q14_w avg ic_q14 from=5n to=6n
meas tran vce_q14_w min vce_q14 from=5n to=6n
meas tran vcemax_q14_w max vce_q14 from=5n to=6n
if ic_q14_w > 10u
  let vce_low = min(vce_low, vce_q14_w)
  let vce_high = max(vce_high, vcemax_q14_w)
end
let vce_q15 = v(xfe.xlo.error_p) - v(xfe.xlo.error_tail)
let ic_q15 = @q.xfe.xlo.xq15.qnpn13g2[ic]
meas tran ic_q15_w avg ic_q15 from=5n to=6n
meas tran vce_q15_w min vce_q15 from=5n to=6n
meas tran vcemax_q15_w max vce_q15 from=5n to=6n
if ic_q15_w > 10u
  let vce_low = min(vce_low, vce_q15_w)
  let vce_high = max(vce_high, vcemax_q15_w)
end
let vce_q16 = v(xfe.xlo.error_n) - v(xfe.xlo.error_tail)
let ic_q16 = @q.xfe.xlo.xq16.qnpn13g2[ic]
meas tran ic_q16_w avg ic_q16 from=5n to=6n
meas tran vce_q16_w min vce_q16 from=5n to=6n
meas tran vcemax_q16_w max vce_q16 from=5n to=6n
if ic_q16_w > 10u
  let vce_low = min(vce_low, vce_q16_w)
  let vce_high = max(vce_high, vcemax_q16_w)
end
let vce_q17 = v(xfe.xlo.control_p) - v(xfe.xlo.control_tail)
let ic_q17 = @q.xfe.xlo.xq17.qnpn13g2[ic]
meas tran ic_q17_w avg ic_q17 from=5n to=6n
meas tran vce_q17_w min vce_q17 from=5n to=6n
meas tran vcemax_q17_w max vce_q17 from=5n to=6n
if ic_q17_w > 10u
  let vce_low = min(vce_low, vce_q17_w)
  let vce_high = max(vce_high, vcemax_q17_w)
end
let vce_q18 = v(xfe.xlo.control_n) - v(xfe.xlo.control_tail)
let ic_q18 = @q.xfe.xlo.xq18.qnpn13g2[ic]
meas tran ic_q18_w avg ic_q18 from=5n to=6n
meas tran vce_q18_w min vce_q18 from=5n to=6n
meas tran vcemax_q18_w max vce_q18 from=5n to=6n
if ic_q18_w > 10u
  let vce_low = min(vce_low, vce_q18_w)
  let vce_high = max(vce_high, vcemax_q18_w)
end
let vce_q19 = v(xfe.xlo.control_tail) - v(xfe.xlo.control_sink_emitter)
let ic_q19 = @q.xfe.xlo.xq19.qnpn13g2[ic]
meas tran ic_q19_w avg ic_q19 from=5n to=6n
meas tran vce_q19_w min vce_q19 from=5n to=6n
meas tran vcemax_q19_w max vce_q19 from=5n to=6n
if ic_q19_w > 10u
  let vce_low = min(vce_low, vce_q19_w)
  let vce_high = max(vce_high, vcemax_q19_w)
end
let vce_q20 = v(xfe.xlo.pair_tail) - v(xfe.xlo.tail_steer)
let ic_q20 = @q.xfe.xlo.xq20.qnpn13g2[ic]
meas tran ic_q20_w avg ic_q20 from=5n to=6n
meas tran vce_q20_w min vce_q20 from=5n to=6n
meas tran vcemax_q20_w max vce_q20 from=5n to=6n
if ic_q20_w > 10u
  let vce_low = min(vce_low, vce_q20_w)
  let vce_high = max(vce_high, vcemax_q20_w)
end
let vce_q21 = v(xfe.xlo.tail_dump) - v(xfe.xlo.tail_steer)
let ic_q21 = @q.xfe.xlo.xq21.qnpn13g2[ic]
meas tran ic_q21_w avg ic_q21 from=5n to=6n
meas tran vce_q21_w min vce_q21 from=5n to=6n
meas tran vcemax_q21_w max vce_q21 from=5n to=6n
if ic_q21_w > 10u
  let vce_low = min(vce_low, vce_q21_w)
  let vce_high = max(vce_high, vcemax_q21_w)
end
let vce_q22 = v(vcc) - v(xfe.xlo.tail_dump)
let ic_q22 = @q.xfe.xlo.xq22.qnpn13g2[ic]
meas tran ic_q22_w avg ic_q22 from=5n to=6n
meas tran vce_q22_w min vce_q22 from=5n to=6n
meas tran vcemax_q22_w max vce_q22 from=5n to=6n
if ic_q22_w > 10u
  let vce_low = min(vce_low, vce_q22_w)
  let vce_high = max(vce_high, vcemax_q22_w)
end
let buffer = ic_q1_w + ic_q2_w + ic_q3_w + ic_q4_w + ic_q8_w + ic_q12_w + ic_q14_w + ic_q15_w + ic_q16_w + ic_q19_w
let lo_buffer_ma = buffer * 1e3
echo lo_buffer_ma = $&lo_buffer_ma
let lo_vce_min_v = vce_low
let lo_vce_max_v = vce_high
echo lo_vce_min_v = $&lo_vce_min_v
echo lo_vce_max_v = $&lo_vce_max_v
echo vcemax_q6_w = $&vcemax_q6_w
echo vcemax_q7_w = $&vcemax_q7_w
.endc

.end
