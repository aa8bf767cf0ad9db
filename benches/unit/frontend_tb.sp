Front end unit bench, start-up, operating point, pulse responses and cal short
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../cells/bias_gen.sp
.include ../../cells/rx_term.sp
.include ../../cells/ctle_stage.sp
.include ../../cells/summer.sp
.include ../../channel/channel.sp
.temp 25
.param vsup=0.7 res_scale=1 cap_scale=1 wire_scale=1 calon=0

* supply ramp, CTLE and summers on their own branches
Vdd vdd 0 dc 'vsup' pwl(0 0 1n 'vsup')
Vctle vdd vddctle 0
Vsum vdd vddsum 0
Vcal cal 0 'calon*vsup'

* bias and termination
Xbias vbn vbp vdd 0 bias_gen
Xterm padp padn cal vdd 0 rx_term

* pad drive
* Each leg rides on 5/7 of the supply, the divider's own ratio, so no DC current flows into
* the termination during the ramp. The bit is 0.2 V differential at the pads behind 50 ohm a leg.
Vcmp cmp 0 dc '5/7*vsup' pwl(0 0 1n '5/7*vsup')
Vcmn cmn 0 dc '5/7*vsup' pwl(0 0 1n '5/7*vsup')
Vbitp srcp cmp dc 0 ac 0.5 pulse(0 0.2 8n 15p 15p 47.5p 20n)
Vbitn srcn cmn dc 0 ac -0.5 pulse(0 -0.2 8n 15p 15p 47.5p 20n)
Rsrcp srcp padp 50
Rsrcn srcn padn 50
Cesdp padp 0 '200f*cap_scale'
Cesdn padn 0 '200f*cap_scale'

* two stages
Xctle1 padp padn vbn mid1p mid1n vddctle 0 ctle_stage
Xctle2 mid1p mid1n vbn ctlep ctlen vddctle 0 ctle_stage

* four summers at the start of the window
Xsum0 ctlep ctlen 0 0 vddsum 0 0 vbn 0 s0p s0n vddsum 0 summer
Xsum1 ctlep ctlen 0 0 vddsum 0 0 vbn 0 s1p s1n vddsum 0 summer
Xsum2 ctlep ctlen 0 0 vddsum 0 0 vbn 0 s2p s2n vddsum 0 summer
Xsum3 ctlep ctlen 0 0 vddsum 0 0 vbn 0 s3p s3n vddsum 0 summer
Croutep ctlep 0 '1f*cap_scale*wire_scale'
Crouten ctlen 0 '1f*cap_scale*wire_scale'

* second front end behind the channel, on its own supply branch
Vchannel vdd vddchannel 0
* The transmitter is 50 ohm a leg, 0.4 V open circuit a leg for the bit. It also rides on
* 5/7 of the supply, so the coupling capacitors see no step during the ramp.
Vtxbitp txsp cmp pulse(0 0.4 8n 15p 15p 47.5p 20n)
Vtxbitn txsn cmn pulse(0 -0.4 8n 15p 15p 47.5p 20n)
Rtxp txsp txp 50
Rtxn txsn txn 50
Xchannel txp txn chp chn channel
Xterm2 chp chn cal vddchannel 0 rx_term
Xctle3 chp chn vbn mid2p mid2n vddchannel 0 ctle_stage
Xctle4 mid2p mid2n vbn chctlep chctlen vddchannel 0 ctle_stage
Xsum4 chctlep chctlen 0 0 vddchannel 0 0 vbn 0 s4p s4n vddchannel 0 summer
Xsum5 chctlep chctlen 0 0 vddchannel 0 0 vbn 0 s5p s5n vddchannel 0 summer
Xsum6 chctlep chctlen 0 0 vddchannel 0 0 vbn 0 s6p s6n vddchannel 0 summer
Xsum7 chctlep chctlen 0 0 vddchannel 0 0 vbn 0 s7p s7n vddchannel 0 summer
Cchroutep chctlep 0 '1f*cap_scale*wire_scale'
Cchrouten chctlen 0 '1f*cap_scale*wire_scale'

