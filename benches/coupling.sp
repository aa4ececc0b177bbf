input coupling into the first gm_in
* the blocks around the coupling, from their schematics
.include $ROOT/cells/bias.spice
.include $ROOT/cells/gm_in.spice

vsupply vdd 0 {vdd}
iref vdd iref 100u
vrange range_hi 0 {vdd}
xbias vdd 0 iref range_hi 0 vcm vb_n vb_p vb_cm vb_sf vg_sf en_b pd_b bias

* 50 ohm differential source centred on vcm; its open-circuit voltage is source_p - source_n, 1 V
vsource_p source_p vcm dc 0 ac 0.5
vsource_n source_n vcm dc 0 ac -0.5
rsource_p source_p inp 25
rsource_n source_n inn 25

xcoupling 0 inp inn gin_p gin_n vcm coupling

* the next stage: gm_in of biquad 1, biased, outputs held at vcm
ehold_p gm_outp 0 vcm 0 1
ehold_n gm_outn 0 vcm 0 1
xgm_in vdd 0 gin_p gin_n gm_outp gm_outn vb_p vb_n en_b gm_in

.control
op
echo "vcm = $&v(vcm)"
echo "gate_dc = $&v(gin_p)"

* loss from the open-circuit source voltage to the gm_in gates, high range (gm_in's full input capacitance)
ac dec 40 1e5 2e9
let gain = mag((v(gin_p)-v(gin_n))/(v(source_p)-v(source_n)))
meas ac gain50 find gain at=50e6
meas ac gain300 find gain at=300e6
meas ac gain_max max gain
let loss50_db = -20*log10(gain50)
let loss300_db = -20*log10(gain300)
echo "loss50_db = $&loss50_db"
echo "loss300_db = $&loss300_db"
let edge = gain_max/sqrt(2)
meas ac f_hp_hz when gain=edge rise=1
let f_hp_mhz = f_hp_hz/1e6
echo "f_hp_mhz = $&f_hp_mhz"

* low range: gm_in's half b off, a smaller gate load
alter vrange dc=0
ac lin 6 50e6 300e6
let gain_lo = mag((v(gin_p)-v(gin_n))/(v(source_p)-v(source_n)))
meas ac gain50_lo find gain_lo at=50e6
meas ac gain300_lo find gain_lo at=300e6
let loss50_lo_db = -20*log10(gain50_lo)
let loss300_lo_db = -20*log10(gain300_lo)
echo "loss50_lo_db = $&loss50_lo_db"
echo "loss300_lo_db = $&loss300_lo_db"
.endc

.end
