* arbpulse start-up bench
.include fixture.spice
.include ../ip/arbpulse.spice

.param cdet=100p
.param enable_delay=100n

* asleep, then ENABLE at 100 ns with precharge and reset still closed, as at a wake
venable enable_in 0 pwl(0 0 {enable_delay} 0 {enable_delay+1n} {dvdd})
vprecharge precharge_in 0 {dvdd}
vreset reset_in 0 {dvdd}
vmode mode_in 0 {dvdd}
vgain gain_in 0 0

xdut in out avdd 0 dvdd enable precharge reset reset mode gain arbpulse

.control

* 0: ENABLE rises, 1: the supply ramps
foreach run 0 1
  if $run = 1
    * supply ramp from 0 V to vdd in 1 us, ENABLE high from the start
    alterparam supply_start = 0
    alterparam supply_ramp = 1u
    alterparam enable_delay = 0
  end
  reset

  * the bias outputs: the currents of the three output cascodes and VREF; a reset forgets device saves
  save v(enable) v(avdd) v(xdut.xchannel.vref) @n.xdut.xchannel.xbias.xmccore.nsg13_hv_pmos[ids]
  save @n.xdut.xchannel.xbias.xmcshaper.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xmcbuffer.nsg13_hv_pmos[ids]
  save v(xdut.xchannel.xcore.pcin) v(xdut.xchannel.xcore.nsink) v(xdut.xchannel.xcore.ncasc)
  save v(xdut.xchannel.xcore.pgate) v(xdut.xchannel.xcore.pcasc)
  tran 1n 3u 0 2n
  if $run = 0
    meas tran start_time when v(enable)=0.5 rise=1
    set start_time = $&start_time
  else
    * counted from the start of the ramp
    set start_time = 0
  end
  let vref_level = v(xdut.xchannel.vref)
  let core_current = @n.xdut.xchannel.xbias.xmccore.nsg13_hv_pmos[ids]
  let shaper_current = @n.xdut.xchannel.xbias.xmcshaper.nsg13_hv_pmos[ids]
  let buffer_current = @n.xdut.xchannel.xbias.xmcbuffer.nsg13_hv_pmos[ids]

  * the core's own bias gates, each against its source rail
  let input_cascode_gate = v(avdd) - v(xdut.xchannel.xcore.pcin)
  let sink_gate = v(xdut.xchannel.xcore.nsink)
  let fold_cascode_gate = v(xdut.xchannel.xcore.ncasc)
  let load_gate = v(avdd) - v(xdut.xchannel.xcore.pgate)
  let load_cascode_gate = v(avdd) - v(xdut.xchannel.xcore.pcasc)

  let latest = 0
  foreach output vref_level core_current shaper_current buffer_current input_cascode_gate sink_gate fold_cascode_gate load_gate load_cascode_gate
    meas tran settled avg $output from=2.8u to=3u
    let error = abs($output/settled - 1)
    let inside = -1
    meas tran inside when error=0.01 cross=last from=$start_time to=3u
    if inside < 0
      echo "Error: $output never came within 1 % of its settled value"
    end
    if inside > latest
      let latest = inside
    end
  end
  if $run = 0
    let start_ns = (latest - $start_time)*1e9
    print start_ns
  else
    let ramp_start_ns = (latest - $start_time)*1e9
    print ramp_start_ns
  end
end
.endc
