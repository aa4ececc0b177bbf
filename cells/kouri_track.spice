.subckt kouri_track vdd vss in_p in_n out_p out_n iref range_hi pd code5 code4 code3 code2 code1 code0

xcin vss in_p in_n gin_p gin_n vcm coupling

xbias vdd vss iref range_hi pd vcm vb_n vb_p vb_cm vb_sf vg_sf en_b pd_b bias

* two equal biquads, each with its own bank driven from the same code pins
xbq1 vdd vss gin_p gin_n a1p a1n vcm vb_n vb_cm en_b pd_b code5 code4 code3 code2 code1 code0 biquad
xbq2 vdd vss a1p a1n a2p a2n vcm vb_n vb_cm en_b pd_b code5 code4 code3 code2 code1 code0 biquad

xdrv vdd vss a2p a2n out_p out_n vg_sf vb_sf driver

* estimated wire loads until the layout exists
xwa1p a1p vss cparasitic c=20f
xwa1n a1n vss cparasitic c=20f
xwa2p a2p vss cparasitic c=20f
xwa2n a2n vss cparasitic c=20f
xwvcm vcm vss cparasitic c=40f
xwvbn vb_n vss cparasitic c=60f
xwvbc vb_cm vss cparasitic c=40f
xwvbs vb_sf vss cparasitic c=20f
xwvgs vg_sf vss cparasitic c=20f
xwenb en_b vss cparasitic c=60f
xwpdb pd_b vss cparasitic c=40f
xwpd pd vss cparasitic c=20f
xwc5 code5 vss cparasitic c=30f
xwc4 code4 vss cparasitic c=30f
xwc3 code3 vss cparasitic c=30f
xwc2 code2 vss cparasitic c=30f
xwc1 code1 vss cparasitic c=30f
xwc0 code0 vss cparasitic c=30f
.ends kouri_track
