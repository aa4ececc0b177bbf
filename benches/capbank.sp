* cap_bank differential capacitance and loss at 165 MHz

.param vcm=0.65

vsupply vdd 0 {vdd}

* whole bank
vp p 0 dc {vcm} ac 0.5
vn n 0 dc {vcm} ac 0.5 180
vb5 b5 0 dc 0
vb4 b4 0 dc 0
vb3 b3 0 dc 0
vb2 b2 0 dc 0
vb1 b1 0 dc 0
vb0 b0 0 dc 0
xbank vdd 0 p n b5 b4 b3 b2 b1 b0 cap_bank

* one branch alone, for the off over on ratio
vup up 0 dc {vcm} ac 0.5
vun un 0 dc {vcm} ac 0.5 180
vus us 0 dc 0
vusb usb 0 dc {vdd}
xunit vdd 0 up un us usb cap_bank_unit

.control
let vsup = @vsupply[dc]

* plate levels of an off unit at code 0, and of an on unit at code 63
op
let plate_off_x = v(xbank.xu5a.x)
let plate_off_y = v(xbank.xu5a.y)
print plate_off_x plate_off_y
let w = 2*pi*165e6

* codes 0, single bits, 63
let codes = vector(8)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 32
let codes[7] = 63
let cdiff = vector(8)*0
let gdiff = vector(8)*0
set store = $curplot
let index = 0
while index < 8
  let code = codes[index]
  let bit5 = floor(code/32)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter vb5 dc = bit5*vsup
  alter vb4 dc = bit4*vsup
  alter vb3 dc = bit3*vsup
  alter vb2 dc = bit2*vsup
  alter vb1 dc = bit1*vsup
  alter vb0 dc = bit0*vsup
  ac lin 1 165e6 165e6
  let ydiff = -i(vp)
  set acplot = $curplot
  setplot $store
  let cdiff[index] = imag({$acplot}.ydiff)/w
  let gdiff[index] = real({$acplot}.ydiff)
  let index = index + 1
end

* branch off and on
ac lin 1 165e6 165e6
let yunit = -i(vup)
set offplot = $curplot
alter vus dc = vsup
alter vusb dc = 0
ac lin 1 165e6 165e6
let yunit = -i(vup)
set onplot = $curplot
setplot $store
let coff = imag({$offplot}.yunit)/w
let con = imag({$onplot}.yunit)/w

let c_code0_ff = cdiff[0]*1e15
let c_code63_ff = cdiff[7]*1e15
let c_ratio = cdiff[7]/cdiff[0]
let unit_step_ff = (cdiff[7] - cdiff[0])/63*1e15
let step_over_c0 = unit_step_ff/c_code0_ff
let c_code1_ff = cdiff[1]*1e15
let c_code32_ff = cdiff[6]*1e15
let step_b0_ff = (cdiff[1] - cdiff[0])*1e15
let step_b1_ff = (cdiff[2] - cdiff[0])/2*1e15
let step_b2_ff = (cdiff[3] - cdiff[0])/4*1e15
let step_b3_ff = (cdiff[4] - cdiff[0])/8*1e15
let step_b4_ff = (cdiff[5] - cdiff[0])/16*1e15
let step_b5_ff = (cdiff[6] - cdiff[0])/32*1e15
let branch_on_ff = con*1e15
let branch_off_ff = coff*1e15
let off_on_ratio = coff/con
let bank_loss_ms = gdiff[6]*1e3
let g_code0_ms = gdiff[0]*1e3
let g_code63_ms = gdiff[7]*1e3

print c_code0_ff c_code1_ff c_code32_ff c_code63_ff c_ratio
print unit_step_ff step_over_c0
print step_b0_ff step_b1_ff step_b2_ff step_b3_ff step_b4_ff step_b5_ff
print branch_on_ff branch_off_ff off_on_ratio
print bank_loss_ms g_code0_ms g_code63_ms
.endc

.end
