* arbpulse linearity bench
.include fixture.spice
.include ../ip/arbpulse.spice

.param cdet=100p

* asleep, physics mode at low gain
venable enable_in 0 0
vprecharge precharge_in 0 {dvdd}
vreset reset_in 0 {dvdd}
vmode mode_in 0 {dvdd}
vgain gain_in 0 0

* shower centred at 105.5 ns
ifirst 0 in pulse(0 0 100n 1n 1n 9n 1)

xdut in out avdd 0 dvdd enable precharge reset reset mode gain arbpulse

.include awake.spice

.control
save v(out)
setplot const
compose charges values 0.1e-12 0.25e-12 0.5e-12 1e-12 2e-12 3e-12 4e-12 5e-12 6e-12
let heights = charges*0
let point = 0
while point < length(charges)
  let amplitude = charges[point]/10n
  alter @ifirst[pulse] = [ 0 $&amplitude 100n 1n 1n 9n 1 ]
  tran 0.1n 300n 0 0.5n
  meas tran base avg v(out) from=80n to=100n
  meas tran top max v(out) from=100n to=300n
  let heights[point] = top - base
  let point = point + 1
end

* least-squares line, worst deviation over the 6 pC peak
setplot const
let charge_mean = mean(charges)
let height_mean = mean(heights)
let slope = mean((charges - charge_mean)*(heights - height_mean))/mean((charges - charge_mean)^2)
let deviation = abs(heights - height_mean - slope*(charges - charge_mean))
let nonlinearity_pct = vecmax(deviation)/heights[length(heights) - 1]*100
print nonlinearity_pct
.endc
