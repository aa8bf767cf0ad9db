* StrongARM data slicer with sign and magnitude trim
.subckt strongarm inp inn clk t0 t1 t2 t3 t4 t5 t6 outp outn vdd vss

* clocked tail and input pair
Ntail tail clk vss vss nmos_slvt nfin=20 l=20n $ 5 mV resolved in 22 ps at ss
Ninp intp inp tail vss nmos_slvt nfin=8 l=20n $ offset sigma near 11 mV, gm for speed
Ninn intn inn tail vss nmos_slvt nfin=8 l=20n $ matches Ninp

* cross-coupled latch
Nlatnp latp latn intp vss nmos_slvt nfin=4 l=20n $ half the input pair
Nlatnn latn latp intn vss nmos_slvt nfin=4 l=20n $ matches Nlatnp
Nlatpp latp latn vdd vdd pmos_slvt nfin=3 l=20n $ smaller than the NMOS, light latch node
Nlatpn latn latp vdd vdd pmos_slvt nfin=3 l=20n $ matches Nlatpp

* reset
Nrstlp latp clk vdd vdd pmos_slvt nfin=2 l=20n $ full reset within 2 UI at ss
Nrstln latn clk vdd vdd pmos_slvt nfin=2 l=20n $ matches Nrstlp
Nrstip intp clk vdd vdd pmos_slvt nfin=2 l=20n $ precharge of the integrating node
Nrstin intn clk vdd vdd pmos_slvt nfin=2 l=20n $ matches Nrstip

* output inverters
* outp reads the latch node above the inp device, so it rises when inp wins.
Nbufnp outp latp vss vss nmos_slvt nfin=2 l=20n $ keeps outp low until latp falls
Nbufpp outp latp vdd vdd pmos_slvt nfin=4 l=20n $ tap pair gate and latch input, about 1 fF
Nbufnn outn latn vss vss nmos_slvt nfin=2 l=20n $ matches Nbufnp
Nbufpn outn latn vdd vdd pmos_slvt nfin=4 l=20n $ matches Nbufpp

* trim side select
Nsignbn signb t6 vss vss nmos_slvt nfin=2 l=20n $ static
Nsignbp signb t6 vdd vdd pmos_slvt nfin=4 l=20n $ holds signb high against the tail step
Nsignn sign signb vss vss nmos_slvt nfin=2 l=20n $ static
Nsignp sign signb vdd vdd pmos_slvt nfin=4 l=20n $ matches Nsignbp
Cdec_signb signb vss '2f*cap_scale'
Cdec_sign sign vss '2f*cap_scale'

* trim banks
* Each branch is a resistor from the integrating node, a bit switch gated by the magnitude bit and
* a side switch to the tail. The bit switch sits above the side switch, so both sides see the same
* load whatever the sign, and the tail is the return, so no current flows while the clock is low.
* Both sides are driven by inverters of one size to keep the two signs equal. Every branch has
* its own side switch because a shared one gave a trim that saturated with the code.
* The resistors are set for equal weight a code at tt, switch resistance included.
Rtrimp0 intp trimp0 '199.8k*res_scale'
Nbitp0 trimp0 t0 midp0 vss nmos_slvt nfin=4 l=20n $ 4 fins so the wire load does not slow the branch
Nsidep0 midp0 sign tail vss nmos_slvt nfin=4 l=20n $ matches Nbitp0
Rtrimp1 intp trimp1 '93.43k*res_scale'
Nbitp1 trimp1 t1 midp1 vss nmos_slvt nfin=4 l=20n $ as bit 0
Nsidep1 midp1 sign tail vss nmos_slvt nfin=4 l=20n $ matches Nbitp1
Rtrimp2 intp trimp2 '41.66k*res_scale'
Nbitp2 trimp2 t2 midp2 vss nmos_slvt nfin=4 l=20n $ as bit 0
Nsidep2 midp2 sign tail vss nmos_slvt nfin=4 l=20n $ matches Nbitp2
Rtrimp3 intp trimp3 '17.4k*res_scale'
Nbitp3 trimp3 t3 midp3 vss nmos_slvt nfin=4 l=20n $ as bit 0
Nsidep3 midp3 sign tail vss nmos_slvt nfin=4 l=20n $ matches Nbitp3
Rtrimp4 intp trimp4 '10.93k*res_scale'
Nbitp4 trimp4 t4 midp4 vss nmos_slvt nfin=8 l=20n $ on-resistance about 10 % of the branch
Nsidep4 midp4 sign tail vss nmos_slvt nfin=8 l=20n $ matches Nbitp4
Rtrimp5 intp trimp5 '6.126k*res_scale'
Nbitp5 trimp5 t5 midp5 vss nmos_slvt nfin=16 l=20n $ on-resistance about 10 % of the branch
Nsidep5 midp5 sign tail vss nmos_slvt nfin=16 l=20n $ matches Nbitp5
Rtrimn0 intn trimn0 '199.8k*res_scale'
Nbitn0 trimn0 t0 midn0 vss nmos_slvt nfin=4 l=20n $ 4 fins so the wire load does not slow the branch
Nsiden0 midn0 signb tail vss nmos_slvt nfin=4 l=20n $ matches Nbitn0
Rtrimn1 intn trimn1 '93.43k*res_scale'
Nbitn1 trimn1 t1 midn1 vss nmos_slvt nfin=4 l=20n $ as bit 0
Nsiden1 midn1 signb tail vss nmos_slvt nfin=4 l=20n $ matches Nbitn1
Rtrimn2 intn trimn2 '41.66k*res_scale'
Nbitn2 trimn2 t2 midn2 vss nmos_slvt nfin=4 l=20n $ as bit 0
Nsiden2 midn2 signb tail vss nmos_slvt nfin=4 l=20n $ matches Nbitn2
Rtrimn3 intn trimn3 '17.4k*res_scale'
Nbitn3 trimn3 t3 midn3 vss nmos_slvt nfin=4 l=20n $ as bit 0
Nsiden3 midn3 signb tail vss nmos_slvt nfin=4 l=20n $ matches Nbitn3
Rtrimn4 intn trimn4 '10.93k*res_scale'
Nbitn4 trimn4 t4 midn4 vss nmos_slvt nfin=8 l=20n $ on-resistance about 10 % of the branch
Nsiden4 midn4 signb tail vss nmos_slvt nfin=8 l=20n $ matches Nbitn4
Rtrimn5 intn trimn5 '6.126k*res_scale'
Nbitn5 trimn5 t5 midn5 vss nmos_slvt nfin=16 l=20n $ on-resistance about 10 % of the branch
Nsiden5 midn5 signb tail vss nmos_slvt nfin=16 l=20n $ matches Nbitn5

