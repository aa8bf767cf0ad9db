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

* unit 0, weight 1
Nvar0 plate0 node plate0 vss nmos_slvt nfin=10 l=100n asej=9.18e-15 adej=9.18e-15 psej=608n pdej=608n $ slvt at 100n puts the steepest C-V near vctrl = 0.4 V
Ntcn0 plate0 k0 vctrl vss nmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins a weight keep the plate an AC ground at 4 GHz
Ntcp0 plate0 kb0 vctrl vdd pmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ same as its nmos
Ntrn0 plate0 kb0 vrdac vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ parked unit, DC only
Ntrp0 plate0 k0 vrdac vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ parked unit, DC only

* unit 1, weight 2
Nvar1 plate1 node plate1 vss nmos_slvt nfin=20 l=100n asej=1.836e-14 adej=1.836e-14 psej=1148n pdej=1148n $ weight 2
Ntcn1 plate1 k1 vctrl vss nmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ scaled with the unit
Ntcp1 plate1 kb1 vctrl vdd pmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ scaled with the unit
Ntrn1 plate1 kb1 vrdac vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ parked unit, DC only
Ntrp1 plate1 k1 vrdac vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ parked unit, DC only

* unit 2, weight 2
Nvar2 plate2 node plate2 vss nmos_slvt nfin=20 l=100n asej=1.836e-14 adej=1.836e-14 psej=1148n pdej=1148n $ weight 2
Ntcn2 plate2 k2 vctrl vss nmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ scaled with the unit
Ntcp2 plate2 kb2 vctrl vdd pmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ scaled with the unit
Ntrn2 plate2 kb2 vrdac vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ parked unit, DC only
Ntrp2 plate2 k2 vrdac vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ parked unit, DC only

* unit 3, weight 4
Nvar3 plate3 node plate3 vss nmos_slvt nfin=40 l=100n asej=3.672e-14 adej=3.672e-14 psej=2228n pdej=2228n $ weight 4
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
.ends varactor_bank
