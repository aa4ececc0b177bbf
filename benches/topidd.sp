kouri-track supply current after a supply and reference ramp, high range, code 32
.include $ROOT/cells/kouri_track.spice

.param ramp=1u

* supply, reference and pins ramp together
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iiref vdd iref pwl(0 0 {ramp} 100u)
vrange range_hi 0 pwl(0 0 {ramp} {vdd})
vcode5 code5 0 pwl(0 0 {ramp} {vdd})
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vpd pd 0 0

* 50 ohm source at rest and the mixer's load
rsrcp in_p 0 25
rsrcn in_n 0 25
xdut vdd 0 in_p in_n out_p out_n iref range_hi pd code5 code4 code3 code2 code1 code0 kouri_track
rmixer out_p out_n 1k
cmixer out_p out_n 1p

.options klu

.control
save i(vdd)
tran 2n 2.5u 0 5n
meas tran idd_mean avg i(vdd) from=2u to=2.2u
let idd_ma = -1e3 * idd_mean
print idd_ma
.endc
.end
