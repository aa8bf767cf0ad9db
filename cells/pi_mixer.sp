* pi_mixer: 7-bit CML phase interpolator, Gray-coded retiming, one unit a step

.subckt pi_mixer_inv a y vdd vss
Npp y a vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ rise near fall with the weaker pmos
Nnn y a vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ drives a Gray gate or a column line
.ends

* Strong pmos and weak nmos put the trip point high: y rises before a has fallen far and falls
* only once a is high, so a switch pair driven by a and y makes before it breaks.
.subckt pi_mixer_invhi a y vdd vss
Npp y a vdd vdd pmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ fast rise into four 8-fin switch gates
Nnn y a vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ slow fall, trip point well above mid-rail
.ends

.subckt pi_mixer_rowbuf a y vdd vss
Npp y a vdd vdd pmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=716n pdej=716n $ a 256-fin row switch gate in about 20 ps
Nnn y a vss vss nmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ a 256-fin row switch gate in about 20 ps
.ends

.subckt pi_mixer_ckinv a y vdd vss
Npp y a vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ fourteen 1-fin clock gates and the next inverter
Nnn y a vss vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ fourteen 1-fin clock gates and the next inverter
.ends

.subckt pi_mixer_polbuf a y vdd vss
Npp y a vdd vdd pmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=716n pdej=716n $ drives a 128-fin polarity switch gate
Nnn y a vss vss nmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ drives a 128-fin polarity switch gate
.ends

.subckt pi_mixer_nor2 a0 a1 y vdd vss
Npp0 s0 a0 vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ stack of 2: 4 fins for the weak pmos
Npp1 y a1 s0 vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ stack of 2: 4 fins for the weak pmos
Nnn0 y a0 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ parallel pull-down
Nnn1 y a1 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ parallel pull-down
Cw_s0 s0 vss '0.15f*cap_scale*wire_scale'
.ends

.subckt pi_mixer_nor3 a0 a1 a2 y vdd vss
Npp0 s0 a0 vdd vdd pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n $ stack of 3: 6 fins for the weak pmos
Npp1 s1 a1 s0 vdd pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n $ stack of 3: 6 fins for the weak pmos
Npp2 y a2 s1 vdd pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n $ stack of 3: 6 fins for the weak pmos
Nnn0 y a0 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ parallel pull-down
Nnn1 y a1 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ parallel pull-down
Nnn2 y a2 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ parallel pull-down
Cw_s0 s0 vss '0.15f*cap_scale*wire_scale'
Cw_s1 s1 vss '0.15f*cap_scale*wire_scale'
.ends

.subckt pi_mixer_nand2 a0 a1 y vdd vss
Npp0 y a0 vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ parallel pull-up
Npp1 y a1 vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ parallel pull-up
Nnn0 y a0 s0 vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stack of 2: 2 fins
Nnn1 s0 a1 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stack of 2: 2 fins
Cw_s0 s0 vss '0.15f*cap_scale*wire_scale'
.ends

.subckt pi_mixer_nand3 a0 a1 a2 y vdd vss
Npp0 y a0 vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ parallel pull-up
Npp1 y a1 vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ parallel pull-up
Npp2 y a2 vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ parallel pull-up
Nnn0 y a0 s0 vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ stack of 3: 3 fins
Nnn1 s0 a1 s1 vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ stack of 3: 3 fins
Nnn2 s1 a2 vss vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ stack of 3: 3 fins
Cw_s0 s0 vss '0.15f*cap_scale*wire_scale'
Cw_s1 s1 vss '0.15f*cap_scale*wire_scale'
.ends

* y = not (a and b or c)
.subckt pi_mixer_aoi21 a b c y vdd vss
Nppa t a vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ two in series with c: 4 fins
Nppb t b vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ two in series with c: 4 fins
Nppc y c t vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ two in series: 4 fins
Nnna y a s vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ stack of two
Nnnb s b vss vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ stack of two
Nnnc y c vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ single pull-down
Cw_t t vss '0.15f*cap_scale*wire_scale'
Cw_s s vss '0.15f*cap_scale*wire_scale'
.ends

