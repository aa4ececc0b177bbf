.subckt biquad vdd vss inp inn outp outn vcm vb_n vb_cm en_b pd_b b5 b4 b3 b2 b1 b0
* node A is outp/outn, node B is bp/bn

* input and resonator
xgm1 vdd vss inp inn outp outn vcmfb_a vb_n en_b gm_in
xgm3 vdd vss outp outn bp bn vcmfb_b vb_n en_b gm_cell
xgm4 vdd vss bn bp outp outn vcmfb_a vb_n en_b gm_cell  ; inputs crossed, so the loop is a resonator

* common mode
xcm_a vdd vss outp outn vcm vcmfb_a vb_cm en_b pd_b cmfb
xcm_b vdd vss bp bn vcm vcmfb_b vb_cm en_b pd_b cmfb

* tuning
xbank_a vdd vss outp outn b5 b4 b3 b2 b1 b0 cap_bank
xbank_b vdd vss bp bn b5 b4 b3 b2 b1 b0 cap_bank
.ends biquad
