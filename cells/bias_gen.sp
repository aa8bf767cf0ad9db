* bias_gen: constant-gm reference with start-up
.subckt bias_gen vbn vbp vdd vss

* reference branch
* vbn reference: 2.5 uA/fin keeps mirror vdsat near 0.12 V. The current rests on the 53 mV Vgs step
* between N1 and N2; at 8 and 32 fins their threshold mismatch was 4.9 mV rms and one lane seed set vbn
* 14 mV low. 64 and 256 fins bring it to 1.7 mV rms, for 160 uA
N1 vbn vbn vss vss nmos_lvt nfin=64 l=40n asej=5.875e-14 adej=5.875e-14 psej=3524n pdej=3524n
* 1:1 with N3 so both branches carry the reference current
N4 vbn vbp vdd vdd pmos_lvt nfin=64 l=40n asej=5.875e-14 adej=5.875e-14 psej=3524n pdej=3524n

* gm-setting branch
* 4x N1: the Vgs step across R1 sets 160 uA
N2 vbp vbn ref vss nmos_lvt nfin=256 l=40n asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n
* vbp reference: 160 uA diode, same size as N4
N3 vbp vbp vdd vdd pmos_lvt nfin=64 l=40n asej=5.875e-14 adej=5.875e-14 psej=3524n pdej=3524n
R1 ref vss '387.5*res_scale'

* start-up
* Weak pull-up. It leaks 1 to 3 uA for good, so l is long.
N5 kick vss vdd vdd pmos_rvt nfin=1 l=600n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* releases kick once vbn has come up
N6 kick vbn vss vss nmos_lvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* pulls vbp down and vbn up from the zero-current state
N7 vbp kick vbn vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n

Cw_vbn vbn vss '0.15f*cap_scale*wire_scale'
Cw_vbp vbp vss '0.15f*cap_scale*wire_scale'
Cw_ref ref vss '0.15f*cap_scale*wire_scale'
Cw_kick kick vss '0.15f*cap_scale*wire_scale'
.ends bias_gen
