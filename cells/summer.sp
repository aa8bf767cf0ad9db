* summer: integrating summer with strobed direct DFE tap
.subckt summer inp inn tapp tapn int rstb stb vbn vtap outp outn vdd vss

* precharge
Npre_p outp rstb vdd vdd pmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=716n pdej=716n $ 12 fins: four times the capacitance of the 3-fin precharge it replaces
Npre_n outn rstb vdd vdd pmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=716n pdej=716n $ matches Npre_p
Npre_eq outp rstb outn vdd pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n $ equalises the halves before the window

* degenerated input pair
* The pair and its split tails run all the time, so that the source nodes need not settle inside
* the window. Switched tails spent most of their charge there and compressed the pair early.
* The inp device drains outn, so a positive input leaves outp above outn.
Nin_p dn inp sp vss nmos_lvt nfin=32 l=20n asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n $ 32 fins: low offset, and the CTLE's load unchanged
Nin_n dp inn sn vss nmos_lvt nfin=32 l=20n asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n $ matches Nin_p
Ntail_p sp vbn vss vss nmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ 16 fins: 62 uA at tt, saturated over the input swing at ss
Ntail_n sn vbn vss vss nmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ matches Ntail_p
* Rdeg sets the linear range and the gain: 1 dB compression near 260 mV differential at ss. At
* 5 kohm (300 mV) the ones of way 1 at ss reached the slicer at 38 mV, where that slicer read zeros.
Rdeg sp sn '3.5k*res_scale'

* integrate and dump switches
* Outside the window the pair's current goes to vdd. Overlap at the edges only shares the
* current between the two paths, while a gap would starve the pair.
Nsw_p outn int dn vss nmos_slvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ 16 fins: keeps the pair's drain high at ss
Nsw_n outp int dp vss nmos_slvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ matches Nsw_p
Ndump_p vdd intb dn vss nmos_slvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ same drop as Nsw_p, so the pair's drain holds
Ndump_n vdd intb dp vss nmos_slvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ matches Ndump_p
Ninv_n intb int vss vss nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n $ drives 32 fins of dump gates
Ninv_p intb int vdd vdd pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n $ drives 32 fins of dump gates
Cint_p outp vss '26f*cap_scale' $ 26 fF: gain near 0.6 at tt and common-mode droop under 200 mV at ff
Cint_n outn vss '26f*cap_scale' $ matches Cint_p

* DFE tap
* The tapp device drains outp, so a previous one pushes the decision toward zero.
Ntap_p outp tapp tapsrc vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ 4 fins: 72 uA at full code with a small gate kick
Ntap_n outn tapn tapsrc vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ matches Ntap_p
Ntap_tail tapsrc vtap tapfoot vss nmos_lvt nfin=9 l=20n asej=8.262e-15 adej=8.262e-15 psej=554n pdej=554n $ 4.5x copy of the tap_dac diode: h1 + 30 % at ss with 26 fF
Nstb tapfoot stb vss vss nmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: fast turn-on at the strobe

* wire loads
Cw_outp outp vss '0.15f*cap_scale*wire_scale'
Cw_outn outn vss '0.15f*cap_scale*wire_scale'
Cw_sp sp vss '0.15f*cap_scale*wire_scale'
Cw_sn sn vss '0.15f*cap_scale*wire_scale'
Cw_dp dp vss '0.15f*cap_scale*wire_scale'
Cw_dn dn vss '0.15f*cap_scale*wire_scale'
Cw_intb intb vss '0.15f*cap_scale*wire_scale'
Cw_tapsrc tapsrc vss '0.15f*cap_scale*wire_scale'
Cw_tapfoot tapfoot vss '0.15f*cap_scale*wire_scale'
.ends summer
