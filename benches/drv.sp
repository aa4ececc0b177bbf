driver into the mixer input
* the blocks around the driver, from their schematics (a configuration that lists them supplies its own)
.include $ROOT/cells/bias.spice
.include $ROOT/cells/gm_in.spice

vsupply vdd 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}
iref vdd_bias iref 100u
vrange range_hi 0 {vdd}
xbias vdd_bias 0 iref range_hi 0 vcm vb_n vb_p vb_cm vb_sf vg_sf en_b pd_b bias

* 50 ohm differential source centred on vcm
vsource_p source_p vcm dc 0 ac 0.5
vsource_n source_n vcm dc 0 ac -0.5
rsource_p source_p feed_p 25
rsource_n source_n feed_n 25
vsense_p feed_p inp 0
vsense_n feed_n inn 0

xdriver vdd 0 inp inn outp outn vg_sf vb_sf driver

* mixer input, 1 kohm and 1 pF differential
rmixer_p outp mixer 500
rmixer_n outn mixer 500
cmixer_p outp mixer 2p
cmixer_n outn mixer 2p

* gm_in from an equal source, outputs held at vcm, for its input capacitance
vsupply_gm vdd_gm 0 {vdd}
vgm_p gm_source_p vcm dc 0 ac 0.5
vgm_n gm_source_n vcm dc 0 ac -0.5
rgm_p gm_source_p gm_feed_p 25
rgm_n gm_source_n gm_feed_n 25
vgm_sense_p gm_feed_p gm_inp 0
vgm_sense_n gm_feed_n gm_inn 0
ehold_p gm_outp 0 vcm 0 1
ehold_n gm_outn 0 vcm 0 1
xgm_in vdd_gm 0 gm_inp gm_inn gm_outp gm_outn vb_p vb_n en_b gm_in

* a copy of one sink at the sink's gate and drain voltages, driven by ideal copies so that it loads nothing; its
* saturation margin reads the same on the schematic and on the extracted driver, whose devices are renumbered
ecopy_g copy_g 0 vb_sf 0 1
ecopy_d copy_d 0 outp 0 1
xsink_copy copy_d copy_g 0 0 sg13_lv_nmos w=190u l=0.5u ng=38

.control
op
let idd = -i(vsupply)*1e3
let vds = v(outp)
echo "idd_drv_ma = $&idd"
echo "sink_vds = $&vds"
echo "gate_dc = $&v(xdriver.gate_p)"
let sink_margin = @n.xsink_copy.nsg13_lv_nmos[vds] - @n.xsink_copy.nsg13_lv_nmos[vdss]
echo "sink_sat_margin = $&sink_margin"

ac dec 40 1e5 2e10
let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
let cin = imag(i(vsense_p)/v(inp))/(2*pi*frequency)*1e15
let cin_gm = imag(i(vgm_sense_p)/v(gm_inp))/(2*pi*frequency)*1e15
meas ac drv_gain_40 find gain at=40e6
meas ac drv_gain_50 find gain at=50e6
meas ac drv_gain_165 find gain at=165e6
meas ac drv_gain_300 find gain at=300e6
meas ac drv_gain_400 find gain at=400e6
meas ac cin_ff find cin at=165e6
meas ac cin_gm_in_ff find cin_gm at=165e6
let match = 100*(cin_ff/cin_gm_in_ff - 1)
echo "cin_match_pct = $&match"
let edge = drv_gain_165/sqrt(2)
meas ac f_upper_hz when gain=edge fall=last
meas ac f_lower_hz when gain=edge rise=1
let f_upper_mhz = f_upper_hz/1e6
let f_lower_mhz = f_lower_hz/1e6
echo "f_upper_mhz = $&f_upper_mhz"
echo "f_lower_mhz = $&f_lower_mhz"

* gm_in loses half b in the low range, and with it part of its input capacitance
alter vrange dc=0
ac lin 1 165e6 165e6
let cin_gm_lo = imag(i(vgm_sense_p)/v(gm_inp))/(2*pi*frequency)*1e15
let cin_lo = imag(i(vsense_p)/v(inp))/(2*pi*frequency)*1e15
let match_lo = 100*(cin_lo/cin_gm_lo - 1)
echo "cin_gm_in_lo_ff = $&cin_gm_lo"
echo "cin_lo_ff = $&cin_lo"
echo "cin_match_lo_pct = $&match_lo"
.endc

.end
