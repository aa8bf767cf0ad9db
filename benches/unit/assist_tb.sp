assist varactor bank: PI node delay against vctrl, kp = 1111, tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param res_scale=1 cap_scale=1 wire_scale=1
.include ../../cells/varactor_bank.sp
.include ../../cells/rdac.sp

vdd vdd 0 dc 0.7
vss vss 0 dc 0

* PI output stand-in
* Ideal 500 ohm loads and an nmos pair on a tail mirrored from an ideal 0.6 mA, which gives
* the PI's 0.3 Vpp single-ended swing with the varactors in place.
Rl1 vdd pi_ip '500*res_scale'
Rl2 vdd pi_in '500*res_scale'
Ndp1 pi_in inp tail vss nmos_lvt nfin=32 l=20n
Ndp2 pi_ip inn tail vss nmos_lvt nfin=32 l=20n
Ntail tail vbt vss vss nmos_lvt nfin=64 l=20n
Nref vbt vbt vss vss nmos_lvt nfin=64 l=20n
iref vdd vbt dc 0.6m
vinp inp 0 pulse(0.25 0.75 0 40p 40p 85p 250p)
vinn inn 0 pulse(0.75 0.25 0 40p 40p 85p 250p)

* cml2cmos input stand-in
Nlp1 o1 pi_ip vdd vdd pmos_lvt nfin=3 l=20n
Nln1 o1 pi_ip vss vss nmos_lvt nfin=3 l=20n
Nlp2 o2 pi_in vdd vdd pmos_lvt nfin=3 l=20n
Nln2 o2 pi_in vss vss nmos_lvt nfin=3 l=20n

* banks under test, parked plates on rdac code 8
Xbp pi_ip vctrl vrdac k0 k1 k2 k3 vdd vss varactor_bank
Xbn pi_in vctrl vrdac k0 k1 k2 k3 vdd vss varactor_bank
Xrdac r0 r1 r2 r3 vrdac vdd vss rdac
vctrl vctrl 0 dc 0.4
vk0 k0 0 dc 0.7
vk1 k1 0 dc 0.7
vk2 k2 0 dc 0.7
vk3 k3 0 dc 0.7
vr0 r0 0 dc 0
vr1 r1 0 dc 0
vr2 r2 0 dc 0
vr3 r3 0 dc 0.7

.control
let index = 0
let level = 0
op
print v(vrdac)
while index < 12
  let level = 0.1 + 0.05*index
  alter vctrl dc = level
  tran 0.5p 1.0n 0.5n 0.5p
  meas tran tx when v(pi_ip)=v(pi_in) rise=1
  meas tran ti when v(inp)=v(inn) rise=1
  let delay = (tx - ti)*1e12
  echo "vctrl = $&level delay_ps = $&delay"
  let index = index + 1
end
.endc
.end
