* rx_slice: gangtrack receiver lane top
.subckt rx_slice
+ padp padn ckip ckin ckqp ckqn cal pii0 pii1 pii2 pii3 pii4
+ pii5 pii6 piq0 piq1 piq2 piq3 piq4 piq5 piq6 tap0 tap1 tap2
+ tap3 tap4 tap5 lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 trd0_0 trd0_1 trd0_2
+ trd0_3 trd0_4 trd0_5 trd0_6 trd1_0 trd1_1 trd1_2 trd1_3 trd1_4 trd1_5 trd1_6 trd2_0
+ trd2_1 trd2_2 trd2_3 trd2_4 trd2_5 trd2_6 trd3_0 trd3_1 trd3_2 trd3_3 trd3_4 trd3_5
+ trd3_6 tre0_0 tre0_1 tre0_2 tre0_3 tre0_4 tre0_5 tre0_6 tre1_0 tre1_1 tre1_2 tre1_3
+ tre1_4 tre1_5 tre1_6 tre2_0 tre2_1 tre2_2 tre2_3 tre2_4 tre2_5 tre2_6 tre3_0 tre3_1
+ tre3_2 tre3_3 tre3_4 tre3_5 tre3_6 kp0 kp1 kp2 kp3 assist_en rd0 rd1
+ rd2 rd3 cpu0 cpu1 cpu2 cpd0 cpd1 cpd2 d0 d1 d2 d3
+ d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7
+ clk2g vdd vss

* bias
xbias vbn vbp vdd vss bias_gen
xrdac rd0 rd1 rd2 rd3 vrdac vdd vss rdac

* termination and CTLE
xterm padp padn cal vdd vss rx_term
xctle1 padp padn vbn c1p c1n vdd vss ctle_stage
xctle2 c1p c1n vbn c2p c2n vdd vss ctle_stage

* tap weight
xtapdac tap0 tap1 tap2 tap3 tap4 tap5 vbn vtap vdd vss tap_dac

* way 0
xclk0 ck0 ck90 ck180 ck270 int0 rstb0 sclk0 stb0 cpg0 vdd vss clk_way
xsum0 c2p c2n dp3 dn3 int0 rstb0 stb0 vbn vtap s0p s0n vdd vss summer
xsad0 s0p s0n sclk0 trd0_0 trd0_1 trd0_2 trd0_3 trd0_4 trd0_5 trd0_6 dp0 dn0 vdd vss strongarm
xsae0 s0p s0n sclk0 tre0_0 tre0_1 tre0_2 tre0_3 tre0_4 tre0_5 tre0_6
+ lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 ep0 en0 vdd vss strongarm_err
xlatd0 dp0 dn0 dq0 dqb0 vdd vss sr_latch
xlate0 ep0 en0 eq0 eqb0 vdd vss sr_latch

* way 1
xclk1 ck90 ck180 ck270 ck0 int1 rstb1 sclk1 stb1 cpg1 vdd vss clk_way
xsum1 c2p c2n dp0 dn0 int1 rstb1 stb1 vbn vtap s1p s1n vdd vss summer
xsad1 s1p s1n sclk1 trd1_0 trd1_1 trd1_2 trd1_3 trd1_4 trd1_5 trd1_6 dp1 dn1 vdd vss strongarm
xsae1 s1p s1n sclk1 tre1_0 tre1_1 tre1_2 tre1_3 tre1_4 tre1_5 tre1_6
+ lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 ep1 en1 vdd vss strongarm_err
xlatd1 dp1 dn1 dq1 dqb1 vdd vss sr_latch
xlate1 ep1 en1 eq1 eqb1 vdd vss sr_latch