* y = not ((a or b) and c)
.subckt pi_mixer_oai21 a b c y vdd vss
Nppa t a vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ stack of two
Nppb y b t vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n $ stack of two
Nppc y c vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ single pull-up
Nnna s a vss vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ two in series with c: 3 fins
Nnnb s b vss vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ two in series with c: 3 fins
Nnnc y c s vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ two in series: 3 fins
Cw_t t vss '0.15f*cap_scale*wire_scale'
Cw_s s vss '0.15f*cap_scale*wire_scale'
.ends

* q follows d on the rising edge of ck
.subckt pi_mixer_flop d ck ckb q qb vdd vss
Nmp1 m1 d vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ master clocked inverter, open while ck is low
Nmp2 m ck m1 vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ master clocked inverter, open while ck is low
Nmn2 m ckb m2 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ master clocked inverter, open while ck is low
Nmn1 m2 d vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ master clocked inverter, open while ck is low
Nsp1 s1 m vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ slave clocked inverter, open while ck is high: 3 fins over the keeper
Nsp2 q ckb s1 vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ slave clocked inverter, open while ck is high: 3 fins over the keeper
Nsn2 q ck s2 vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ slave clocked inverter, open while ck is high
Nsn1 s2 m vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ slave clocked inverter, open while ck is high
Nop qb q vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ complement for the decoder
Non qb q vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ complement for the decoder
Nkp q qb vdd vdd pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ keeper, weak: holds q while ck is low
Nkn q qb vss vss nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ keeper, weak: holds q while ck is low
Cw_m1 m1 vss '0.15f*cap_scale*wire_scale'
Cw_m2 m2 vss '0.15f*cap_scale*wire_scale'
Cw_m m vss '0.15f*cap_scale*wire_scale'
Cw_s1 s1 vss '0.15f*cap_scale*wire_scale'
Cw_s2 s2 vss '0.15f*cap_scale*wire_scale'
.ends

* y = a xor b, with ab = not a from a shared inverter
.subckt pi_mixer_xor a ab b y vdd vss
Ntn b ab y vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ passes b while a is low
Ntp b a y vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ passes b while a is low
Nxp y b a vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ passes a high while b is low
Nxn y b ab vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ passes ab low while b is high
.ends

.subckt pi_mixer_core ckip ckin ckqp ckqn l0 l1 l2 l3 l4 l5 l6 lb0 lb1 lb2 lb3 lb4 lb5 lb6
+ r8 r16 r24 rb8 rb16 rb24 uqip uqin uqqp uqqn polip polin polqp polqn vbn outp outn vdd vss

* unit bias
* The units mirror a local diode of their own size, so they can be wide and of low vdsat.
Nbr vbb vbn vss vss nmos_lvt nfin=24 l=40n asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n $ 2 units of the bias_gen mirror
Nbd vbb vbb vdd vdd pmos_lvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n $ pmos mirror diode
Nmu vbu vbb vdd vdd pmos_lvt nfin=7 l=40n asej=6.426e-15 adej=6.426e-15 psej=446n pdej=446n $ 7 of the diode's 16 fins: one unit, as its drain sits lower
Nmd vbu vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ diode matched to the units
Cbu vbu vss '200f*cap_scale' $ holds vbu while the unit drains step
Cbb vbb vdd '100f*cap_scale' $ holds the pmos gates against the output swing

