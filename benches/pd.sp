kouri-track power-down and wake-up, with range and code changed while off
.include $ROOT/cells/kouri_track.spice

* Three power-downs, each followed by a wake-up: high range at code 32, then high range at code 0, then low range
* at code 63. The range and code move while pd is high, and the first power-down starts from the operating point.
.param edge=200p
.param t1=1u t2=3.5u t3=18.5u t4=21u t5=26u t_end=28.5u

vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd}
+ {t5} {vdd} {t5+edge} 0)
vrange range_hi 0 pwl(0 {vdd} {t4+0.3u} {vdd} {t4+0.3u+edge} 0)
vcode5 code5 0 pwl(0 {vdd} {t2+0.3u} {vdd} {t2+0.3u+edge} 0 {t4+0.3u} 0 {t4+0.3u+edge} {vdd})
vcode4 code4 0 pwl(0 0 {t4+0.3u} 0 {t4+0.3u+edge} {vdd})
vcode3 code3 0 pwl(0 0 {t4+0.3u} 0 {t4+0.3u+edge} {vdd})
vcode2 code2 0 pwl(0 0 {t4+0.3u} 0 {t4+0.3u+edge} {vdd})
vcode1 code1 0 pwl(0 0 {t4+0.3u} 0 {t4+0.3u+edge} {vdd})
vcode0 code0 0 pwl(0 0 {t4+0.3u} 0 {t4+0.3u+edge} {vdd})

* reference through a pmos mirror from vdd
* The reference goes off 20 ns before pd rises and comes back 10 ns after it falls, as the pin table asks, and
* every microamp it carries is drawn from vdd.
iset refg 0 pwl(0 0 {t1+10n} 0 {t1+20n} 100u {t2-20n} 100u {t2-10n} 0 {t3+10n} 0 {t3+20n} 100u {t4-20n} 100u
+ {t4-10n} 0 {t5+10n} 0 {t5+20n} 100u)
xmirror_d refg refg vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xmirror_o feed refg vdd vdd sg13_lv_pmos w=20u l=1u ng=4
vref feed iref 0

* source, with a differential kick at each wake-up so that a latch shows
vsrcp srcp 0 pwl(0 0 {t1+20n} 0 {t1+21n} 0.1 {t1+31n} 0.1 {t1+32n} 0 {t3+20n} 0 {t3+21n} 0.1 {t3+31n} 0.1
+ {t3+32n} 0 {t5+20n} 0 {t5+21n} 0.1 {t5+31n} 0.1 {t5+32n} 0)
esrcn srcn 0 srcp 0 -1
rsrcp srcp in_p 25
rsrcn srcn in_n 25

xdut vdd 0 in_p in_n out_p out_n iref range_hi pd code5 code4 code3 code2 code1 code0 kouri_track
.include $ROOT/benches/top_wires.spice
rmixer out_p out_n 1k
cmixer out_p out_n 1p

.options klu

.control
save i(vdd) i(vref) v(vdd) v(iref) v(xdut.vcm) v(xdut.a1p) v(xdut.a1n) v(xdut.xbq1.bp) v(xdut.xbq1.bn) v(xdut.a2p) v(xdut.a2n)
+ v(xdut.xbq2.bp) v(xdut.xbq2.bn)
tran 10n 28.5u 0 10n

* supply and reference current while off, the last half microsecond of each power-down
* After a power-down the loads, nearly off, charge the integrator nodes and banks towards vdd, which takes
* microseconds at ff and 85 C, and the off plates of a code changed while off take longer still, so the
* second power-down lasts 15 us.
meas tran idd_off1 avg i(vdd) from=0.5u to=0.98u
meas tran idd_off2 avg i(vdd) from=18u to=18.48u
meas tran idd_off3 avg i(vdd) from=25.5u to=25.98u
meas tran iref_off1 avg i(vref) from=0.5u to=0.98u
meas tran iref_off2 avg i(vref) from=18u to=18.48u
meas tran iref_off3 avg i(vref) from=25.5u to=25.98u
let pd_idd_ua = -1e6 * idd_off1
if -1e6 * idd_off2 > pd_idd_ua
  let pd_idd_ua = -1e6 * idd_off2
end
if -1e6 * idd_off3 > pd_idd_ua
  let pd_idd_ua = -1e6 * idd_off3
