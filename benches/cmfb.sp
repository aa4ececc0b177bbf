* common-mode feedback loop gain inside one biquad

vsupply vdd 0 {vdd}

* bias block; the bench's fixed levels copy its vcm through ideal buffers
iref vdd iref dc 100u
xbias vdd 0 iref range_hi 0 vcm vb_n vb_p vb_cm vb_sf vg_sf en_b pd_b bias
ecm cm 0 vcm 0 1
vrange range_hi 0 dc 0

* code
vb5 b5 0 dc 0
vb4 b4 0 dc 0
vb3 b3 0 dc 0
vb2 b2 0 dc 0
vb1 b1 0 dc 0
vb0 b0 0 dc 0

* 50 ohm differential source
vsp sp cm dc 0
vsn sn cm dc 0
rsp sp inp 25
rsn sn inn 25

* biquad, gm4 with its inputs crossed
xgm1 vdd 0 inp inn ap an vcmfb_ga vb_n en_b gm_in
xgm3 vdd 0 ap an bp bn vcmfb_gb vb_n en_b gm_cell
xgm4 vdd 0 bn bp ap an vcmfb_ga vb_n en_b gm_cell
xcma vdd 0 ap an vcm vcmfb_da vb_cm en_b pd_b cmfb
xcmb vdd 0 bp bn vcm vcmfb_db vb_cm en_b pd_b cmfb
xbanka vdd 0 ap an b5 b4 b3 b2 b1 b0 cap_bank
xbankb vdd 0 bp bn b5 b4 b3 b2 b1 b0 cap_bank

* estimated wire loads: the leaf cells are schematics here, so they get the loads that the drawn biquad replaces
* with its extraction, on the same nodes
xwap ap 0 cparasitic c=35f
xwan an 0 cparasitic c=35f
xwbp bp 0 cparasitic c=30f
xwbn bn 0 cparasitic c=30f
* The vcmfb loads are the extracted biquad's totals, 158 fF at node a and 112 fF at node b, most of them on the
* line to the load gates.
xwfa vcmfb_ga 0 cparasitic c=130f
xwfb vcmfb_gb 0 cparasitic c=84f
xwca vcmfb_da 0 cparasitic c=28f
xwcb vcmfb_db 0 cparasitic c=28f
xwsa xcma.sense 0 cparasitic c=10f
xwsb xcmb.sense 0 cparasitic c=10f
xwt1a xgm1.xa.tail 0 cparasitic c=2f
xwt1b xgm1.xb.tail 0 cparasitic c=2f
xwt3a xgm3.xa.tail 0 cparasitic c=5f
xwt3b xgm3.xb.tail 0 cparasitic c=5f
xwt4a xgm4.xa.tail 0 cparasitic c=5f
xwt4b xgm4.xb.tail 0 cparasitic c=5f
xwbap ap 0 cparasitic c=50f
xwban an 0 cparasitic c=50f
xwbbp bp 0 cparasitic c=50f
xwbbn bn 0 cparasitic c=50f
xwa5 xbanka.s5 0 cparasitic c=40f
xwa4 xbanka.s4 0 cparasitic c=30f
xwa3 xbanka.s3 0 cparasitic c=20f
xwa2 xbanka.s2 0 cparasitic c=15f
xwa1 xbanka.s1 0 cparasitic c=10f
xwa0 xbanka.s0 0 cparasitic c=10f
xwb5 xbankb.s5 0 cparasitic c=40f
xwb4 xbankb.s4 0 cparasitic c=30f
xwb3 xbankb.s3 0 cparasitic c=20f
xwb2 xbankb.s2 0 cparasitic c=15f
xwb1 xbankb.s1 0 cparasitic c=10f
xwb0 xbankb.s0 0 cparasitic c=10f

* next stage on node a, its outputs held at vcm
xnext vdd 0 ap an qp qn vb_p vb_n en_b gm_in
vqp qp cm dc 0
vqn qn cm dc 0

* a second cmfb alone, for the admittance its sense network adds
vsensep sensep cm dc 0 ac 0
vsensen sensen cm dc 0 ac 0
xsense vdd 0 sensep sensen vcm vcmfb_s vb_cm en_b pd_b cmfb
xsenseload vcmfb_s vcmfb_s vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3

* loop probes, cmfb output to load gates
vinja vcmfb_ga vcmfb_da dc 0 ac 0
iinja 0 vcmfb_ga dc 0 ac 0
vinjb vcmfb_gb vcmfb_db dc 0 ac 0
iinjb 0 vcmfb_gb dc 0 ac 0

