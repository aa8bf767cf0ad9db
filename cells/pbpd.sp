* pbpd: group latch and pattern-based phase detector for four ways

.subckt pbpd_dff d ck ckb q qb vdd vss

* master, open while ck is low
N1n d ckb m1 vss nmos_lvt nfin=1 l=20n $ minimum, one load
N1p d ck m1 vdd pmos_lvt nfin=1 l=20n $ minimum, one load
N2n m2 m1 vss vss nmos_lvt nfin=1 l=20n $ minimum
N2p m2 m1 vdd vdd pmos_lvt nfin=1 l=20n $ minimum
N3n m3 m2 vss vss nmos_lvt nfin=1 l=20n $ keeper
N3p m3 m2 vdd vdd pmos_lvt nfin=1 l=20n $ keeper
N4n m3 ck m1 vss nmos_lvt nfin=1 l=20n $ keeper gate
N4p m3 ckb m1 vdd pmos_lvt nfin=1 l=20n $ keeper gate

* slave, open while ck is high
N5n m2 ck s1 vss nmos_lvt nfin=1 l=20n $ minimum, one load
N5p m2 ckb s1 vdd pmos_lvt nfin=1 l=20n $ minimum, one load
N6n q s1 vss vss nmos_lvt nfin=2 l=20n $ drives three vote gates
N6p q s1 vdd vdd pmos_lvt nfin=2 l=20n $ drives three vote gates
N7n qb q vss vss nmos_lvt nfin=1 l=20n $ keeper and complement output
N7p qb q vdd vdd pmos_lvt nfin=1 l=20n $ keeper and complement output
N8n qb ckb s1 vss nmos_lvt nfin=1 l=20n $ keeper gate
N8p qb ck s1 vdd pmos_lvt nfin=1 l=20n $ keeper gate

Cw_m1 m1 vss '0.15f*cap_scale*wire_scale'
Cw_m2 m2 vss '0.15f*cap_scale*wire_scale'
Cw_m3 m3 vss '0.15f*cap_scale*wire_scale'
Cw_s1 s1 vss '0.15f*cap_scale*wire_scale'
.ends pbpd_dff

.subckt pbpd_vote d db e eb n nb up dn vdd vss

* xn = e XNOR n
N1n xn e x1 vss nmos_lvt nfin=1 l=20n $ minimum, one load
N2n x1 nb vss vss nmos_lvt nfin=1 l=20n $ minimum
N3n xn eb x2 vss nmos_lvt nfin=1 l=20n $ minimum
N4n x2 n vss vss nmos_lvt nfin=1 l=20n $ minimum
N1p p1 e vdd vdd pmos_lvt nfin=1 l=20n $ minimum
N2p p1 nb vdd vdd pmos_lvt nfin=1 l=20n $ minimum
N3p xn eb p1 vdd pmos_lvt nfin=1 l=20n $ minimum
N4p xn n p1 vdd pmos_lvt nfin=1 l=20n $ minimum
N5n x xn vss vss nmos_lvt nfin=1 l=20n $ minimum
N5p x xn vdd vdd pmos_lvt nfin=1 l=20n $ minimum

* up = d AND x, dn = d AND xn
N6n up db vss vss nmos_lvt nfin=1 l=20n $ NOR2, one mfl load
N7n up xn vss vss nmos_lvt nfin=1 l=20n $ NOR2, one mfl load
N6p u1 db vdd vdd pmos_lvt nfin=2 l=20n $ stacked pmos doubled
N7p up xn u1 vdd pmos_lvt nfin=2 l=20n $ stacked pmos doubled
N8n dn db vss vss nmos_lvt nfin=1 l=20n $ NOR2, one mfl load
N9n dn x vss vss nmos_lvt nfin=1 l=20n $ NOR2, one mfl load
N8p d1 db vdd vdd pmos_lvt nfin=2 l=20n $ stacked pmos doubled
N9p dn x d1 vdd pmos_lvt nfin=2 l=20n $ stacked pmos doubled

