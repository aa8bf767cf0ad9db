* StrongARM error slicer with trim and level
.subckt strongarm_err inp inn clk t0 t1 t2 t3 t4 t5 t6 l0 l1 l2 l3 l4 l5 outp outn vdd vss

* clocked tail and input pair
Ntail tail clk vss vss nmos_slvt nfin=20 l=20n asej=1.836e-14 adej=1.836e-14 psej=1148n pdej=1148n $ 5 mV resolved in 22 ps at ss
Ninp intp inp tail vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ offset sigma near 11 mV, gm for speed
Ninn intn inn tail vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ matches Ninp

* cross-coupled latch
Nlatnp latp latn intp vss nmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ half the input pair
Nlatnn latn latp intn vss nmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ matches Nlatnp
Nlatpp latp latn vdd vdd pmos_slvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ smaller than the NMOS, light latch node
Nlatpn latn latp vdd vdd pmos_slvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ matches Nlatpp

* reset
Nrstlp latp clk vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ full reset within 2 UI at ss
Nrstln latn clk vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ matches Nrstlp
Nrstip intp clk vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ precharge of the integrating node
Nrstin intn clk vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ matches Nrstip

* output inverters
* outp reads the latch node above the inp device, so it rises when inp wins.
Nbufnp outp latp vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ keeps outp low until latp falls
Nbufpp outp latp vdd vdd pmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ tap pair gate and latch input, about 1 fF
Nbufnn outn latn vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ matches Nbufnp
Nbufpn outn latn vdd vdd pmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ matches Nbufpp

* trim side select
Nsignbn signb t6 vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ drives twelve enable gates
Nsignbp signb t6 vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ drives twelve enable gates

* trim enables, one per bit and side
* Each enable is a transmission gate from its magnitude bit, open on its own side, and a clear
* device that grounds it on the other side, so an enabled switch sees the full bit level.
* A shared side switch under each bank would save these, but its node lags the tail, so the
* trim saturated with the code; a stacked side switch per branch loads the tail and lowers
* the raw offset.
Npassnp0 enp0 t6 t0 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npasspp0 enp0 signb t0 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Nclrp0 enp0 signb vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npassnp1 enp1 t6 t1 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npasspp1 enp1 signb t1 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Nclrp1 enp1 signb vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npassnp2 enp2 t6 t2 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npasspp2 enp2 signb t2 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Nclrp2 enp2 signb vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npassnp3 enp3 t6 t3 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npasspp3 enp3 signb t3 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Nclrp3 enp3 signb vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npassnp4 enp4 t6 t4 vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ holds the switch gate when the tail falls
Npasspp4 enp4 signb t4 vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ holds the switch gate when the tail falls
Nclrp4 enp4 signb vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npassnp5 enp5 t6 t5 vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ holds the switch gate when the tail falls
Npasspp5 enp5 signb t5 vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ holds the switch gate when the tail falls
Nclrp5 enp5 signb vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npassnn0 enn0 signb t0 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npasspn0 enn0 t6 t0 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Nclrn0 enn0 t6 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npassnn1 enn1 signb t1 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npasspn1 enn1 t6 t1 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Nclrn1 enn1 t6 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npassnn2 enn2 signb t2 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npasspn2 enn2 t6 t2 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Nclrn2 enn2 t6 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npassnn3 enn3 signb t3 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npasspn3 enn3 t6 t3 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Nclrn3 enn3 t6 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npassnn4 enn4 signb t4 vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ holds the switch gate when the tail falls
Npasspn4 enn4 t6 t4 vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ holds the switch gate when the tail falls
Nclrn4 enn4 t6 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static
Npassnn5 enn5 signb t5 vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ holds the switch gate when the tail falls
Npasspn5 enn5 t6 t5 vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ holds the switch gate when the tail falls
Nclrn5 enn5 t6 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ static

