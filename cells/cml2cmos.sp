* cml2cmos: AC-coupled self-biased inverters with a cross-coupled second stage
.subckt cml2cmos inp inn out vdd vss

* coupling and self-bias
Ccp inp ap0 '8f*cap_scale' $ passes 4 GHz, blocks the PI common mode
Ccn inn an0 '8f*cap_scale' $ passes 4 GHz, blocks the PI common mode
Rbp ap1 ap0 '40k*res_scale' $ bias corner near 0.5 GHz with Cc
Rbn an1 an0 '40k*res_scale' $ bias corner near 0.5 GHz with Cc

* first stage, biased at its own trip point
Np1p ap1 ap0 vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ 3 fins: near-balanced drive against the 2-fin nmos
Nn1p ap1 ap0 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ 2 fins: light load on the PI output through Cc
Np1n an1 an0 vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ matched to the other side
Nn1n an1 an0 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ matched to the other side

* second stage, coupled and biased at its own trip point
* A second stage tied straight to the first crossed where its trip point met the first stage's,
* so a threshold offset in either stage moved the edge by up to 1.6 ps per 10 mV at ss.
Cc2p ap1 bp1 '12f*cap_scale' $ large against the second stage's gates, so most of the first stage's swing passes
Cc2n an1 bn1 '12f*cap_scale' $ matched to the other side
Rb2p ap2 bp1 '40k*res_scale' $ bias corner near 0.5 GHz with Cc2
Rb2n an2 bn1 '40k*res_scale' $ matched to the other side
Np2p ap2 bp1 vdd vdd pmos_lvt nfin=9 l=20n asej=8.262e-15 adej=8.262e-15 psej=554n pdej=554n $ 9 fins: its drive delay sets most of the remaining edge offset
Nn2p ap2 bp1 vss vss nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n $ same ratio as the first stage
Np2n an2 bn1 vdd vdd pmos_lvt nfin=9 l=20n asej=8.262e-15 adej=8.262e-15 psej=554n pdej=554n $ matched to the other side
Nn2n an2 bn1 vss vss nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n $ matched to the other side

* cross-coupled pair
* The pair pulls each side's second-stage output towards the other's, so out crosses near the mean
* of both sides' edges and an offset on one side moves it about half as far.
Nxap an2 ap2 vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ 3 fins: a third of the second stage, which overrides it
Nxan an2 ap2 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ a third of the second stage, which overrides it
Nxnp ap2 an2 vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ matched to the other side
Nxnn ap2 an2 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ matched to the other side

* output and its balancing dummy
* The dummy gives the other side the same load, so both sides cross at the same time.
Np3n out an2 vdd vdd pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n $ 6 fins: rise matched to the 4-fin fall
Nn3n out an2 vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ 4 fins: clk_way input and wire, about 4 fF
Np3p dum ap2 vdd vdd pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n $ same load on the other side
Nn3p dum ap2 vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ same load on the other side
Cdum dum vss '2f*cap_scale' $ stands for the clk_way input on out

* wire loads
Cw_ap0 ap0 vss '0.15f*cap_scale*wire_scale'
Cw_an0 an0 vss '0.15f*cap_scale*wire_scale'
Cw_ap1 ap1 vss '0.15f*cap_scale*wire_scale'
Cw_an1 an1 vss '0.15f*cap_scale*wire_scale'
Cw_bp1 bp1 vss '0.15f*cap_scale*wire_scale'
Cw_bn1 bn1 vss '0.15f*cap_scale*wire_scale'
Cw_ap2 ap2 vss '0.15f*cap_scale*wire_scale'
Cw_an2 an2 vss '0.15f*cap_scale*wire_scale'
Cw_dum dum vss '0.15f*cap_scale*wire_scale'
Cw_out out vss '0.15f*cap_scale*wire_scale'
.ends
