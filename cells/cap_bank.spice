.subckt cap_bank vdd vss p n b5 b4 b3 b2 b1 b0

* No fixed part: the Gm cells, the cmfb and the off branches already give the node its 0.8 pF at code 0.

* bit drivers, scaled with the bit weight so that every bit settles alike
xd5 vdd vss b5 s5 sb5 cap_bank_driver wn1=4.8u wp1=9.6u wn2=19.2u wp2=38.4u ng2=4
xd4 vdd vss b4 s4 sb4 cap_bank_driver wn1=2.4u wp1=4.8u wn2=9.6u wp2=19.2u ng2=2
xd3 vdd vss b3 s3 sb3 cap_bank_driver wn1=1.2u wp1=2.4u wn2=4.8u wp2=9.6u ng2=1
xd2 vdd vss b2 s2 sb2 cap_bank_driver wn1=0.6u wp1=1.2u wn2=2.4u wp2=4.8u ng2=1
xd1 vdd vss b1 s1 sb1 cap_bank_driver wn1=0.3u wp1=0.6u wn2=1.2u wp2=2.4u ng2=1
xd0 vdd vss b0 s0 sb0 cap_bank_driver wn1=0.15u wp1=0.3u wn2=0.6u wp2=1.2u ng2=1

* b0
xu0 vdd vss p n s0 sb0 cap_bank_unit

* b1
xu1a vdd vss p n s1 sb1 cap_bank_unit
xu1b vdd vss p n s1 sb1 cap_bank_unit

* b2
xu2a vdd vss p n s2 sb2 cap_bank_unit
xu2b vdd vss p n s2 sb2 cap_bank_unit
xu2c vdd vss p n s2 sb2 cap_bank_unit
xu2d vdd vss p n s2 sb2 cap_bank_unit

* b3
xu3a vdd vss p n s3 sb3 cap_bank_unit
xu3b vdd vss p n s3 sb3 cap_bank_unit
xu3c vdd vss p n s3 sb3 cap_bank_unit
xu3d vdd vss p n s3 sb3 cap_bank_unit
xu3e vdd vss p n s3 sb3 cap_bank_unit
xu3f vdd vss p n s3 sb3 cap_bank_unit
xu3g vdd vss p n s3 sb3 cap_bank_unit
xu3h vdd vss p n s3 sb3 cap_bank_unit

* b4
xu4a vdd vss p n s4 sb4 cap_bank_unit
xu4b vdd vss p n s4 sb4 cap_bank_unit
xu4c vdd vss p n s4 sb4 cap_bank_unit
xu4d vdd vss p n s4 sb4 cap_bank_unit
xu4e vdd vss p n s4 sb4 cap_bank_unit
xu4f vdd vss p n s4 sb4 cap_bank_unit
xu4g vdd vss p n s4 sb4 cap_bank_unit
xu4h vdd vss p n s4 sb4 cap_bank_unit
xu4i vdd vss p n s4 sb4 cap_bank_unit
xu4j vdd vss p n s4 sb4 cap_bank_unit
xu4k vdd vss p n s4 sb4 cap_bank_unit
xu4l vdd vss p n s4 sb4 cap_bank_unit
xu4m vdd vss p n s4 sb4 cap_bank_unit
xu4n vdd vss p n s4 sb4 cap_bank_unit
xu4o vdd vss p n s4 sb4 cap_bank_unit
xu4p vdd vss p n s4 sb4 cap_bank_unit

* b5
xu5a vdd vss p n s5 sb5 cap_bank_unit
xu5b vdd vss p n s5 sb5 cap_bank_unit
xu5c vdd vss p n s5 sb5 cap_bank_unit
xu5d vdd vss p n s5 sb5 cap_bank_unit
xu5e vdd vss p n s5 sb5 cap_bank_unit
xu5f vdd vss p n s5 sb5 cap_bank_unit
xu5g vdd vss p n s5 sb5 cap_bank_unit
xu5h vdd vss p n s5 sb5 cap_bank_unit
xu5i vdd vss p n s5 sb5 cap_bank_unit
xu5j vdd vss p n s5 sb5 cap_bank_unit
xu5k vdd vss p n s5 sb5 cap_bank_unit
xu5l vdd vss p n s5 sb5 cap_bank_unit
xu5m vdd vss p n s5 sb5 cap_bank_unit
xu5n vdd vss p n s5 sb5 cap_bank_unit
xu5o vdd vss p n s5 sb5 cap_bank_unit
xu5p vdd vss p n s5 sb5 cap_bank_unit
xu5q vdd vss p n s5 sb5 cap_bank_unit
xu5r vdd vss p n s5 sb5 cap_bank_unit
xu5s vdd vss p n s5 sb5 cap_bank_unit
xu5t vdd vss p n s5 sb5 cap_bank_unit
xu5u vdd vss p n s5 sb5 cap_bank_unit
xu5v vdd vss p n s5 sb5 cap_bank_unit
xu5w vdd vss p n s5 sb5 cap_bank_unit
xu5x vdd vss p n s5 sb5 cap_bank_unit
xu5y vdd vss p n s5 sb5 cap_bank_unit
xu5z vdd vss p n s5 sb5 cap_bank_unit
xu5aa vdd vss p n s5 sb5 cap_bank_unit
xu5ab vdd vss p n s5 sb5 cap_bank_unit
xu5ac vdd vss p n s5 sb5 cap_bank_unit
xu5ad vdd vss p n s5 sb5 cap_bank_unit
xu5ae vdd vss p n s5 sb5 cap_bank_unit
xu5af vdd vss p n s5 sb5 cap_bank_unit
.ends cap_bank

.subckt cap_bank_unit vdd vss p n s sb
xc1 p x cap_cmim w=9.75u l=9.75u  ; 143 fF, about 70 fF a step with its twin, so the low range reaches 50 MHz at fast_cold
xm1 x s y vss sg13_lv_nmos w=6.5u l=0.13u  ; about 100 ohm, sets the bank loss, one finger keeps x and y alike
xm2 x s vss vss sg13_lv_nmos w=0.15u l=2u  ; weak, keeps the common mode off the mim at loop frequencies
xm3 y s vss vss sg13_lv_nmos w=0.15u l=2u  ; little channel charge to kick x and y below ground at turn-off
xc2 n y cap_cmim w=9.75u l=9.75u

* off plates
* A diode from the inverted bit lifts x and y near the supply when the bit is low, since only leakage loads it, so
* the switch sits at a negative vgs with its junctions reverse-biased. It conducts only while a swing pulls a plate
* below that level, and it is off with the bit high.
xm4 x x sb vdd sg13_lv_pmos w=0.3u l=0.5u
xm5 y y sb vdd sg13_lv_pmos w=0.3u l=0.5u
.ends cap_bank_unit

* two inverters, so a bit line follows its code input and the first drives the off-plate diodes
.subckt cap_bank_driver vdd vss a z zb wn1=1u wp1=2u wn2=4u wp2=8u ng2=1
xn1 zb a vss vss sg13_lv_nmos w={wn1} l=0.13u  ; a quarter of the output stage
xp1 zb a vdd vdd sg13_lv_pmos w={wp1} l=0.13u
xn2 z zb vss vss sg13_lv_nmos w={wn2} l=0.13u ng={ng2}  ; 0.6 um for each unit branch
xp2 z zb vdd vdd sg13_lv_pmos w={wp2} l=0.13u ng={ng2}
.ends cap_bank_driver