* trim banks
* Each branch is a resistor to the integrating node with its switch below it, so a closed branch
* adds no capacitance there. The tail is the return, so no current flows while the clock is low.
* The resistor is the binary weight less the switch on-resistance, and bits 4 and 5 are made
* a few percent stronger to hold the 31 to 32 carry monotonic.
Rtrimp0 intp trimp0 '354.7k*res_scale'
Nswp0 trimp0 enp0 tail vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ on-resistance 1 % of the branch
Rtrimp1 intp trimp1 '174.7k*res_scale'
Nswp1 trimp1 enp1 tail vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ on-resistance 3 % of the branch
Rtrimp2 intp trimp2 '87.35k*res_scale'
Nswp2 trimp2 enp2 tail vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ on-resistance 3 % of the branch
Rtrimp3 intp trimp3 '43.67k*res_scale'
Nswp3 trimp3 enp3 tail vss nmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ on-resistance 3 % of the branch
Rtrimp4 intp trimp4 '21.16k*res_scale'
Nswp4 trimp4 enp4 tail vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ on-resistance 3 % of the branch
Rtrimp5 intp trimp5 '10.24k*res_scale'
Nswp5 trimp5 enp5 tail vss nmos_slvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ on-resistance 3 % of the branch
Rtrimn0 intn trimn0 '354.7k*res_scale'
Nswn0 trimn0 enn0 tail vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ on-resistance 1 % of the branch
Rtrimn1 intn trimn1 '174.7k*res_scale'
Nswn1 trimn1 enn1 tail vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ on-resistance 3 % of the branch
Rtrimn2 intn trimn2 '87.35k*res_scale'
Nswn2 trimn2 enn2 tail vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ on-resistance 3 % of the branch
Rtrimn3 intn trimn3 '43.67k*res_scale'
Nswn3 trimn3 enn3 tail vss nmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ on-resistance 3 % of the branch
Rtrimn4 intn trimn4 '21.16k*res_scale'
Nswn4 trimn4 enn4 tail vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ on-resistance 3 % of the branch
Rtrimn5 intn trimn5 '10.24k*res_scale'
Nswn5 trimn5 enn5 tail vss nmos_slvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ on-resistance 3 % of the branch

* level bank on the inn side
* The open copy on the inp side gives both integrating nodes the same load at level zero.
Rleveln0 intn leveln0 '258.5k*res_scale'
Nlswn0 leveln0 l0 tail vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ on-resistance 2 % of the branch
Rleveln1 intn leveln1 '126.5k*res_scale'
Nlswn1 leveln1 l1 tail vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ on-resistance 4 % of the branch
Rleveln2 intn leveln2 '63.24k*res_scale'
Nlswn2 leveln2 l2 tail vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ on-resistance 4 % of the branch
Rleveln3 intn leveln3 '31.62k*res_scale'
Nlswn3 leveln3 l3 tail vss nmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ on-resistance 4 % of the branch
Rleveln4 intn leveln4 '15.37k*res_scale'
Nlswn4 leveln4 l4 tail vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ on-resistance 4 % of the branch
Rleveln5 intn leveln5 '7.175k*res_scale'
Nlswn5 leveln5 l5 tail vss nmos_slvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ on-resistance 4 % of the branch
Rlevelp0 intp levelp0 '258.5k*res_scale'
Nlswp0 levelp0 vss tail vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ dummy, same load as Nlswn0
Rlevelp1 intp levelp1 '126.5k*res_scale'
Nlswp1 levelp1 vss tail vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ dummy, same load as Nlswn1
Rlevelp2 intp levelp2 '63.24k*res_scale'
Nlswp2 levelp2 vss tail vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ dummy, same load as Nlswn2
Rlevelp3 intp levelp3 '31.62k*res_scale'
Nlswp3 levelp3 vss tail vss nmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ dummy, same load as Nlswn3
Rlevelp4 intp levelp4 '15.37k*res_scale'
Nlswp4 levelp4 vss tail vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ dummy, same load as Nlswn4
Rlevelp5 intp levelp5 '7.175k*res_scale'
Nlswp5 levelp5 vss tail vss nmos_slvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ dummy, same load as Nlswn5

* wire load
Cw_tail tail vss '0.15f*cap_scale*wire_scale'
Cw_intp intp vss '0.15f*cap_scale*wire_scale'
Cw_intn intn vss '0.15f*cap_scale*wire_scale'
Cw_latp latp vss '0.15f*cap_scale*wire_scale'
Cw_latn latn vss '0.15f*cap_scale*wire_scale'
Cw_outp outp vss '0.15f*cap_scale*wire_scale'
Cw_outn outn vss '0.15f*cap_scale*wire_scale'
Cw_signb signb vss '0.15f*cap_scale*wire_scale'
Cw_enp0 enp0 vss '0.15f*cap_scale*wire_scale'
Cw_enp1 enp1 vss '0.15f*cap_scale*wire_scale'
Cw_enp2 enp2 vss '0.15f*cap_scale*wire_scale'
Cw_enp3 enp3 vss '0.15f*cap_scale*wire_scale'
Cw_enp4 enp4 vss '0.15f*cap_scale*wire_scale'
Cw_enp5 enp5 vss '0.15f*cap_scale*wire_scale'
Cw_enn0 enn0 vss '0.15f*cap_scale*wire_scale'
Cw_enn1 enn1 vss '0.15f*cap_scale*wire_scale'
Cw_enn2 enn2 vss '0.15f*cap_scale*wire_scale'
Cw_enn3 enn3 vss '0.15f*cap_scale*wire_scale'
Cw_enn4 enn4 vss '0.15f*cap_scale*wire_scale'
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
