.subckt cap_bank vdd vss p n b5 b4 b3 b2 b1 b0

* No fixed part: the Gm cells, the cmfb and the off branches already give the node its 0.8 pF at code 0.

* bit drivers, scaled with the bit weight so that every bit settles alike
xd5 vdd vss b5 s5 cap_bank_driver wn1=4.8u wp1=9.6u wn2=19.2u wp2=38.4u ng2=4
xd4 vdd vss b4 s4 cap_bank_driver wn1=2.4u wp1=4.8u wn2=9.6u wp2=19.2u ng2=2
xd3 vdd vss b3 s3 cap_bank_driver wn1=1.2u wp1=2.4u wn2=4.8u wp2=9.6u ng2=1
xd2 vdd vss b2 s2 cap_bank_driver wn1=0.6u wp1=1.2u wn2=2.4u wp2=4.8u ng2=1
xd1 vdd vss b1 s1 cap_bank_driver wn1=0.3u wp1=0.6u wn2=1.2u wp2=2.4u ng2=1
xd0 vdd vss b0 s0 cap_bank_driver wn1=0.15u wp1=0.3u wn2=0.6u wp2=1.2u ng2=1

* wire loads
xwp p vss cparasitic c=50f
xwn n vss cparasitic c=50f
xw5 s5 vss cparasitic c=40f
xw4 s4 vss cparasitic c=30f
xw3 s3 vss cparasitic c=20f
xw2 s2 vss cparasitic c=15f
xw1 s1 vss cparasitic c=10f
xw0 s0 vss cparasitic c=10f

* b0
xu0 vss p n s0 cap_bank_unit

* b1
xu1a vss p n s1 cap_bank_unit
xu1b vss p n s1 cap_bank_unit

* b2
xu2a vss p n s2 cap_bank_unit
xu2b vss p n s2 cap_bank_unit
xu2c vss p n s2 cap_bank_unit
xu2d vss p n s2 cap_bank_unit

* b3
xu3a vss p n s3 cap_bank_unit
xu3b vss p n s3 cap_bank_unit
xu3c vss p n s3 cap_bank_unit
xu3d vss p n s3 cap_bank_unit
xu3e vss p n s3 cap_bank_unit
xu3f vss p n s3 cap_bank_unit
xu3g vss p n s3 cap_bank_unit
xu3h vss p n s3 cap_bank_unit

* b4
xu4a vss p n s4 cap_bank_unit
xu4b vss p n s4 cap_bank_unit
xu4c vss p n s4 cap_bank_unit
xu4d vss p n s4 cap_bank_unit
xu4e vss p n s4 cap_bank_unit
xu4f vss p n s4 cap_bank_unit
xu4g vss p n s4 cap_bank_unit
xu4h vss p n s4 cap_bank_unit
xu4i vss p n s4 cap_bank_unit
xu4j vss p n s4 cap_bank_unit
xu4k vss p n s4 cap_bank_unit
xu4l vss p n s4 cap_bank_unit
xu4m vss p n s4 cap_bank_unit
xu4n vss p n s4 cap_bank_unit
xu4o vss p n s4 cap_bank_unit
xu4p vss p n s4 cap_bank_unit

* b5
xu5a vss p n s5 cap_bank_unit
xu5b vss p n s5 cap_bank_unit
xu5c vss p n s5 cap_bank_unit
xu5d vss p n s5 cap_bank_unit
xu5e vss p n s5 cap_bank_unit
xu5f vss p n s5 cap_bank_unit
xu5g vss p n s5 cap_bank_unit
xu5h vss p n s5 cap_bank_unit
xu5i vss p n s5 cap_bank_unit
xu5j vss p n s5 cap_bank_unit
xu5k vss p n s5 cap_bank_unit
xu5l vss p n s5 cap_bank_unit
xu5m vss p n s5 cap_bank_unit
xu5n vss p n s5 cap_bank_unit
xu5o vss p n s5 cap_bank_unit
xu5p vss p n s5 cap_bank_unit
xu5q vss p n s5 cap_bank_unit
xu5r vss p n s5 cap_bank_unit
xu5s vss p n s5 cap_bank_unit
xu5t vss p n s5 cap_bank_unit
xu5u vss p n s5 cap_bank_unit
xu5v vss p n s5 cap_bank_unit
xu5w vss p n s5 cap_bank_unit
xu5x vss p n s5 cap_bank_unit
xu5y vss p n s5 cap_bank_unit
xu5z vss p n s5 cap_bank_unit
xu5aa vss p n s5 cap_bank_unit
xu5ab vss p n s5 cap_bank_unit
xu5ac vss p n s5 cap_bank_unit
xu5ad vss p n s5 cap_bank_unit
xu5ae vss p n s5 cap_bank_unit
xu5af vss p n s5 cap_bank_unit

.ends cap_bank

.subckt cap_bank_unit vss p n s
xc1 p x cap_cmim w=8.72u l=8.72u  ; 115 fF, a 56 fF step with its twin, C(code 0)/14.5 at the slow corners
xm1 x s y vss sg13_lv_nmos w=6.5u l=0.13u  ; about 100 ohm, sets the bank loss, one finger keeps x and y alike
xm2 x s vss vss sg13_lv_nmos w=0.15u l=2u  ; weak, keeps the common mode off the mim at loop frequencies
xm3 y s vss vss sg13_lv_nmos w=0.15u l=2u  ; little channel charge to kick x and y below ground at turn-off
xc2 n y cap_cmim w=8.72u l=8.72u
.ends cap_bank_unit

* two inverters, so a bit line follows its code input
.subckt cap_bank_driver vdd vss a z wn1=1u wp1=2u wn2=4u wp2=8u ng2=1
xn1 mid a vss vss sg13_lv_nmos w={wn1} l=0.13u  ; a quarter of the output stage
xp1 mid a vdd vdd sg13_lv_pmos w={wp1} l=0.13u
xn2 z mid vss vss sg13_lv_nmos w={wn2} l=0.13u ng={ng2}  ; 0.6 um for each unit branch
xp2 z mid vdd vdd sg13_lv_pmos w={wp2} l=0.13u ng={ng2}
.ends cap_bank_driver
