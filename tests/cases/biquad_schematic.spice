* a biquad as the schematic gives it: one level of cell instances
.subckt gm_in vdd vss inp inn outp outn vcmfb vb_n en_b
.ends gm_in
.subckt biquad vdd vss inp inn outp outn vcm vb_n vb_cm en_b pd_b b5 b4 b3 b2 b1 b0
xgm1 vdd vss inp inn outp outn vcmfb_a vb_n en_b gm_in
xgm3 vdd vss outp outn bp bn vcmfb_b vb_n en_b gm_cell
.ends biquad
