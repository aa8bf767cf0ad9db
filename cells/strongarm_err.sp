* StrongARM error slicer with trim and level
.subckt strongarm_err inp inn clk t0 t1 t2 t3 t4 t5 t6 l0 l1 l2 l3 l4 l5 outp outn vdd vss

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
Nsignbn signb t6 vss vss nmos_slvt nfin=1 l=20n $ static logic
Nsignbp signb t6 vdd vdd pmos_slvt nfin=1 l=20n $ static logic

* trim enables, one per bit and side
Nnandp0a nandp0 t0 midp0 vss nmos_slvt nfin=1 l=20n $ static logic
Nnandp0b midp0 t6 vss vss nmos_slvt nfin=1 l=20n $ static logic
Nnandp0c nandp0 t0 vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Nnandp0d nandp0 t6 vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Neninp0 enp0 nandp0 vss vss nmos_slvt nfin=1 l=20n $ keeps the switch gate steady when the tail falls
Nenipp0 enp0 nandp0 vdd vdd pmos_slvt nfin=1 l=20n $ keeps the switch gate steady when the tail falls
Nnandp1a nandp1 t1 midp1 vss nmos_slvt nfin=1 l=20n $ static logic
Nnandp1b midp1 t6 vss vss nmos_slvt nfin=1 l=20n $ static logic
Nnandp1c nandp1 t1 vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Nnandp1d nandp1 t6 vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Neninp1 enp1 nandp1 vss vss nmos_slvt nfin=1 l=20n $ keeps the switch gate steady when the tail falls
Nenipp1 enp1 nandp1 vdd vdd pmos_slvt nfin=1 l=20n $ keeps the switch gate steady when the tail falls
Nnandp2a nandp2 t2 midp2 vss nmos_slvt nfin=1 l=20n $ static logic
Nnandp2b midp2 t6 vss vss nmos_slvt nfin=1 l=20n $ static logic
Nnandp2c nandp2 t2 vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Nnandp2d nandp2 t6 vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Neninp2 enp2 nandp2 vss vss nmos_slvt nfin=1 l=20n $ keeps the switch gate steady when the tail falls
Nenipp2 enp2 nandp2 vdd vdd pmos_slvt nfin=1 l=20n $ keeps the switch gate steady when the tail falls
Nnandp3a nandp3 t3 midp3 vss nmos_slvt nfin=1 l=20n $ static logic
Nnandp3b midp3 t6 vss vss nmos_slvt nfin=1 l=20n $ static logic
Nnandp3c nandp3 t3 vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Nnandp3d nandp3 t6 vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Neninp3 enp3 nandp3 vss vss nmos_slvt nfin=1 l=20n $ keeps the switch gate steady when the tail falls
Nenipp3 enp3 nandp3 vdd vdd pmos_slvt nfin=1 l=20n $ keeps the switch gate steady when the tail falls
Nnandp4a nandp4 t4 midp4 vss nmos_slvt nfin=1 l=20n $ static logic
Nnandp4b midp4 t6 vss vss nmos_slvt nfin=1 l=20n $ static logic
Nnandp4c nandp4 t4 vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Nnandp4d nandp4 t6 vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Neninp4 enp4 nandp4 vss vss nmos_slvt nfin=2 l=20n $ keeps the switch gate steady when the tail falls
Nenipp4 enp4 nandp4 vdd vdd pmos_slvt nfin=2 l=20n $ keeps the switch gate steady when the tail falls
Nnandp5a nandp5 t5 midp5 vss nmos_slvt nfin=1 l=20n $ static logic
Nnandp5b midp5 t6 vss vss nmos_slvt nfin=1 l=20n $ static logic
Nnandp5c nandp5 t5 vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Nnandp5d nandp5 t6 vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Neninp5 enp5 nandp5 vss vss nmos_slvt nfin=2 l=20n $ keeps the switch gate steady when the tail falls
Nenipp5 enp5 nandp5 vdd vdd pmos_slvt nfin=2 l=20n $ keeps the switch gate steady when the tail falls
Nnandn0a nandn0 t0 midn0 vss nmos_slvt nfin=1 l=20n $ static logic
Nnandn0b midn0 signb vss vss nmos_slvt nfin=1 l=20n $ static logic
Nnandn0c nandn0 t0 vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Nnandn0d nandn0 signb vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Neninn0 enn0 nandn0 vss vss nmos_slvt nfin=1 l=20n $ keeps the switch gate steady when the tail falls
Nenipn0 enn0 nandn0 vdd vdd pmos_slvt nfin=1 l=20n $ keeps the switch gate steady when the tail falls
Nnandn1a nandn1 t1 midn1 vss nmos_slvt nfin=1 l=20n $ static logic
Nnandn1b midn1 signb vss vss nmos_slvt nfin=1 l=20n $ static logic
Nnandn1c nandn1 t1 vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Nnandn1d nandn1 signb vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Neninn1 enn1 nandn1 vss vss nmos_slvt nfin=1 l=20n $ keeps the switch gate steady when the tail falls
Nenipn1 enn1 nandn1 vdd vdd pmos_slvt nfin=1 l=20n $ keeps the switch gate steady when the tail falls
Nnandn2a nandn2 t2 midn2 vss nmos_slvt nfin=1 l=20n $ static logic
Nnandn2b midn2 signb vss vss nmos_slvt nfin=1 l=20n $ static logic
Nnandn2c nandn2 t2 vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Nnandn2d nandn2 signb vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Neninn2 enn2 nandn2 vss vss nmos_slvt nfin=1 l=20n $ keeps the switch gate steady when the tail falls
Nenipn2 enn2 nandn2 vdd vdd pmos_slvt nfin=1 l=20n $ keeps the switch gate steady when the tail falls
Nnandn3a nandn3 t3 midn3 vss nmos_slvt nfin=1 l=20n $ static logic
Nnandn3b midn3 signb vss vss nmos_slvt nfin=1 l=20n $ static logic
Nnandn3c nandn3 t3 vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Nnandn3d nandn3 signb vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Neninn3 enn3 nandn3 vss vss nmos_slvt nfin=1 l=20n $ keeps the switch gate steady when the tail falls
Nenipn3 enn3 nandn3 vdd vdd pmos_slvt nfin=1 l=20n $ keeps the switch gate steady when the tail falls
Nnandn4a nandn4 t4 midn4 vss nmos_slvt nfin=1 l=20n $ static logic
Nnandn4b midn4 signb vss vss nmos_slvt nfin=1 l=20n $ static logic
Nnandn4c nandn4 t4 vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Nnandn4d nandn4 signb vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Neninn4 enn4 nandn4 vss vss nmos_slvt nfin=2 l=20n $ keeps the switch gate steady when the tail falls
Nenipn4 enn4 nandn4 vdd vdd pmos_slvt nfin=2 l=20n $ keeps the switch gate steady when the tail falls
Nnandn5a nandn5 t5 midn5 vss nmos_slvt nfin=1 l=20n $ static logic
Nnandn5b midn5 signb vss vss nmos_slvt nfin=1 l=20n $ static logic
Nnandn5c nandn5 t5 vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Nnandn5d nandn5 signb vdd vdd pmos_slvt nfin=1 l=20n $ static logic
Neninn5 enn5 nandn5 vss vss nmos_slvt nfin=2 l=20n $ keeps the switch gate steady when the tail falls
Nenipn5 enn5 nandn5 vdd vdd pmos_slvt nfin=2 l=20n $ keeps the switch gate steady when the tail falls

