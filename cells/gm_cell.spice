.subckt gm_cell vdd vss inp inn outp outn vcmfb vb_n en_b

* range control
xinv_p en_n en_b vdd vdd sg13_lv_pmos w=1u l=0.13u  ; logic only
xinv_n en_n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u  ; logic only

* half a goes through the same switches, tied on, so that both halves match
xa vdd vss inp inn outp outn vcmfb vb_n vdd vss gm_cell_half
xb vdd vss inp inn outp outn vcmfb vb_n en_b en_n gm_cell_half
.ends gm_cell

.subckt gm_cell_half vdd vss inp inn outp outn vcmfb vb_n enable disable

* tail switch
xsw_n1 gate_n enable vb_n vss sg13_lv_nmos w=1u l=0.13u  ; static gate, small
xsw_n2 gate_n disable vb_n vdd sg13_lv_pmos w=1u l=0.13u  ; static gate, small
xsw_n3 gate_n disable vss vss sg13_lv_nmos w=1u l=0.13u  ; pulls the tails off

* load switch in the supply, because a pass gate on vcmfb stops conducting near mid-rail at 1.08 V
xsw_load supply disable vdd vdd sg13_lv_pmos w=80u l=0.13u ng=8  ; about 20 mV at 0.5 mA

* input pair
xpair_p outn inp source_p vss sg13_lv_nmos w=60u l=0.3u ng=10  ; 2.5 mS a cell at typical
xpair_n outp inn source_n vss sg13_lv_nmos w=60u l=0.3u ng=10  ; 2.5 mS a cell at typical

* dynamic degeneration, one device of each pair per input
xdeg_1 source_p inp tail vss sg13_lv_nmos w=48u l=0.3u ng=8  ; pair over triode 1.25, flattest gm
xdeg_2 source_p inn tail vss sg13_lv_nmos w=48u l=0.3u ng=8  ; pair over triode 1.25, flattest gm
xdeg_3 source_n inn tail vss sg13_lv_nmos w=48u l=0.3u ng=8  ; pair over triode 1.25, flattest gm
xdeg_4 source_n inp tail vss sg13_lv_nmos w=48u l=0.3u ng=8  ; pair over triode 1.25, flattest gm

* tail
* Fingers of 6 um against the 5 um unit of the mirror: the kit's current per micron rises with finger width, so
* 22 of them carry about 1.3 times the current of 22 units.
xtail tail gate_n vss vss sg13_lv_nmos w=132u l=0.5u ng=22

* loads
* Every finger hangs on vcmfb. A share on a fixed bias kept pushing its node up while the next cell's tail
* was squeezed by a low input common mode, beyond the reach of the cmfb, and at code 0 that latched both
* biquads into a common-mode oscillation after a fast supply ramp.
xload_fp outp vcmfb supply vdd sg13_lv_pmos w=48u l=0.5u ng=4
xload_fn outn vcmfb supply vdd sg13_lv_pmos w=48u l=0.5u ng=4
xload_cp outp vcmfb supply vdd sg13_lv_pmos w=72u l=0.5u ng=6
xload_cn outn vcmfb supply vdd sg13_lv_pmos w=72u l=0.5u ng=6

* negative-resistance load
xnrl_p outn outp nrl_tail vss sg13_lv_nmos w=1.2u l=1u  ; about -0.03 mS a half
xnrl_n outp outn nrl_tail vss sg13_lv_nmos w=1.2u l=1u  ; about -0.03 mS a half
xnrl_tail nrl_tail gate_n vss vss sg13_lv_nmos w=6u l=2u  ; about 15 uA, four times the tail's length
.ends gm_cell_half
