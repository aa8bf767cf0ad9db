* rdac: 4-bit resistor string for the parked varactor plates
.subckt rdac r0 r1 r2 r3 vrdac vdd vss

* code bit inverters
Nrinv0p rb0 r0 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static code, minimum size
Nrinv0n rb0 r0 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static code, minimum size
Nrinv1p rb1 r1 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static code, minimum size
Nrinv1n rb1 r1 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static code, minimum size
Nrinv2p rb2 r2 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static code, minimum size
Nrinv2n rb2 r2 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static code, minimum size
Nrinv3p rb3 r3 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static code, minimum size
Nrinv3n rb3 r3 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static code, minimum size

* string
* Taps run from 2/7 to 23/28 of vdd in vdd/28 steps, so code 8 lands at 0.40 V at tt.
Rbot vss tap0 '20k*res_scale'
Rs0 tap0 tap1 '2.5k*res_scale'
Rs1 tap1 tap2 '2.5k*res_scale'
Rs2 tap2 tap3 '2.5k*res_scale'
Rs3 tap3 tap4 '2.5k*res_scale'
Rs4 tap4 tap5 '2.5k*res_scale'
Rs5 tap5 tap6 '2.5k*res_scale'
Rs6 tap6 tap7 '2.5k*res_scale'
Rs7 tap7 tap8 '2.5k*res_scale'
Rs8 tap8 tap9 '2.5k*res_scale'
Rs9 tap9 tap10 '2.5k*res_scale'
Rs10 tap10 tap11 '2.5k*res_scale'
Rs11 tap11 tap12 '2.5k*res_scale'
Rs12 tap12 tap13 '2.5k*res_scale'
Rs13 tap13 tap14 '2.5k*res_scale'
Rs14 tap14 tap15 '2.5k*res_scale'
Rtop tap15 vdd '12.5k*res_scale'

* binary TG tree, r0 first
Nt0_0n tap0 rb0 m1_0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_0p tap0 r0 m1_0 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_1n tap1 r0 m1_0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_1p tap1 rb0 m1_0 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_2n tap2 rb0 m1_1 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_2p tap2 r0 m1_1 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_3n tap3 r0 m1_1 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_3p tap3 rb0 m1_1 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_4n tap4 rb0 m1_2 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_4p tap4 r0 m1_2 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_5n tap5 r0 m1_2 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_5p tap5 rb0 m1_2 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_6n tap6 rb0 m1_3 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_6p tap6 r0 m1_3 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_7n tap7 r0 m1_3 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_7p tap7 rb0 m1_3 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_8n tap8 rb0 m1_4 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_8p tap8 r0 m1_4 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_9n tap9 r0 m1_4 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_9p tap9 rb0 m1_4 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_10n tap10 rb0 m1_5 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_10p tap10 r0 m1_5 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_11n tap11 r0 m1_5 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_11p tap11 rb0 m1_5 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_12n tap12 rb0 m1_6 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_12p tap12 r0 m1_6 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_13n tap13 r0 m1_6 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_13p tap13 rb0 m1_6 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_14n tap14 rb0 m1_7 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_14p tap14 r0 m1_7 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_15n tap15 r0 m1_7 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt0_15p tap15 rb0 m1_7 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt1_0n m1_0 rb1 m2_0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt1_0p m1_0 r1 m2_0 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt1_1n m1_1 r1 m2_0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt1_1p m1_1 rb1 m2_0 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt1_2n m1_2 rb1 m2_1 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt1_2p m1_2 r1 m2_1 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt1_3n m1_3 r1 m2_1 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt1_3p m1_3 rb1 m2_1 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt1_4n m1_4 rb1 m2_2 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt1_4p m1_4 r1 m2_2 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt1_5n m1_5 r1 m2_2 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt1_5p m1_5 rb1 m2_2 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt1_6n m1_6 rb1 m2_3 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt1_6p m1_6 r1 m2_3 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt1_7n m1_7 r1 m2_3 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt1_7p m1_7 rb1 m2_3 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt2_0n m2_0 rb2 m3_0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt2_0p m2_0 r2 m3_0 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt2_1n m2_1 r2 m3_0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt2_1p m2_1 rb2 m3_0 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt2_2n m2_2 rb2 m3_1 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt2_2p m2_2 r2 m3_1 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt2_3n m2_3 r2 m3_1 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt2_3p m2_3 rb2 m3_1 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt3_0n m3_0 rb3 vrdac vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt3_0p m3_0 r3 vrdac vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt3_1n m3_1 r3 vrdac vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size
Nt3_1p m3_1 rb3 vrdac vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ sees only the decap, minimum size

