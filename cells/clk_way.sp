* clk_way: per-way integrate, precharge, slicer clock, tap strobe and charge pump pulses
.subckt clk_way cka ckb ckc ckd int rstb sclk stb cpg vdd vss

* window end phase, inverted
Nbn_p ckbn ckb vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ fans out to four gates
Nbn_n ckbn ckb vss vss nmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: ends the window, a threshold offset here moves its end

* window start phase, delayed to match the ckbn stage
Nan_p can cka vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ trims window width
Nan_n can cka vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ 4 fins: starts the window, a threshold offset here moves its start
Naa_p caa can vdd vdd pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n $ 6 fins: fast start edge, matched to the faster window end
Naa_n caa can vss vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ drives NAND input only

* integrate window from the rising edges of cka and ckb
* We take the end from ckb rising, not ckd falling, so the width does not follow the phase duty.
Nwa_p intn caa vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ NAND pull-up
Nwb_p intn ckbn vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ NAND pull-up, sets window end, 4 fins against offset
Nwa_n intn caa wmid vss nmos_lvt nfin=5 l=20n asej=4.59e-15 adej=4.59e-15 psej=338n pdej=338n $ stacked pull-down, sets window start, 5 fins against offset
Nwb_n wmid ckbn vss vss nmos_lvt nfin=5 l=20n asej=4.59e-15 adej=4.59e-15 psej=338n pdej=338n $ stacked pull-down, as wide as its partner
Nwo_p int intn vdd vdd pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n $ 6 fins: centres the window on one UI with the lane's phases
Nwo_n int intn vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ drives tail switch gate, fast window end

* precharge, low while ckc and ckd are both high
Nra_p rstb ckc vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ ends precharge from ckc fall
Nrb_p rstb ckd vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ symmetric with ckc side
Nra_n rstb ckc rmid vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ stacked pull-down into 8 fins of PMOS gate
Nrb_n rmid ckd vss vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ stacked pull-down

* slicer clock from ckb rising, three stages after ckbn to trail the int fall
Ns1_p sck1 ckbn vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ 2 fins: keeps sclk within 1 ps of the faster int fall
Ns1_n sck1 ckbn vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum first stage
Ns2_p sck2 sck1 vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ taper x2
Ns2_n sck2 sck1 vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ quick fall, trims sclk skew
Ns3_p sclk sck2 vdd vdd pmos_lvt nfin=5 l=20n asej=4.59e-15 adej=4.59e-15 psej=338n pdej=338n $ two StrongARM clocks, about 24 fins
Ns3_n sclk sck2 vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ two StrongARM clocks, reset edge

* strobe delay line, wide fins so that wire load is a small part of each node
Nd1_pa dl1a cka vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ stacked for delay, 4 fins against wire
Nd1_pb dl1 cka dl1a vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ stacked for delay, 4 fins against wire
Nd1_na dl1 cka dl1b vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ stacked for delay, 4 fins against wire
Nd1_nb dl1b cka vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ stacked for delay, 4 fins against wire
Nd2_p dl2 dl1 vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ plain stage: keeps the strobe start after the faster window start as before
Nd2_n dl2 dl1 vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ plain stage: keeps the strobe start after the faster window start as before
Nd3_p dl3 dl2 vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ plain stage: junction load took the place of the stack
Nd3_n dl3 dl2 vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ plain stage: junction load took the place of the stack
Nd4_p dl4 dl3 vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ plain stage, 3 fins against wire
Nd4_n dl4 dl3 vss vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ plain stage, 3 fins against wire
Nd5_p dl5 dl4 vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ plain stage, sets the fine step
Nd5_n dl5 dl4 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ plain stage, sets the fine step
Nd6_p ckad dl5 vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ plain last stage, sets the fine step
Nd6_n ckad dl5 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ plain last stage, sets the fine step

* tap strobe, delayed start, ends with the window
Nta_p stbn ckad vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ not timing, off edge comes from ckbn
Ntb_p stbn ckbn vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ 3 fins: ends the strobe just ahead of the faster int fall
Nta_n stbn ckad tmid vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ fast start, short overlap at ss
Ntb_n tmid ckbn vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ fast start, short overlap at ss
Nto_p stb stbn vdd vdd pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n $ full swing on a short pulse at ss
Nto_n stb stbn vss vss nmos_lvt nfin=5 l=20n asej=4.59e-15 adej=4.59e-15 psej=338n pdej=338n $ tap switch gate of up to 8 fins

* charge pump gate, high from ckb rising to ckc rising
Nca_p cmid ckbn vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stacked NOR pull-up
Ncb_p cpgn ckc cmid vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stacked NOR pull-up
Nca_n cpgn ckbn vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ NOR pull-down
Ncb_n cpgn ckc vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ NOR pull-down
Nc1_p cpgb cpgn vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum buffer
Nc1_n cpgb cpgn vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum buffer
Nc2_p cpg cpgb vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ one charge pump gate plus wire
Nc2_n cpg cpgb vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ one charge pump gate plus wire

* wire loads
Cw_ckbn ckbn vss '0.15f*cap_scale*wire_scale'
Cw_can can vss '0.15f*cap_scale*wire_scale'
Cw_caa caa vss '0.15f*cap_scale*wire_scale'
Cw_intn intn vss '0.15f*cap_scale*wire_scale'
Cw_wmid wmid vss '0.15f*cap_scale*wire_scale'
Cw_int int vss '0.15f*cap_scale*wire_scale'
Cw_rmid rmid vss '0.15f*cap_scale*wire_scale'
Cw_rstb rstb vss '0.15f*cap_scale*wire_scale'
Cw_sck1 sck1 vss '0.15f*cap_scale*wire_scale'
Cw_sck2 sck2 vss '0.15f*cap_scale*wire_scale'
Cw_sclk sclk vss '0.15f*cap_scale*wire_scale'
Cw_dl1a dl1a vss '0.15f*cap_scale*wire_scale'
Cw_dl1b dl1b vss '0.15f*cap_scale*wire_scale'
Cw_dl1 dl1 vss '0.15f*cap_scale*wire_scale'
Cw_dl2 dl2 vss '0.15f*cap_scale*wire_scale'
Cw_dl3 dl3 vss '0.15f*cap_scale*wire_scale'
Cw_dl4 dl4 vss '0.15f*cap_scale*wire_scale'
Cw_dl5 dl5 vss '0.15f*cap_scale*wire_scale'
Cw_ckad ckad vss '0.15f*cap_scale*wire_scale'
Cw_stbn stbn vss '0.15f*cap_scale*wire_scale'
Cw_tmid tmid vss '0.15f*cap_scale*wire_scale'
Cw_stb stb vss '0.15f*cap_scale*wire_scale'
Cw_cmid cmid vss '0.15f*cap_scale*wire_scale'
Cw_cpgn cpgn vss '0.15f*cap_scale*wire_scale'
Cw_cpgb cpgb vss '0.15f*cap_scale*wire_scale'
Cw_cpg cpg vss '0.15f*cap_scale*wire_scale'
.ends clk_way
