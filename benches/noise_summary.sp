* arbpulse noise summary by block
.include fixture.spice
.include ../ip/arbpulse.spice

.param cdet=100p

* KLU gives wrong noise. The awake operating point is found from gmin stepping at once, as in the noise bench.
.options sparse noopiter

* awake and idle, test mode
venable enable_in 0 {dvdd}
vprecharge precharge_in 0 0
vreset reset_in 0 0
vmode mode_in 0 0
vgain gain_in 0 0

* charge for the gain, centred at 105.5 ns
ifirst 0 in pulse(0 0 100n 1n 1n 9n 1) ac 1

* shot noise of the pad leakage, as in the noise bench
rshot in shot 1g
cshot shot 0 1
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg

xdut in out avdd 0 dvdd enable precharge reset reset mode gain arbpulse

.control
op
let logic_high = v(dvdd)
set logic_high = $&logic_high
let shot_ohms = 2*1.380649e-23*(v(temperature) + 273.15)/(1.602176634e-19*10n)
alter rshot = $&shot_ohms

foreach gain 0 1
  let level = $gain*$logic_high
  alter vgain dc = $&level
  alter @ifirst[pulse] = [ 0 1u 100n 1n 1n 9n 1 ]
  tran 0.1n 400n 0 0.5n
  meas tran base avg v(out) from=80n to=100n
  meas tran top max v(out) from=100n to=300n
  let volts_per_fc = (top - base)/10
  set volts_per_fc = $&volts_per_fc

  * One summary point over the whole band puts each source's integrated output noise into the totals
  * plot, the current plot after the analysis. benches/noise_summary.tcl reads the files.
  alter @ifirst[pulse] = [ 0 0 100n 1n 1n 9n 1 ]
  noise v(out) ifirst dec 20 1k 10g 1
  let enc_fc = onoise_total/$volts_per_fc
  if $gain = 0
    print all > noise_summary_low.txt
  else
    print all > noise_summary_high.txt
  end
end
.endc
