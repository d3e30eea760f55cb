* arbpulse passive shaping network with ideal amplifiers
* The kit's units of Cf, Rf, Cpz, Rpz, Ri, Rs, Cs, Rb and the MOS capacitance of the RC, sized as in
* ip/core.spice and ip/shaper.spice, around ideal amplifiers. The peak of each mode and gain here is the
* passive peak P, and the channel's own peak less P is its active delay. Sizes must follow the blocks.

* charge amplifier, follower and pole-zero network, physics mode
.subckt front_physics in drv reference
eamp drv 0 reference in 1e6
xcf in drv cap_cmim w=18.2u l=18.2u m=20
xrf drv in 0 rppd w=0.5u l=48.96u b=0
.ends

* test mode: one Cf unit, twenty Rf units
.subckt front_test in drv reference
eamp drv 0 reference in 1e6
xcf in drv cap_cmim w=18.2u l=18.2u
xrf1 drv rf1 0 rppd w=0.5u l=48.96u b=0
xrf2 rf1 rf2 0 rppd w=0.5u l=48.96u b=0
xrf3 rf2 rf3 0 rppd w=0.5u l=48.96u b=0
xrf4 rf3 rf4 0 rppd w=0.5u l=48.96u b=0
xrf5 rf4 rf5 0 rppd w=0.5u l=48.96u b=0
xrf6 rf5 rf6 0 rppd w=0.5u l=48.96u b=0
xrf7 rf6 rf7 0 rppd w=0.5u l=48.96u b=0
xrf8 rf7 rf8 0 rppd w=0.5u l=48.96u b=0
xrf9 rf8 rf9 0 rppd w=0.5u l=48.96u b=0
xrf10 rf9 rf10 0 rppd w=0.5u l=48.96u b=0
xrf11 rf10 rf11 0 rppd w=0.5u l=48.96u b=0
xrf12 rf11 rf12 0 rppd w=0.5u l=48.96u b=0
xrf13 rf12 rf13 0 rppd w=0.5u l=48.96u b=0
xrf14 rf13 rf14 0 rppd w=0.5u l=48.96u b=0
xrf15 rf14 rf15 0 rppd w=0.5u l=48.96u b=0
xrf16 rf15 rf16 0 rppd w=0.5u l=48.96u b=0
xrf17 rf16 rf17 0 rppd w=0.5u l=48.96u b=0
xrf18 rf17 rf18 0 rppd w=0.5u l=48.96u b=0
xrf19 rf18 rf19 0 rppd w=0.5u l=48.96u b=0
xrf20 rf19 in 0 rppd w=0.5u l=48.96u b=0
.ends

* shaper with its feedback of four or eight Rs units, and the output RC
* The amplifier is a transconductor of 10 GHz gain-bandwidth, because resistive feedback around an ideal
* voltage source with no pole does not settle. The baseline sits at 1.2 V, and the midpoint of the MOS
* capacitance at the supply, as in the channel.
.subckt shaper_low drv out
xrpz drv pz 0 rppd w=0.5u l=48.96u b=0
xcpz pz drv cap_cmim w=18.2u l=18.2u m=20
xri pz sum 0 rppd w=1u l=27.1u
gamp 0 amp_internal baseline sum 1
ramp amp_internal 0 10k
camp amp_internal 0 15.9p
eamp shaped 0 amp_internal 0 1
xrs1 shaped rs1 0 rppd w=1u l=21.4u
xrs2 rs1 rs2 0 rppd w=1u l=21.4u
xrs3 rs2 rs3 0 rppd w=1u l=21.4u
xrs4 rs3 sum 0 rppd w=1u l=21.4u
xcs sum shaped cap_cmim w=3.2u l=3.2u m=8
xrb shaped out 0 rppd w=1u l=30.1u b=0
xcmb_p mid out mid mid sg13_hv_pmos w=10u l=10u ng=1 m=16 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcmb_n 0 mid 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=16 as=3.4p ad=3.4p ps=20.68u pd=20.68u
rmid mid supply 100k
vbaseline baseline 0 1.2
vsupply supply 0 {vdd}
.ends

.subckt shaper_high drv out
xrpz drv pz 0 rppd w=0.5u l=48.96u b=0
xcpz pz drv cap_cmim w=18.2u l=18.2u m=20
xri pz sum 0 rppd w=1u l=27.1u
gamp 0 amp_internal baseline sum 1
ramp amp_internal 0 10k
camp amp_internal 0 15.9p
eamp shaped 0 amp_internal 0 1
xrs1 shaped rs1 0 rppd w=1u l=21.4u
xrs2 rs1 rs2 0 rppd w=1u l=21.4u
xrs3 rs2 rs3 0 rppd w=1u l=21.4u
xrs4 rs3 rs4 0 rppd w=1u l=21.4u
xrs5 rs4 rs5 0 rppd w=1u l=21.4u
xrs6 rs5 rs6 0 rppd w=1u l=21.4u
xrs7 rs6 rs7 0 rppd w=1u l=21.4u
xrs8 rs7 sum 0 rppd w=1u l=21.4u
xcs sum shaped cap_cmim w=3.2u l=3.2u m=4
xrb shaped out 0 rppd w=1u l=30.1u b=0
xcmb_p mid out mid mid sg13_hv_pmos w=10u l=10u ng=1 m=16 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcmb_n 0 mid 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=16 as=3.4p ad=3.4p ps=20.68u pd=20.68u
rmid mid supply 100k
vbaseline baseline 0 1.2
vsupply supply 0 {vdd}
.ends

* the pulse bench's charge, 10 ns centred at 105.5 ns, small enough to stay linear
vreference reference 0 1.2
iphysics_low reference physics_low_in pulse(0 1u 100n 1n 1n 9n 1)
iphysics_high reference physics_high_in pulse(0 1u 100n 1n 1n 9n 1)
itest_low reference test_low_in pulse(0 0.1u 100n 1n 1n 9n 1)
itest_high reference test_high_in pulse(0 0.1u 100n 1n 1n 9n 1)
xfront_physics_low physics_low_in physics_low_drv reference front_physics
xfront_physics_high physics_high_in physics_high_drv reference front_physics
xfront_test_low test_low_in test_low_drv reference front_test
xfront_test_high test_high_in test_high_drv reference front_test
xshaper_physics_low physics_low_drv physics_low_out shaper_low
xshaper_physics_high physics_high_drv physics_high_out shaper_high
xshaper_test_low test_low_drv test_low_out shaper_low
xshaper_test_high test_high_drv test_high_out shaper_high

.control
save v(physics_low_out) v(physics_high_out) v(test_low_out) v(test_high_out)
tran 0.02n 400n 0 0.05n
foreach case physics_low physics_high test_low test_high
  meas tran top_time max_at v({$case}_out) from=100n to=300n
  let passive_{$case}_ns = (top_time - 105.5n)*1e9
  print passive_{$case}_ns
end
.endc