Cw_xn xn vss '0.15f*cap_scale*wire_scale'
Cw_x x vss '0.15f*cap_scale*wire_scale'
Cw_x1 x1 vss '0.15f*cap_scale*wire_scale'
Cw_x2 x2 vss '0.15f*cap_scale*wire_scale'
Cw_p1 p1 vss '0.15f*cap_scale*wire_scale'
Cw_u1 u1 vss '0.15f*cap_scale*wire_scale'
Cw_d1 d1 vss '0.15f*cap_scale*wire_scale'
.ends pbpd_vote

.subckt pbpd d0 d1 d2 d3 e0 e1 e2 e3 ck0 ck90 ck180 ck270 up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss

* local clock buffers
Nc0an c0b ck0 vss vss nmos_lvt nfin=1 l=20n $ four flops
Nc0ap c0b ck0 vdd vdd pmos_lvt nfin=1 l=20n $ four flops
Nc0bn c0 c0b vss vss nmos_lvt nfin=2 l=20n $ four flops
Nc0bp c0 c0b vdd vdd pmos_lvt nfin=2 l=20n $ four flops
Nc90an c90b ck90 vss vss nmos_lvt nfin=1 l=20n $ two flops
Nc90ap c90b ck90 vdd vdd pmos_lvt nfin=1 l=20n $ two flops
Nc90bn c90 c90b vss vss nmos_lvt nfin=1 l=20n $ two flops
Nc90bp c90 c90b vdd vdd pmos_lvt nfin=1 l=20n $ two flops
Nc270an c270b ck270 vss vss nmos_lvt nfin=3 l=20n $ nine flops
Nc270ap c270b ck270 vdd vdd pmos_lvt nfin=3 l=20n $ nine flops
Nc270bn c270 c270b vss vss nmos_lvt nfin=4 l=20n $ nine flops
Nc270bp c270 c270b vdd vdd pmos_lvt nfin=4 l=20n $ nine flops
* ck180 is not used. The port stays for the fixed port order.

* first rank
* Way 0 and 1 bits are taken at ck0 and way 2 bits at ck90, each well inside the 4 UI that its sr_latch holds it.
Xa0 d0 c0 c0b ad0 ad0b vdd vss pbpd_dff
Xa1 e0 c0 c0b ae0 ae0b vdd vss pbpd_dff
Xa2 d1 c0 c0b ad1 ad1b vdd vss pbpd_dff
Xa3 e1 c0 c0b ae1 ae1b vdd vss pbpd_dff
Xa4 d2 c90 c90b ad2 ad2b vdd vss pbpd_dff
Xa5 e2 c90 c90b ae2 ae2b vdd vss pbpd_dff

* second rank, one group with the next group's d0
* ck270 comes after way 3 and the next way 0 have been latched, so all nine bits are of one group.
* The votes settle 30 to 75 ps after ck270 rises and then hold for 4 UI. The pump gate must therefore be
* cpg of way 0 (ck90 to ck180), which sits in the middle of that hold, and not cpg of way 1, which ends on ck270.
Xb0 ad0 c270 c270b bd0 bd0b vdd vss pbpd_dff
Xb1 ae0 c270 c270b be0 be0b vdd vss pbpd_dff
Xb2 ad1 c270 c270b bd1 bd1b vdd vss pbpd_dff
Xb3 ae1 c270 c270b be1 be1b vdd vss pbpd_dff
Xb4 ad2 c270 c270b bd2 bd2b vdd vss pbpd_dff
Xb5 ae2 c270 c270b be2 be2b vdd vss pbpd_dff
Xb6 d3 c270 c270b bd3 bd3b vdd vss pbpd_dff
Xb7 e3 c270 c270b be3 be3b vdd vss pbpd_dff
Xb8 d0 c270 c270b bnx bnxb vdd vss pbpd_dff