* unit current cells
* Units sit in four rows of eight. A column line moves one unit in every row between the
* row's two nodes, and only one row has its nodes on different buses, so one unit moves.
* Rows snake: odd rows read column line c-1, so a row boundary needs no column change.
* The quadrant unit has its own switch to each pair. It is the unit that moves at a quadrant
* boundary, so a bus holds no array unit, with both polarity switches open, when its polarity changes.
Nu00 u00 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na00 nq l0 u00 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb00 n8 lb0 u00 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu01 u01 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na01 nq l1 u01 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb01 n8 lb1 u01 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu02 u02 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na02 nq l2 u02 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb02 n8 lb2 u02 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu03 u03 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na03 nq l3 u03 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb03 n8 lb3 u03 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu04 u04 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na04 nq l4 u04 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb04 n8 lb4 u04 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu05 u05 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na05 nq l5 u05 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb05 n8 lb5 u05 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu06 u06 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na06 nq l6 u06 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb06 n8 lb6 u06 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu07 u07 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Nd07 n8 vdd u07 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ always on: same drop as a column switch
Nu10 u10 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Nd10 n16 vdd u10 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ always on: same drop as a column switch
Nu11 u11 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na11 n16 l0 u11 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb11 n8 lb0 u11 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu12 u12 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na12 n16 l1 u12 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb12 n8 lb1 u12 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu13 u13 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na13 n16 l2 u13 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb13 n8 lb2 u13 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu14 u14 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na14 n16 l3 u14 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb14 n8 lb3 u14 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu15 u15 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na15 n16 l4 u15 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb15 n8 lb4 u15 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu16 u16 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na16 n16 l5 u16 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb16 n8 lb5 u16 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu17 u17 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na17 n16 l6 u17 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb17 n8 lb6 u17 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu20 u20 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na20 n16 l0 u20 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb20 n24 lb0 u20 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu21 u21 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na21 n16 l1 u21 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb21 n24 lb1 u21 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu22 u22 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na22 n16 l2 u22 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb22 n24 lb2 u22 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu23 u23 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na23 n16 l3 u23 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb23 n24 lb3 u23 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu24 u24 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na24 n16 l4 u24 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb24 n24 lb4 u24 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu25 u25 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na25 n16 l5 u25 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb25 n24 lb5 u25 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu26 u26 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na26 n16 l6 u26 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb26 n24 lb6 u26 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu27 u27 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Nd27 n24 vdd u27 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ always on: same drop as a column switch
Nu30 u30 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Nd30 uq vdd u30 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ always on: same drop as a column switch
Nqip tip uqip uq vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nqin tin uqin uq vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nqqp tqp uqqp uq vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nqqn tqn uqqn uq vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu31 u31 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na31 ni l0 u31 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb31 n24 lb0 u31 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu32 u32 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na32 ni l1 u32 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb32 n24 lb1 u32 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu33 u33 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na33 ni l2 u33 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb33 n24 lb2 u33 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu34 u34 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na34 ni l3 u34 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb34 n24 lb3 u34 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu35 u35 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na35 ni l4 u35 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb35 n24 lb4 u35 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu36 u36 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na36 ni l5 u36 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb36 n24 lb5 u36 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nu37 u37 vbu vss vss nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 48 fins at l = 40 nm: vdsat near 115 mV at ss
Na37 ni l6 u37 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit
Nb37 n24 lb6 u37 vss nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n $ 8 fins: about 25 mV at one unit

* row switches, up to 15 units a node
Nrq8 busq r8 n8 vss nmos_slvt nfin=256 l=20n asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n $ 256 fins: about 9 mV at 15 units, so nodes of one bus sit close
Nri8 busi rb8 n8 vss nmos_slvt nfin=256 l=20n asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n $ 256 fins: about 9 mV at 15 units, so nodes of one bus sit close
Nrq16 busq r16 n16 vss nmos_slvt nfin=256 l=20n asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n $ 256 fins: about 9 mV at 15 units, so nodes of one bus sit close
Nri16 busi rb16 n16 vss nmos_slvt nfin=256 l=20n asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n $ 256 fins: about 9 mV at 15 units, so nodes of one bus sit close
Nrq24 busq r24 n24 vss nmos_slvt nfin=256 l=20n asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n $ 256 fins: about 9 mV at 15 units, so nodes of one bus sit close
Nri24 busi rb24 n24 vss nmos_slvt nfin=256 l=20n asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n $ 256 fins: about 9 mV at 15 units, so nodes of one bus sit close
Nrq0 busq vdd nq vss nmos_slvt nfin=96 l=20n asej=8.813e-14 adej=8.813e-14 psej=5252n pdej=5252n $ always on: about 12 mV at its 7 units, near a row switch drop
Nri32 busi vdd ni vss nmos_slvt nfin=96 l=20n asej=8.813e-14 adej=8.813e-14 psej=5252n pdej=5252n $ always on: about 12 mV at its 7 units, near a row switch drop

