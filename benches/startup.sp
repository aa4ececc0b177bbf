kouri-track start-up after a supply and reference ramp, high range
.include $ROOT/cells/kouri_track.spice

.param ramp=1u b5=1 b4=0 b3=0 b2=0 b1=0 b0=0

* supply, reference and pins ramp together
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iiref vdd iref pwl(0 0 {ramp} 100u)
vrange range_hi 0 pwl(0 0 {ramp} {vdd})
vcode5 code5 0 pwl(0 0 {ramp} {b5*vdd})
vcode4 code4 0 pwl(0 0 {ramp} {b4*vdd})
vcode3 code3 0 pwl(0 0 {ramp} {b3*vdd})
vcode2 code2 0 pwl(0 0 {ramp} {b2*vdd})
vcode1 code1 0 pwl(0 0 {ramp} {b1*vdd})
vcode0 code0 0 pwl(0 0 {ramp} {b0*vdd})

* source
* A symmetric circuit cannot show a differential latch, so the source kicks the input by 200 mV at the end
* of the ramp.
vsrcp srcp 0 pulse(0 0.1 {ramp} 1n 1n 10n 1)
vsrcn srcn 0 pulse(0 -0.1 {ramp} 1n 1n 10n 1)
rsrcp srcp in_p 25
rsrcn srcn in_n 25

vpd pd 0 0
xdut vdd 0 in_p in_n out_p out_n iref range_hi pd code5 code4 code3 code2 code1 code0 kouri_track
.include $ROOT/benches/top_wires.spice
rmixer out_p out_n 1k
cmixer out_p out_n 1p

.options klu

.control
save v(xdut.vcm) v(xdut.a1p) v(xdut.a1n) v(xdut.xbq1.bp) v(xdut.xbq1.bn) v(xdut.a2p) v(xdut.a2n) v(xdut.xbq2.bp) v(xdut.xbq2.bn)

* Three ramps: 1 us at code 32 from the operating point with every source at zero, then 20 ns at codes 0
* and 63 from every node at zero. Each record runs 2 us past the 2 us that the row allows, so a slow
* oscillation or a latch never reads as settled.
let run = 0
while run < 3
  if run = 0
    let ramp_end = 1u
    let stop = 3.5u
    tran 2n 3.5u 0 5n
  end
  if run = 1
    alterparam ramp=20n
    alterparam b5=0
    reset
    let ramp_end = 20n
    let stop = 4.02u
    tran 2n 4.02u 0 5n uic
  end
  if run = 2
    alterparam b5=1
    alterparam b4=1
    alterparam b3=1
    alterparam b2=1
    alterparam b1=1
    alterparam b0=1
    reset
    let ramp_end = 20n
    let stop = 4.02u
    tran 2n 4.02u 0 5n uic
  end

  * integrator nodes about vcm
  let a1_cm = (v(xdut.a1p) + v(xdut.a1n)) / 2 - v(xdut.vcm)
  let a1_dm = v(xdut.a1p) - v(xdut.a1n)
  let b1_cm = (v(xdut.xbq1.bp) + v(xdut.xbq1.bn)) / 2 - v(xdut.vcm)
  let b1_dm = v(xdut.xbq1.bp) - v(xdut.xbq1.bn)
  let a2_cm = (v(xdut.a2p) + v(xdut.a2n)) / 2 - v(xdut.vcm)
  let a2_dm = v(xdut.a2p) - v(xdut.a2n)
  let b2_cm = (v(xdut.xbq2.bp) + v(xdut.xbq2.bn)) / 2 - v(xdut.vcm)
  let b2_dm = v(xdut.xbq2.bp) - v(xdut.xbq2.bn)

  * settling
  * The last time any node stands more than 20 mV off. A node still off at the end of the record reads as
  * settling there, past the row.
  let last = 0
  foreach vector a1_cm a1_dm b1_cm b1_dm a2_cm a2_dm b2_cm b2_dm
    let out = vecmax(time * (abs($vector) gt 0.02))
    if out > last
      let last = out
    end
  end
  let settle_us = 0
  if last > ramp_end
    let settle_us = (last - ramp_end) * 1e6
  end
  let record_us = (stop - ramp_end) * 1e6
  print settle_us record_us

  destroy all
  setplot const
  let run = run + 1
end
.endc
.end
