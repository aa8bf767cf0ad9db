* demux2: 1:2 demux of the four ways' d and e, retimed to clk2g

* clocked inverter latch, open while clk is high
.subckt demux2_latch d clk clkb q vdd vss
Npd pu d vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum, one gate load
Npc q clkb pu vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum, one gate load
Nnc q clk nd vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum, one gate load
Nnd nd d vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum, one gate load
Cw_pu pu vss '0.15f*cap_scale*wire_scale'
Cw_nd nd vss '0.15f*cap_scale*wire_scale'
Cw_q q vss '0.15f*cap_scale*wire_scale'
.ends demux2_latch

* clocked inverter latch, open while clk and en are both high
.subckt demux2_window d clk clkb en enb q vdd vss
Npd pu d vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ three-high stack settles the output within the window at ss
Npe pe enb pu vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ three-high stack
Npc q clkb pe vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ three-high stack
Nnc q clk ne vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ three-high stack
Nne ne en nd vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ three-high stack
Nnd nd d vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ three-high stack
Cw_pu pu vss '0.15f*cap_scale*wire_scale'
Cw_pe pe vss '0.15f*cap_scale*wire_scale'
Cw_ne ne vss '0.15f*cap_scale*wire_scale'
Cw_nd nd vss '0.15f*cap_scale*wire_scale'
Cw_q q vss '0.15f*cap_scale*wire_scale'
.ends demux2_window

.subckt demux2 d0 d1 d2 d3 e0 e1 e2 e3 ck0 ck90 ck180 ck270 od0 od1 od2 od3 od4 od5 od6 od7 oe0 oe1 oe2 oe3 oe4 oe5 oe6 oe7 clk2g vdd vss

* Timing in one 500 ps word from a rising edge of ck0 at 0 ps, with div high from 0 to 250 ps. Way n of
* the earlier group changes (n + 1) * 62.5 ps after 0 plus the slicer and latch delay, and the later
* group 250 ps after that.
* Each way's capture latch closes well after its bit settles and at least 62.5 ps before it changes:
* on div for ways 0 and 1 (250 ps, 500 ps), on a ck90 copy for way 2 and on a ck180 copy for way 3.
* The earlier group is passed on while ck180 is high in the second half (375 to 500 ps), and every
* output opens while ck180 is high in the first half of the next word (625 to 750 ps), so both groups
* change together and hold for 500 ps. Started in the other state, the same happens 250 ps later and the
* word boundary moves by four bits.

* divide by 2 on ck0, single-phase clocked toggle
Ndv1_p dva div vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum
Ndv2_p dvx ck0 dva vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum
Ndv1_n dvx div vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum
Ndv3_p dvy ck0 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ precharge, minimum
Ndv2_n dvy dvx dvb vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum
Ndv3_n dvb ck0 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ minimum
Ndv4_p div dvy vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ two buffer inputs and the feedback
Ndv4_n div dvy dvc vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ two buffer inputs and the feedback
Ndv5_n dvc ck0 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ two buffer inputs and the feedback

* div and its inverse for ways 0 and 1 and for the window gates
Ns0b_p s0b div vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ 56 gate fins
Ns0b_n s0b div vss vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ 56 gate fins
Ns0_p s0 s0b vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ 56 gate fins and the ck90 copy
Ns0_n s0 s0b vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ 56 gate fins and the ck90 copy

* copy of s0 on ck90 for way 2 and clk2g, and of that copy on ck180 for way 3
Xr2 s0 ck90 ck270 r2n vdd vss demux2_latch
Nr2_p r2 r2n vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ four latches, the ck180 copy and clk2g
Nr2_n r2 r2n vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ four latches, the ck180 copy and clk2g
Nr2b_p r2b r2 vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ four latches and the clk2g driver
Nr2b_n r2b r2 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ four latches and the clk2g driver
Xr3 r2 ck180 ck0 r3n vdd vss demux2_latch
Nr3_p r3 r3n vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ four latches
Nr3_n r3 r3n vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ four latches
Nr3b_p r3b r3 vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ four latches
Nr3b_n r3b r3 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ four latches

