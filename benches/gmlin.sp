gm_cell linearity: short-circuit transconductance over differential input, both ranges
vdd vdd 0 {vdd}
ven en_b 0 {vdd}

* bias block, with its vcm buffered so that the held outputs draw nothing from it
iref vdd iref 100u
xbias vdd 0 iref vdd 0 vcm bias_n bias_p vb_cm vb_sf vg_sf en_b_bias pd_b bias
ecm cm 0 vcm 0 1

* differential input around vcm
vid diff 0 0
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* outputs held at vcm, vcmfb set by search
voutp outp cm 0
voutn outn cm 0
vcmfb vcmfb 0 0.6

xdut vdd 0 inp inn outp outn vcmfb bias_n en_b gm_cell

.control
* tight tolerances, because the figure is a numerical derivative of the output current
option reltol=1e-6 abstol=1e-13
op
let vdd_level = v(vdd)
setplot const
let range = 0
let step = 0
let low = 0
let high = 0
let mid = 0
let tail_vds = 0
let tail_ratio = 0
let load_vsd = 0
let vcmfb_level = 0

while const.range < 2
  if const.range = 1
    alter ven dc = 0
  end

  * vcmfb that sets the open-circuit output common mode at vcm
  let const.low = 0.1
  let const.high = op1.vdd_level - 0.1
  let const.step = 0
  while const.step < 16
    let const.mid = (const.low + const.high)/2
    alter vcmfb dc = $&const.mid
    op
    if i(voutp) + i(voutn) > 0
      let const.low = const.mid
    else
      let const.high = const.mid
    end
    let const.step = const.step + 1
  end
  alter vcmfb dc = $&const.mid
  op
  let const.tail_vds = v(xdut.xa.tail)
  let tail_current = @n.xdut.xa.xtail.nsg13_lv_nmos[ids]
  let const.tail_ratio = tail_current / 100e-6
  let const.load_vsd = v(xdut.xa.supply) - v(outp)
  let const.vcmfb_level = v(vcmfb)

  * sweep and derivative
  dc vid -0.1 0.1 0.0025
  let v_id = v(diff)
  let i_od = (i(voutp) - i(voutn))/2
  let gm = deriv(i_od)
  let inside = abs(v_id) le 0.0751
  let gm0 = gm[40]
  let gm_var_pct = vecmax(abs(gm - gm0)*inside)/gm0*100

  * least-squares odd cubic over the same window
  let s2 = mean(inside*v_id^2)
  let s4 = mean(inside*v_id^4)
  let s6 = mean(inside*v_id^6)
  let y1 = mean(inside*v_id*i_od)
  let y3 = mean(inside*v_id^3*i_od)
  let g3 = (s2*y3 - s4*y1)/(s2*s6 - s4*s4)
  let gm_ms = gm0*1e3

  if const.range = 0
    echo "gm_hi_ms = $&gm_ms"
    echo "g3_hi = $&g3"
    echo "gm_var_pct = $&gm_var_pct"
    echo "tail_vds = $&const.tail_vds"
    echo "tail_over_iref = $&const.tail_ratio"
    echo "load_vsd = $&const.load_vsd"
    echo "vcmfb_hi = $&const.vcmfb_level"
  else
    echo "gm_lo_ms = $&gm_ms"
    echo "g3_lo = $&g3"
    echo "gm_var_pct = $&gm_var_pct"
    echo "tail_vds_lo = $&const.tail_vds"
    echo "vcmfb_lo = $&const.vcmfb_level"
  end
  setplot const
  let const.range = const.range + 1
end
.endc
.end