* trim banks
* Each branch is a resistor to the integrating node with its switch below it, so a closed branch
* adds no capacitance there. The tail is the return, so no current flows while the clock is low.
* The resistor is the binary weight less the switch on-resistance, and bits 4 and 5 are made
* a few percent stronger to hold the 31 to 32 carry monotonic.
Rtrimp0 intp trimp0 '354.7k*res_scale'
Nswp0 trimp0 enp0 tail vss nmos_slvt nfin=1 l=20n $ on-resistance 1 % of the branch
Rtrimp1 intp trimp1 '174.7k*res_scale'
Nswp1 trimp1 enp1 tail vss nmos_slvt nfin=1 l=20n $ on-resistance 3 % of the branch
Rtrimp2 intp trimp2 '87.35k*res_scale'
Nswp2 trimp2 enp2 tail vss nmos_slvt nfin=2 l=20n $ on-resistance 3 % of the branch
Rtrimp3 intp trimp3 '43.67k*res_scale'
Nswp3 trimp3 enp3 tail vss nmos_slvt nfin=4 l=20n $ on-resistance 3 % of the branch
Rtrimp4 intp trimp4 '21.16k*res_scale'
Nswp4 trimp4 enp4 tail vss nmos_slvt nfin=8 l=20n $ on-resistance 3 % of the branch
Rtrimp5 intp trimp5 '10.24k*res_scale'
Nswp5 trimp5 enp5 tail vss nmos_slvt nfin=16 l=20n $ on-resistance 3 % of the branch
Rtrimn0 intn trimn0 '354.7k*res_scale'
Nswn0 trimn0 enn0 tail vss nmos_slvt nfin=1 l=20n $ on-resistance 1 % of the branch
Rtrimn1 intn trimn1 '174.7k*res_scale'
Nswn1 trimn1 enn1 tail vss nmos_slvt nfin=1 l=20n $ on-resistance 3 % of the branch
Rtrimn2 intn trimn2 '87.35k*res_scale'
Nswn2 trimn2 enn2 tail vss nmos_slvt nfin=2 l=20n $ on-resistance 3 % of the branch
Rtrimn3 intn trimn3 '43.67k*res_scale'
Nswn3 trimn3 enn3 tail vss nmos_slvt nfin=4 l=20n $ on-resistance 3 % of the branch
Rtrimn4 intn trimn4 '21.16k*res_scale'
Nswn4 trimn4 enn4 tail vss nmos_slvt nfin=8 l=20n $ on-resistance 3 % of the branch
Rtrimn5 intn trimn5 '10.24k*res_scale'
Nswn5 trimn5 enn5 tail vss nmos_slvt nfin=16 l=20n $ on-resistance 3 % of the branch

