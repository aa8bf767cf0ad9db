* summer: integrating summer with strobed direct DFE tap
.subckt summer inp inn tapp tapn int rstb stb vbn vtap outp outn vdd vss

* precharge
Npre_p outp rstb vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ 3 fins: back within 6 mV of vdd in one UI at ss
Npre_n outn rstb vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ matches Npre_p
Npre_eq outp rstb outn vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ equalises the halves before the window

* integrating pair
* The inp device drains outn, so a positive input leaves outp above outn.
Nin_p outn inp tail vss nmos_lvt nfin=32 l=20n asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n $ 32 fins: weak inversion at 17 uA, and low offset at the slicer
Nin_n outp inn tail vss nmos_lvt nfin=32 l=20n asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n $ matches Nin_p
Ntail tail vbn foot vss nmos_lvt nfin=7 l=20n asej=6.426e-15 adej=6.426e-15 psej=446n pdej=446n $ 3.5x the vbn reference, 35 uA window current
Nint foot int vss vss nmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: low drop, so the tail stays saturated at 0.42 V input
Cint_p outp vss '5f*cap_scale' $ 5 fF plus the slicer gates: about 8 fF a side for gain 3
Cint_n outn vss '5f*cap_scale' $ matches Cint_p

* DFE tap
* The tapp device drains outp, so a previous one pushes the decision toward zero.
Ntap_p outp tapp tapsrc vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ 4 fins: 45 uA at full code with a small gate kick
Ntap_n outn tapn tapsrc vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ matches Ntap_p
Ntap_tail tapsrc vtap tapfoot vss nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n $ 3x copy of the tap_dac diode
Nstb tapfoot stb vss vss nmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: fast turn-on at the strobe

* wire loads
Cw_outp outp vss '0.15f*cap_scale*wire_scale'
Cw_outn outn vss '0.15f*cap_scale*wire_scale'
Cw_tail tail vss '0.15f*cap_scale*wire_scale'
Cw_foot foot vss '0.15f*cap_scale*wire_scale'
Cw_tapsrc tapsrc vss '0.15f*cap_scale*wire_scale'
Cw_tapfoot tapfoot vss '0.15f*cap_scale*wire_scale'
.ends summer