* decap
* The parked plates couple 4 GHz into vrdac, and the string is 70 kohm, so vrdac gets a decap.
Cdec vrdac vss '0.5p*cap_scale'

* wire loads
Cw_rb0 rb0 vss '0.15f*cap_scale*wire_scale'
Cw_rb1 rb1 vss '0.15f*cap_scale*wire_scale'
Cw_rb2 rb2 vss '0.15f*cap_scale*wire_scale'
Cw_rb3 rb3 vss '0.15f*cap_scale*wire_scale'
Cw_tap0 tap0 vss '0.15f*cap_scale*wire_scale'
Cw_tap1 tap1 vss '0.15f*cap_scale*wire_scale'
Cw_tap2 tap2 vss '0.15f*cap_scale*wire_scale'
Cw_tap3 tap3 vss '0.15f*cap_scale*wire_scale'
Cw_tap4 tap4 vss '0.15f*cap_scale*wire_scale'
Cw_tap5 tap5 vss '0.15f*cap_scale*wire_scale'
Cw_tap6 tap6 vss '0.15f*cap_scale*wire_scale'
Cw_tap7 tap7 vss '0.15f*cap_scale*wire_scale'
Cw_tap8 tap8 vss '0.15f*cap_scale*wire_scale'
Cw_tap9 tap9 vss '0.15f*cap_scale*wire_scale'
Cw_tap10 tap10 vss '0.15f*cap_scale*wire_scale'
Cw_tap11 tap11 vss '0.15f*cap_scale*wire_scale'
Cw_tap12 tap12 vss '0.15f*cap_scale*wire_scale'
Cw_tap13 tap13 vss '0.15f*cap_scale*wire_scale'
Cw_tap14 tap14 vss '0.15f*cap_scale*wire_scale'
Cw_tap15 tap15 vss '0.15f*cap_scale*wire_scale'
Cw_m1_0 m1_0 vss '0.15f*cap_scale*wire_scale'
Cw_m1_1 m1_1 vss '0.15f*cap_scale*wire_scale'
Cw_m1_2 m1_2 vss '0.15f*cap_scale*wire_scale'
Cw_m1_3 m1_3 vss '0.15f*cap_scale*wire_scale'
Cw_m1_4 m1_4 vss '0.15f*cap_scale*wire_scale'
Cw_m1_5 m1_5 vss '0.15f*cap_scale*wire_scale'
Cw_m1_6 m1_6 vss '0.15f*cap_scale*wire_scale'
Cw_m1_7 m1_7 vss '0.15f*cap_scale*wire_scale'
Cw_m2_0 m2_0 vss '0.15f*cap_scale*wire_scale'
Cw_m2_1 m2_1 vss '0.15f*cap_scale*wire_scale'
Cw_m2_2 m2_2 vss '0.15f*cap_scale*wire_scale'
Cw_m2_3 m2_3 vss '0.15f*cap_scale*wire_scale'
Cw_m3_0 m3_0 vss '0.15f*cap_scale*wire_scale'
Cw_m3_1 m3_1 vss '0.15f*cap_scale*wire_scale'
Cw_vrdac vrdac vss '0.15f*cap_scale*wire_scale'
.ends rdac