* level bank on the inn side
* The open copy on the inp side gives both integrating nodes the same load at level zero.
Rleveln0 intn leveln0 '159.7k*res_scale'
Nlswn0 leveln0 l0 tail vss nmos_slvt nfin=1 l=20n $ on-resistance 3 % of the branch
Rleveln1 intn leveln1 '77.2k*res_scale'
Nlswn1 leveln1 l1 tail vss nmos_slvt nfin=1 l=20n $ on-resistance 6 % of the branch
Rleveln2 intn leveln2 '38.6k*res_scale'
Nlswn2 leveln2 l2 tail vss nmos_slvt nfin=2 l=20n $ on-resistance 6 % of the branch
Rleveln3 intn leveln3 '19.3k*res_scale'
Nlswn3 leveln3 l3 tail vss nmos_slvt nfin=4 l=20n $ on-resistance 6 % of the branch
Rleveln4 intn leveln4 '9.341k*res_scale'
Nlswn4 leveln4 l4 tail vss nmos_slvt nfin=8 l=20n $ on-resistance 7 % of the branch
Rleveln5 intn leveln5 '4.361k*res_scale'
Nlswn5 leveln5 l5 tail vss nmos_slvt nfin=16 l=20n $ on-resistance 7 % of the branch
Rlevelp0 intp levelp0 '159.7k*res_scale'
Nlswp0 levelp0 vss tail vss nmos_slvt nfin=1 l=20n $ dummy, same load as Nlswn0
Rlevelp1 intp levelp1 '77.2k*res_scale'
Nlswp1 levelp1 vss tail vss nmos_slvt nfin=1 l=20n $ dummy, same load as Nlswn1
Rlevelp2 intp levelp2 '38.6k*res_scale'
Nlswp2 levelp2 vss tail vss nmos_slvt nfin=2 l=20n $ dummy, same load as Nlswn2
Rlevelp3 intp levelp3 '19.3k*res_scale'
Nlswp3 levelp3 vss tail vss nmos_slvt nfin=4 l=20n $ dummy, same load as Nlswn3
Rlevelp4 intp levelp4 '9.341k*res_scale'
Nlswp4 levelp4 vss tail vss nmos_slvt nfin=8 l=20n $ dummy, same load as Nlswn4
Rlevelp5 intp levelp5 '4.361k*res_scale'
Nlswp5 levelp5 vss tail vss nmos_slvt nfin=16 l=20n $ dummy, same load as Nlswn5

