* the model over the whole train, physics mode, low gain, 100 pF pad, against the superposition of its own
* single-bunch response and against the first ten bunches on transistors (channel.raw)
* The deck is included after the corner's header and the fitted model card, with stimulus.spice in its
* folder. The fixture's logic buffers are ideal here, so that the 1 ms run does not spend its time on their
* transistors; the model draws no current from them. Bunch n (from 0) starts at 100 ns + n times 330 ns, and every record is taken
* on a grid of 0.5 ns, 660 points a bunch.
.subckt sg13g2_buf_1 X A VDD VSS
eideal X VSS A VSS 1
.ends sg13g2_buf_1
.include $ROOT/benches/fixture.spice

.param cdet=100p

* asleep, physics mode at low gain
venable enable_in 0 0
vprecharge precharge_in 0 {dvdd}
vreset reset_in 0 {dvdd}
vmode mode_in 0 {dvdd}
vgain gain_in 0 0

.include stimulus.spice
gtrain 0 in stimulus 0 1
isingle 0 in pulse(0 0 100n 1n 1n 9n 1)

nchannel in out avdd 0 enable reset mode gain arbpulse_fit

.include $ROOT/benches/awake.spice

.control
set width = 200
set nobreak

* single bunch of 1 pC, its response above the quiet baseline
alter @gtrain[gain] = 0
alter @isingle[pulse] = [ 0 0.1m 100n 1n 1n 9n 1 ]
save v(out)
tran 0.5n 2.6u 0 0.5n
linearize v(out)
let response = v(out) - mean(v(out)[160,199])
set single_plot = $curplot
setplot const
let single = {$single_plot}.response[200,length({$single_plot}.response)-1]

* the train
alter @gtrain[gain] = 1
alter @isingle[pulse] = [ 0 0 100n 1n 1n 9n 1 ]
save v(out) v(charge)
tran 0.5n $train_stop 0 0.5n
linearize v(out) v(charge)
let bunch_points = 660
let memory = 7
let quiet = mean(v(out)[160,199])
let bunches = $bunches
let peak_mv = vector(bunches)
let superposed_mv = vector(bunches)
let error_mv = vector(bunches)
let error_pct = vector(bunches)
let walk_mv = vector(bunches)
let charge_pc = vector(bunches)
let n = 0
while n < bunches
  let charge_pc[n] = v(charge)[200 + n*bunch_points + 10]
  let n = n + 1
end
let n = 0
while n < bunches
  let start = 200 + n*bunch_points
  let window = v(out)[start, start + bunch_points - 1] - quiet
  let sum = 0*window
  let m = 0
  while m < memory and m <= n
    let first = m*bunch_points
    let sum = sum + charge_pc[n - m]*single[first, first + bunch_points - 1]
    let m = m + 1
  end
  let peak_mv[n] = vecmax(window)*1e3
  let superposed_mv[n] = vecmax(sum)*1e3
  let error_mv[n] = peak_mv[n] - superposed_mv[n]
  let error_pct[n] = 100*error_mv[n]/superposed_mv[n]
  let walk_mv[n] = mean(v(out)[start - 10, start - 1] - quiet)*1e3
  let n = n + 1
end
let memory_tail_pct = 100*vecmax(abs(single[memory*bunch_points - 1, length(single) - 1]))/vecmax(single)
let worst_error_pct = vecmax(abs(error_pct))
let rms_error_pct = sqrt(mean(error_pct*error_pct))
let worst_walk_mv = vecmax(abs(walk_mv))
let rms_walk_mv = sqrt(mean(walk_mv*walk_mv))
print worst_error_pct rms_error_pct worst_walk_mv rms_walk_mv memory_tail_pct > summary.txt
print charge_pc peak_mv superposed_mv error_pct walk_mv > bunches.txt
set train_plot = $curplot
setplot const
let model_peak = {$train_plot}.peak_mv[0,9]
let model_walk = {$train_plot}.walk_mv[0,9]

* the first ten bunches on transistors, measured alike
load channel.raw
linearize v(out) v(charge)
let bunch_points = 660
let quiet = mean(v(out)[160,199])
let charge_pc = vector(10)
let channel_peak_mv = vector(10)
let channel_walk_mv = vector(10)
let model_peak_mv = model_peak
let model_walk_mv = model_walk
let n = 0
while n < 10
  let start = 200 + n*bunch_points
  let charge_pc[n] = v(charge)[start + 10]
  let channel_peak_mv[n] = vecmax(v(out)[start, start + bunch_points - 1] - quiet)*1e3
  let channel_walk_mv[n] = mean(v(out)[start - 10, start - 1] - quiet)*1e3
  let n = n + 1
end
let difference_pct = 100*(model_peak_mv/channel_peak_mv - 1)
let worst_difference_pct = vecmax(abs(difference_pct))
print worst_difference_pct >> summary.txt
if worst_difference_pct > 2
  echo "missed: a bunch of the ten differs from the transistors by more than the 2 % of model_peak" >> summary.txt
else
  echo "met: every bunch of the ten lies within the 2 % of model_peak of the transistors" >> summary.txt
end
print charge_pc model_peak_mv channel_peak_mv difference_pct model_walk_mv channel_walk_mv > transistors.txt
.endc