* way 2
xclk2 ck180 ck270 ck0 ck90 int2 rstb2 sclk2 stb2 cpg2 vdd vss clk_way
xsum2 c2p c2n dp1 dn1 int2 rstb2 stb2 vbn vtap s2p s2n vdd vss summer
xsad2 s2p s2n sclk2 trd2_0 trd2_1 trd2_2 trd2_3 trd2_4 trd2_5 trd2_6 dp2 dn2 vdd vss strongarm
xsae2 s2p s2n sclk2 tre2_0 tre2_1 tre2_2 tre2_3 tre2_4 tre2_5 tre2_6
+ lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 ep2 en2 vdd vss strongarm_err
xlatd2 dp2 dn2 dq2 dqb2 vdd vss sr_latch
xlate2 ep2 en2 eq2 eqb2 vdd vss sr_latch

* way 3
xclk3 ck270 ck0 ck90 ck180 int3 rstb3 sclk3 stb3 cpg3 vdd vss clk_way
xsum3 c2p c2n dp2 dn2 int3 rstb3 stb3 vbn vtap s3p s3n vdd vss summer
xsad3 s3p s3n sclk3 trd3_0 trd3_1 trd3_2 trd3_3 trd3_4 trd3_5 trd3_6 dp3 dn3 vdd vss strongarm
xsae3 s3p s3n sclk3 tre3_0 tre3_1 tre3_2 tre3_3 tre3_4 tre3_5 tre3_6
+ lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 ep3 en3 vdd vss strongarm_err
xlatd3 dp3 dn3 dq3 dqb3 vdd vss sr_latch
xlate3 ep3 en3 eq3 eqb3 vdd vss sr_latch

* demux to 2 GHz
xdmx dq0 dq1 dq2 dq3 eq0 eq1 eq2 eq3 ck0 ck90 ck180 ck270
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk2g vdd vss demux2

* phase interpolators
xpii ckip ckin ckqp ckqn pii0 pii1 pii2 pii3 pii4 pii5 pii6 ck0 vbn pi_ip pi_in vdd vss pi_mixer
xpiq ckip ckin ckqp ckqn piq0 piq1 piq2 piq3 piq4 piq5 piq6 ck90 vbn pi_qp pi_qn vdd vss pi_mixer

* assist varactors, one bank a PI output
xvar_ip pi_ip vctrl vrdac kp0 kp1 kp2 kp3 vdd vss varactor_bank
xvar_in pi_in vctrl vrdac kp0 kp1 kp2 kp3 vdd vss varactor_bank
xvar_qp pi_qp vctrl vrdac kp0 kp1 kp2 kp3 vdd vss varactor_bank
xvar_qn pi_qn vctrl vrdac kp0 kp1 kp2 kp3 vdd vss varactor_bank

* quarter-rate CMOS phases
xc2c0 pi_ip pi_in ck0 vdd vss cml2cmos
xc2c90 pi_qp pi_qn ck90 vdd vss cml2cmos
xc2c180 pi_in pi_ip ck180 vdd vss cml2cmos
xc2c270 pi_qn pi_qp ck270 vdd vss cml2cmos

* The mixers' retiming clock inputs load ck0 and ck90, so ck180 and ck270 carry a copy of that inverter.
xckr180 ck180 ckr180 vdd vss pi_mixer_ckinv
xckr270 ck270 ckr270 vdd vss pi_mixer_ckinv
Cw_ckr180 ckr180 vss '0.15f*cap_scale*wire_scale'
Cw_ckr270 ckr270 vss '0.15f*cap_scale*wire_scale'

* assist loop
xpd dq0 dq1 dq2 dq3 eq0 eq1 eq2 eq3 ck0 ck90 ck180 ck270
+ upv0 upv1 upv2 upv3 dnv0 dnv1 dnv2 dnv3 vdd vss pbpd
xmfl upv0 upv1 upv2 upv3 dnv0 dnv1 dnv2 dnv3 up dn vdd vss mfl
* A higher vctrl shrinks the varactors and makes the clock edges earlier, so an early (UP) vote
* drives the pump's discharging side, with its cp_up weight, and a late (DN) vote the charging side.
xcp dn up cpg0 assist_en cpd0 cpd1 cpd2 cpu0 cpu1 cpu2 vbp vbn vrdac vctrl vdd vss cpump
.ends rx_slice
