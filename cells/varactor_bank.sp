* varactor_bank: binary-weighted MOS varactors on one PI output node
.subckt varactor_bank node vctrl vrdac k0 k1 k2 k3 vdd vss

* local select inverters
Nkinv0p kb0 k0 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static select, minimum size
Nkinv0n kb0 k0 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static select, minimum size
Nkinv1p kb1 k1 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static select, minimum size
Nkinv1n kb1 k1 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static select, minimum size
Nkinv2p kb2 k2 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static select, minimum size
Nkinv2n kb2 k2 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static select, minimum size
Nkinv3p kb3 k3 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static select, minimum size
Nkinv3n kb3 k3 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static select, minimum size

* coupling and gate bias
* Each varactor gate is AC-coupled to the node and held at vdd, so its C-V depends on vdd - vctrl
* alone. Tied straight to the node it followed the PI output common mode, which at ss put the
* steep part of the C-V below the pump's compliance.
Cc0 node gate0 '28f*cap_scale' $ 5 times the varactor's largest C at tt, so the series loss stays near a sixth
Rb0 gate0 vdd '12k*res_scale' $ 0.4 ns with Cc: settles in a few ns and shunts off a few % of the range
Cc1 node gate1 '56f*cap_scale' $ weight 2
Rb1 gate1 vdd '6k*res_scale' $ weight 2
Cc2 node gate2 '56f*cap_scale' $ weight 2
Rb2 gate2 vdd '6k*res_scale' $ weight 2
Cc3 node gate3 '112f*cap_scale' $ weight 4
Rb3 gate3 vdd '3k*res_scale' $ weight 4

* unit 0, weight 1
Nvar0 plate0 gate0 plate0 vss nmos_rvt nfin=14 l=200n asej=1.285e-14 adej=1.285e-14 psej=824n pdej=824n $ rvt puts the steepest C-V near vdd - vrdac, l = 200n for gate C over overlap, 14 fins give 5 ps at ss
Ntcn0 plate0 k0 vctrl vss nmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins a weight keep the plate an AC ground at 4 GHz
Ntcp0 plate0 kb0 vctrl vdd pmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ same as its nmos
Ntrn0 plate0 kb0 vrdac vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ parked unit, DC only
Ntrp0 plate0 k0 vrdac vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ parked unit, DC only

* unit 1, weight 2
Nvar1 plate1 gate1 plate1 vss nmos_rvt nfin=28 l=200n asej=2.57e-14 adej=2.57e-14 psej=1580n pdej=1580n $ weight 2
Ntcn1 plate1 k1 vctrl vss nmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ scaled with the unit
Ntcp1 plate1 kb1 vctrl vdd pmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ scaled with the unit
Ntrn1 plate1 kb1 vrdac vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ parked unit, DC only
Ntrp1 plate1 k1 vrdac vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ parked unit, DC only

* unit 2, weight 2
Nvar2 plate2 gate2 plate2 vss nmos_rvt nfin=28 l=200n asej=2.57e-14 adej=2.57e-14 psej=1580n pdej=1580n $ weight 2
Ntcn2 plate2 k2 vctrl vss nmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ scaled with the unit
Ntcp2 plate2 kb2 vctrl vdd pmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ scaled with the unit
Ntrn2 plate2 kb2 vrdac vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ parked unit, DC only
Ntrp2 plate2 k2 vrdac vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ parked unit, DC only

* unit 3, weight 4
Nvar3 plate3 gate3 plate3 vss nmos_rvt nfin=56 l=200n asej=5.141e-14 adej=5.141e-14 psej=3092n pdej=3092n $ weight 4
Ntcn3 plate3 k3 vctrl vss nmos_lvt nfin=32 l=20n asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n $ scaled with the unit
Ntcp3 plate3 kb3 vctrl vdd pmos_lvt nfin=32 l=20n asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n $ scaled with the unit
Ntrn3 plate3 kb3 vrdac vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ parked unit, DC only
Ntrp3 plate3 k3 vrdac vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ parked unit, DC only

* wire loads
Cw_kb0 kb0 vss '0.15f*cap_scale*wire_scale'
Cw_kb1 kb1 vss '0.15f*cap_scale*wire_scale'
Cw_kb2 kb2 vss '0.15f*cap_scale*wire_scale'
Cw_kb3 kb3 vss '0.15f*cap_scale*wire_scale'
Cw_plate0 plate0 vss '0.15f*cap_scale*wire_scale'
Cw_plate1 plate1 vss '0.15f*cap_scale*wire_scale'
Cw_plate2 plate2 vss '0.15f*cap_scale*wire_scale'
Cw_plate3 plate3 vss '0.15f*cap_scale*wire_scale'
Cw_gate0 gate0 vss '0.15f*cap_scale*wire_scale'
Cw_gate1 gate1 vss '0.15f*cap_scale*wire_scale'
Cw_gate2 gate2 vss '0.15f*cap_scale*wire_scale'
Cw_gate3 gate3 vss '0.15f*cap_scale*wire_scale'
.ends varactor_bank
