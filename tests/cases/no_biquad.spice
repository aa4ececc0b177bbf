* a netlist without the biquad
.subckt gm_in vdd vss inp inn outp outn vcmfb vb_n vb_p en_b
.ends gm_in
