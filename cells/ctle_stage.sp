* ctle_stage: RC-degenerated CML stage with split tails
.subckt ctle_stage inp inn vbn outp outn vdd vss

* input pair
* slvt keeps the sources near 0.2 V so that the tails stay saturated at ss
N1 outn inp sp vss nmos_slvt nfin=360 l=20n asej=3.305e-13 adej=3.305e-13 psej=19508n pdej=19508n $ 2.8 uA/fin for gm/Id near 19, offset 0.075 sigma of one fin
N2 outp inn sn vss nmos_slvt nfin=360 l=20n asej=3.305e-13 adej=3.305e-13 psej=19508n pdej=19508n $ matches N1

* tail bias
* The tails are re-referenced locally so that they can run at low density with 40 mV of
* source degeneration, which cuts their share of the offset by more than half. Both tails
* see the same copy, so its own mismatch is common mode.
N5 copy vbn vss vss nmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ one vbn reference, 20 uA
N7 copy copy vdd vdd pmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 20 uA diode
N8 tailref copy vdd vdd pmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ mirrors N7
N6 tailref tailref refdeg vss nmos_lvt nfin=32 l=40n asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n $ 1/50 of a tail, same density
R6 refdeg vss '2k*res_scale'

* split tails
N3 sp tailref degp vss nmos_lvt nfin=1600 l=40n asej=1.469e-12 adej=1.469e-12 psej=86468n pdej=86468n $ 0.6 uA/fin keeps vdsat near 0.11 V at ss
N4 sn tailref degn vss nmos_lvt nfin=1600 l=40n asej=1.469e-12 adej=1.469e-12 psej=86468n pdej=86468n $ matches N3
R4 degp vss '40*res_scale'
R5 degn vss '40*res_scale'

* degeneration
* R3 sets the DC gain and C1 the zero near 3 GHz.
R3 sp sn '320*res_scale'
C1 sp sn '160f*cap_scale'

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
