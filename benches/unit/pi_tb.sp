pi_mixer and cml2cmos unit deck, one quadrant point each at tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param res_scale=1 cap_scale=1 wire_scale=1 vdd=0.7
.include ../../cells/pi_mixer.sp
.include ../../cells/cml2cmos.sp
.include ../../cells/bias_gen.sp

* supplies, split so the mixer and the converters read apart
vpi vddpi 0 'vdd'
vc2c vddc 0 'vdd'
vref vddb 0 'vdd'

* bench I/Q clocks through 50 ohm a leg, I diff crossing at 120 ps + n*250 ps
vsip sip 0 PULSE(0.35 0.65 100p 40p 40p 85p 250p)
vsin sin 0 PULSE(0.65 0.35 100p 40p 40p 85p 250p)
vsqp sqp 0 PULSE(0.35 0.65 162.5p 40p 40p 85p 250p)
vsqn sqn 0 PULSE(0.65 0.35 162.5p 40p 40p 85p 250p)
Rsip sip ckip 50
Rsin sin ckin 50
Rsqp sqp ckqp 50
Rsqn sqn ckqn 50

* tail bias
Xbias vbn vbp vddb 0 bias_gen

* code 0 until 2.225 ns, then 32, 64 and 96 for 1 ns each
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 PWL(0 0 2.215n 0 2.235n 'vdd' 3.215n 'vdd' 3.235n 0 4.215n 0 4.235n 'vdd')
vc6 c6 0 PWL(0 0 3.215n 0 3.235n 'vdd')

* mixer retimed by its own ck0, as in the lane
Xpi ckip ckin ckqp ckqn c0 c1 c2 c3 c4 c5 c6 ck0 vbn outp outn vddpi 0 pi_mixer

* varactor stand-in, both converters and the clk_way inputs
Cvp outp 0 15f
Cvn outn 0 15f
Xc0 outp outn ck0 vddc 0 cml2cmos
Xc180 outn outp ck180 vddc 0 cml2cmos
Cl0 ck0 0 2f
Cl180 ck180 0 2f

.control
tran 0.5p 5.3n 0 1p
let vod = v(outp) - v(outn)

* delay from the I crossing 25 ps before each window, last cycle of each code
meas tran od0 when vod=0 rise=1 td=1.895n
meas tran ck0_0 when v(ck0)=0.35 rise=1 td=1.895n
meas tran ck0_0f when v(ck0)=0.35 fall=1 td=1.895n
meas tran od32 when vod=0 rise=1 td=2.895n
meas tran od64 when vod=0 rise=1 td=3.895n
meas tran od96 when vod=0 rise=1 td=4.895n
let delay_od0 = od0 - 1.87n
let delay_ck0 = ck0_0 - 1.87n
let duty_ck0 = (ck0_0f - ck0_0) / 250p
let phase32 = (od32 - 2.87n) / 250p * 360
let phase64 = (od64 - 3.87n) / 250p * 360
let phase96 = (od96 - 4.87n) / 250p * 360
let phase0 = delay_od0 / 250p * 360
meas tran ipi avg i(vpi) from=1n to=2.2n
meas tran ic2c avg i(vc2c) from=1n to=2.2n
let p_pi = -ipi * 0.7
let p_c2c = -ic2c * 0.7
print delay_od0 delay_ck0 duty_ck0 phase0 phase32 phase64 phase96 p_pi p_c2c
.endc
.end
