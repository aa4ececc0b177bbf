.subckt cmfb vdd vss outp outn vcm vcmfb vb en_b

* sense, half a
xra1 outp sense vss rppd w=1u l=32.6u  ; 8.47 kohm, most of the node residual, Q of 4.5 at 165 MHz
xra2 outn sense vss rppd w=1u l=32.6u

* sense, half b
xrb1 outp senseb1 vss rppd w=1u l=30.9u  ; 8.03 kohm, plus the switch gives 8.47 kohm
xrb2 outn senseb2 vss rppd w=1u l=30.9u

* half b switches
* One switch per resistor at the sense end, where only the common mode is seen. A single switch after a
* shared half-b node would leave the two resistors in series across the outputs in the low range.
xsn1 senseb1 en_b sense vss sg13_lv_nmos w=10u l=0.13u ng=2  ; 440 ohm with the pmos, trimmed out of rb
xsp1 senseb1 en sense vdd sg13_lv_pmos w=20u l=0.13u ng=4  ; carries the switch near mid-rail at 1.08 V
xsn2 senseb2 en_b sense vss sg13_lv_nmos w=10u l=0.13u ng=2
xsp2 senseb2 en sense vdd sg13_lv_pmos w=20u l=0.13u ng=4
xin en en_b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; logic only
xip en en_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* degenerated pair
xm1 d1 sense s1 vss sg13_lv_nmos w=10u l=0.5u ng=2  ; tail drains near 0.16 V at slow_cold
xm2 vcmfb vcm s2 vss sg13_lv_nmos w=10u l=0.5u ng=2
xrc s1 s2 vss rppd w=0.5u l=100u  ; rc, 52 kohm, sets the loop gain
xt1 s1 vb vss vss sg13_lv_nmos w=15u l=0.5u ng=3  ; three units, 75 uA
xt2 s2 vb vss vss sg13_lv_nmos w=15u l=0.5u ng=3

* mirror load at the pmos unit density
* The output rests near vb_p, where the controlled loads of the gm cells sit, so the pair stays balanced.
xp1 d1 d1 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3  ; three pmos units at 75 uA
xp2 vcmfb d1 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3

* miller compensation across the loads
* The pair adds 150 fF to the differential node capacitance, to be taken from the fixed part of the bank.
* Below this size the common-mode coupling of the two nodes through gm3 and gm4 sets in at slow_cold.
xcc1 outp vcmfb cap_cmim w=14u l=14u  ; 0.3 pF
xcc2 outn vcmfb cap_cmim w=14u l=14u

* wire loads
xws sense vss cparasitic c=10f
xwo vcmfb vss cparasitic c=20f
.ends cmfb
