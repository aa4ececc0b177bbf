bias operating point

vsupply vdd 0 {vdd}
iref vdd iref 100u
vrange range_hi 0 {vdd}

xbias vdd 0 iref range_hi 0 vcm vb_n vb_p vb_cm vb_sf vg_sf en_b pd_b bias

* gate loads of the filter and driver
xload1 0 vb_n 0 0 sg13_lv_nmos w=1000u l=0.5u ng=200
xload2 0 vb_cm 0 0 sg13_lv_nmos w=150u l=0.5u ng=30
xload3 0 vb_sf 0 0 sg13_lv_nmos w=320u l=0.5u ng=64
xload4 vdd vb_p vdd vdd sg13_lv_pmos w=400u l=0.5u ng=40
xload5 0 en_b 0 0 sg13_lv_nmos w=40u l=0.13u ng=8
xload6 0 vcm 0 0 sg13_lv_nmos w=20u l=0.3u ng=4

* unit mirrors, supplied apart from the block, drains where tails and loads sit
vprobe vprobe 0 {vdd}
vdrain_n drain_n 0 0.3
vdrain_p drain_p 0 {vdd-0.5}
xunit_n drain_n vb_n 0 0 sg13_lv_nmos w=5u l=0.5u
xunit_p drain_p vb_p vprobe vprobe sg13_lv_pmos w=10u l=0.5u

.control
op
let idd = -i(vsupply)*1e3
let iun = -i(vdrain_n)*1e6
let iup = i(vdrain_p)*1e6
let vtail = v(xbias.tail)
let vfollower = v(xbias.follower)
echo "vcm = $&v(vcm)"
echo "vb_n = $&v(vb_n)"
echo "vb_p = $&v(vb_p)"
echo "vb_cm = $&v(vb_cm)"
echo "vb_sf = $&v(vb_sf)"
echo "vg_sf = $&v(vg_sf)"
echo "en_b_hi = $&v(en_b)"
echo "replica_tail = $&vtail"
echo "replica_follower = $&vfollower"
echo "iref_pin = $&v(iref)"
echo "idd_bias_ma = $&idd"
echo "i_unit_n_ua = $&iun"
echo "i_unit_p_ua = $&iup"

alter vrange dc=0
op
let idd_lo = -i(vsupply)*1e3
echo "vcm_lo = $&v(vcm)"
echo "vb_n_lo = $&v(vb_n)"
echo "vb_p_lo = $&v(vb_p)"
echo "vb_cm_lo = $&v(vb_cm)"
echo "vb_sf_lo = $&v(vb_sf)"
echo "vg_sf_lo = $&v(vg_sf)"
echo "en_b_lo = $&v(en_b)"
echo "idd_bias_lo_ma = $&idd_lo"
.endc

.end
