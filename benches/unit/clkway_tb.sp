clk_way unit bench, four ways on bench phase chains
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../cells/clk_way.sp
.temp 25
.param vsup=0.7 res_scale=1 cap_scale=1 wire_scale=1

* supplies, clk_way apart from the bench chains
Vdd vdd 0 'vsup'
Vway vddw 0 'vsup'

* ideal phase trapezoids
Vp0 p0 0 pulse(0 'vsup' 0p 20p 20p 105p 250p)
Vp1 p1 0 pulse(0 'vsup' 62.5p 20p 20p 105p 250p)
Vp2 p2 0 pulse(0 'vsup' 125p 20p 20p 105p 250p)
Vp3 p3 0 pulse(0 'vsup' 187.5p 20p 20p 105p 250p)

* bench phase chains, two inverters each
.subckt benchbuf a y vdd
N1p m a vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
N1n m a 0 0 nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
N2p y m vdd vdd pmos_lvt nfin=10 l=20n asej=9.18e-15 adej=9.18e-15 psej=608n pdej=608n
N2n y m 0 0 nmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Cm m 0 0.15f
Cy y 0 1f
.ends
Xbuf0 p0 ck0 vdd benchbuf
Xbuf1 p1 ck90 vdd benchbuf
Xbuf2 p2 ck180 vdd benchbuf
Xbuf3 p3 ck270 vdd benchbuf

* four ways
Xway0 ck0 ck90 ck180 ck270 int0 rstb0 sclk0 stb0 cpg0 vddw 0 clk_way
Xway1 ck90 ck180 ck270 ck0 int1 rstb1 sclk1 stb1 cpg1 vddw 0 clk_way
Xway2 ck180 ck270 ck0 ck90 int2 rstb2 sclk2 stb2 cpg2 vddw 0 clk_way
Xway3 ck270 ck0 ck90 ck180 int3 rstb3 sclk3 stb3 cpg3 vddw 0 clk_way

* loads of one way: tail switch, precharge pair, two slicer clocks, tap switch, charge pump gate
.subckt wayload int rstb sclk stb cpg vdd
Nint 0 int 0 0 nmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
Npre1 vdd rstb vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
Npre2 vdd rstb vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
Nsan 0 sclk 0 0 nmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=716n pdej=716n
Nsap vdd sclk vdd vdd pmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=716n pdej=716n
Nstb 0 stb 0 0 nmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Ncpn 0 cpg 0 0 nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
Cint int 0 0.5f
Crst rstb 0 0.3f
Cscl sclk 0 0.5f
Cstb stb 0 0.3f
Ccpg cpg 0 0.5f
.ends
Xload0 int0 rstb0 sclk0 stb0 cpg0 vdd wayload
Xload1 int1 rstb1 sclk1 stb1 cpg1 vdd wayload
Xload2 int2 rstb2 sclk2 stb2 cpg2 vdd wayload
Xload3 int3 rstb3 sclk3 stb3 cpg3 vdd wayload

.tran 0.1p 1500p 0 0.5p

.control
run

* edges of way 0 in the fourth period, ways 1 and 3 for the window
let vs = v(vdd)[10]
let hv = vs/2
meas tran t_ck0 when v(ck0)=hv rise=4
meas tran int_rise when v(int0)=hv rise=4
meas tran int_fall when v(int0)=hv fall=4
meas tran sclk_rise when v(sclk0)=hv rise=4
meas tran stb_rise when v(stb0)=hv rise=4
meas tran stb_fall when v(stb0)=hv fall=4
meas tran cpg_rise when v(cpg0)=hv rise=4
meas tran cpg_fall when v(cpg0)=hv fall=4
meas tran rstb_rise when v(rstb0)=hv rise=3
meas tran rstb_fall when v(rstb0)=hv fall=3
meas tran int1_rise when v(int1)=hv rise=4
meas tran int1_fall when v(int1)=hv fall=4
meas tran int3_rise when v(int3)=hv rise=4
meas tran int3_fall when v(int3)=hv fall=4
meas tran i_way avg i(Vway) from=500p to=1500p
meas tran i_buf avg i(Vdd) from=500p to=1500p

* figures
let window_ps = (int_fall - int_rise)*1e12
let window1_ps = (int1_fall - int1_rise)*1e12
let window3_ps = (int3_fall - int3_rise)*1e12
let skew_ps = (sclk_rise - int_fall)*1e12
let stb_delay_ps = (stb_rise - int_rise)*1e12
let stb_end_ps = (stb_fall - int_fall)*1e12
let cpg_width_ps = (cpg_fall - cpg_rise)*1e12
let cpg_start_ps = (cpg_rise - int_fall)*1e12
let pre_end_ps = (int_rise - rstb_rise)*1e12
let pre_width_ps = (rstb_rise - rstb_fall)*1e12
let int_delay_ps = (int_rise - t_ck0)*1e12
let p_way_uw = -i_way*vs*1e6
let p_buf_uw = -i_buf*vs*1e6
print window_ps window1_ps window3_ps skew_ps stb_delay_ps stb_end_ps cpg_width_ps cpg_start_ps pre_end_ps pre_width_ps int_delay_ps p_way_uw p_buf_uw

* limits, a missing measure above already stops the figures
if abs(window_ps - 62.5) > 3
  echo check_failed window
end
if (skew_ps < 0) | (skew_ps > 5)
  echo check_failed skew
end
if (stb_delay_ps < 15) | (stb_delay_ps > window_ps - 15)
  echo check_failed strobe
end
if (cpg_width_ps < 30) | (cpg_width_ps > 60)
  echo check_failed cpg
end
if (pre_end_ps < 0) | (pre_end_ps > 40)
  echo check_failed precharge
end
.endc
.end
