.subckt gm_cell vdd vss inp inn outp outn vcmfb vb_n vb_p en_b

* range control
xinv_p en_n en_b vdd vdd sg13_lv_pmos w=1u l=0.13u  ; logic only
xinv_n en_n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u  ; logic only

* half a goes through the same switches, tied on, so that both halves match
xa vdd vss inp inn outp outn vcmfb vb_n vb_p vdd vss gm_cell_half
xb vdd vss inp inn outp outn vcmfb vb_n vb_p en_b en_n gm_cell_half

* wire loads
xwire_outp outp vss cparasitic c=15f
xwire_outn outn vss cparasitic c=15f
.ends gm_cell

.subckt gm_cell_half vdd vss inp inn outp outn vcmfb vb_n vb_p enable disable

* tail switch
xsw_n1 gate_n enable vb_n vss sg13_lv_nmos w=1u l=0.13u  ; static gate, small
xsw_n2 gate_n disable vb_n vdd sg13_lv_pmos w=1u l=0.13u  ; static gate, small
xsw_n3 gate_n disable vss vss sg13_lv_nmos w=1u l=0.13u  ; pulls the tails off

* load switch in the supply, because a pass gate on vcmfb stops conducting near mid-rail at 1.08 V
xsw_load supply disable vdd vdd sg13_lv_pmos w=80u l=0.13u ng=8  ; about 20 mV at 0.5 mA

* input pair
xpair_p outn inp source_p vss sg13_lv_nmos w=50u l=0.3u ng=10  ; 2 mS a cell at 0.25 mA a side
xpair_n outp inn source_n vss sg13_lv_nmos w=50u l=0.3u ng=10  ; 2 mS a cell at 0.25 mA a side

* dynamic degeneration, one device of each pair per input
xdeg_1 source_p inp tail vss sg13_lv_nmos w=40u l=0.3u ng=8  ; pair over triode 1.25, flattest gm
xdeg_2 source_p inn tail vss sg13_lv_nmos w=40u l=0.3u ng=8  ; pair over triode 1.25, flattest gm
xdeg_3 source_n inn tail vss sg13_lv_nmos w=40u l=0.3u ng=8  ; pair over triode 1.25, flattest gm
xdeg_4 source_n inp tail vss sg13_lv_nmos w=40u l=0.3u ng=8  ; pair over triode 1.25, flattest gm

* tail, 22 unit fingers because a unit carries less than 25 uA at a tail drain near 0.2 V
xtail tail gate_n vss vss sg13_lv_nmos w=110u l=0.5u ng=22  ; 0.48 mA at typical

* loads
xload_fp outp vb_p supply vdd sg13_lv_pmos w=40u l=0.5u ng=4  ; 4 units from vb_p
xload_fn outn vb_p supply vdd sg13_lv_pmos w=40u l=0.5u ng=4  ; 4 units from vb_p
xload_cp outp vcmfb supply vdd sg13_lv_pmos w=60u l=0.5u ng=6  ; cmfb share, 6 units
xload_cn outn vcmfb supply vdd sg13_lv_pmos w=60u l=0.5u ng=6  ; cmfb share, 6 units

* negative-resistance load
xnrl_p outn outp nrl_tail vss sg13_lv_nmos w=1u l=1u  ; about -0.025 mS a half
xnrl_n outp outn nrl_tail vss sg13_lv_nmos w=1u l=1u  ; about -0.025 mS a half
xnrl_tail nrl_tail gate_n vss vss sg13_lv_nmos w=5u l=2u  ; about 12 uA, a unit four times as long

* wire loads
xwire_tail tail vss cparasitic c=5f
.ends gm_cell_half
