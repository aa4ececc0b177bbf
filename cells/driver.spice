.subckt driver vdd vss inp inn outp outn vg_sf vb_sf

* coupling
* Drawn in layout/driver.tcl, whose extraction holds the wiring, so no estimated wire load stays here. The bottom
* plate alone puts about 36 fF on each gate.
xc1 inp gate_p cap_cmim w=62u l=62u  ; 5.8 pF, 3% loss into the gate once drawn, bottom plate on the gate
xc2 inn gate_n cap_cmim w=62u l=62u  ; 5.8 pF, 3% loss into the gate once drawn, bottom plate on the gate
xr1 gate_p vg_sf vss rppd w=0.5u l=38u  ; 20 kohm, corner near 1.4 MHz
xr2 gate_n vg_sf vss rppd w=0.5u l=38u  ; 20 kohm, corner near 1.4 MHz

* followers
* The width is set by the input capacitance, which sits mid-way in gm_in's spread over the corners. The gain at
* 400 MHz therefore comes from current, and a channel longer than the minimum loses more gm than it saves in gds.
xm1 vdd gate_p outp vss sg13_lv_nmos w=190u l=0.13u ng=19  ; 10u fingers at 50 uA, as the replica in bias
xm2 vdd gate_n outn vss sg13_lv_nmos w=190u l=0.13u ng=19  ; 10u fingers at 50 uA, as the replica in bias

* sinks
xm3 outp vb_sf vss vss sg13_lv_nmos w=190u l=0.5u ng=38  ; 38 units, 0.95 mA, two a follower finger
xm4 outn vb_sf vss vss sg13_lv_nmos w=190u l=0.5u ng=38  ; 38 units, 0.95 mA, two a follower finger

.ends driver