* polarity switches
* A bus without array units opens both switches. Left on a tail, its capacitance gave that
* pair a weight that the polarity flip reversed, 9.17 degrees a quadrant step at ff, 105 C and 0.665 V.
Npip tip polip busi vss nmos_slvt nfin=128 l=20n asej=1.175e-13 adej=1.175e-13 psej=6980n pdej=6980n $ 128 fins: about 54 mV at the full tail
Npin tin polin busi vss nmos_slvt nfin=128 l=20n asej=1.175e-13 adej=1.175e-13 psej=6980n pdej=6980n $ 128 fins: about 54 mV at the full tail
Npqp tqp polqp busq vss nmos_slvt nfin=128 l=20n asej=1.175e-13 adej=1.175e-13 psej=6980n pdej=6980n $ 128 fins: about 54 mV at the full tail
Npqn tqn polqn busq vss nmos_slvt nfin=128 l=20n asej=1.175e-13 adej=1.175e-13 psej=6980n pdej=6980n $ 128 fins: about 54 mV at the full tail
* An open bus is held near its tails' level through these resistors, so that it neither sags
* nor follows the tails at 4 GHz.
Rh_tip busi tip '100k*res_scale' $ about 3 uA into the other tail of a loaded bus
Rh_tin busi tin '100k*res_scale' $ about 3 uA into the other tail of a loaded bus
Rh_tqp busq tqp '100k*res_scale' $ about 3 uA into the other tail of a loaded bus
Rh_tqn busq tqn '100k*res_scale' $ about 3 uA into the other tail of a loaded bus

* input edge shaping
* The bench edges are too fast for a linear blend, so each input is low-passed ahead of its pair.
Rf_gip ckip gip '3000*res_scale' $ with Cf and the gates, about 75 ps
Cf_gip gip vss '22f*cap_scale' $ ramps span the 62.5 ps I/Q spacing
Rf_gin ckin gin '3000*res_scale' $ with Cf and the gates, about 75 ps
Cf_gin gin vss '22f*cap_scale' $ ramps span the 62.5 ps I/Q spacing
Rf_gqp ckqp gqp '3000*res_scale' $ with Cf and the gates, about 75 ps
Cf_gqp gqp vss '22f*cap_scale' $ ramps span the 62.5 ps I/Q spacing
Rf_gqn ckqn gqn '3000*res_scale' $ with Cf and the gates, about 75 ps
Cf_gqn gqn vss '22f*cap_scale' $ ramps span the 62.5 ps I/Q spacing
* input pairs, straight and crossed
Nip1 outn gip tip vss nmos_slvt nfin=96 l=20n asej=8.813e-14 adej=8.813e-14 psej=5252n pdej=5252n $ 96 fins: tail node near 0.23 V at 1 mA
Nip2 outp gin tip vss nmos_slvt nfin=96 l=20n asej=8.813e-14 adej=8.813e-14 psej=5252n pdej=5252n $ 96 fins: tail node near 0.23 V at 1 mA
Nin1 outp gip tin vss nmos_slvt nfin=96 l=20n asej=8.813e-14 adej=8.813e-14 psej=5252n pdej=5252n $ 96 fins: tail node near 0.23 V at 1 mA
Nin2 outn gin tin vss nmos_slvt nfin=96 l=20n asej=8.813e-14 adej=8.813e-14 psej=5252n pdej=5252n $ 96 fins: tail node near 0.23 V at 1 mA
Nqp1 outn gqp tqp vss nmos_slvt nfin=96 l=20n asej=8.813e-14 adej=8.813e-14 psej=5252n pdej=5252n $ 96 fins: tail node near 0.23 V at 1 mA
Nqp2 outp gqn tqp vss nmos_slvt nfin=96 l=20n asej=8.813e-14 adej=8.813e-14 psej=5252n pdej=5252n $ 96 fins: tail node near 0.23 V at 1 mA
Nqn1 outp gqp tqn vss nmos_slvt nfin=96 l=20n asej=8.813e-14 adej=8.813e-14 psej=5252n pdej=5252n $ 96 fins: tail node near 0.23 V at 1 mA
Nqn2 outn gqn tqn vss nmos_slvt nfin=96 l=20n asej=8.813e-14 adej=8.813e-14 psej=5252n pdej=5252n $ 96 fins: tail node near 0.23 V at 1 mA

