* a small filter for the noise split: the biquad flat as Magic extracts it, the other blocks as schematics

* biquad, extracted
.subckt biquad vdd vss inp inn outp outn vcm vb_n vb_cm en_b pd_b b5 b4 b3 b2 b1 b0
X0 outp vcmfb_a xgm4_xa_supply vdd sg13_lv_pmos w=12u l=0.5u
X1 xgm3_xb_supply vcmfb_b bn vdd sg13_lv_pmos w=12u l=0.5u
X2 xgm4_xa_supply vcmfb_a outn vdd sg13_lv_pmos w=12u l=0.5u
X3 outn bp xgm4_xa_source_p vss sg13_lv_nmos w=6u l=0.3u
X4 xgm4_xa_tail bp xgm4_xa_source_p vss sg13_lv_nmos w=6u l=0.3u
X5 vss xgm4_xa_gate_n xgm4_xa_tail vss sg13_lv_nmos w=6u l=0.5u
X6 xgm4_xa_nrl_tail outp outn vss sg13_lv_nmos w=1.2u l=1u
X7 xgm1_xb_tail inn xgm1_xb_source_p vss sg13_lv_nmos w=2u l=0.3u
X8 outp xcm_a_sense vss rppd l=27.2u w=1u
X9 xcm_a_s1 net_10_5_20_5 vss rppd l=25u w=0.5u
X10 net_10_5_20_5 net_12_5_20_5 vss rppd l=25u w=0.5u
X11 net_12_5_20_5 xcm_a_s2 vss rppd l=25u w=0.5u
X12 outp vcmfb_a cap_cmim l=14u w=14u
X13 outp net_30_1_40_2 cap_cmim l=9.75u w=9.75u
X14 net_30_1_40_2 xbank_a_s0 net_31_1_40_2 vss sg13_lv_nmos w=6.5u l=0.13u
X15 vdd xgm4_en_n xgm4_xb_supply vdd sg13_lv_pmos w=10u l=0.13u
X16 vss vss vss vss sg13_lv_nmos w=6u l=0.3u
C0 net_10_5_20_5 outp 1.2e-15
C1 net_30_1_40_2 xgm3_xa_tail 0.4e-15
Rfloat0 net_50_0_18_5 0 1e15
.ends biquad

* bias
.subckt bias vdd vss iref range_hi pd vcm vb_n vb_p vb_cm vb_sf vg_sf en_b pd_b
xm1 reference reference vss vss sg13_lv_nmos w=20u l=0.5u ng=4
.ends bias

* driver
.subckt driver vdd vss inp inn outp outn vg_sf vb_sf
xm3 outp vb_sf vss vss sg13_lv_nmos w=160u l=0.5u ng=32
.ends driver

.subckt kouri_track vdd vss in_p in_n out_p out_n iref range_hi pd code5 code4 code3 code2 code1 code0
xcin_p in_p gin_p cap_cmim w=30u l=30u
xrin_p gin_p vcm vss rppd w=0.5u l=20u
xbias vdd vss iref range_hi pd vcm vb_n vb_p vb_cm vb_sf vg_sf en_b pd_b bias
xbq1 vdd vss gin_p gin_n a1p a1n vcm vb_n vb_cm en_b pd_b code5 code4 code3 code2 code1 code0 biquad
xbq2 vdd vss a1p a1n a2p a2n vcm vb_n vb_cm en_b pd_b code5 code4 code3 code2 code1 code0 biquad
xdrv vdd vss a2p a2n out_p out_n vg_sf vb_sf driver
xwa1p a1p vss cparasitic c=20f
.ends kouri_track