.control
save all @n.xctle1.n3[vdssat] @n.xctle2.n3[vdssat] @n.xctle1.n3[ids] @n.xctle2.n3[ids] @n.xctle1.n1[gm] @n.xctle2.n1[gm]
tran 0.5p 9.4n

* start-up
meas tran vbn_settled find v(vbn) at=7.9n
meas tran vbp_settled find v(vbp) at=7.9n
meas tran t_vbn_up when v(vbn)='0.9*vbn_settled' rise=1
meas tran t_vbn_settle when v(vbn)='0.99*vbn_settled' rise=1

* operating point before the bit
meas tran vcm_v find v(xterm.vcm) at=7.9n
let mid_cm = (v(mid1p)+v(mid1n))/2
let out_cm = (v(ctlep)+v(ctlen))/2
meas tran mid_cm_v find mid_cm at=7.9n
meas tran out_cm_v find out_cm at=7.9n
let tail1 = v(xctle1.sp) - v(xctle1.degp)
let tail2 = v(xctle2.sp) - v(xctle2.degp)
meas tran tail1_vds find tail1 at=7.9n
meas tran tail1_vdsat find @n.xctle1.n3[vdssat] at=7.9n
meas tran tail2_vds find tail2 at=7.9n
meas tran tail2_vdsat find @n.xctle2.n3[vdssat] at=7.9n
meas tran tail_id find @n.xctle1.n3[ids] at=7.9n
meas tran pair1_gm find @n.xctle1.n1[gm] at=7.9n
meas tran i_ctle find i(vctle) at=7.9n
meas tran i_total find i(vdd) at=7.9n
meas tran i_sum find i(vsum) at=7.9n
meas tran i_channel find i(vchannel) at=7.9n
let i_bias = -1e6 * (i_total + i_ctle + i_sum + i_channel)
echo "bias_term_ua = $&i_bias"

* pulse response
let vin = v(padp) - v(padn)
let vout = v(ctlep) - v(ctlen)
meas tran vout_base find vout at=7.95n
meas tran in_mid when vin=0.1 rise=1
meas tran out_peak max vout from=8n to=8.5n
meas tran t_peak when vout='0.999*out_peak' rise=1 from=8n
meas tran out_min min vout from=8n to=8.6n
let peak_v = out_peak - vout_base
let peak_delay_ps = 1e12*(t_peak - in_mid)
echo "pulse_peak_v = $&peak_v pulse_delay_ps = $&peak_delay_ps"
wrdata pulse.txt vin vout

* pulse response through the channel, cursors one UI apart around the peak
let vch = v(chctlep) - v(chctlen)
meas tran ch_base find vch at=8.3n
meas tran ch_peak max vch from=8.3n to=9.4n
meas tran t_ch_peak when vch='0.999*ch_peak' rise=1 from=8.3n
let t_pre = t_ch_peak - 62.5p
let t_post = t_ch_peak + 62.5p
meas tran ch_pre find vch at=$&t_pre
meas tran ch_post find vch at=$&t_post
let main_cursor_v = ch_peak - ch_base
let h1_v = ch_post - ch_base
let hm1_v = ch_pre - ch_base
echo "main_cursor_v = $&main_cursor_v h1_v = $&h1_v hm1_v = $&hm1_v"
wrdata channel_pulse.txt vch

* cal short: pad differential against the source, cal low then high
ac dec 10 10meg 10g
let pads = mag(v(padp, padn))
meas ac pads_open_low find pads at=10meg
meas ac pads_open_8g find pads at=8g
alterparam calon=1
reset
ac dec 10 10meg 10g
let pads = mag(v(padp, padn))
let outs = mag(v(ctlep, ctlen))
meas ac pads_cal_low find pads at=10meg
meas ac pads_cal_8g find pads at=8g
meas ac out_cal_8g find outs at=8g
.endc
.end
