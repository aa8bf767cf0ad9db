summer and tap_dac unit bench, tt
* Gain, droop, tap weight and power of one way at the window end, with two StrongARM loads a summer.

* corner, ss: 7nm_SS.pm, 105 C, vdd 0.665, scales 1.15; ff: 7nm_FF.pm, 0 C, vdd 0.735, scales 0.85
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1
.include ../../cells/summer.sp
.include ../../cells/tap_dac.sp

* bench inverter
.subckt tb_inv a y vdd vss
Nn y a vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
Np y a vdd vdd pmos_lvt nfin=5 l=20n asej=4.59e-15 adej=4.59e-15 psej=338n pdej=338n
.ends tb_inv

* Ideal pulses pass two inverters so that every control edge has a CMOS shape.
.subckt tb_drv a y vdd vss
X1 a m vdd vss tb_inv
X2 m y vdd vss tb_inv
Cm m vss 0.3f
Cy y vss 0.5f
.ends tb_drv

* StrongARM load with the slicer's nfin=6 input pair
.subckt tb_sa inp inn clk outp outn vdd vss
Nt s clk vss vss nmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Nip xn inp s vss nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
Nin xp inn s vss nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
Nln on op xn vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
Nlp op on xp vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
Npn on op vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
Npp op on vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
Nr1 on clk vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Nr2 op clk vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Nr3 xn clk vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Nr4 xp clk vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
X1 on outp vdd vss tb_inv
X2 op outn vdd vss tb_inv
.ends tb_sa

* one way: summer, two slicer loads and its own control drivers
.subckt tb_way inp inn tapp_i tapn_i int_i rstb_i stb_i sclk_i vbn vtap outp outn vdds vdd vss
Xint int_i int vdd vss tb_drv
Xrstb rstb_i rstb vdd vss tb_drv
Xstb stb_i stb vdd vss tb_drv
Xsclk sclk_i sclk vdd vss tb_drv
Xtapp tapp_i tapp vdd vss tb_drv
Xtapn tapn_i tapn vdd vss tb_drv
Xsum inp inn tapp tapn int rstb stb vbn vtap outp outn vdds vss summer
Xdata outp outn sclk dp dn vdd vss tb_sa
Xerr outp outn sclk ep en vdd vss tb_sa
.ends tb_way

* supplies
Vdd vdd 0 'vdd'
Vdda vdda 0 'vdd'
Vsp50 vsp50 0 'vdd'
Vsn50 vsn50 0 'vdd'
Vsz vsz 0 'vdd'
Vstp vstp 0 'vdd'
Vstn vstn 0 'vdd'

* Stand-in for bias_gen: 10 uA into a diode-connected nmos_lvt nfin=2 l=20n.
Iref vdda vbn 10u
Nref vbn vbn 0 0 nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n

* full tap code
Xdac vdd vdd vdd vdd vdd vdd vbn vtap vdda 0 tap_dac

* timing, window from 100 ps every 250 ps
* The int pulse is 0.8 ps short because the bench drivers stretch it by that much.
Vint int_i 0 PULSE(0 'vdd' 97p 6p 6p 55.7p 250p)
Vrstb rstb_i 0 PULSE('vdd' 0 34.5p 6p 6p 56.5p 250p)
Vstb stb_i 0 PULSE(0 'vdd' 128.25p 6p 6p 25.25p 250p)
Vsclk sclk_i 0 PULSE(0 'vdd' 159.5p 6p 6p 119p 250p)
Vtap tap_i 0 PULSE(0 'vdd' 117p 6p 6p 104p 250p)
Vzero zero 0 0

* inputs at 0.5 V common mode
Vp50 ip50 0 0.525
Vn50 in50 0 0.475
Vcm cm 0 0.5

* ways
Xp50 ip50 in50 zero zero int_i rstb_i stb_i sclk_i vbn vtap op50 on50 vsp50 vdd 0 tb_way
Xn50 in50 ip50 zero zero int_i rstb_i stb_i sclk_i vbn vtap om50 onm50 vsn50 vdd 0 tb_way
Xz cm cm zero zero int_i rstb_i stb_i sclk_i vbn vtap oz onz vsz vdd 0 tb_way
Xtp cm cm tap_i zero int_i rstb_i stb_i sclk_i vbn vtap otp ontp vstp vdd 0 tb_way
Xtn cm cm zero tap_i int_i rstb_i stb_i sclk_i vbn vtap otn ontn vstn vdd 0 tb_way

.control
tran 0.25p 720p
let vsup = v(vdd)[0]
let vhalf = vsup / 2
meas tran tstart WHEN v(xz.int)=$&vhalf RISE=3
meas tran tend WHEN v(xz.int)=$&vhalf FALL=3
let t0 = tstart - 125p
let t1 = tstart + 125p
meas tran vp50 FIND v(op50) AT=$&tend
meas tran vp50n FIND v(on50) AT=$&tend
meas tran vn50 FIND v(om50) AT=$&tend
meas tran vn50n FIND v(onm50) AT=$&tend
meas tran vz FIND v(oz) AT=$&tend
meas tran vzn FIND v(onz) AT=$&tend
meas tran vtp FIND v(otp) AT=$&tend
meas tran vtpn FIND v(ontp) AT=$&tend
meas tran vtn FIND v(otn) AT=$&tend
meas tran vtnn FIND v(ontn) AT=$&tend
meas tran ip50 AVG i(Vsp50) FROM=$&t0 TO=$&t1
meas tran itp AVG i(Vstp) FROM=$&t0 TO=$&t1
meas tran idac AVG i(Vdda) FROM=$&t0 TO=$&t1
let window_ps = (tend - tstart) * 1e12
let gain = ((vp50 - vp50n) - (vn50 - vn50n)) / 0.1
let droop_mv = (vsup - (vz + vzn) / 2) * 1e3
let tap_p_mv = ((vtp - vtpn) - (vz - vzn)) * 1e3
let tap_n_mv = ((vtn - vtnn) - (vz - vzn)) * 1e3
let cm_tap_mv = (vtp + vtpn) / 2 * 1e3
let power_uw = -ip50 * vsup * 1e6
let power_tap_uw = -itp * vsup * 1e6
let dac_uw = -(idac + 10u) * vsup * 1e6
print window_ps gain droop_mv tap_p_mv tap_n_mv cm_tap_mv power_uw power_tap_uw dac_uw
.endc
.end
