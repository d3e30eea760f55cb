* power bench on a stand-in that draws 5 nA asleep, less than the pad's 10 nA, which returns through its AVDD pin:
* the sleep current must still be the channel's own, in the bench's order of physics low, physics high, test low
* and test high (1, 1.1, 1.2 and 1.3 times)
* expect sleep_ua 0.005 0.0001
* expect sleep_ua 0.0055 0.0001
* expect sleep_ua 0.006 0.0001
* expect sleep_ua 0.0065 0.0001
.include standin_crrc.spice
.include ../../benches/power.sp
.param standin_sleep=5n