* Starting levels for the high range, which runs first: without them every operating point takes gmin stepping,
* at three times the cost. They hold within 0.1 V at every corner, which is close enough.
.nodeset v(iref)=0.9 v(xbias.reference)=0.45 v(xbias.feed)=0.42 v(xbias.source)=0.2 v(xbias.tail)=0.18
.nodeset v(xbias.follower)=0.28 v(en_b)={vdd} v(xbias.range_b)=0 v(vb_p)={vdd-0.54} v(vb_n)=0.4 v(vb_cm)=0.4
.nodeset v(vcm)=0.6 v(cm)=0.6 v(inp)=0.6 v(inn)=0.6 v(ap)=0.6 v(an)=0.6 v(bp)=0.6 v(bn)=0.6
.nodeset v(vcmfb_da)={vdd-0.58} v(vcmfb_db)={vdd-0.58} v(vcmfb_ga)={vdd-0.58} v(vcmfb_gb)={vdd-0.58}

.control
let vsup = @vsupply[dc]
set store = $curplot

foreach range 1 0
  foreach code 0 63
    let bit = $code/63
    alter vrange dc = $range*vsup
    alter vb5 dc = bit*vsup
    alter vb4 dc = bit*vsup
    alter vb3 dc = bit*vsup
    alter vb2 dc = bit*vsup
    alter vb1 dc = bit*vsup
    alter vb0 dc = bit*vsup

    * operating point
    op
    let vcmfb_a = v(vcmfb_da)
    let vcmfb_b = v(vcmfb_db)
    let cm_a = (v(ap) + v(an))/2
    let cm_b = (v(bp) + v(bn))/2
    echo "range_hi $range, code $code"
    print vcmfb_a vcmfb_b cm_a cm_b
    setplot $store

    foreach loop 0 1
      * voltage injection
      alter @vinja[acmag] = 1 - $loop
      alter @vinjb[acmag] = $loop
      alter @iinja[acmag] = 0
      alter @iinjb[acmag] = 0
      ac dec 20 10e3 10e9
      let vdrive = (1 - $loop)*v(vcmfb_da) + $loop*v(vcmfb_db)
      let vgate = (1 - $loop)*v(vcmfb_ga) + $loop*v(vcmfb_gb)
      set vplot = $curplot

      * current injection
      alter @vinja[acmag] = 0
      alter @vinjb[acmag] = 0
      alter @iinja[acmag] = 1 - $loop
      alter @iinjb[acmag] = $loop
      ac dec 20 10e3 10e9
      let idrive = (1 - $loop)*i(vinja) + $loop*i(vinjb)
      set iplot = $curplot
      setplot $store
      alter @iinja[acmag] = 0
      alter @iinjb[acmag] = 0

      * middlebrook's combination of both injections
      let freq = real({$vplot}.frequency)
      let tv = -{$vplot}.vdrive/{$vplot}.vgate
      let ti = {$iplot}.idrive/(1 - {$iplot}.idrive)
      let loopgain = (tv*ti - 1)/(tv + ti + 2)
      let gain_db = db(loopgain)
      let phase_deg = cph(loopgain)*180/pi

      * phase margin at every unity-gain crossing, worst kept
      let pm_deg = 999
      let ugf_mhz = 0
      let points = length(freq)
      let k = 1
      while k < points
        if gain_db[k-1]*gain_db[k] <= 0 and gain_db[k-1] <> gain_db[k]
          let fraction = gain_db[k-1]/(gain_db[k-1] - gain_db[k])
          let crossing = freq[k-1]*(freq[k]/freq[k-1])^fraction
          let margin = 180 + phase_deg[k-1] + fraction*(phase_deg[k] - phase_deg[k-1])
          let margin = margin - 360*floor((margin + 180)/360)
          if margin < pm_deg
            let pm_deg = margin
            let ugf_mhz = crossing/1e6
          end
        end
        let k = k + 1
      end
      if ugf_mhz = 0
        echo "no unity-gain crossing, the loop has no authority"
        let pm_deg = 0
      end
      let dc_gain_db = gain_db[0]
      if $loop = 0
        echo "loop a"
      else
        echo "loop b"
      end
      print pm_deg ugf_mhz dc_gain_db
    end
  end
end

* sense network admittance at 165 MHz, both ranges
alter @vsensep[acmag] = 0.5
alter @vsensen[acmag] = 0.5
alter @vsensen[acphase] = 180
foreach range 1 0
  alter vrange dc = $range*vsup
  ac lin 1 165e6 165e6
  let ysense = -i(vsensep)
  let g_sense_ms = real(ysense)*1e3
  let c_cmfb_ff = imag(ysense)/(2*pi*165e6)*1e15
  echo "range_hi $range"
  print g_sense_ms c_cmfb_ff
end
.endc

.end
