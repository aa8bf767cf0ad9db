* pbpd: group latch and pattern-based phase detector for four ways

* transmission-gate latch, open while clk is high
* Unlike a clocked inverter, one half of the gate conducts whenever clk and clkb are equal, so the
* operating point is defined with every phase low.
.subckt pbpd_latch d clk clkb q vdd vss
Ntn d clk s vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum, one inverter input
Ntp d clkb s vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum, one inverter input
Nip q s vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one or two gates and a pass gate
Nin q s vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one or two gates and a pass gate
Cw_s s vss '0.15f*cap_scale*wire_scale'
Cw_q q vss '0.15f*cap_scale*wire_scale'
.ends pbpd_latch

* group latch, open while clk is high, with an output stage for the votes
.subckt pbpd_glatch d clk clkb q vdd vss
Ntn d clk s vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum, one inverter input
Ntp d clkb s vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum, one inverter input
Nip q s vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ an inverter, pass gates and NOR3s, settled by the pump gate at ss
Nin q s vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ an inverter, pass gates and NOR3s, settled by the pump gate at ss
Cw_s s vss '0.15f*cap_scale*wire_scale'
Cw_q q vss '0.15f*cap_scale*wire_scale'
.ends pbpd_glatch

* transmission-gate latch, open while clk and en are both high
.subckt pbpd_window d clk clkb en enb q vdd vss
Ntn d clk m vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum, one inverter input
Ntp d clkb m vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum, one inverter input
Nen m en s vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum, one inverter input
Nep m enb s vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum, one inverter input
Nip q s vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one gate and a pass gate
Nin q s vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one gate and a pass gate
Cw_m m vss '0.15f*cap_scale*wire_scale'
Cw_s s vss '0.15f*cap_scale*wire_scale'
Cw_q q vss '0.15f*cap_scale*wire_scale'
.ends pbpd_window

* XNOR from pass gates: passes b where a is high and inverts b from the rails a and ab where a is low
.subckt pbpd_xnor a ab b y vdd vss
Npt y ab b vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum, gate loads only
Nnt y a b vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum, gate loads only
Npi y b ab vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum, gate loads only
Nni y b a vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum, gate loads only
Cw_y y vss '0.15f*cap_scale*wire_scale'
.ends pbpd_xnor

* votes of one way from the group latch
* ab is also d of the next way inverted, which that way's gates use. sb is high where d(n-1) equals
* d(n+1), and the way then gives no vote.
.subckt pbpd_vote db sb a b up dn ab vdd vss
Nai_p ab a vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ pass gates and NOR3s, settled by the pump gate at ss
Nai_n ab a vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ pass gates and NOR3s, settled by the pump gate at ss
Xxn a ab b xn vdd vss pbpd_xnor

* up = d AND NOT sb AND NOT xn, dn = d AND NOT sb AND NOT up
* The two NOR3 gates share the pmos of db and sb, because only one output can be high.
Nsd k1 db vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ three in series, tripled
Nss k sb k1 vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ three in series, tripled
Nup up xn k vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ three in series, tripled
Ndp dn up k vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ three in series, tripled
Nun up db vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ NOR3, one mfl load
Nus up sb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ NOR3, one mfl load
Nux up xn vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ NOR3, one mfl load
Ndn dn db vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ NOR3, one mfl load
Nds dn sb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ NOR3, one mfl load
Ndx dn up vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ NOR3, one mfl load

Cw_ab ab vss '0.15f*cap_scale*wire_scale'
Cw_k1 k1 vss '0.15f*cap_scale*wire_scale'
Cw_k k vss '0.15f*cap_scale*wire_scale'
.ends pbpd_vote

.subckt pbpd d0 d1 d2 d3 e0 e1 e2 e3 ck0 ck90 ck180 ck270 up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss

* Timing from the rising edge of ck0 that follows way 3 of group g: way n of group g settles shortly
* after ck(n+1) rose and changes 250 ps later. The group latch is open while ck270 is high (187.5 to
* 312.5 ps), so the votes settle soon after ck270 rises and hold until it rises again. The pump gate
* must therefore be cpg of way 0 (ck90 to ck180), which sits in the middle of that hold.
* Way 0 is caught while ck180 is high, before it changes after ck90, and passed on while ck0 and ck90
* are both high. Way 2 is caught in that same window. Way 1 is caught while ck270 is high and passed on
* while it is low, and way 3 is caught while ck270 is low. The next group's way 0 goes to the group
* latch straight from way 0's first latch.
* Way 0 also needs the previous group's way 3, which the group latch holds only from 62.5 to 187.5 ps.
* A window latch takes it from there while ck0 and ck90 are both high and a second latch passes it on
* while ck270 is high, so it holds from 187.5 to 437.5 ps like the rest of the group. Until the first
* group has gone through, that pair holds whatever the operating point gave.