end
let pd_iref_ua = 1e6 * abs(iref_off1)
if 1e6 * abs(iref_off2) > pd_iref_ua
  let pd_iref_ua = 1e6 * abs(iref_off2)
end
if 1e6 * abs(iref_off3) > pd_iref_ua
  let pd_iref_ua = 1e6 * abs(iref_off3)
end

* supply current once awake, the last 200 ns before each power-down and at the end
meas tran idd_on1 avg i(vdd) from=3.2u to=3.4u
meas tran idd_on2 avg i(vdd) from=20.7u to=20.9u
meas tran idd_on3 avg i(vdd) from=28.2u to=28.4u
let on_idd_ma = -1e3 * idd_on1
if -1e3 * idd_on2 > on_idd_ma
  let on_idd_ma = -1e3 * idd_on2
end
if -1e3 * idd_on3 > on_idd_ma
  let on_idd_ma = -1e3 * idd_on3
end

* iref pin against the rails while pd is high, in mV outside 0 to vdd
* Once pd has fallen the clamp lets go, and the reference's own gate swing may pull the pin a millivolt below vss
* before its current arrives, so that stretch is printed apart.
meas tran iref_low1 min v(iref) from=0 to=1u
meas tran iref_low2 min v(iref) from=3.5u to=18.5u
meas tran iref_low3 min v(iref) from=21u to=26u
meas tran iref_high1 max v(iref) from=0 to=1u
meas tran iref_high2 max v(iref) from=3.5u to=18.5u
meas tran iref_high3 max v(iref) from=21u to=26u
let iref_low_v = iref_low1
let iref_high_v = iref_high1
if iref_low2 < iref_low_v
  let iref_low_v = iref_low2
end
if iref_low3 < iref_low_v
  let iref_low_v = iref_low3
end
if iref_high2 > iref_high_v
  let iref_high_v = iref_high2
end
if iref_high3 > iref_high_v
  let iref_high_v = iref_high3
end
let supply = vecmax(v(vdd))
let iref_out_mv = 0
if -1e3 * iref_low_v > iref_out_mv
  let iref_out_mv = -1e3 * iref_low_v
end
if 1e3 * (iref_high_v - supply) > iref_out_mv
  let iref_out_mv = 1e3 * (iref_high_v - supply)
end
let iref_awake_low_mv = 1e3 * vecmin(v(iref))

* integrator nodes about vcm, and vcm about its level at the end of each wake-up
let vcm = v(xdut.vcm)
let a1_cm = (v(xdut.a1p) + v(xdut.a1n)) / 2 - v(xdut.vcm)
let a1_dm = v(xdut.a1p) - v(xdut.a1n)
let b1_cm = (v(xdut.xbq1.bp) + v(xdut.xbq1.bn)) / 2 - v(xdut.vcm)
let b1_dm = v(xdut.xbq1.bp) - v(xdut.xbq1.bn)
let a2_cm = (v(xdut.a2p) + v(xdut.a2n)) / 2 - v(xdut.vcm)
let a2_dm = v(xdut.a2p) - v(xdut.a2n)
let b2_cm = (v(xdut.xbq2.bp) + v(xdut.xbq2.bn)) / 2 - v(xdut.vcm)
let b2_dm = v(xdut.xbq2.bp) - v(xdut.xbq2.bn)

* wake-up
* The last time in each awake stretch that any node stands more than 20 mV off. A node still off at the end of
* a stretch reads as waking there, half a microsecond past the row. Each stretch ends before the reference goes.
let wake_us = 0
let wake = 0
while wake < 3
  if wake = 0
    let from = 1u
    let to = 3.47u
  end
  if wake = 1
    let from = 18.5u
    let to = 20.97u
  end
  if wake = 2
    let from = 26u
    let to = 28.49u
  end
  meas tran vcm_final find vcm at=$&to
  let inside = (time ge from) and (time le to)
  let vcm_off = vcm - vcm_final
  let last = from
  foreach vector vcm_off a1_cm a1_dm b1_cm b1_dm a2_cm a2_dm b2_cm b2_dm
    let out = vecmax(time * inside * (abs($vector) gt 0.02))
    if out > last
      let last = out
    end
  end
  if (last - from) * 1e6 > wake_us
    let wake_us = (last - from) * 1e6
  end
  let wake = wake + 1
end

print pd_idd_ua pd_iref_ua on_idd_ma iref_low_v iref_high_v iref_out_mv iref_awake_low_mv wake_us
.endc
.end
