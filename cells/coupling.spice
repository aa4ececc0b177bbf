.subckt coupling vss inp inn outp outn vcm

* input coupling, biased at the integrators' common mode; top plates on the input side
xc1 inp outp cap_cmim w=30u l=30u  ; 1.35 pF, about 1 dB lost into the gm_in gates and their wiring
xc2 inn outn cap_cmim w=30u l=30u  ; 1.35 pF, about 1 dB lost into the gm_in gates and their wiring
xr1 outp vcm vss rppd w=0.5u l=20u  ; 10 kohm, high-pass corner near 12 MHz
xr2 outn vcm vss rppd w=0.5u l=20u  ; 10 kohm, high-pass corner near 12 MHz
.ends coupling
