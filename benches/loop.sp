* arbpulse loop bench
.include fixture.spice
.include ../ip/arbpulse.spice

.param cdet=100p

* The sparse solver is used, as in the other benches. KLU, taken up when the sparse solver lost an operating
* point at ss_cold in an earlier channel, lost the enabled step at ss_cold on 20 and 100 pF pads with the drawn
* core, and a gmin of 1e-10 S with KLU lost every step at tt. The sparse solver gave the same margins to
* 0.01 degree at the nine corner and pad points with no failed step.

* asleep, test mode at low gain
venable enable_in 0 0
vprecharge precharge_in 0 {dvdd}
vreset reset_in 0 {dvdd}
vmode mode_in 0 0
vgain gain_in 0 0

xdut in fb vg sum out fbk avdd 0 dvdd enable precharge reset reset mode gain arbpulse_open

* Tian's probes, amplifier side first
vprobe_core in fb dc 0 ac 0
iprobe_core 0 in dc 0 ac 0
vprobe_shaper vg sum dc 0 ac 0
iprobe_shaper 0 vg dc 0 ac 0
vprobe_buffer fbk out dc 0 ac 0
iprobe_buffer 0 fbk dc 0 ac 0

.include awake.spice

.control
setplot const
* cases 4 to 7 run the shaper's loop at both gains with RESET open and then closed, as it runs from ENABLE
* to clock 20 of every wake-up; shaper_pm_deg is printed for each, so the row judges the worst of the four
compose case_loop values 0 0 0 0 1 1 1 1 2
compose case_physics values 0 1 0 1 1 1 1 1 1
compose case_high values 0 0 0 0 0 1 0 1 0
compose case_reset values 0 0 1 1 0 0 1 1 0
let case = 0
while case < 9
  let level = case_physics[case]*$logic_high
  alter vmode dc = $&level
  let level = case_high[case]*$logic_high
  alter vgain dc = $&level
  let level = case_reset[case]*$logic_high
  alter vreset dc = $&level
  let loop = case_loop[case]
  if loop = 0
    set probe = core
    set amplifier_node = in
    set feedback_node = fb
  end
  if loop = 1
    set probe = shaper
    set amplifier_node = vg
    set feedback_node = sum
  end
  if loop = 2
    set probe = buffer
    set amplifier_node = fbk
    set feedback_node = out
  end

  * voltage injection
  alter @vprobe_{$probe}[acmag] = 1
  ac dec 20 1 10g
  let ratio = -v($feedback_node)/v($amplifier_node)
  set voltage_plot = $curplot

  * current injection
  alter @vprobe_{$probe}[acmag] = 0
  alter @iprobe_{$probe}[acmag] = 1
  ac dec 20 1 10g
  let current = i(vprobe_$probe)
  let ratio_current = current/(1 - current)
  let ratio_voltage = {$voltage_plot}.ratio
  let loop_gain = (ratio_voltage*ratio_current - 1)/(ratio_voltage + ratio_current + 2)
  alter @iprobe_{$probe}[acmag] = 0

  let loop_magnitude = mag(loop_gain)
  let loop_phase = cph(loop_gain)*180/pi
  let loop_db = db(loop_gain)
  meas ac unity when loop_magnitude=1 fall=last
  meas ac unity_phase find loop_phase at=unity
  let margin = 180 + unity_phase

  if case = 0
    meas ac low_db find loop_db at=1
    let preamp_test_pm_deg = margin
    let preamp_gain_db = low_db
    print preamp_test_pm_deg preamp_gain_db
  end
  if case = 1
    let preamp_physics_pm_deg = margin
    print preamp_physics_pm_deg
  end
  if case = 2
    let preamp_reset_test_pm_deg = margin
    print preamp_reset_test_pm_deg
  end
  if case = 3
    let preamp_reset_physics_pm_deg = margin
    print preamp_reset_physics_pm_deg
  end
  if loop = 1
    let shaper_pm_deg = margin
    print shaper_pm_deg
    if case > 5
      let shaper_reset_pm_deg = margin
      print shaper_reset_pm_deg
    end
  end
  if case = 8
    let buffer_pm_deg = margin
    print buffer_pm_deg
  end
  let case = case + 1
end
.endc