* loads
Rlp vdd outp '500*res_scale' $ swing of the 0.85 mA tail, while the pmos sources set the common mode
Rln vdd outn '500*res_scale' $ swing of the 0.85 mA tail, while the pmos sources set the common mode
Clp outp vss '30f*cap_scale' $ slows the output edges for a linear blend
Cln outn vss '30f*cap_scale' $ slows the output edges for a linear blend
* The pmos sources carry part of the tail current past the loads, which lifts the output
* common mode and leaves the pairs and units their headroom at the same swing.
Nbp outp vbb vdd vdd pmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 3 times the diode: about 150 uA, a third of the mean side current
Nbn outn vbb vdd vdd pmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n $ 3 times the diode: about 150 uA, a third of the mean side current

* wire loads
Cw_u00 u00 vss '0.15f*cap_scale*wire_scale'
Cw_u01 u01 vss '0.15f*cap_scale*wire_scale'
Cw_u02 u02 vss '0.15f*cap_scale*wire_scale'
Cw_u03 u03 vss '0.15f*cap_scale*wire_scale'
Cw_u04 u04 vss '0.15f*cap_scale*wire_scale'
Cw_u05 u05 vss '0.15f*cap_scale*wire_scale'
Cw_u06 u06 vss '0.15f*cap_scale*wire_scale'
Cw_u07 u07 vss '0.15f*cap_scale*wire_scale'
Cw_u10 u10 vss '0.15f*cap_scale*wire_scale'
Cw_u11 u11 vss '0.15f*cap_scale*wire_scale'
Cw_u12 u12 vss '0.15f*cap_scale*wire_scale'
Cw_u13 u13 vss '0.15f*cap_scale*wire_scale'
Cw_u14 u14 vss '0.15f*cap_scale*wire_scale'
Cw_u15 u15 vss '0.15f*cap_scale*wire_scale'
Cw_u16 u16 vss '0.15f*cap_scale*wire_scale'
Cw_u17 u17 vss '0.15f*cap_scale*wire_scale'
Cw_u20 u20 vss '0.15f*cap_scale*wire_scale'
Cw_u21 u21 vss '0.15f*cap_scale*wire_scale'
Cw_u22 u22 vss '0.15f*cap_scale*wire_scale'
Cw_u23 u23 vss '0.15f*cap_scale*wire_scale'
Cw_u24 u24 vss '0.15f*cap_scale*wire_scale'
Cw_u25 u25 vss '0.15f*cap_scale*wire_scale'
Cw_u26 u26 vss '0.15f*cap_scale*wire_scale'
Cw_u27 u27 vss '0.15f*cap_scale*wire_scale'
Cw_u30 u30 vss '0.15f*cap_scale*wire_scale'
Cw_u31 u31 vss '0.15f*cap_scale*wire_scale'
Cw_u32 u32 vss '0.15f*cap_scale*wire_scale'
Cw_u33 u33 vss '0.15f*cap_scale*wire_scale'
Cw_u34 u34 vss '0.15f*cap_scale*wire_scale'
Cw_u35 u35 vss '0.15f*cap_scale*wire_scale'
Cw_u36 u36 vss '0.15f*cap_scale*wire_scale'
Cw_u37 u37 vss '0.15f*cap_scale*wire_scale'
Cw_uq uq vss '0.15f*cap_scale*wire_scale'
Cw_nq nq vss '0.15f*cap_scale*wire_scale'
Cw_ni ni vss '0.15f*cap_scale*wire_scale'
Cw_n8 n8 vss '0.15f*cap_scale*wire_scale'
Cw_n16 n16 vss '0.15f*cap_scale*wire_scale'
Cw_n24 n24 vss '0.15f*cap_scale*wire_scale'
Cw_busi busi vss '0.15f*cap_scale*wire_scale'
Cw_busq busq vss '0.15f*cap_scale*wire_scale'
Cw_tip tip vss '0.15f*cap_scale*wire_scale'
Cw_tin tin vss '0.15f*cap_scale*wire_scale'
Cw_tqp tqp vss '0.15f*cap_scale*wire_scale'
Cw_tqn tqn vss '0.15f*cap_scale*wire_scale'
Cw_gip gip vss '0.15f*cap_scale*wire_scale'
Cw_gin gin vss '0.15f*cap_scale*wire_scale'
Cw_gqp gqp vss '0.15f*cap_scale*wire_scale'
Cw_gqn gqn vss '0.15f*cap_scale*wire_scale'
Cw_vbu vbu vss '0.15f*cap_scale*wire_scale'
Cw_vbb vbb vss '0.15f*cap_scale*wire_scale'
.ends

