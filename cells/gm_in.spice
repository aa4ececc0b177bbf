.subckt gm_in vdd vss inp inn outp outn vcmfb vb_n en_b

* range control
xinv_p en_n en_b vdd vdd sg13_lv_pmos w=1u l=0.13u  ; logic only
xinv_n en_n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u  ; logic only

* half a goes through the same switches, tied on, so that both halves match
xa vdd vss inp inn outp outn vcmfb vb_n vdd vss gm_in_half
xb vdd vss inp inn outp outn vcmfb vb_n en_b en_n gm_in_half
.ends gm_in

.subckt gm_in_half vdd vss inp inn outp outn vcmfb vb_n enable disable

* tail switch
xsw_n1 gate_n enable vb_n vss sg13_lv_nmos w=1u l=0.13u  ; static gate, small
xsw_n2 gate_n disable vb_n vdd sg13_lv_pmos w=1u l=0.13u  ; static gate, small
xsw_n3 gate_n disable vss vss sg13_lv_nmos w=1u l=0.13u  ; pulls the tails off

* load switch in the supply, because a pass gate on vcmfb stops conducting near mid-rail at 1.08 V
xsw_load supply disable vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2  ; same drop as in gm_cell

* input pair
xpair_p outn inp source_p vss sg13_lv_nmos w=10u l=0.3u ng=4  ; a sixth of gm_cell
xpair_n outp inn source_n vss sg13_lv_nmos w=10u l=0.3u ng=4  ; a sixth of gm_cell

* dynamic degeneration, one device of each pair per input
xdeg_1 source_p inp tail vss sg13_lv_nmos w=8u l=0.3u ng=4  ; pair over triode 1.25
xdeg_2 source_p inn tail vss sg13_lv_nmos w=8u l=0.3u ng=4  ; pair over triode 1.25
xdeg_3 source_n inn tail vss sg13_lv_nmos w=8u l=0.3u ng=4  ; pair over triode 1.25
xdeg_4 source_n inp tail vss sg13_lv_nmos w=8u l=0.3u ng=4  ; pair over triode 1.25

* tail
xtail tail gate_n vss vss sg13_lv_nmos w=23.04u l=0.5u ng=4  ; trimmed so that Gm1 is Gm/6

* loads
xload_fp outp vcmfb supply vdd sg13_lv_pmos w=8u l=0.5u ng=2  ; a sixth of gm_cell, every finger on vcmfb
xload_fn outn vcmfb supply vdd sg13_lv_pmos w=8u l=0.5u ng=2  ; a sixth of gm_cell
xload_cp outp vcmfb supply vdd sg13_lv_pmos w=12u l=0.5u ng=2  ; a sixth of gm_cell
xload_cn outn vcmfb supply vdd sg13_lv_pmos w=12u l=0.5u ng=2  ; a sixth of gm_cell

* negative-resistance load
xnrl_p outn outp nrl_tail vss sg13_lv_nmos w=0.6u l=3u  ; a sixth of gm_cell
xnrl_n outp outn nrl_tail vss sg13_lv_nmos w=0.6u l=3u  ; a sixth of gm_cell
xnrl_tail nrl_tail gate_n vss vss sg13_lv_nmos w=1.2u l=2u  ; a sixth of gm_cell
.ends gm_in_half
