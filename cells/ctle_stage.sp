* ctle_stage: RC-degenerated CML stage with split tails
.subckt ctle_stage inp inn vbn outp outn vdd vss

* input pair
* slvt keeps the sources near 0.2 V so that the tails stay saturated at ss
N1 outn inp sp vss nmos_slvt nfin=360 l=20n asej=3.305e-13 adej=3.305e-13 psej=19508n pdej=19508n $ 2.8 uA/fin for gm/Id near 19, offset 0.075 sigma of one fin
N2 outp inn sn vss nmos_slvt nfin=360 l=20n asej=3.305e-13 adej=3.305e-13 psej=19508n pdej=19508n $ matches N1

* tail bias
* The tails are re-referenced locally so that they can run at low density with 15 mV of
* source degeneration, which keeps their share of the offset near that of the pair. Both tails
* see the same copy, so its own mismatch is common mode.
N5 copy vbn vss vss nmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ one vbn reference, 20 uA
N7 copy copy vdd vdd pmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 20 uA diode
N8 tailref copy vdd vdd pmos_lvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ 40 uA, which charges the tails' 300 fF of gate within about 1 ns at start-up
N6 tailref tailref refdeg vss nmos_lvt nfin=268 l=20n asej=2.46e-13 adej=2.46e-13 psej=14540n pdej=14540n $ 1/24 of a tail, whose higher Vds at l=20n lifts its current about 4 % over that ratio
R6 refdeg vss '358*res_scale'

* split tails
* Short, wide tails keep vdsat near 85 mV at ss, so that they stay saturated while the sources
* follow the input over PRBS7. Their junction capacitance, about 160 fF a side, is half of the
* degeneration capacitance, which does not move with the passives' spread.
N3 sp tailref degp vss nmos_lvt nfin=6400 l=20n asej=5.875e-12 adej=5.875e-12 psej=345668n pdej=345668n $ 0.16 uA/fin for a vdsat near 85 mV at ss
N4 sn tailref degn vss nmos_lvt nfin=6400 l=20n asej=5.875e-12 adej=5.875e-12 psej=345668n pdej=345668n $ matches N3
R4 degp vss '15*res_scale'
R5 degn vss '15*res_scale'

* degeneration
* R3 sets the DC gain, and C1 with the tails' junctions the zero near 3 GHz.
R3 sp sn '328*res_scale'
C1 sp sn '88f*cap_scale'

* loads
* 180 ohm at 1 mA puts the output common mode near 0.52 V, which leaves tail headroom at ss.
R1 vdd outp '180*res_scale'
R2 vdd outn '180*res_scale'
C2 outp vss '5f*cap_scale'
C3 outn vss '5f*cap_scale'

Cw_sp sp vss '0.15f*cap_scale*wire_scale'
Cw_sn sn vss '0.15f*cap_scale*wire_scale'
Cw_copy copy vss '0.15f*cap_scale*wire_scale'
Cw_tailref tailref vss '0.15f*cap_scale*wire_scale'
Cw_refdeg refdeg vss '0.15f*cap_scale*wire_scale'
Cw_degp degp vss '0.15f*cap_scale*wire_scale'
Cw_degn degn vss '0.15f*cap_scale*wire_scale'
Cw_outp outp vss '0.15f*cap_scale*wire_scale'
Cw_outn outn vss '0.15f*cap_scale*wire_scale'
.ends ctle_stage