* window clocks, one stage from the phases
Nk180_p k180 ck0 vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ 48 gate fins
Nk180_n k180 ck0 vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ 48 gate fins
Nk0_p k0 ck180 vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ 48 gate fins
Nk0_n k0 ck180 vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ 48 gate fins

* phase load dummies
* ck0 carries the divider, the k180 inverter and a latch clock, 7 pmos and 7 nmos gate fins. Each other
* phase gets the rest of that load from an inverter that drives nothing, so that the four phases arrive
* together and every way's integrate window keeps its width.
Nlq_p lq ck90 vdd vdd pmos_lvt nfin=7 l=20n asej=6.426e-15 adej=6.426e-15 psej=446n pdej=446n $ ck0's 7 pmos fins, ck90 has none
Nlq_n lq ck90 vss vss nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n $ ck0's 7 nmos fins less the r2 latch
Nlh_p lh ck180 vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ ck0's 7 pmos fins less the k0 inverter
Nlh_n lh ck180 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ ck0's 7 nmos fins less k0 and the r3 latch
Nlt_p lt ck270 vdd vdd pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n $ ck0's 7 pmos fins less the r2 latch
Nlt_n lt ck270 vss vss nmos_lvt nfin=7 l=20n asej=6.426e-15 adej=6.426e-15 psej=446n pdej=446n $ ck0's 7 nmos fins, ck270 has none

* clk2g, rising with the ck90 copy
Nck_p clk2g r2b vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ the logic's clock tree input plus wire
Nck_n clk2g r2b vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ the logic's clock tree input plus wire

* capture, earlier group (a) and later group (b)
Xad0 d0 s0 s0b ad0 vdd vss demux2_latch
Xae0 e0 s0 s0b ae0 vdd vss demux2_latch
Xad1 d1 s0 s0b ad1 vdd vss demux2_latch
Xae1 e1 s0 s0b ae1 vdd vss demux2_latch
Xad2 d2 r2 r2b ad2 vdd vss demux2_latch
Xae2 e2 r2 r2b ae2 vdd vss demux2_latch
Xad3 d3 r3 r3b ad3 vdd vss demux2_latch
Xae3 e3 r3 r3b ae3 vdd vss demux2_latch
Xbd0 d0 s0b s0 bd0 vdd vss demux2_latch
Xbe0 e0 s0b s0 be0 vdd vss demux2_latch
Xbd1 d1 s0b s0 bd1 vdd vss demux2_latch
Xbe1 e1 s0b s0 be1 vdd vss demux2_latch
Xbd2 d2 r2b r2 bd2 vdd vss demux2_latch
Xbe2 e2 r2b r2 be2 vdd vss demux2_latch
Xbd3 d3 r3b r3 bd3 vdd vss demux2_latch
Xbe3 e3 r3b r3 be3 vdd vss demux2_latch

* earlier group restored to true polarity
Nid0_p id0 ad0 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one latch input
Nid0_n id0 ad0 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one latch input
Nie0_p ie0 ae0 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one latch input
Nie0_n ie0 ae0 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one latch input
Nid1_p id1 ad1 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one latch input
Nid1_n id1 ad1 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one latch input
Nie1_p ie1 ae1 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one latch input
Nie1_n ie1 ae1 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one latch input
Nid2_p id2 ad2 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one latch input
Nid2_n id2 ad2 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one latch input
Nie2_p ie2 ae2 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one latch input
Nie2_n ie2 ae2 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one latch input
Nid3_p id3 ad3 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one latch input
Nid3_n id3 ad3 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one latch input
Nie3_p ie3 ae3 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one latch input
Nie3_n ie3 ae3 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ one latch input

