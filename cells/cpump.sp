* cpump: gated charge pump with weighted UP and DN currents into vctrl
.subckt cpump up dn gate en u0 u1 u2 w0 w1 w2 vbp vbn vrdac vctrl vdd vss

* enable and weight inverters
Nenp enb en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static control, minimum size
Nenn enb en vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static control, minimum size
Nu0p ub0 u0 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static control, minimum size
Nu0n ub0 u0 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static control, minimum size
Nu1p ub1 u1 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static control, minimum size
Nu1n ub1 u1 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static control, minimum size
Nu2p ub2 u2 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static control, minimum size
Nu2n ub2 u2 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static control, minimum size

* UP gating, upgb low while up, gate and en are high
Nupa upgb up vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ NAND3 pull-up, fast switch turn-off
Nupb upgb gate vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ NAND3 pull-up, fast switch turn-off
Nupc upgb en vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ NAND3 pull-up, fast switch turn-off
Nupd upgb up upx vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ stack of three
Nupe upx gate upy vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ stack of three
Nupf upy en vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ static input at the bottom

* DN gating, dng high while dn, gate and en are high
Ndna dngb dn vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ NAND3 pull-up
Ndnb dngb gate vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ NAND3 pull-up
Ndnc dngb en vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ NAND3 pull-up
Ndnd dngb dn dnx vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ stack of three
Ndne dnx gate dny vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ stack of three
Ndnf dny en vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ static input at the bottom
Ndgp dng dngb vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ drives the 16-fin DN switch
Ndgn dng dngb vss vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ drives the 16-fin DN switch

* local references
* We re-mirror vbn and vbp into local diodes of 2.5 uA a fin. This sets the pump's own current density
* and keeps the switching kicks of the pump off the bias lines that the CTLE and PI share.
Nlrn lbp vbn vss vss nmos_lvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ half of bias_gen's 8-fin 20 uA diode, 10 uA
Nlbp lbp lbp vdd vdd pmos_lvt nfin=4 l=60n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ low-density diode for UP compliance
Nlrp lbn vbp vdd vdd pmos_lvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ half of bias_gen's 8-fin 20 uA diode, 10 uA
Nlbn lbn lbn vss vss nmos_lvt nfin=4 l=60n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ low-density diode for DN compliance
Clbp lbp vdd '20f*cap_scale'
Clbn lbn vss '20f*cap_scale'

* UP weight select on the source gates
Ngu0t lbp ub0 gu0 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static, DC only
Ngu0n lbp u0 gu0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static, DC only
Ngu0h gu0 u0 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ parks the branch off
Ngu1t lbp ub1 gu1 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static, DC only
Ngu1n lbp u1 gu1 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static, DC only
Ngu1h gu1 u1 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ parks the branch off
Ngu2t lbp ub2 gu2 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static, DC only
Ngu2n lbp u2 gu2 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static, DC only
Ngu2h gu2 u2 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ parks the branch off

* UP sources, weights 1 2 4 of a 25 uA unit
Nsu0 upmid gu0 vdd vdd pmos_lvt nfin=10 l=60n asej=9.18e-15 adej=9.18e-15 psej=608n pdej=608n $ 2.5x the local diode, UP and DN charge within 6 % at vctrl = 0.4 V
Nsu1 upmid gu1 vdd vdd pmos_lvt nfin=20 l=60n asej=1.836e-14 adej=1.836e-14 psej=1148n pdej=1148n $ weight 2
Nsu2 upmid gu2 vdd vdd pmos_lvt nfin=40 l=60n asej=3.672e-14 adej=3.672e-14 psej=2228n pdej=2228n $ weight 4
Nupsw vctrl upgb upmid vdd pmos_lvt nfin=32 l=20n asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n $ 32 fins hold the UP current to vctrl = 0.5 V

* DN weight select on the sink gates
Nwb0p wb0 w0 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static control, minimum size
Nwb0n wb0 w0 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static control, minimum size
Nwb1p wb1 w1 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static control, minimum size
Nwb1n wb1 w1 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static control, minimum size
Nwb2p wb2 w2 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static control, minimum size
Nwb2n wb2 w2 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static control, minimum size
Ngd0t lbn wb0 gd0 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static, DC only
Ngd0n lbn w0 gd0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static, DC only
Ngd0l gd0 wb0 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ parks the branch off
Ngd1t lbn wb1 gd1 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static, DC only
Ngd1n lbn w1 gd1 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static, DC only
Ngd1l gd1 wb1 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ parks the branch off
Ngd2t lbn wb2 gd2 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static, DC only
Ngd2n lbn w2 gd2 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static, DC only
Ngd2l gd2 wb2 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ parks the branch off

* DN sinks, weights 1 2 4 of a 20 uA unit
Nsd0 dnmid gd0 vss vss nmos_lvt nfin=8 l=60n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 2x the local diode
Nsd1 dnmid gd1 vss vss nmos_lvt nfin=16 l=60n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ weight 2
Nsd2 dnmid gd2 vss vss nmos_lvt nfin=32 l=60n asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n $ weight 4
Ndnsw vctrl dng dnmid vss nmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ 140 uA at 15 mV drop

* assist off: vctrl parked at vrdac
Npkn vctrl enb vrdac vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ settles the loop cap in a few ns
Npkp vctrl en vrdac vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ settles the loop cap in a few ns

* loop filter and leak
* The leak returns vctrl to vrdac with a time constant near 120 ns, so the digital loop keeps the average phase.
Cloop vctrl vss '900f*cap_scale'
Rleak vctrl vrdac '120k*res_scale'

* wire loads
Cw_enb enb vss '0.15f*cap_scale*wire_scale'
Cw_ub0 ub0 vss '0.15f*cap_scale*wire_scale'
Cw_ub1 ub1 vss '0.15f*cap_scale*wire_scale'
Cw_ub2 ub2 vss '0.15f*cap_scale*wire_scale'
Cw_upgb upgb vss '0.15f*cap_scale*wire_scale'
Cw_upx upx vss '0.15f*cap_scale*wire_scale'
Cw_upy upy vss '0.15f*cap_scale*wire_scale'
Cw_dngb dngb vss '0.15f*cap_scale*wire_scale'
Cw_dnx dnx vss '0.15f*cap_scale*wire_scale'
Cw_dny dny vss '0.15f*cap_scale*wire_scale'
Cw_dng dng vss '0.15f*cap_scale*wire_scale'
Cw_lbp lbp vss '0.15f*cap_scale*wire_scale'
Cw_lbn lbn vss '0.15f*cap_scale*wire_scale'
Cw_gu0 gu0 vss '0.15f*cap_scale*wire_scale'
Cw_gu1 gu1 vss '0.15f*cap_scale*wire_scale'
Cw_gu2 gu2 vss '0.15f*cap_scale*wire_scale'
Cw_gd0 gd0 vss '0.15f*cap_scale*wire_scale'
Cw_gd1 gd1 vss '0.15f*cap_scale*wire_scale'
Cw_gd2 gd2 vss '0.15f*cap_scale*wire_scale'
Cw_wb0 wb0 vss '0.15f*cap_scale*wire_scale'
Cw_wb1 wb1 vss '0.15f*cap_scale*wire_scale'
Cw_wb2 wb2 vss '0.15f*cap_scale*wire_scale'
Cw_upmid upmid vss '0.15f*cap_scale*wire_scale'
Cw_dnmid dnmid vss '0.15f*cap_scale*wire_scale'
Cw_vctrl vctrl vss '0.15f*cap_scale*wire_scale'
.ends cpump