.subckt pi_mixer ckip ckin ckqp ckqn c0 c1 c2 c3 c4 c5 c6 ckr vbn outp outn vdd vss

* Gray code ahead of the retiming
* One code step then changes exactly one flop. Every steering line below is one gate of flop
* outputs that reads each bit in one polarity only, so it cannot glitch when another bit moves.
* The code must be steady at the rising edge of ckr; the XOR gates may glitch while it changes.
Xcb1 c1 cb1 vdd vss pi_mixer_inv
Xcb2 c2 cb2 vdd vss pi_mixer_inv
Xcb3 c3 cb3 vdd vss pi_mixer_inv
Xcb4 c4 cb4 vdd vss pi_mixer_inv
Xcb5 c5 cb5 vdd vss pi_mixer_inv
Xcb6 c6 cb6 vdd vss pi_mixer_inv
Xg0 c1 cb1 c0 d0 vdd vss pi_mixer_xor
Xg1 c2 cb2 c1 d1 vdd vss pi_mixer_xor
Xg2 c3 cb3 c2 d2 vdd vss pi_mixer_xor
Xg3 c4 cb4 c3 d3 vdd vss pi_mixer_xor
Xg4 c5 cb5 c4 d4 vdd vss pi_mixer_xor
Xg5 c6 cb6 c5 d5 vdd vss pi_mixer_xor

* retiming on the rising edge of ckr
Xckb ckr ckb vdd vss pi_mixer_ckinv
Xckd ckb ckd vdd vss pi_mixer_ckinv
Xff0 d0 ckd ckb g0 gb0 vdd vss pi_mixer_flop
Xff1 d1 ckd ckb g1 gb1 vdd vss pi_mixer_flop
Xff2 d2 ckd ckb g2 gb2 vdd vss pi_mixer_flop
Xff3 d3 ckd ckb g3 gb3 vdd vss pi_mixer_flop
Xff4 d4 ckd ckb g4 gb4 vdd vss pi_mixer_flop
Xff5 d5 ckd ckb g5 gb5 vdd vss pi_mixer_flop
Xff6 c6 ckd ckb g6 gb6 vdd vss pi_mixer_flop

* column lines: l_k is high while the column position is above k
* A column line also swaps a unit between two nodes of the same bus in every other row, so each
* pair must make before it breaks: a gap would dip the tail current and move the output common mode.
Xl0 g2 g1 g0 lb0 vdd vss pi_mixer_nor3
Xl1 g2 g1 lb1 vdd vss pi_mixer_nor2
Xl2 g1 gb0 g2 lb2 vdd vss pi_mixer_aoi21
Xl4 g0 gb1 g2 lb4 vdd vss pi_mixer_oai21
Xl5 g2 gb1 lb5 vdd vss pi_mixer_nand2
Xl6 g2 gb1 gb0 lb6 vdd vss pi_mixer_nand3
Xl3 g2 lb3 vdd vss pi_mixer_inv
Xi0 lb0 l0 vdd vss pi_mixer_invhi
Xi1 lb1 l1 vdd vss pi_mixer_invhi
Xi2 lb2 l2 vdd vss pi_mixer_invhi
Xi3 lb3 l3 vdd vss pi_mixer_invhi
Xi4 lb4 l4 vdd vss pi_mixer_invhi
Xi5 lb5 l5 vdd vss pi_mixer_invhi
Xi6 lb6 l6 vdd vss pi_mixer_invhi