* votes
Xv0 bd0 bd0b be0 be0b bd1 bd1b up0 dn0 vdd vss pbpd_vote
Xv1 bd1 bd1b be1 be1b bd2 bd2b up1 dn1 vdd vss pbpd_vote
Xv2 bd2 bd2b be2 be2b bd3 bd3b up2 dn2 vdd vss pbpd_vote
Xv3 bd3 bd3b be3 be3b bnx bnxb up3 dn3 vdd vss pbpd_vote

* wire loads
Cw_c0b c0b vss '0.15f*cap_scale*wire_scale'
Cw_c0 c0 vss '0.15f*cap_scale*wire_scale'
Cw_c90b c90b vss '0.15f*cap_scale*wire_scale'
Cw_c90 c90 vss '0.15f*cap_scale*wire_scale'
Cw_c270b c270b vss '0.15f*cap_scale*wire_scale'
Cw_c270 c270 vss '0.15f*cap_scale*wire_scale'
Cw_ad0 ad0 vss '0.15f*cap_scale*wire_scale'
Cw_ad0b ad0b vss '0.15f*cap_scale*wire_scale'
Cw_ae0 ae0 vss '0.15f*cap_scale*wire_scale'
Cw_ae0b ae0b vss '0.15f*cap_scale*wire_scale'
Cw_ad1 ad1 vss '0.15f*cap_scale*wire_scale'
Cw_ad1b ad1b vss '0.15f*cap_scale*wire_scale'
Cw_ae1 ae1 vss '0.15f*cap_scale*wire_scale'
Cw_ae1b ae1b vss '0.15f*cap_scale*wire_scale'
Cw_ad2 ad2 vss '0.15f*cap_scale*wire_scale'
Cw_ad2b ad2b vss '0.15f*cap_scale*wire_scale'
Cw_ae2 ae2 vss '0.15f*cap_scale*wire_scale'
Cw_ae2b ae2b vss '0.15f*cap_scale*wire_scale'
Cw_bd0 bd0 vss '0.15f*cap_scale*wire_scale'
Cw_bd0b bd0b vss '0.15f*cap_scale*wire_scale'
Cw_be0 be0 vss '0.15f*cap_scale*wire_scale'
Cw_be0b be0b vss '0.15f*cap_scale*wire_scale'
Cw_bd1 bd1 vss '0.15f*cap_scale*wire_scale'
Cw_bd1b bd1b vss '0.15f*cap_scale*wire_scale'
Cw_be1 be1 vss '0.15f*cap_scale*wire_scale'
Cw_be1b be1b vss '0.15f*cap_scale*wire_scale'
Cw_bd2 bd2 vss '0.15f*cap_scale*wire_scale'
Cw_bd2b bd2b vss '0.15f*cap_scale*wire_scale'
Cw_be2 be2 vss '0.15f*cap_scale*wire_scale'
Cw_be2b be2b vss '0.15f*cap_scale*wire_scale'
Cw_bd3 bd3 vss '0.15f*cap_scale*wire_scale'
Cw_bd3b bd3b vss '0.15f*cap_scale*wire_scale'
Cw_be3 be3 vss '0.15f*cap_scale*wire_scale'
Cw_be3b be3b vss '0.15f*cap_scale*wire_scale'
Cw_bnx bnx vss '0.15f*cap_scale*wire_scale'
Cw_bnxb bnxb vss '0.15f*cap_scale*wire_scale'
Cw_up0 up0 vss '0.15f*cap_scale*wire_scale'
Cw_up1 up1 vss '0.15f*cap_scale*wire_scale'
Cw_up2 up2 vss '0.15f*cap_scale*wire_scale'
Cw_up3 up3 vss '0.15f*cap_scale*wire_scale'
Cw_dn0 dn0 vss '0.15f*cap_scale*wire_scale'
Cw_dn1 dn1 vss '0.15f*cap_scale*wire_scale'
Cw_dn2 dn2 vss '0.15f*cap_scale*wire_scale'
Cw_dn3 dn3 vss '0.15f*cap_scale*wire_scale'
.ends pbpd
