* biquad, extracted flat
.subckt biquad vdd vss inp inn outp outn vcm vb_n vb_cm en_b pd_b b5 b4 b3 b2 b1 b0
X0 vss vss cap_cmim l=8.72u w=8.72u
X1 xgm1_xb_source_p inp xgm1_xb_tail vss sg13_lv_nmos w=1.67u l=0.3u
C0 outp vss 1.2e-15
.ends
