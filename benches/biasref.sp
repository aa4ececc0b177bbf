bias block tail reference over iref, and its supply current in power-down

vsupply vdd 0 {vdd}
vsupply_ref vdd_ref 0 {vdd}
iref vdd_ref iref 100u
vrange range_hi 0 {vdd}
* low for the operating point, high from 10 ns in the transient
vpd pd 0 pulse(0 {vdd} 10n 200p 200p 10u 20u)

xbias vdd 0 iref range_hi pd vcm vb_n vb_p vb_cm vb_sf vg_sf en_b pd_b bias

* gate loads of the filter and driver
xload1 0 vb_n 0 0 sg13_lv_nmos w=1000u l=0.5u ng=200
xload2 0 vb_cm 0 0 sg13_lv_nmos w=150u l=0.5u ng=30
xload3 0 vb_sf 0 0 sg13_lv_nmos w=320u l=0.5u ng=64
xload4 vdd vb_p vdd vdd sg13_lv_pmos w=400u l=0.5u ng=40
xload5 0 en_b 0 0 sg13_lv_nmos w=40u l=0.13u ng=8
xload6 0 vcm 0 0 sg13_lv_nmos w=20u l=0.3u ng=4

* one tail unit on vb_n, drain where the tails sit
vdrain_n drain_n 0 0.3
xunit_n drain_n vb_n 0 0 sg13_lv_nmos w=5u l=0.5u

.control
op
let iun = -i(vdrain_n)
let tail_ratio = iun/100u
let iun_ua = iun*1e6
let idd = -i(vsupply)*1e3
echo "i_unit_n_ua = $&iun_ua"
echo "tail_ratio = $&tail_ratio"
echo "vb_n = $&v(vb_n)"
echo "vb_p = $&v(vb_p)"
echo "iref_pin = $&v(iref)"
echo "idd_bias_ma = $&idd"

* power-down with the reference left on, so that it runs into the pin clamp
* The supply current is read from a transient, because a failed operating point falls back to one silently.
tran 1n 1u
meas tran idd_off avg i(vsupply) from=0.8u to=1u
meas tran iref_off avg v(iref) from=0.8u to=1u
meas tran vb_p_off find v(vb_p) at=1u
meas tran vb_n_off find v(vb_n) at=1u
let pd_idd_ua = -idd_off*1e6
let pd_iref_mv = iref_off*1e3
echo "pd_idd_ua = $&pd_idd_ua"
echo "pd_iref_mv = $&pd_iref_mv"
echo "pd_vb_p = $&vb_p_off"
echo "pd_vb_n = $&vb_n_off"
.endc

.end
