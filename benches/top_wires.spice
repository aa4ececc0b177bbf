* Wire loads of the top level for the benches that wire the drawn blocks through the schematic top. Every
* whole-filter bench includes them beside its instance xdut of kouri_track. The two node-A pairs and the gate
* pair take what the drawn top adds to them (its extraction less the blocks' own); the rest are estimates.
xwa1p xdut.a1p 0 cparasitic c=15.4f
xwa1n xdut.a1n 0 cparasitic c=13.8f
xwa2p xdut.a2p 0 cparasitic c=17.7f
xwa2n xdut.a2n 0 cparasitic c=16.4f
xwgp xdut.gin_p 0 cparasitic c=2.2f
xwgn xdut.gin_n 0 cparasitic c=2.2f
xwvcm xdut.vcm 0 cparasitic c=40f
xwvbn xdut.vb_n 0 cparasitic c=60f
xwvbc xdut.vb_cm 0 cparasitic c=40f
xwvbs xdut.vb_sf 0 cparasitic c=20f
xwvgs xdut.vg_sf 0 cparasitic c=20f
xwenb xdut.en_b 0 cparasitic c=60f
xwpdb xdut.pd_b 0 cparasitic c=40f
xwpd pd 0 cparasitic c=20f
xwc5 code5 0 cparasitic c=30f
xwc4 code4 0 cparasitic c=30f
xwc3 code3 0 cparasitic c=30f
xwc2 code2 0 cparasitic c=30f
xwc1 code1 0 cparasitic c=30f
xwc0 code0 0 cparasitic c=30f
