CTLE bench, pads to stage 2 outputs, two stages loaded by four summers

* supplies
* The CTLE has its own supply branch so that its power is read apart from bias and termination.
Vdd vdd 0 {vdd}
Vctle vdd vddctle 0
Vsum vdd vddsum 0
Vcal cal 0 0

* bias and termination
Xbias vbn vbp vdd 0 bias_gen
Xterm padp padn cal vdd 0 rx_term

* differential source, 50 ohm a leg, coupled as at the transmitter
Vsrcp srcp 0 dc 0 ac 0.5
Vsrcn srcn 0 dc 0 ac -0.5
Rsrcp srcp txp '50*res_scale'
Rsrcn srcn txn '50*res_scale'
Ccplp txp padp 100n
Ccpln txn padn 100n
Cesdp padp 0 '200f*cap_scale'
Cesdn padn 0 '200f*cap_scale'

* two stages
Xctle1 padp padn vbn mid1p mid1n vddctle 0 ctle_stage
Xctle2 mid1p mid1n vbn ctlep ctlen vddctle 0 ctle_stage

* four summers as the load
* Each summer is held at the start of its window (integrate on, precharge on, tap off), so that
* its input pair is biased as in operation.
Xsum0 ctlep ctlen 0 0 vddsum 0 0 vbn 0 s0p s0n vddsum 0 summer
Xsum1 ctlep ctlen 0 0 vddsum 0 0 vbn 0 s1p s1n vddsum 0 summer
Xsum2 ctlep ctlen 0 0 vddsum 0 0 vbn 0 s2p s2n vddsum 0 summer
Xsum3 ctlep ctlen 0 0 vddsum 0 0 vbn 0 s3p s3n vddsum 0 summer

* route from the CTLE to the four summers
Croutep ctlep 0 '1f*cap_scale*wire_scale'
Crouten ctlen 0 '1f*cap_scale*wire_scale'

* output pole probe, off in the main run
Iprobep 0 ctlep dc 0 ac 0
Iproben 0 ctlen dc 0 ac 0

.control
op
let out_cm_v = (v(ctlep) + v(ctlen))/2
let mid_cm_v = (v(mid1p) + v(mid1n))/2
let vcm_v = v(xterm.vcm)
let ctle_power_mw = 1e3 * i(vctle) * v(vdd)
let bias_power_mw = -1e3 * (i(vdd) + i(vctle) + i(vsum)) * v(vdd)
let tail1_vds_mv = 1e3 * (v(xctle1.sp) - v(xctle1.degp))
let tail2_vds_mv = 1e3 * (v(xctle2.sp) - v(xctle2.degp))
echo "out_cm_v = $&out_cm_v"
echo "mid_cm_v = $&mid_cm_v"
echo "vcm_v = $&vcm_v"
echo "ctle_power_mw = $&ctle_power_mw"
echo "bias_power_mw = $&bias_power_mw"
echo "tail1_vds_mv = $&tail1_vds_mv"
echo "tail2_vds_mv = $&tail2_vds_mv"

ac dec 50 1meg 100g
let gain = db(v(ctlep, ctlen) / v(padp, padn))
meas ac dc_gain_db find gain at=10meg
meas ac gain_8g_db find gain at=8g
meas ac gain_max_db max gain
let peaking_db = gain_8g_db - dc_gain_db
echo "peaking_db = $&peaking_db"
let above_max = gain - gain_max_db + 3
meas ac bandwidth_hz when above_max=0 fall=last

* output pole: differential current into the stage 2 outputs, source quiet
alter vsrcp acmag=0
alter vsrcn acmag=0
alter iprobep acmag=1
alter iproben acmag=-1
ac dec 50 100meg 500g
let zout = db(v(ctlep, ctlen))
meas ac zout_low_db find zout at=100meg
let below_low = zout - zout_low_db + 3
meas ac out_pole_hz when below_low=0 fall=1
.endc
.end
