* power bench on the stand-in behind the board's 10 uF: its recharge through 0.1 ohm (about 1 mA 1.5 us into the
* sleep) must not be read as sleep current, so the figures are those of power_known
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
.param cdecouple=10u
