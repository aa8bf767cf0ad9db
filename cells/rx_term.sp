* rx_term: 2 x 50 ohm to vcm, vcm divider with decap, cal short
.subckt rx_term padp padn cal vdd vss

* termination
R1 padp vcm '50*res_scale'
R2 padn vcm '50*res_scale'

* vcm divider
R3 vdd vcm '6k*res_scale'
R4 vcm vss '15k*res_scale'
C1 vcm vss '2p*cap_scale'

* cal short
* The pads sit near mid-rail, where one n and one p fin together are 7 to 10 kohm, so the
* gate is very wide. It adds about 23 fF to each pad when open.
N1 padp cal padn vss nmos_slvt nfin=1000 l=20n asej=9.18e-13 adej=9.18e-13 psej=54068n pdej=54068n $ with N2 about 10 ohm at ss, a fifth of the 50 ohm source and termination
N2 padp calb padn vdd pmos_slvt nfin=1000 l=20n asej=9.18e-13 adej=9.18e-13 psej=54068n pdej=54068n $ carries most of the conductance at a 0.5 V common mode
N3 calb cal vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ static control, speed irrelevant
N4 calb cal vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ static control, speed irrelevant

Cw_vcm vcm vss '0.15f*cap_scale*wire_scale'
Cw_calb calb vss '0.15f*cap_scale*wire_scale'
.ends rx_term
