.subckt kouri_track vdd vss in_p in_n out_p out_n iref range_hi pd code5 code4 code3 code2 code1 code0

xcin vss in_p in_n gin_p gin_n vcm coupling

xbias vdd vss iref range_hi pd vcm vb_n vb_p vb_cm vb_sf vg_sf en_b pd_b bias

* two equal biquads, each with its own bank driven from the same code pins
xbq1 vdd vss gin_p gin_n a1p a1n vcm vb_n vb_cm en_b pd_b code5 code4 code3 code2 code1 code0 biquad
xbq2 vdd vss a1p a1n a2p a2n vcm vb_n vb_cm en_b pd_b code5 code4 code3 code2 code1 code0 biquad

xdrv vdd vss a2p a2n out_p out_n vg_sf vb_sf driver

.ends kouri_track