* earlier group held from 375 to 500 ps
Xhd0 id0 k180 k0 s0b s0 hd0 vdd vss demux2_window
Xhe0 ie0 k180 k0 s0b s0 he0 vdd vss demux2_window
Xhd1 id1 k180 k0 s0b s0 hd1 vdd vss demux2_window
Xhe1 ie1 k180 k0 s0b s0 he1 vdd vss demux2_window
Xhd2 id2 k180 k0 s0b s0 hd2 vdd vss demux2_window
Xhe2 ie2 k180 k0 s0b s0 he2 vdd vss demux2_window
Xhd3 id3 k180 k0 s0b s0 hd3 vdd vss demux2_window
Xhe3 ie3 k180 k0 s0b s0 he3 vdd vss demux2_window

* outputs, open from 625 to 750 ps
Xod0 hd0 k180 k0 s0 s0b od0 vdd vss demux2_window
Xoe0 he0 k180 k0 s0 s0b oe0 vdd vss demux2_window
Xod1 hd1 k180 k0 s0 s0b od1 vdd vss demux2_window
Xoe1 he1 k180 k0 s0 s0b oe1 vdd vss demux2_window
Xod2 hd2 k180 k0 s0 s0b od2 vdd vss demux2_window
Xoe2 he2 k180 k0 s0 s0b oe2 vdd vss demux2_window
Xod3 hd3 k180 k0 s0 s0b od3 vdd vss demux2_window
Xoe3 he3 k180 k0 s0 s0b oe3 vdd vss demux2_window
Xod4 bd0 k180 k0 s0 s0b od4 vdd vss demux2_window
Xoe4 be0 k180 k0 s0 s0b oe4 vdd vss demux2_window
Xod5 bd1 k180 k0 s0 s0b od5 vdd vss demux2_window
Xoe5 be1 k180 k0 s0 s0b oe5 vdd vss demux2_window
Xod6 bd2 k180 k0 s0 s0b od6 vdd vss demux2_window
Xoe6 be2 k180 k0 s0 s0b oe6 vdd vss demux2_window
Xod7 bd3 k180 k0 s0 s0b od7 vdd vss demux2_window
Xoe7 be3 k180 k0 s0 s0b oe7 vdd vss demux2_window

* wire loads
Cw_div div vss '0.15f*cap_scale*wire_scale'
Cw_dva dva vss '0.15f*cap_scale*wire_scale'
Cw_dvx dvx vss '0.15f*cap_scale*wire_scale'
Cw_dvy dvy vss '0.15f*cap_scale*wire_scale'
Cw_dvb dvb vss '0.15f*cap_scale*wire_scale'
Cw_dvc dvc vss '0.15f*cap_scale*wire_scale'
Cw_s0 s0 vss '0.15f*cap_scale*wire_scale'
Cw_s0b s0b vss '0.15f*cap_scale*wire_scale'
Cw_r2 r2 vss '0.15f*cap_scale*wire_scale'
Cw_r2b r2b vss '0.15f*cap_scale*wire_scale'
Cw_r3 r3 vss '0.15f*cap_scale*wire_scale'
Cw_r3b r3b vss '0.15f*cap_scale*wire_scale'
Cw_k0 k0 vss '0.15f*cap_scale*wire_scale'
Cw_k180 k180 vss '0.15f*cap_scale*wire_scale'
Cw_clk2g clk2g vss '0.15f*cap_scale*wire_scale'
Cw_lq lq vss '0.15f*cap_scale*wire_scale'
Cw_lh lh vss '0.15f*cap_scale*wire_scale'
Cw_lt lt vss '0.15f*cap_scale*wire_scale'
Cw_id0 id0 vss '0.15f*cap_scale*wire_scale'
Cw_ie0 ie0 vss '0.15f*cap_scale*wire_scale'
Cw_id1 id1 vss '0.15f*cap_scale*wire_scale'
Cw_ie1 ie1 vss '0.15f*cap_scale*wire_scale'
Cw_id2 id2 vss '0.15f*cap_scale*wire_scale'
Cw_ie2 ie2 vss '0.15f*cap_scale*wire_scale'
Cw_id3 id3 vss '0.15f*cap_scale*wire_scale'
Cw_ie3 ie3 vss '0.15f*cap_scale*wire_scale'
.ends demux2