* row thresholds at 8, 16 and 24
* A row switch moves only while its node carries the one moving unit, so it needs no overlap.
Xr8 g4 g3 x8 vdd vss pi_mixer_nor2
Xr8a x8 r8 vdd vss pi_mixer_rowbuf
Xr8b r8 rb8 vdd vss pi_mixer_rowbuf
Xr16a gb4 r16 vdd vss pi_mixer_rowbuf
Xr16b r16 rb16 vdd vss pi_mixer_rowbuf
Xr24 g4 gb3 x24 vdd vss pi_mixer_nand2
Xr24a x24 r24 vdd vss pi_mixer_rowbuf
Xr24b r24 rb24 vdd vss pi_mixer_rowbuf

* quadrant unit, one switch a quadrant
Xqip g6 g5 uqip vdd vss pi_mixer_nor2
Xqqp g6 gb5 uqqp vdd vss pi_mixer_nor2
Xqin gb6 gb5 uqin vdd vss pi_mixer_nor2
Xqqn gb6 g5 uqqn vdd vss pi_mixer_nor2

* bus polarities
* A bus opens both polarity switches while it holds no array unit, at position 31 for I and 0 for Q.
* Each gate reads bits that change on different code steps, so no line glitches.
Xlast r24 lb0 lastb vdd vss pi_mixer_nand2
Xfirst rb8 lb0 firstb vdd vss pi_mixer_nand2
Xpipa gb5 lastb xip vdd vss pi_mixer_nand2
Xpina g5 lastb xin vdd vss pi_mixer_nand2
Xpqpa gb6 firstb xqp vdd vss pi_mixer_nand2
Xpqna g6 firstb xqn vdd vss pi_mixer_nand2
Xpip xip polip vdd vss pi_mixer_polbuf
Xpin xin polin vdd vss pi_mixer_polbuf
Xpqp xqp polqp vdd vss pi_mixer_polbuf
Xpqn xqn polqn vdd vss pi_mixer_polbuf

Xcore ckip ckin ckqp ckqn l0 l1 l2 l3 l4 l5 l6 lb0 lb1 lb2 lb3 lb4 lb5 lb6
+ r8 r16 r24 rb8 rb16 rb24 uqip uqin uqqp uqqn polip polin polqp polqn vbn outp outn vdd vss pi_mixer_core

