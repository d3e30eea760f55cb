* power bench on the stand-in: 5 mA from 3.3 V awake and 2 uA asleep, scaled by 1.1 at high gain and 1.2 in test mode,
* in the bench's order of physics low, physics high, test low, test high
* expect active_mw 16.5 0.05
* expect active_mw 18.15 0.05
* expect active_mw 19.8 0.05
* expect active_mw 21.45 0.05
* expect sleep_ua 2 0.01
* expect sleep_ua 2.2 0.01
* expect sleep_ua 2.4 0.01
* expect sleep_ua 2.6 0.01
.include standin_crrc.spice
.include ../../benches/power.sp