* group latch clocks, one stage from the phases
Nc90_p c90 ck270 vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ 21 gate fins
Nc90_n c90 ck270 vss vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ 21 gate fins
Nc270_p c270 ck90 vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ 21 gate fins
Nc270_n c270 ck90 vss vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ 21 gate fins

* first latches
Xxd0 d0 ck180 ck0 xd0 vdd vss pbpd_latch
Xxe0 e0 ck180 ck0 xe0 vdd vss pbpd_latch
Xwd0 xd0 ck0 ck180 c90 c270 wd0 vdd vss pbpd_window
Xwe0 xe0 ck0 ck180 c90 c270 we0 vdd vss pbpd_window
Xwd2 d2 ck0 ck180 c90 c270 wd2 vdd vss pbpd_window
Xwe2 e2 ck0 ck180 c90 c270 we2 vdd vss pbpd_window
Xad1 d1 c270 c90 ad1 vdd vss pbpd_latch
Xae1 e1 c270 c90 ae1 vdd vss pbpd_latch
Xbd1 ad1 c90 c270 pd1 vdd vss pbpd_latch
Xbe1 ae1 c90 c270 pe1 vdd vss pbpd_latch
Xbd3 d3 c90 c270 pd3 vdd vss pbpd_latch
Xbe3 e3 c90 c270 pe3 vdd vss pbpd_latch

* group latch: d0, e0, d1, e1 come out inverted, the rest true
* The d outputs have a larger output stage, because they drive most of the vote gates.
Xgd0 wd0 c270 c90 gd0b vdd vss pbpd_glatch
Xge0 we0 c270 c90 ge0b vdd vss pbpd_latch
Xgd1 pd1 c270 c90 gd1b vdd vss pbpd_glatch
Xge1 pe1 c270 c90 ge1b vdd vss pbpd_latch
Xgd2 wd2 c270 c90 gd2 vdd vss pbpd_glatch
Xge2 we2 c270 c90 ge2 vdd vss pbpd_latch
Xgd3 pd3 c270 c90 gd3 vdd vss pbpd_glatch
Xge3 pe3 c270 c90 ge3 vdd vss pbpd_latch
Xgnx xd0 c270 c90 gnx vdd vss pbpd_glatch

* previous group's way 3
Xwp3 gd3 ck0 ck180 c90 c270 wp3 vdd vss pbpd_window
Xgp3 wp3 c270 c90 gp3 vdd vss pbpd_latch

* d(n-1) against d(n+1)
* Way 1 has d0 inverted only, so it takes d2's pair the other way round.
Xs0 gd1 gd1b gp3 sb0 vdd vss pbpd_xnor
Xs1 gd2b gd2 gd0b sb1 vdd vss pbpd_xnor
Xs2 gd3 gd3b gd1 sb2 vdd vss pbpd_xnor
Xs3 gnx gnxb gd2 sb3 vdd vss pbpd_xnor

* votes
* Way 1 sees e1 inverted against d2, which gives XOR, so its up and dn swap places.
Xv0 gd0b sb0 gd1b ge0b up0 dn0 gd1 vdd vss pbpd_vote
Xv1 gd1b sb1 gd2 ge1b dn1 up1 gd2b vdd vss pbpd_vote
Xv2 gd2b sb2 gd3 ge2 up2 dn2 gd3b vdd vss pbpd_vote
Xv3 gd3b sb3 gnx ge3 up3 dn3 gnxb vdd vss pbpd_vote

* wire loads
Cw_c90 c90 vss '0.15f*cap_scale*wire_scale'
Cw_c270 c270 vss '0.15f*cap_scale*wire_scale'
Cw_up0 up0 vss '0.15f*cap_scale*wire_scale'
Cw_up1 up1 vss '0.15f*cap_scale*wire_scale'
Cw_up2 up2 vss '0.15f*cap_scale*wire_scale'
Cw_up3 up3 vss '0.15f*cap_scale*wire_scale'
Cw_dn0 dn0 vss '0.15f*cap_scale*wire_scale'
Cw_dn1 dn1 vss '0.15f*cap_scale*wire_scale'
Cw_dn2 dn2 vss '0.15f*cap_scale*wire_scale'
Cw_dn3 dn3 vss '0.15f*cap_scale*wire_scale'
.ends pbpd
