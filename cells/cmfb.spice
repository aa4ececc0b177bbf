.subckt cmfb vdd vss outp outn vcm vcmfb vb en_b pd_b

* sense, half a
xra1 outp sense vss rppd w=1u l=27.2u  ; 7.06 kohm, most of the node residual, Q of 4.5 at 165 MHz
xra2 outn sense vss rppd w=1u l=27.2u

* sense, half b
xrb1 outp senseb1 vss rppd w=1u l=25.5u  ; 6.62 kohm, plus the switch gives 7.06 kohm
xrb2 outn senseb2 vss rppd w=1u l=25.5u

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
xm1 d1 sense s1 vss sg13_lv_nmos w=10u l=0.5u ng=2
xm2 vcmfb vcm s2 vss sg13_lv_nmos w=10u l=0.5u ng=2
xrc s1 s2 vss rppd w=0.5u l=100u  ; rc, 52 kohm, sets the loop gain
xt1 s1 vb vss vss sg13_lv_nmos w=5u l=0.5u ng=4  ; one unit in four narrow fingers, about 25 uA
xt2 s2 vb vss vss sg13_lv_nmos w=5u l=0.5u ng=4

* mirror load
* The output rests near vb_p, where the controlled loads of the gm cells sit, so the pair stays balanced. Tails and
* mirror are small, because their capacitance on vcmfb took the phase margin below 45 deg at ss, 1.08 V, 85 C with
* low passives when they were three units each.
xp1 d1 d1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=4
xp2 vcmfb d1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=4

* miller compensation across the loads
* The pair adds 150 fF to the differential node capacitance, to be taken from the fixed part of the bank.
* Below this size the common-mode coupling of the two nodes through gm3 and gm4 sets in at slow_cold.
xcc1 outp vcmfb cap_cmim w=14u l=14u  ; 0.3 pF
xcc2 outn vcmfb cap_cmim w=14u l=14u

* power-down
* Loads whose gates merely float after a power-down stay weakly on, and charge the nodes and banks for
* microseconds at ff and 85 C. The pull-up turns them off at once.
xpu vcmfb pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends cmfb