* wire load
Cw_tail tail vss '0.15f*cap_scale*wire_scale'
Cw_intp intp vss '0.15f*cap_scale*wire_scale'
Cw_intn intn vss '0.15f*cap_scale*wire_scale'
Cw_latp latp vss '0.15f*cap_scale*wire_scale'
Cw_latn latn vss '0.15f*cap_scale*wire_scale'
Cw_outp outp vss '0.15f*cap_scale*wire_scale'
Cw_outn outn vss '0.15f*cap_scale*wire_scale'
Cw_signb signb vss '0.15f*cap_scale*wire_scale'
Cw_nandp0 nandp0 vss '0.15f*cap_scale*wire_scale'
Cw_midp0 midp0 vss '0.15f*cap_scale*wire_scale'
Cw_enp0 enp0 vss '0.15f*cap_scale*wire_scale'
Cw_nandp1 nandp1 vss '0.15f*cap_scale*wire_scale'
Cw_midp1 midp1 vss '0.15f*cap_scale*wire_scale'
Cw_enp1 enp1 vss '0.15f*cap_scale*wire_scale'
Cw_nandp2 nandp2 vss '0.15f*cap_scale*wire_scale'
Cw_midp2 midp2 vss '0.15f*cap_scale*wire_scale'
Cw_enp2 enp2 vss '0.15f*cap_scale*wire_scale'
Cw_nandp3 nandp3 vss '0.15f*cap_scale*wire_scale'
Cw_midp3 midp3 vss '0.15f*cap_scale*wire_scale'
Cw_enp3 enp3 vss '0.15f*cap_scale*wire_scale'
Cw_nandp4 nandp4 vss '0.15f*cap_scale*wire_scale'
Cw_midp4 midp4 vss '0.15f*cap_scale*wire_scale'
Cw_enp4 enp4 vss '0.15f*cap_scale*wire_scale'
Cw_nandp5 nandp5 vss '0.15f*cap_scale*wire_scale'
Cw_midp5 midp5 vss '0.15f*cap_scale*wire_scale'
Cw_enp5 enp5 vss '0.15f*cap_scale*wire_scale'
Cw_nandn0 nandn0 vss '0.15f*cap_scale*wire_scale'
Cw_midn0 midn0 vss '0.15f*cap_scale*wire_scale'
Cw_enn0 enn0 vss '0.15f*cap_scale*wire_scale'
Cw_nandn1 nandn1 vss '0.15f*cap_scale*wire_scale'
Cw_midn1 midn1 vss '0.15f*cap_scale*wire_scale'
Cw_enn1 enn1 vss '0.15f*cap_scale*wire_scale'
Cw_nandn2 nandn2 vss '0.15f*cap_scale*wire_scale'
Cw_midn2 midn2 vss '0.15f*cap_scale*wire_scale'
Cw_enn2 enn2 vss '0.15f*cap_scale*wire_scale'
Cw_nandn3 nandn3 vss '0.15f*cap_scale*wire_scale'
Cw_midn3 midn3 vss '0.15f*cap_scale*wire_scale'
Cw_enn3 enn3 vss '0.15f*cap_scale*wire_scale'
Cw_nandn4 nandn4 vss '0.15f*cap_scale*wire_scale'
Cw_midn4 midn4 vss '0.15f*cap_scale*wire_scale'
Cw_enn4 enn4 vss '0.15f*cap_scale*wire_scale'
Cw_nandn5 nandn5 vss '0.15f*cap_scale*wire_scale'
Cw_midn5 midn5 vss '0.15f*cap_scale*wire_scale'
Cw_enn5 enn5 vss '0.15f*cap_scale*wire_scale'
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
Cw_leveln0 leveln0 vss '0.15f*cap_scale*wire_scale'
Cw_leveln1 leveln1 vss '0.15f*cap_scale*wire_scale'
Cw_leveln2 leveln2 vss '0.15f*cap_scale*wire_scale'
Cw_leveln3 leveln3 vss '0.15f*cap_scale*wire_scale'
Cw_leveln4 leveln4 vss '0.15f*cap_scale*wire_scale'
Cw_leveln5 leveln5 vss '0.15f*cap_scale*wire_scale'
Cw_levelp0 levelp0 vss '0.15f*cap_scale*wire_scale'
Cw_levelp1 levelp1 vss '0.15f*cap_scale*wire_scale'
Cw_levelp2 levelp2 vss '0.15f*cap_scale*wire_scale'
Cw_levelp3 levelp3 vss '0.15f*cap_scale*wire_scale'
Cw_levelp4 levelp4 vss '0.15f*cap_scale*wire_scale'
Cw_levelp5 levelp5 vss '0.15f*cap_scale*wire_scale'
.ends