* wire loads
Cw_cb1 cb1 vss '0.15f*cap_scale*wire_scale'
Cw_cb2 cb2 vss '0.15f*cap_scale*wire_scale'
Cw_cb3 cb3 vss '0.15f*cap_scale*wire_scale'
Cw_cb4 cb4 vss '0.15f*cap_scale*wire_scale'
Cw_cb5 cb5 vss '0.15f*cap_scale*wire_scale'
Cw_cb6 cb6 vss '0.15f*cap_scale*wire_scale'
Cw_d0 d0 vss '0.15f*cap_scale*wire_scale'
Cw_d1 d1 vss '0.15f*cap_scale*wire_scale'
Cw_d2 d2 vss '0.15f*cap_scale*wire_scale'
Cw_d3 d3 vss '0.15f*cap_scale*wire_scale'
Cw_d4 d4 vss '0.15f*cap_scale*wire_scale'
Cw_d5 d5 vss '0.15f*cap_scale*wire_scale'
Cw_ckb ckb vss '0.15f*cap_scale*wire_scale'
Cw_ckd ckd vss '0.15f*cap_scale*wire_scale'
Cw_g0 g0 vss '0.15f*cap_scale*wire_scale'
Cw_g1 g1 vss '0.15f*cap_scale*wire_scale'
Cw_g2 g2 vss '0.15f*cap_scale*wire_scale'
Cw_g3 g3 vss '0.15f*cap_scale*wire_scale'
Cw_g4 g4 vss '0.15f*cap_scale*wire_scale'
Cw_g5 g5 vss '0.15f*cap_scale*wire_scale'
Cw_g6 g6 vss '0.15f*cap_scale*wire_scale'
Cw_gb0 gb0 vss '0.15f*cap_scale*wire_scale'
Cw_gb1 gb1 vss '0.15f*cap_scale*wire_scale'
Cw_gb2 gb2 vss '0.15f*cap_scale*wire_scale'
Cw_gb3 gb3 vss '0.15f*cap_scale*wire_scale'
Cw_gb4 gb4 vss '0.15f*cap_scale*wire_scale'
Cw_lastb lastb vss '0.15f*cap_scale*wire_scale'
Cw_firstb firstb vss '0.15f*cap_scale*wire_scale'
Cw_xip xip vss '0.15f*cap_scale*wire_scale'
Cw_xin xin vss '0.15f*cap_scale*wire_scale'
Cw_xqp xqp vss '0.15f*cap_scale*wire_scale'
Cw_xqn xqn vss '0.15f*cap_scale*wire_scale'
Cw_gb5 gb5 vss '0.15f*cap_scale*wire_scale'
Cw_gb6 gb6 vss '0.15f*cap_scale*wire_scale'
Cw_l0 l0 vss '0.15f*cap_scale*wire_scale'
Cw_l1 l1 vss '0.15f*cap_scale*wire_scale'
Cw_l2 l2 vss '0.15f*cap_scale*wire_scale'
Cw_l3 l3 vss '0.15f*cap_scale*wire_scale'
Cw_l4 l4 vss '0.15f*cap_scale*wire_scale'
Cw_l5 l5 vss '0.15f*cap_scale*wire_scale'
Cw_l6 l6 vss '0.15f*cap_scale*wire_scale'
Cw_lb0 lb0 vss '0.15f*cap_scale*wire_scale'
Cw_lb1 lb1 vss '0.15f*cap_scale*wire_scale'
Cw_lb2 lb2 vss '0.15f*cap_scale*wire_scale'
Cw_lb3 lb3 vss '0.15f*cap_scale*wire_scale'
Cw_lb4 lb4 vss '0.15f*cap_scale*wire_scale'
Cw_lb5 lb5 vss '0.15f*cap_scale*wire_scale'
Cw_lb6 lb6 vss '0.15f*cap_scale*wire_scale'
Cw_r16 r16 vss '0.15f*cap_scale*wire_scale'
Cw_rb16 rb16 vss '0.15f*cap_scale*wire_scale'
Cw_x8 x8 vss '0.15f*cap_scale*wire_scale'
Cw_x24 x24 vss '0.15f*cap_scale*wire_scale'
Cw_r8 r8 vss '0.15f*cap_scale*wire_scale'
Cw_rb8 rb8 vss '0.15f*cap_scale*wire_scale'
Cw_r24 r24 vss '0.15f*cap_scale*wire_scale'
Cw_rb24 rb24 vss '0.15f*cap_scale*wire_scale'
Cw_uqip uqip vss '0.15f*cap_scale*wire_scale'
Cw_uqqp uqqp vss '0.15f*cap_scale*wire_scale'
Cw_uqin uqin vss '0.15f*cap_scale*wire_scale'
Cw_uqqn uqqn vss '0.15f*cap_scale*wire_scale'
Cw_polip polip vss '0.15f*cap_scale*wire_scale'
Cw_polin polin vss '0.15f*cap_scale*wire_scale'
Cw_polqp polqp vss '0.15f*cap_scale*wire_scale'
Cw_polqn polqn vss '0.15f*cap_scale*wire_scale'
Cw_outp outp vss '0.15f*cap_scale*wire_scale'
Cw_outn outn vss '0.15f*cap_scale*wire_scale'
.ends
