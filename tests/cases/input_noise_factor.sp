* the input transistor's form keeps the kit's hv PMOS channel noise near its long-channel value: 100 fingers of
* 10 um at 0.44 uA/um give 4kT gamma gm with gamma about 0.9 at 10 MHz, where 100 um fingers gave 1.4
* expect input_noise_factor 0.89 0.06
vsupply supply 0 3.3
vgate gate 0 dc 2.613 ac 1
vdrain drain 0 1.5
xinput drain gate supply supply sg13_hv_pmos w=10u l=0.45u ng=1 m=100 as=3.4p ad=3.4p ps=20.68u pd=20.68u
hsense sensed 0 vdrain 1
.control
ac lin 1 10meg 10meg
let transconductance = mag(i(vdrain))
set transconductance = $&transconductance
noise v(sensed) vgate lin 1 10meg 10meg
setplot noise1
let input_noise_factor = onoise_spectrum^2/(4*1.380649e-23*300.15*$transconductance)
print input_noise_factor
.endc
