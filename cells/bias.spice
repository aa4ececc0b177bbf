.subckt bias vdd vss iref range_hi pd vcm vb_n vb_p vb_cm vb_sf vg_sf en_b pd_b

* reference
* The stacked diode lifts iref by one vgs and cascodes the feed of vb_p, because a bare unit at vb_p
* carries 16% too much at L=0.5u.
xm1 reference reference vss vss sg13_lv_nmos w=20u l=0.5u ng=4  ; four units, 100 uA from the testbench
xm2 iref iref reference vss sg13_lv_nmos w=40u l=0.5u ng=8  ; cascode diode at half density
xm3 feed reference vss vss sg13_lv_nmos w=5u l=0.5u  ; one unit into the pmos diode
xm4 vb_p iref feed vss sg13_lv_nmos w=10u l=0.5u ng=2  ; cascode, a quarter of xm2

* pmos mirror
xm5 vb_p vb_p vdd vdd sg13_lv_pmos w=10u l=0.5u  ; unit pmos reference
xm6 vb_n vb_p vdd vdd sg13_lv_pmos w=10u l=0.5u  ; unit
xm7 vb_cm vb_p vdd vdd sg13_lv_pmos w=10u l=0.5u  ; unit
xm8 vb_sf vb_p vdd vdd sg13_lv_pmos w=10u l=0.5u  ; unit
xm9 vcm vb_p vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2  ; two units for the replica
xm10 vg_sf vb_p vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2  ; two units for the follower replica

* nmos references
xm11 vb_n vb_n vss vss sg13_lv_nmos w=5u l=0.5u  ; unit
xm12 vb_cm vb_cm vss vss sg13_lv_nmos w=5u l=0.5u  ; unit
xm13 vb_sf vb_sf vss vss sg13_lv_nmos w=5u l=0.5u  ; unit

* vcm replica
xm14 vcm vcm source vss sg13_lv_nmos w=10u l=0.3u ng=2  ; pair device at one fifth, same fingers
xm15 source vcm tail vss sg13_lv_nmos w=8u l=0.3u ng=2  ; degeneration device at one fifth
xm16 source vcm tail vss sg13_lv_nmos w=8u l=0.3u ng=2  ; degeneration device at one fifth
xr1 tail vss vss rppd w=2u l=27u  ; tail headroom near 0.175 V at 50 uA

* follower replica
xm17 vg_sf vg_sf follower vss sg13_lv_nmos w=10u l=0.13u  ; one follower finger at its current density
xr2 follower vss vss rppd w=2u l=43u  ; sink drain near 0.28 V at 50 uA

* range buffer
xm18 range_b range_hi vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum
xm19 range_b range_hi vdd vdd sg13_lv_pmos w=1u l=0.13u  ; minimum
xm20 en_b range_b vss vss sg13_lv_nmos w=2u l=0.13u  ; drives every range switch
xm21 en_b range_b vdd vdd sg13_lv_pmos w=4u l=0.13u  ; drives every range switch

* power-down
* The clamp on iref takes a reference left on into vss, where it shows as supply current, instead of letting the
* pin run away. Every line then sits at the rail that turns its devices off.
* The clamp lets go about 25 ns after pd falls, so a reference that returns with pd falling finds the pin held.
* Released at once, the pin floated, and the gate swing of the reference's own mirror kicked it below vss.
xr3 pd pd_slow vss rppd w=0.5u l=40u  ; 21 kohm
xc7 pd_slow vss cap_cmim w=26u l=26u  ; 1 pF
xm22 pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum
xm23 pd_b pd vdd vdd sg13_lv_pmos w=1u l=0.13u  ; minimum
xm24 iref pd_slow vss vss sg13_lv_nmos w=4u l=0.13u  ; 100 uA left on gives 13 to 22 mV
xm25 reference pd vss vss sg13_lv_nmos w=1u l=0.13u
xm26 vb_p pd_b vdd vdd sg13_lv_pmos w=2u l=0.13u  ; every pmos mirror off
xm27 vb_n pd vss vss sg13_lv_nmos w=1u l=0.13u  ; tails, nrl tails
xm28 vb_cm pd vss vss sg13_lv_nmos w=1u l=0.13u  ; cmfb tails
xm29 vb_sf pd vss vss sg13_lv_nmos w=1u l=0.13u  ; driver sinks
xm30 vcm pd vss vss sg13_lv_nmos w=1u l=0.13u
xm31 vg_sf pd vss vss sg13_lv_nmos w=1u l=0.13u  ; driver followers

* decoupling
xc1 vb_n vss cap_cmim w=36u l=36u  ; 1.9 pF, the widest gate load
xc2 vb_cm vss cap_cmim w=26u l=26u  ; 1 pF
xc3 vb_sf vss cap_cmim w=26u l=26u  ; 1 pF
xc4 vdd vb_p cap_cmim w=26u l=26u  ; 1 pF
xc5 vcm vss cap_cmim w=44u l=44u  ; 2.9 pF, the replica alone is 5 kohm
xc6 vg_sf vss cap_cmim w=26u l=26u  ; 1 pF

.ends bias
