* tap_dac: 6-bit binary current DAC setting the summer tap tail bias
.subckt tap_dac t0 t1 t2 t3 t4 t5 vbn vtap vdd vss

* binary units
* Long units divide the vbn reference down to a 0.25 uA step, so the DAC adds little static current.
Nu0 x0 vbn vss vss nmos_lvt nfin=1 l=640n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ LSB unit, 1/40 of the vbn reference
Nu1 x1 vbn vss vss nmos_lvt nfin=2 l=640n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ 2 units
Nu2 x2 vbn vss vss nmos_lvt nfin=4 l=640n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ 4 units
Nu3 x3 vbn vss vss nmos_lvt nfin=8 l=640n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 units
Nu4 x4 vbn vss vss nmos_lvt nfin=16 l=640n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ 16 units
Nu5 x5 vbn vss vss nmos_lvt nfin=32 l=640n asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n $ 32 units

* bit switches
Ns0 sum t0 x0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum size
Ns1 sum t1 x1 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum size
Ns2 sum t2 x2 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum size
Ns3 sum t3 x3 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum size
Ns4 sum t4 x4 vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ 2 fins for 4 uA
Ns5 sum t5 x5 vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ 4 fins for 8 uA

* PMOS turn-around mirror
Npd sum sum vdd vdd pmos_lvt nfin=4 l=80n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ 80n for matching, 16 uA at full code
Npo vtap sum vdd vdd pmos_lvt nfin=4 l=80n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ 1:1 copy of Npd

* tap bias diode
Ndio vtap vtap vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ each summer tap tail is a 4.5x copy
* The decap holds vtap against the strobe kicks of four summer tails at the low codes,
* where the diode's resistance is near 100 kohm.
Cdec vtap vss '40f*cap_scale' $ four tails kick vtap by a few mV (2 mV measured with 6-fin tails)
Cdec_sum sum vdd '10f*cap_scale' $ steadies the mirror gate

* wire loads
Cw_x0 x0 vss '0.15f*cap_scale*wire_scale'
Cw_x1 x1 vss '0.15f*cap_scale*wire_scale'
Cw_x2 x2 vss '0.15f*cap_scale*wire_scale'
Cw_x3 x3 vss '0.15f*cap_scale*wire_scale'
Cw_x4 x4 vss '0.15f*cap_scale*wire_scale'
Cw_x5 x5 vss '0.15f*cap_scale*wire_scale'
Cw_sum sum vss '0.15f*cap_scale*wire_scale'
Cw_vtap vtap vss '0.15f*cap_scale*wire_scale'
.ends tap_dac