* A leak keeps each stack node defined when both of its switches are off; 35 nA at most.
Rkeepp0 midp0 tail '20meg*res_scale'
Rkeepp1 midp1 tail '20meg*res_scale'
Rkeepp2 midp2 tail '20meg*res_scale'
Rkeepp3 midp3 tail '20meg*res_scale'
Rkeepp4 midp4 tail '20meg*res_scale'
Rkeepp5 midp5 tail '20meg*res_scale'
Rkeepn0 midn0 tail '20meg*res_scale'
Rkeepn1 midn1 tail '20meg*res_scale'
Rkeepn2 midn2 tail '20meg*res_scale'
Rkeepn3 midn3 tail '20meg*res_scale'
Rkeepn4 midn4 tail '20meg*res_scale'
Rkeepn5 midn5 tail '20meg*res_scale'

* wire load
Cw_tail tail vss '0.15f*cap_scale*wire_scale'
Cw_intp intp vss '0.15f*cap_scale*wire_scale'
Cw_intn intn vss '0.15f*cap_scale*wire_scale'
Cw_latp latp vss '0.15f*cap_scale*wire_scale'
Cw_latn latn vss '0.15f*cap_scale*wire_scale'
Cw_outp outp vss '0.15f*cap_scale*wire_scale'
Cw_outn outn vss '0.15f*cap_scale*wire_scale'
Cw_signb signb vss '0.15f*cap_scale*wire_scale'
Cw_sign sign vss '0.15f*cap_scale*wire_scale'
Cw_trimp0 trimp0 vss '0.15f*cap_scale*wire_scale'
Cw_trimp1 trimp1 vss '0.15f*cap_scale*wire_scale'
Cw_trimp2 trimp2 vss '0.15f*cap_scale*wire_scale'
Cw_trimp3 trimp3 vss '0.15f*cap_scale*wire_scale'
Cw_trimp4 trimp4 vss '0.15f*cap_scale*wire_scale'
Cw_trimp5 trimp5 vss '0.15f*cap_scale*wire_scale'
Cw_trimn0 trimn0 vss '0.15f*cap_scale*wire_scale'
Cw_trimn1 trimn1 vss '0.15f*cap_scale*wire_scale'
Cw_trimn2 trimn2 vss '0.15f*cap_scale*wire_scale'
Cw_trimn3 trimn3 vss '0.15f*cap_scale*wire_scale'
Cw_trimn4 trimn4 vss '0.15f*cap_scale*wire_scale'
Cw_trimn5 trimn5 vss '0.15f*cap_scale*wire_scale'
Cw_midp0 midp0 vss '0.15f*cap_scale*wire_scale'
Cw_midp1 midp1 vss '0.15f*cap_scale*wire_scale'
Cw_midp2 midp2 vss '0.15f*cap_scale*wire_scale'
Cw_midp3 midp3 vss '0.15f*cap_scale*wire_scale'
Cw_midp4 midp4 vss '0.15f*cap_scale*wire_scale'
Cw_midp5 midp5 vss '0.15f*cap_scale*wire_scale'
Cw_midn0 midn0 vss '0.15f*cap_scale*wire_scale'
Cw_midn1 midn1 vss '0.15f*cap_scale*wire_scale'
Cw_midn2 midn2 vss '0.15f*cap_scale*wire_scale'
Cw_midn3 midn3 vss '0.15f*cap_scale*wire_scale'
Cw_midn4 midn4 vss '0.15f*cap_scale*wire_scale'
Cw_midn5 midn5 vss '0.15f*cap_scale*wire_scale'
.ends
