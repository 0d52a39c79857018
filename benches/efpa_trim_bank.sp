efpa trim bank, .ac at 2.4 GHz of the capacitance and Q at DRAIN_P for codes 0, 1 and 15

.include efpa_bias.inc
.param bit0=0 bit1=0 bit2=0 bit3=0

* Supply the rails, VCAS through 5 ohm
vpa vdd_pa 0 {vdd}
vdr vdd_drv 0 {vdrv}
vcs vcas_src 0 {vcas}
rcs vcas_src vcas 5

* Drive the code inputs from VDD_DRV logic through 100 ohm
vc0 code0_src 0 {vdrv*bit0}
vc1 code1_src 0 {vdrv*bit1}
vc2 code2_src 0 {vdrv*bit2}
vc3 code3_src 0 {vdrv*bit3}
rc0 code0_src code0 100
rc1 code1_src code1 100
rc2 code2_src code2 100
rc3 code3_src code3 100

* Hold both drains at the drain supply and drive the P side through 1 ohm
vdp drain_p_src 0 dc {vdd} ac 1
rdp drain_p_src drain_p 1
vdn drain_n_src 0 {vdd}
rdn drain_n_src drain_n 1

xbank drain_p drain_n code3 code2 code1 code0 vcas vdd_pa vdd_drv 0 efpa_trim_bank

.control
save v(drain_p) i(vdp)

* Run code 0
ac lin 1 2.4e9 2.4e9
set code0 = $curplot

* Run code 1
alterparam bit0=1
reset
ac lin 1 2.4e9 2.4e9
set code1 = $curplot

* Run code 15
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
reset
ac lin 1 2.4e9 2.4e9
set code15 = $curplot

* Take the admittance at DRAIN_P. The source current flows into its positive node, so the bank draws its negative.
let w0 = 2*pi*2.4e9
let y0 = -{$code0}.vdp#branch/{$code0}.drain_p
let y1 = -{$code1}.vdp#branch/{$code1}.drain_p
let y15 = -{$code15}.vdp#branch/{$code15}.drain_p

* Report the figures
let c_code0_ff = imag(y0)/w0*1e15
let c_code15_ff = imag(y15)/w0*1e15
let lsb_ff = (imag(y1) - imag(y0))/w0*1e15
let q_code0 = imag(y0)/real(y0)
let q_code15 = imag(y15)/real(y15)
print c_code0_ff c_code15_ff lsb_ff q_code0 q_code15
.endc

.end
