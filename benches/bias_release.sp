* arbpulse bias filter release bench
.include fixture.spice
.include ../ip/arbpulse.spice

.param cdet=100p
.param enable_time=100n precharge_time=475n release_time=575n

* asleep, then ENABLE, PRECHARGE open 0.375 us and RESET open 0.475 us after it, test mode at low gain
venable enable_in 0 pwl(0 0 {enable_time} 0 {enable_time+1n} {dvdd})
vprecharge precharge_in 0 pwl(0 {dvdd} {precharge_time} {dvdd} {precharge_time+1n} 0)
vreset reset_in 0 pwl(0 {dvdd} {release_time} {dvdd} {release_time+1n} 0)
vmode mode_in 0 0
vgain gain_in 0 0

xdut in out avdd 0 dvdd enable precharge reset reset mode gain arbpulse

.control
save v(enable) v(reset) v(xdut.xchannel.vref)
save v(xdut.xchannel.xbias.pdrive) v(xdut.xchannel.xbias.pfiltered)
save v(xdut.xchannel.xbias.ndrive) v(xdut.xchannel.xbias.nfiltered)
save @n.xdut.xchannel.xbias.xmccore.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xmcshaper.nsg13_hv_pmos[ids]
save @n.xdut.xchannel.xbias.xmcbuffer.nsg13_hv_pmos[ids]
tran 0.5n 1.2u 0 1n

meas tran enabled when v(enable)=0.5 rise=1
meas tran released when v(reset)=0.5 fall=1
let before_from = released - 30n
let before_to = released - 5n
let after_from = released + 100n
let after_to = released + 150n
let settle_limit = enabled + 0.3u

* each filtered node: its step when RESET opens, and where it stands against its driver afterwards
foreach side p n
  let filtered = v(xdut.xchannel.xbias.{$side}filtered)
  let source = v(xdut.xchannel.xbias.{$side}drive)
  meas tran before avg filtered from=$&before_from to=$&before_to
  meas tran after avg filtered from=$&after_from to=$&after_to
  meas tran source_after avg source from=$&after_from to=$&after_to
  meas tran at_limit find filtered at=$&settle_limit
  let {$side}filtered_step_mv = (after - before)*1e3
  let {$side}filtered_offset_mv = (after - source_after)*1e3
  let {$side}filtered_early_mv = (at_limit - before)*1e3
  print {$side}filtered_step_mv {$side}filtered_offset_mv {$side}filtered_early_mv
end

* the bias outputs within 1 % of their level at release, counted from ENABLE
let vref_level = v(xdut.xchannel.vref)
let core_current = @n.xdut.xchannel.xbias.xmccore.nsg13_hv_pmos[ids]
let shaper_current = @n.xdut.xchannel.xbias.xmcshaper.nsg13_hv_pmos[ids]
let buffer_current = @n.xdut.xchannel.xbias.xmcbuffer.nsg13_hv_pmos[ids]
let latest = 0
foreach output vref_level core_current shaper_current buffer_current
  meas tran level avg $output from=$&before_from to=$&before_to
  let error = abs($output/level - 1)
  meas tran inside when error=0.01 cross=last from=$&enabled to=$&before_to
  if inside > latest
    let latest = inside
  end
end
let settled_ns = (latest - enabled)*1e9
print settled_ns
.endc
