* a netlist without the biquad
.subckt gm_in vdd vss inp inn outp outn vcmfb vb_n en_b
.ends gm_in
