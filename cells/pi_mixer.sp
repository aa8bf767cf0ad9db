* pi_mixer: 7-bit CML phase interpolator with retimed one-unit-a-step decoder

.subckt pi_mixer_inv a y vdd vss
Npp y a vdd vdd pmos_lvt nfin=3 l=20n $ 3 fins: rise near fall with weaker pmos
Nnn y a vss vss nmos_lvt nfin=2 l=20n $ 2 fins: drives up to eight gates
.ends

.subckt pi_mixer_ckinv a y vdd vss
Npp y a vdd vdd pmos_lvt nfin=12 l=20n $ drives 24 clocked stages
Nnn y a vss vss nmos_lvt nfin=8 l=20n $ drives 24 clocked stages
.ends

.subckt pi_mixer_nand2 a0 a1 y vdd vss
Npp0 y a0 vdd vdd pmos_lvt nfin=2 l=20n $ parallel pull-up
Npp1 y a1 vdd vdd pmos_lvt nfin=2 l=20n $ parallel pull-up
Nnn0 y a0 s0 vss nmos_lvt nfin=2 l=20n $ stack of 2: 2 fins
Nnn1 s0 a1 vss vss nmos_lvt nfin=2 l=20n $ stack of 2: 2 fins
Cw_s0 s0 vss '0.15f*cap_scale*wire_scale'
.ends

.subckt pi_mixer_nand3 a0 a1 a2 y vdd vss
Npp0 y a0 vdd vdd pmos_lvt nfin=2 l=20n $ parallel pull-up
Npp1 y a1 vdd vdd pmos_lvt nfin=2 l=20n $ parallel pull-up
Npp2 y a2 vdd vdd pmos_lvt nfin=2 l=20n $ parallel pull-up
Nnn0 y a0 s0 vss nmos_lvt nfin=3 l=20n $ stack of 3: 3 fins
Nnn1 s0 a1 s1 vss nmos_lvt nfin=3 l=20n $ stack of 3: 3 fins
Nnn2 s1 a2 vss vss nmos_lvt nfin=3 l=20n $ stack of 3: 3 fins
Cw_s0 s0 vss '0.15f*cap_scale*wire_scale'
Cw_s1 s1 vss '0.15f*cap_scale*wire_scale'
.ends

.subckt pi_mixer_nand4 a0 a1 a2 a3 y vdd vss
Npp0 y a0 vdd vdd pmos_lvt nfin=2 l=20n $ parallel pull-up
Npp1 y a1 vdd vdd pmos_lvt nfin=2 l=20n $ parallel pull-up
Npp2 y a2 vdd vdd pmos_lvt nfin=2 l=20n $ parallel pull-up
Npp3 y a3 vdd vdd pmos_lvt nfin=2 l=20n $ parallel pull-up
Nnn0 y a0 s0 vss nmos_lvt nfin=4 l=20n $ stack of 4: 4 fins
Nnn1 s0 a1 s1 vss nmos_lvt nfin=4 l=20n $ stack of 4: 4 fins
Nnn2 s1 a2 s2 vss nmos_lvt nfin=4 l=20n $ stack of 4: 4 fins
Nnn3 s2 a3 vss vss nmos_lvt nfin=4 l=20n $ stack of 4: 4 fins
Cw_s0 s0 vss '0.15f*cap_scale*wire_scale'
Cw_s1 s1 vss '0.15f*cap_scale*wire_scale'
Cw_s2 s2 vss '0.15f*cap_scale*wire_scale'
.ends

.subckt pi_mixer_nor2 a0 a1 y vdd vss
Npp0 s0 a0 vdd vdd pmos_lvt nfin=4 l=20n $ stack of 2: 4 fins for the weak pmos
Npp1 y a1 s0 vdd pmos_lvt nfin=4 l=20n $ stack of 2: 4 fins for the weak pmos
Nnn0 y a0 vss vss nmos_lvt nfin=2 l=20n $ parallel pull-down
Nnn1 y a1 vss vss nmos_lvt nfin=2 l=20n $ parallel pull-down
Cw_s0 s0 vss '0.15f*cap_scale*wire_scale'
.ends

.subckt pi_mixer_nor3 a0 a1 a2 y vdd vss
Npp0 s0 a0 vdd vdd pmos_lvt nfin=6 l=20n $ stack of 3: 6 fins for the weak pmos
Npp1 s1 a1 s0 vdd pmos_lvt nfin=6 l=20n $ stack of 3: 6 fins for the weak pmos
Npp2 y a2 s1 vdd pmos_lvt nfin=6 l=20n $ stack of 3: 6 fins for the weak pmos
Nnn0 y a0 vss vss nmos_lvt nfin=2 l=20n $ parallel pull-down
Nnn1 y a1 vss vss nmos_lvt nfin=2 l=20n $ parallel pull-down
Nnn2 y a2 vss vss nmos_lvt nfin=2 l=20n $ parallel pull-down
Cw_s0 s0 vss '0.15f*cap_scale*wire_scale'
Cw_s1 s1 vss '0.15f*cap_scale*wire_scale'
.ends

.subckt pi_mixer_nor4 a0 a1 a2 a3 y vdd vss
Npp0 s0 a0 vdd vdd pmos_lvt nfin=8 l=20n $ stack of 4: 8 fins for the weak pmos
Npp1 s1 a1 s0 vdd pmos_lvt nfin=8 l=20n $ stack of 4: 8 fins for the weak pmos
Npp2 s2 a2 s1 vdd pmos_lvt nfin=8 l=20n $ stack of 4: 8 fins for the weak pmos
Npp3 y a3 s2 vdd pmos_lvt nfin=8 l=20n $ stack of 4: 8 fins for the weak pmos
Nnn0 y a0 vss vss nmos_lvt nfin=2 l=20n $ parallel pull-down
Nnn1 y a1 vss vss nmos_lvt nfin=2 l=20n $ parallel pull-down
Nnn2 y a2 vss vss nmos_lvt nfin=2 l=20n $ parallel pull-down
Nnn3 y a3 vss vss nmos_lvt nfin=2 l=20n $ parallel pull-down
Cw_s0 s0 vss '0.15f*cap_scale*wire_scale'
Cw_s1 s1 vss '0.15f*cap_scale*wire_scale'
Cw_s2 s2 vss '0.15f*cap_scale*wire_scale'
.ends

.subckt pi_mixer_aoi21 a b c y vdd vss
Nppa t a vdd vdd pmos_lvt nfin=4 l=20n $ two in series with c: 4 fins
Nppb t b vdd vdd pmos_lvt nfin=4 l=20n $ two in series with c: 4 fins
Nppc y c t vdd pmos_lvt nfin=4 l=20n $ two in series: 4 fins
Nnna y a s vss nmos_lvt nfin=3 l=20n $ stack of two
Nnnb s b vss vss nmos_lvt nfin=3 l=20n $ stack of two
Nnnc y c vss vss nmos_lvt nfin=2 l=20n $ single pull-down
Cw_t t vss '0.15f*cap_scale*wire_scale'
Cw_s s vss '0.15f*cap_scale*wire_scale'
.ends

.subckt pi_mixer_aoi22 a b c d y vdd vss
Nppa t a vdd vdd pmos_lvt nfin=4 l=20n $ stack of two
Nppb t b vdd vdd pmos_lvt nfin=4 l=20n $ stack of two
Nppc y c t vdd pmos_lvt nfin=4 l=20n $ stack of two
Nppd y d t vdd pmos_lvt nfin=4 l=20n $ stack of two
Nnna y a s1 vss nmos_lvt nfin=3 l=20n $ stack of two
Nnnb s1 b vss vss nmos_lvt nfin=3 l=20n $ stack of two
Nnnc y c s2 vss nmos_lvt nfin=3 l=20n $ stack of two
Nnnd s2 d vss vss nmos_lvt nfin=3 l=20n $ stack of two
Cw_t t vss '0.15f*cap_scale*wire_scale'
Cw_s1 s1 vss '0.15f*cap_scale*wire_scale'
Cw_s2 s2 vss '0.15f*cap_scale*wire_scale'
.ends

.subckt pi_mixer_dff d ck ckb q qb vdd vss
* master, open while ck is low
Nntm d ckb m1 vss nmos_lvt nfin=2 l=20n $ pass gate
Nptm d ck m1 vdd pmos_lvt nfin=2 l=20n $ pass gate
Npim m2 m1 vdd vdd pmos_lvt nfin=3 l=20n $ storage inverter
Nnim m2 m1 vss vss nmos_lvt nfin=2 l=20n $ storage inverter
Npfm1 fmp m2 vdd vdd pmos_lvt nfin=1 l=20n $ keeper, weak
Npfm2 m1 ckb fmp vdd pmos_lvt nfin=1 l=20n $ keeper, weak
Nnfm2 m1 ck fmn vss nmos_lvt nfin=1 l=20n $ keeper, weak
Nnfm1 fmn m2 vss vss nmos_lvt nfin=1 l=20n $ keeper, weak
* slave, open while ck is high
Nnts m2 ck s1 vss nmos_lvt nfin=2 l=20n $ pass gate
Npts m2 ckb s1 vdd pmos_lvt nfin=2 l=20n $ pass gate
Npis s2 s1 vdd vdd pmos_lvt nfin=3 l=20n $ storage inverter
Nnis s2 s1 vss vss nmos_lvt nfin=2 l=20n $ storage inverter
Npfs1 fsp s2 vdd vdd pmos_lvt nfin=1 l=20n $ keeper, weak
Npfs2 s1 ck fsp vdd pmos_lvt nfin=1 l=20n $ keeper, weak
Nnfs2 s1 ckb fsn vss nmos_lvt nfin=1 l=20n $ keeper, weak
Nnfs1 fsn s2 vss vss nmos_lvt nfin=1 l=20n $ keeper, weak
* outputs
Npoq q s1 vdd vdd pmos_lvt nfin=3 l=20n $ drives the decoder gates
Nnoq q s1 vss vss nmos_lvt nfin=2 l=20n $ drives the decoder gates
Npoqb qb s2 vdd vdd pmos_lvt nfin=3 l=20n $ drives the decoder gates
Nnoqb qb s2 vss vss nmos_lvt nfin=2 l=20n $ drives the decoder gates
Cw_m1 m1 vss '0.15f*cap_scale*wire_scale'
Cw_m2 m2 vss '0.15f*cap_scale*wire_scale'
Cw_s1 s1 vss '0.15f*cap_scale*wire_scale'
Cw_s2 s2 vss '0.15f*cap_scale*wire_scale'
Cw_fmp fmp vss '0.15f*cap_scale*wire_scale'
Cw_fmn fmn vss '0.15f*cap_scale*wire_scale'
Cw_fsp fsp vss '0.15f*cap_scale*wire_scale'
Cw_fsn fsn vss '0.15f*cap_scale*wire_scale'
.ends

.subckt pi_mixer_latch d ck ckb q qb vdd vss
Nnt d ckb l1 vss nmos_lvt nfin=2 l=20n $ pass gate
Npt d ck l1 vdd pmos_lvt nfin=2 l=20n $ pass gate
Npi l2 l1 vdd vdd pmos_lvt nfin=3 l=20n $ storage inverter
Nni l2 l1 vss vss nmos_lvt nfin=2 l=20n $ storage inverter
Npf1 fp l2 vdd vdd pmos_lvt nfin=1 l=20n $ keeper, weak
Npf2 l1 ckb fp vdd pmos_lvt nfin=1 l=20n $ keeper, weak
Nnf2 l1 ck fn vss nmos_lvt nfin=1 l=20n $ keeper, weak
Nnf1 fn l2 vss vss nmos_lvt nfin=1 l=20n $ keeper, weak
Npoq q l2 vdd vdd pmos_lvt nfin=6 l=20n $ fans out to eight unit gates
Nnoq q l2 vss vss nmos_lvt nfin=4 l=20n $ fans out to eight unit gates
Npoqb qb l1 vdd vdd pmos_lvt nfin=6 l=20n $ matched to q
Nnoqb qb l1 vss vss nmos_lvt nfin=4 l=20n $ matched to q
Cw_l1 l1 vss '0.15f*cap_scale*wire_scale'
Cw_l2 l2 vss '0.15f*cap_scale*wire_scale'
Cw_fp fp vss '0.15f*cap_scale*wire_scale'
Cw_fn fn vss '0.15f*cap_scale*wire_scale'
.ends

.subckt pi_mixer_core ckip ckin ckqp ckqn seli0 seli1 seli2 seli3 seli4 seli5 seli6 seli7 seli8
+ seli9 seli10 seli11 seli12 seli13 seli14 seli15 seli16 seli17 seli18 seli19 seli20 seli21 seli22
+ seli23 seli24 seli25 seli26 seli27 seli28 seli29 seli30 seli31 selq0 selq1 selq2 selq3 selq4 selq5
+ selq6 selq7 selq8 selq9 selq10 selq11 selq12 selq13 selq14 selq15 selq16 selq17 selq18 selq19
+ selq20 selq21 selq22 selq23 selq24 selq25 selq26 selq27 selq28 selq29 selq30 selq31 polip polin
+ polqp polqn vbn outp outn vdd vss
* unit current cells
Nu0 u0 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui0 busi seli0 u0 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq0 busq selq0 u0 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu1 u1 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui1 busi seli1 u1 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq1 busq selq1 u1 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu2 u2 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui2 busi seli2 u2 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq2 busq selq2 u2 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu3 u3 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui3 busi seli3 u3 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq3 busq selq3 u3 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu4 u4 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui4 busi seli4 u4 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq4 busq selq4 u4 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu5 u5 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui5 busi seli5 u5 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq5 busq selq5 u5 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu6 u6 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui6 busi seli6 u6 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq6 busq selq6 u6 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu7 u7 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui7 busi seli7 u7 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq7 busq selq7 u7 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu8 u8 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui8 busi seli8 u8 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq8 busq selq8 u8 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu9 u9 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui9 busi seli9 u9 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq9 busq selq9 u9 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu10 u10 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui10 busi seli10 u10 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq10 busq selq10 u10 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu11 u11 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui11 busi seli11 u11 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq11 busq selq11 u11 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu12 u12 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui12 busi seli12 u12 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq12 busq selq12 u12 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu13 u13 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui13 busi seli13 u13 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq13 busq selq13 u13 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu14 u14 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui14 busi seli14 u14 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq14 busq selq14 u14 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu15 u15 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui15 busi seli15 u15 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq15 busq selq15 u15 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu16 u16 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui16 busi seli16 u16 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq16 busq selq16 u16 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu17 u17 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui17 busi seli17 u17 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq17 busq selq17 u17 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu18 u18 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui18 busi seli18 u18 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq18 busq selq18 u18 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu19 u19 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui19 busi seli19 u19 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq19 busq selq19 u19 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu20 u20 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui20 busi seli20 u20 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq20 busq selq20 u20 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu21 u21 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui21 busi seli21 u21 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq21 busq selq21 u21 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu22 u22 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui22 busi seli22 u22 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq22 busq selq22 u22 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu23 u23 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui23 busi seli23 u23 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq23 busq selq23 u23 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu24 u24 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui24 busi seli24 u24 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq24 busq selq24 u24 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu25 u25 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui25 busi seli25 u25 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq25 busq selq25 u25 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu26 u26 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui26 busi seli26 u26 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq26 busq selq26 u26 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu27 u27 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui27 busi seli27 u27 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq27 busq selq27 u27 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu28 u28 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui28 busi seli28 u28 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq28 busq selq28 u28 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu29 u29 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui29 busi seli29 u29 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq29 busq selq29 u29 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu30 u30 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui30 busi seli30 u30 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq30 busq selq30 u30 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nu31 u31 vbn vss vss nmos_lvt nfin=12 l=40n $ 12 fins at the 2.5 uA/fin of the bias_gen reference: about 30 uA
Nui31 busi seli31 u31 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit
Nuq31 busq selq31 u31 vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 mV drop at one unit

* polarity switches, flipped only while their pair carries no unit
Npip tip polip busi vss nmos_slvt nfin=128 l=20n $ 128 fins: 40 mV drop at the full tail
Npin tin polin busi vss nmos_slvt nfin=128 l=20n $ 128 fins: 40 mV drop at the full tail
Npqp tqp polqp busq vss nmos_slvt nfin=128 l=20n $ 128 fins: 40 mV drop at the full tail
Npqn tqn polqn busq vss nmos_slvt nfin=128 l=20n $ 128 fins: 40 mV drop at the full tail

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
Nip1 outn gip tip vss nmos_slvt nfin=96 l=20n $ 96 fins: tail node near 0.23 V at 1 mA
Nip2 outp gin tip vss nmos_slvt nfin=96 l=20n $ 96 fins: tail node near 0.23 V at 1 mA
Nin1 outp gip tin vss nmos_slvt nfin=96 l=20n $ 96 fins: tail node near 0.23 V at 1 mA
Nin2 outn gin tin vss nmos_slvt nfin=96 l=20n $ 96 fins: tail node near 0.23 V at 1 mA
Nqp1 outn gqp tqp vss nmos_slvt nfin=96 l=20n $ 96 fins: tail node near 0.23 V at 1 mA
Nqp2 outp gqn tqp vss nmos_slvt nfin=96 l=20n $ 96 fins: tail node near 0.23 V at 1 mA
Nqn1 outp gqp tqn vss nmos_slvt nfin=96 l=20n $ 96 fins: tail node near 0.23 V at 1 mA
Nqn2 outn gqn tqn vss nmos_slvt nfin=96 l=20n $ 96 fins: tail node near 0.23 V at 1 mA

* loads
Rlp vdd outp '500*res_scale' $ 1 mA tail: common mode near 0.47 V
Rln vdd outn '500*res_scale' $ 1 mA tail: common mode near 0.47 V
Clp outp vss '30f*cap_scale' $ slows the output edges for a linear blend
Cln outn vss '30f*cap_scale' $ slows the output edges for a linear blend
Cw_u0 u0 vss '0.15f*cap_scale*wire_scale'
Cw_u1 u1 vss '0.15f*cap_scale*wire_scale'
Cw_u2 u2 vss '0.15f*cap_scale*wire_scale'
Cw_u3 u3 vss '0.15f*cap_scale*wire_scale'
Cw_u4 u4 vss '0.15f*cap_scale*wire_scale'
Cw_u5 u5 vss '0.15f*cap_scale*wire_scale'
Cw_u6 u6 vss '0.15f*cap_scale*wire_scale'
Cw_u7 u7 vss '0.15f*cap_scale*wire_scale'
Cw_u8 u8 vss '0.15f*cap_scale*wire_scale'
Cw_u9 u9 vss '0.15f*cap_scale*wire_scale'
Cw_u10 u10 vss '0.15f*cap_scale*wire_scale'
Cw_u11 u11 vss '0.15f*cap_scale*wire_scale'
Cw_u12 u12 vss '0.15f*cap_scale*wire_scale'
Cw_u13 u13 vss '0.15f*cap_scale*wire_scale'
Cw_u14 u14 vss '0.15f*cap_scale*wire_scale'
Cw_u15 u15 vss '0.15f*cap_scale*wire_scale'
Cw_u16 u16 vss '0.15f*cap_scale*wire_scale'
Cw_u17 u17 vss '0.15f*cap_scale*wire_scale'
Cw_u18 u18 vss '0.15f*cap_scale*wire_scale'
Cw_u19 u19 vss '0.15f*cap_scale*wire_scale'
Cw_u20 u20 vss '0.15f*cap_scale*wire_scale'
Cw_u21 u21 vss '0.15f*cap_scale*wire_scale'
Cw_u22 u22 vss '0.15f*cap_scale*wire_scale'
Cw_u23 u23 vss '0.15f*cap_scale*wire_scale'
Cw_u24 u24 vss '0.15f*cap_scale*wire_scale'
Cw_u25 u25 vss '0.15f*cap_scale*wire_scale'
Cw_u26 u26 vss '0.15f*cap_scale*wire_scale'
Cw_u27 u27 vss '0.15f*cap_scale*wire_scale'
Cw_u28 u28 vss '0.15f*cap_scale*wire_scale'
Cw_u29 u29 vss '0.15f*cap_scale*wire_scale'
Cw_u30 u30 vss '0.15f*cap_scale*wire_scale'
Cw_u31 u31 vss '0.15f*cap_scale*wire_scale'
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
.ends

.subckt pi_mixer ckip ckin ckqp ckqn c0 c1 c2 c3 c4 c5 c6 ckr vbn outp outn vdd vss

* retiming clock
Xckb ckr ckb vdd vss pi_mixer_ckinv
Xckd ckb ckd vdd vss pi_mixer_ckinv

* code retiming
Xff0 c0 ckd ckb q0 qb0 vdd vss pi_mixer_dff
Xff1 c1 ckd ckb q1 qb1 vdd vss pi_mixer_dff
Xff2 c2 ckd ckb q2 qb2 vdd vss pi_mixer_dff
Xff3 c3 ckd ckb q3 qb3 vdd vss pi_mixer_dff
Xff4 c4 ckd ckb q4 qb4 vdd vss pi_mixer_dff
Xff5 c5 ckd ckb q5 qb5 vdd vss pi_mixer_dff
Xff6 c6 ckd ckb q6 qb6 vdd vss pi_mixer_dff

* fold the code: m = k in even quadrants, 31 - k in odd ones
Xm0 q0 q5 qb0 qb5 m0 vdd vss pi_mixer_aoi22
Xmb0 q0 qb5 qb0 q5 mb0 vdd vss pi_mixer_aoi22
Xm1 q1 q5 qb1 qb5 m1 vdd vss pi_mixer_aoi22
Xmb1 q1 qb5 qb1 q5 mb1 vdd vss pi_mixer_aoi22
Xm2 q2 q5 qb2 qb5 m2 vdd vss pi_mixer_aoi22
Xmb2 q2 qb5 qb2 q5 mb2 vdd vss pi_mixer_aoi22
Xm3 q3 q5 qb3 qb5 m3 vdd vss pi_mixer_aoi22
Xmb3 q3 qb5 qb3 q5 mb3 vdd vss pi_mixer_aoi22
Xm4 q4 q5 qb4 qb5 m4 vdd vss pi_mixer_aoi22
Xmb4 q4 qb5 qb4 q5 mb4 vdd vss pi_mixer_aoi22

* row decode on m[4:3]
Xrg0 mb4 mb3 rg0 vdd vss pi_mixer_nand2
Xrg2 mb4 mb3 rg2 vdd vss pi_mixer_nor2
Xre0 m4 m3 re0 vdd vss pi_mixer_nor2
Xre1 m4 mb3 re1 vdd vss pi_mixer_nor2
Xre2 mb4 m3 re2 vdd vss pi_mixer_nor2
Xre3 mb4 mb3 re3 vdd vss pi_mixer_nor2

* column decode, cx_c = (m[2:0] + c5) > c
Xcx0 qb5 mb2 mb1 mb0 cx0 vdd vss pi_mixer_nand4
Xcx1a q5 m0 cx1a vdd vss pi_mixer_nand2
Xcx1 mb2 mb1 cx1a cx1 vdd vss pi_mixer_nand3
Xcx2a mb0 qb5 cx2a vdd vss pi_mixer_nand2
Xcx2b m1 cx2a cx2b vdd vss pi_mixer_nand2
Xcx2 mb2 cx2b cx2 vdd vss pi_mixer_nand2
Xcx3a q5 m1 m0 cx3a vdd vss pi_mixer_nand3
Xcx3 mb2 cx3a cx3 vdd vss pi_mixer_nand2
Xcx4a m1 m0 q5 cx4a vdd vss pi_mixer_nor3
Xcx4 mb2 cx4a cx4 vdd vss pi_mixer_nor2
Xcx5a m0 q5 m1 cx5a vdd vss pi_mixer_aoi21
Xcx5 mb2 cx5a cx5 vdd vss pi_mixer_nor2
Xcx6a m0 q5 cx6a vdd vss pi_mixer_nor2
Xcx6 mb2 mb1 cx6a cx6 vdd vss pi_mixer_nor3
Xcx7 qb5 mb2 mb1 mb0 cx7 vdd vss pi_mixer_nor4

* wanted pair polarity, negative while high
Xpoli q6 q5 qb6 qb5 polin vdd vss pi_mixer_aoi22
Xpolib q6 qb5 qb6 q5 polinb vdd vss pi_mixer_aoi22

* A pair's last two units are held off it while its polarity flop disagrees with the code.
* The flop loads only while the pair is empty (or carries three units or more, which
* recovers from power-up), so a polarity never flips under current.
Xmisi polin pic polinb picb misi vdd vss pi_mixer_aoi22
Xmisq q6 pqc qb6 pqcb misq vdd vss pi_mixer_aoi22
Xt0b re0 cx0 rg0 t0b vdd vss pi_mixer_aoi21
Xt0 t0b misq t0 vdd vss pi_mixer_nor2
Xt1b re0 cx1 rg0 t1b vdd vss pi_mixer_aoi21
Xt1 t1b misq t1 vdd vss pi_mixer_nor2

* polarity flops, loaded on the rising edge half a cycle before units move
Xldib selq31 seli29 loadib vdd vss pi_mixer_nor2
Xldi loadib loadi vdd vss pi_mixer_inv
Xdib loadi polin loadib pic dib vdd vss pi_mixer_aoi22
Xdi dib di vdd vss pi_mixer_inv
Xffpi di ckd ckb pic picb vdd vss pi_mixer_dff
Xldqb seli0 selq2 loadqb vdd vss pi_mixer_nor2
Xldq loadqb loadq vdd vss pi_mixer_inv
Xdqb loadq q6 loadqb pqc dqb vdd vss pi_mixer_aoi22
Xdq dqb dq vdd vss pi_mixer_inv
Xffpq dq ckd ckb pqc pqcb vdd vss pi_mixer_dff
Xbpin picb gpin vdd vss pi_mixer_ckinv
Xbpip pic gpip vdd vss pi_mixer_ckinv
Xbpqn pqcb gpqn vdd vss pi_mixer_ckinv
Xbpqp pqc gpqp vdd vss pi_mixer_ckinv

* second rank, opened half a cycle after the code flops so the decode has settled
Xl_rg0 rg0 ckd ckb lrg0 lrg0b vdd vss pi_mixer_latch
Xl_rg2 rg2 ckd ckb lrg2 lrg2b vdd vss pi_mixer_latch
Xl_re0 re0 ckd ckb lre0 lre0b vdd vss pi_mixer_latch
Xl_re1 re1 ckd ckb lre1 lre1b vdd vss pi_mixer_latch
Xl_re2 re2 ckd ckb lre2 lre2b vdd vss pi_mixer_latch
Xl_re3 re3 ckd ckb lre3 lre3b vdd vss pi_mixer_latch
Xl_cx0 cx0 ckd ckb lcx0 lcx0b vdd vss pi_mixer_latch
Xl_cx1 cx1 ckd ckb lcx1 lcx1b vdd vss pi_mixer_latch
Xl_cx2 cx2 ckd ckb lcx2 lcx2b vdd vss pi_mixer_latch
Xl_cx3 cx3 ckd ckb lcx3 lcx3b vdd vss pi_mixer_latch
Xl_cx4 cx4 ckd ckb lcx4 lcx4b vdd vss pi_mixer_latch
Xl_cx5 cx5 ckd ckb lcx5 lcx5b vdd vss pi_mixer_latch
Xl_cx6 cx6 ckd ckb lcx6 lcx6b vdd vss pi_mixer_latch
Xl_cx7 cx7 ckd ckb lcx7 lcx7b vdd vss pi_mixer_latch
Xl_rg1 m4 ckd ckb lrg1 lrg1b vdd vss pi_mixer_latch
Xl_misi misi ckd ckb lmisi lmisib vdd vss pi_mixer_latch
Xl_t0 t0 ckd ckb selq0 seli0 vdd vss pi_mixer_latch
Xl_t1 t1 ckd ckb selq1 seli1 vdd vss pi_mixer_latch

* unit select: unit j = 8r + c goes to the Q pair when rg_r | (re_r & cx_c)
Xsel2 lre0 lcx2 lrg0 seli2 vdd vss pi_mixer_aoi21
Xselq2 seli2 selq2 vdd vss pi_mixer_inv
Xsel3 lre0 lcx3 lrg0 seli3 vdd vss pi_mixer_aoi21
Xselq3 seli3 selq3 vdd vss pi_mixer_inv
Xsel4 lre0 lcx4 lrg0 seli4 vdd vss pi_mixer_aoi21
Xselq4 seli4 selq4 vdd vss pi_mixer_inv
Xsel5 lre0 lcx5 lrg0 seli5 vdd vss pi_mixer_aoi21
Xselq5 seli5 selq5 vdd vss pi_mixer_inv
Xsel6 lre0 lcx6 lrg0 seli6 vdd vss pi_mixer_aoi21
Xselq6 seli6 selq6 vdd vss pi_mixer_inv
Xsel7 lre0 lcx7 lrg0 seli7 vdd vss pi_mixer_aoi21
Xselq7 seli7 selq7 vdd vss pi_mixer_inv
Xsel8 lre1 lcx0 lrg1 seli8 vdd vss pi_mixer_aoi21
Xselq8 seli8 selq8 vdd vss pi_mixer_inv
Xsel9 lre1 lcx1 lrg1 seli9 vdd vss pi_mixer_aoi21
Xselq9 seli9 selq9 vdd vss pi_mixer_inv
Xsel10 lre1 lcx2 lrg1 seli10 vdd vss pi_mixer_aoi21
Xselq10 seli10 selq10 vdd vss pi_mixer_inv
Xsel11 lre1 lcx3 lrg1 seli11 vdd vss pi_mixer_aoi21
Xselq11 seli11 selq11 vdd vss pi_mixer_inv
Xsel12 lre1 lcx4 lrg1 seli12 vdd vss pi_mixer_aoi21
Xselq12 seli12 selq12 vdd vss pi_mixer_inv
Xsel13 lre1 lcx5 lrg1 seli13 vdd vss pi_mixer_aoi21
Xselq13 seli13 selq13 vdd vss pi_mixer_inv
Xsel14 lre1 lcx6 lrg1 seli14 vdd vss pi_mixer_aoi21
Xselq14 seli14 selq14 vdd vss pi_mixer_inv
Xsel15 lre1 lcx7 lrg1 seli15 vdd vss pi_mixer_aoi21
Xselq15 seli15 selq15 vdd vss pi_mixer_inv
Xsel16 lre2 lcx0 lrg2 seli16 vdd vss pi_mixer_aoi21
Xselq16 seli16 selq16 vdd vss pi_mixer_inv
Xsel17 lre2 lcx1 lrg2 seli17 vdd vss pi_mixer_aoi21
Xselq17 seli17 selq17 vdd vss pi_mixer_inv
Xsel18 lre2 lcx2 lrg2 seli18 vdd vss pi_mixer_aoi21
Xselq18 seli18 selq18 vdd vss pi_mixer_inv
Xsel19 lre2 lcx3 lrg2 seli19 vdd vss pi_mixer_aoi21
Xselq19 seli19 selq19 vdd vss pi_mixer_inv
Xsel20 lre2 lcx4 lrg2 seli20 vdd vss pi_mixer_aoi21
Xselq20 seli20 selq20 vdd vss pi_mixer_inv
Xsel21 lre2 lcx5 lrg2 seli21 vdd vss pi_mixer_aoi21
Xselq21 seli21 selq21 vdd vss pi_mixer_inv
Xsel22 lre2 lcx6 lrg2 seli22 vdd vss pi_mixer_aoi21
Xselq22 seli22 selq22 vdd vss pi_mixer_inv
Xsel23 lre2 lcx7 lrg2 seli23 vdd vss pi_mixer_aoi21
Xselq23 seli23 selq23 vdd vss pi_mixer_inv
Xsel24 lre3 lcx0 vss seli24 vdd vss pi_mixer_aoi21
Xselq24 seli24 selq24 vdd vss pi_mixer_inv
Xsel25 lre3 lcx1 vss seli25 vdd vss pi_mixer_aoi21
Xselq25 seli25 selq25 vdd vss pi_mixer_inv
Xsel26 lre3 lcx2 vss seli26 vdd vss pi_mixer_aoi21
Xselq26 seli26 selq26 vdd vss pi_mixer_inv
Xsel27 lre3 lcx3 vss seli27 vdd vss pi_mixer_aoi21
Xselq27 seli27 selq27 vdd vss pi_mixer_inv
Xsel28 lre3 lcx4 vss seli28 vdd vss pi_mixer_aoi21
Xselq28 seli28 selq28 vdd vss pi_mixer_inv
Xsel29 lre3 lcx5 vss seli29 vdd vss pi_mixer_aoi21
Xselq29 seli29 selq29 vdd vss pi_mixer_inv
Xsel30 lre3 lcx6 lmisi seli30 vdd vss pi_mixer_aoi21
Xselq30 seli30 selq30 vdd vss pi_mixer_inv
Xsel31 lre3 lcx7 lmisi seli31 vdd vss pi_mixer_aoi21
Xselq31 seli31 selq31 vdd vss pi_mixer_inv

Xcore ckip ckin ckqp ckqn seli0 seli1 seli2 seli3 seli4 seli5 seli6 seli7 seli8 seli9 seli10 seli11
+ seli12 seli13 seli14 seli15 seli16 seli17 seli18 seli19 seli20 seli21 seli22 seli23 seli24 seli25
+ seli26 seli27 seli28 seli29 seli30 seli31 selq0 selq1 selq2 selq3 selq4 selq5 selq6 selq7 selq8
+ selq9 selq10 selq11 selq12 selq13 selq14 selq15 selq16 selq17 selq18 selq19 selq20 selq21 selq22
+ selq23 selq24 selq25 selq26 selq27 selq28 selq29 selq30 selq31 gpip gpin gpqp gpqn vbn outp outn
+ vdd vss pi_mixer_core

* wire loads
Cw_ckb ckb vss '0.15f*cap_scale*wire_scale'
Cw_ckd ckd vss '0.15f*cap_scale*wire_scale'
Cw_q0 q0 vss '0.15f*cap_scale*wire_scale'
Cw_qb0 qb0 vss '0.15f*cap_scale*wire_scale'
Cw_q1 q1 vss '0.15f*cap_scale*wire_scale'
Cw_qb1 qb1 vss '0.15f*cap_scale*wire_scale'
Cw_q2 q2 vss '0.15f*cap_scale*wire_scale'
Cw_qb2 qb2 vss '0.15f*cap_scale*wire_scale'
Cw_q3 q3 vss '0.15f*cap_scale*wire_scale'
Cw_qb3 qb3 vss '0.15f*cap_scale*wire_scale'
Cw_q4 q4 vss '0.15f*cap_scale*wire_scale'
Cw_qb4 qb4 vss '0.15f*cap_scale*wire_scale'
Cw_q5 q5 vss '0.15f*cap_scale*wire_scale'
Cw_qb5 qb5 vss '0.15f*cap_scale*wire_scale'
Cw_q6 q6 vss '0.15f*cap_scale*wire_scale'
Cw_qb6 qb6 vss '0.15f*cap_scale*wire_scale'
Cw_m0 m0 vss '0.15f*cap_scale*wire_scale'
Cw_mb0 mb0 vss '0.15f*cap_scale*wire_scale'
Cw_m1 m1 vss '0.15f*cap_scale*wire_scale'
Cw_mb1 mb1 vss '0.15f*cap_scale*wire_scale'
Cw_m2 m2 vss '0.15f*cap_scale*wire_scale'
Cw_mb2 mb2 vss '0.15f*cap_scale*wire_scale'
Cw_m3 m3 vss '0.15f*cap_scale*wire_scale'
Cw_mb3 mb3 vss '0.15f*cap_scale*wire_scale'
Cw_m4 m4 vss '0.15f*cap_scale*wire_scale'
Cw_mb4 mb4 vss '0.15f*cap_scale*wire_scale'
Cw_rg0 rg0 vss '0.15f*cap_scale*wire_scale'
Cw_rg2 rg2 vss '0.15f*cap_scale*wire_scale'
Cw_re0 re0 vss '0.15f*cap_scale*wire_scale'
Cw_re1 re1 vss '0.15f*cap_scale*wire_scale'
Cw_re2 re2 vss '0.15f*cap_scale*wire_scale'
Cw_re3 re3 vss '0.15f*cap_scale*wire_scale'
Cw_cx1a cx1a vss '0.15f*cap_scale*wire_scale'
Cw_cx2a cx2a vss '0.15f*cap_scale*wire_scale'
Cw_cx2b cx2b vss '0.15f*cap_scale*wire_scale'
Cw_cx3a cx3a vss '0.15f*cap_scale*wire_scale'
Cw_cx4a cx4a vss '0.15f*cap_scale*wire_scale'
Cw_cx5a cx5a vss '0.15f*cap_scale*wire_scale'
Cw_cx6a cx6a vss '0.15f*cap_scale*wire_scale'
Cw_cx0 cx0 vss '0.15f*cap_scale*wire_scale'
Cw_cx1 cx1 vss '0.15f*cap_scale*wire_scale'
Cw_cx2 cx2 vss '0.15f*cap_scale*wire_scale'
Cw_cx3 cx3 vss '0.15f*cap_scale*wire_scale'
Cw_cx4 cx4 vss '0.15f*cap_scale*wire_scale'
Cw_cx5 cx5 vss '0.15f*cap_scale*wire_scale'
Cw_cx6 cx6 vss '0.15f*cap_scale*wire_scale'
Cw_cx7 cx7 vss '0.15f*cap_scale*wire_scale'
Cw_polin polin vss '0.15f*cap_scale*wire_scale'
Cw_polinb polinb vss '0.15f*cap_scale*wire_scale'
Cw_misi misi vss '0.15f*cap_scale*wire_scale'
Cw_misq misq vss '0.15f*cap_scale*wire_scale'
Cw_t0b t0b vss '0.15f*cap_scale*wire_scale'
Cw_t0 t0 vss '0.15f*cap_scale*wire_scale'
Cw_t1b t1b vss '0.15f*cap_scale*wire_scale'
Cw_t1 t1 vss '0.15f*cap_scale*wire_scale'
Cw_loadib loadib vss '0.15f*cap_scale*wire_scale'
Cw_loadi loadi vss '0.15f*cap_scale*wire_scale'
Cw_dib dib vss '0.15f*cap_scale*wire_scale'
Cw_di di vss '0.15f*cap_scale*wire_scale'
Cw_pic pic vss '0.15f*cap_scale*wire_scale'
Cw_picb picb vss '0.15f*cap_scale*wire_scale'
Cw_loadqb loadqb vss '0.15f*cap_scale*wire_scale'
Cw_loadq loadq vss '0.15f*cap_scale*wire_scale'
Cw_dqb dqb vss '0.15f*cap_scale*wire_scale'
Cw_dq dq vss '0.15f*cap_scale*wire_scale'
Cw_pqc pqc vss '0.15f*cap_scale*wire_scale'
Cw_pqcb pqcb vss '0.15f*cap_scale*wire_scale'
Cw_gpin gpin vss '0.15f*cap_scale*wire_scale'
Cw_gpip gpip vss '0.15f*cap_scale*wire_scale'
Cw_gpqn gpqn vss '0.15f*cap_scale*wire_scale'
Cw_gpqp gpqp vss '0.15f*cap_scale*wire_scale'
Cw_lrg0 lrg0 vss '0.15f*cap_scale*wire_scale'
Cw_lrg0b lrg0b vss '0.15f*cap_scale*wire_scale'
Cw_lrg2 lrg2 vss '0.15f*cap_scale*wire_scale'
Cw_lrg2b lrg2b vss '0.15f*cap_scale*wire_scale'
Cw_lre0 lre0 vss '0.15f*cap_scale*wire_scale'
Cw_lre0b lre0b vss '0.15f*cap_scale*wire_scale'
Cw_lre1 lre1 vss '0.15f*cap_scale*wire_scale'
Cw_lre1b lre1b vss '0.15f*cap_scale*wire_scale'
Cw_lre2 lre2 vss '0.15f*cap_scale*wire_scale'
Cw_lre2b lre2b vss '0.15f*cap_scale*wire_scale'
Cw_lre3 lre3 vss '0.15f*cap_scale*wire_scale'
Cw_lre3b lre3b vss '0.15f*cap_scale*wire_scale'
Cw_lcx0 lcx0 vss '0.15f*cap_scale*wire_scale'
Cw_lcx0b lcx0b vss '0.15f*cap_scale*wire_scale'
Cw_lcx1 lcx1 vss '0.15f*cap_scale*wire_scale'
Cw_lcx1b lcx1b vss '0.15f*cap_scale*wire_scale'
Cw_lcx2 lcx2 vss '0.15f*cap_scale*wire_scale'
Cw_lcx2b lcx2b vss '0.15f*cap_scale*wire_scale'
Cw_lcx3 lcx3 vss '0.15f*cap_scale*wire_scale'
Cw_lcx3b lcx3b vss '0.15f*cap_scale*wire_scale'
Cw_lcx4 lcx4 vss '0.15f*cap_scale*wire_scale'
Cw_lcx4b lcx4b vss '0.15f*cap_scale*wire_scale'
Cw_lcx5 lcx5 vss '0.15f*cap_scale*wire_scale'
Cw_lcx5b lcx5b vss '0.15f*cap_scale*wire_scale'
Cw_lcx6 lcx6 vss '0.15f*cap_scale*wire_scale'
Cw_lcx6b lcx6b vss '0.15f*cap_scale*wire_scale'
Cw_lcx7 lcx7 vss '0.15f*cap_scale*wire_scale'
Cw_lcx7b lcx7b vss '0.15f*cap_scale*wire_scale'
Cw_lrg1 lrg1 vss '0.15f*cap_scale*wire_scale'
Cw_lrg1b lrg1b vss '0.15f*cap_scale*wire_scale'
Cw_lmisi lmisi vss '0.15f*cap_scale*wire_scale'
Cw_lmisib lmisib vss '0.15f*cap_scale*wire_scale'
Cw_seli0 seli0 vss '0.15f*cap_scale*wire_scale'
Cw_selq0 selq0 vss '0.15f*cap_scale*wire_scale'
Cw_seli1 seli1 vss '0.15f*cap_scale*wire_scale'
Cw_selq1 selq1 vss '0.15f*cap_scale*wire_scale'
Cw_seli2 seli2 vss '0.15f*cap_scale*wire_scale'
Cw_selq2 selq2 vss '0.15f*cap_scale*wire_scale'
Cw_seli3 seli3 vss '0.15f*cap_scale*wire_scale'
Cw_selq3 selq3 vss '0.15f*cap_scale*wire_scale'
Cw_seli4 seli4 vss '0.15f*cap_scale*wire_scale'
Cw_selq4 selq4 vss '0.15f*cap_scale*wire_scale'
Cw_seli5 seli5 vss '0.15f*cap_scale*wire_scale'
Cw_selq5 selq5 vss '0.15f*cap_scale*wire_scale'
Cw_seli6 seli6 vss '0.15f*cap_scale*wire_scale'
Cw_selq6 selq6 vss '0.15f*cap_scale*wire_scale'
Cw_seli7 seli7 vss '0.15f*cap_scale*wire_scale'
Cw_selq7 selq7 vss '0.15f*cap_scale*wire_scale'
Cw_seli8 seli8 vss '0.15f*cap_scale*wire_scale'
Cw_selq8 selq8 vss '0.15f*cap_scale*wire_scale'
Cw_seli9 seli9 vss '0.15f*cap_scale*wire_scale'
Cw_selq9 selq9 vss '0.15f*cap_scale*wire_scale'
Cw_seli10 seli10 vss '0.15f*cap_scale*wire_scale'
Cw_selq10 selq10 vss '0.15f*cap_scale*wire_scale'
Cw_seli11 seli11 vss '0.15f*cap_scale*wire_scale'
Cw_selq11 selq11 vss '0.15f*cap_scale*wire_scale'
Cw_seli12 seli12 vss '0.15f*cap_scale*wire_scale'
Cw_selq12 selq12 vss '0.15f*cap_scale*wire_scale'
Cw_seli13 seli13 vss '0.15f*cap_scale*wire_scale'
Cw_selq13 selq13 vss '0.15f*cap_scale*wire_scale'
Cw_seli14 seli14 vss '0.15f*cap_scale*wire_scale'
Cw_selq14 selq14 vss '0.15f*cap_scale*wire_scale'
Cw_seli15 seli15 vss '0.15f*cap_scale*wire_scale'
Cw_selq15 selq15 vss '0.15f*cap_scale*wire_scale'
Cw_seli16 seli16 vss '0.15f*cap_scale*wire_scale'
Cw_selq16 selq16 vss '0.15f*cap_scale*wire_scale'
Cw_seli17 seli17 vss '0.15f*cap_scale*wire_scale'
Cw_selq17 selq17 vss '0.15f*cap_scale*wire_scale'
Cw_seli18 seli18 vss '0.15f*cap_scale*wire_scale'
Cw_selq18 selq18 vss '0.15f*cap_scale*wire_scale'
Cw_seli19 seli19 vss '0.15f*cap_scale*wire_scale'
Cw_selq19 selq19 vss '0.15f*cap_scale*wire_scale'
Cw_seli20 seli20 vss '0.15f*cap_scale*wire_scale'
Cw_selq20 selq20 vss '0.15f*cap_scale*wire_scale'
Cw_seli21 seli21 vss '0.15f*cap_scale*wire_scale'
Cw_selq21 selq21 vss '0.15f*cap_scale*wire_scale'
Cw_seli22 seli22 vss '0.15f*cap_scale*wire_scale'
Cw_selq22 selq22 vss '0.15f*cap_scale*wire_scale'
Cw_seli23 seli23 vss '0.15f*cap_scale*wire_scale'
Cw_selq23 selq23 vss '0.15f*cap_scale*wire_scale'
Cw_seli24 seli24 vss '0.15f*cap_scale*wire_scale'
Cw_selq24 selq24 vss '0.15f*cap_scale*wire_scale'
Cw_seli25 seli25 vss '0.15f*cap_scale*wire_scale'
Cw_selq25 selq25 vss '0.15f*cap_scale*wire_scale'
Cw_seli26 seli26 vss '0.15f*cap_scale*wire_scale'
Cw_selq26 selq26 vss '0.15f*cap_scale*wire_scale'
Cw_seli27 seli27 vss '0.15f*cap_scale*wire_scale'
Cw_selq27 selq27 vss '0.15f*cap_scale*wire_scale'
Cw_seli28 seli28 vss '0.15f*cap_scale*wire_scale'
Cw_selq28 selq28 vss '0.15f*cap_scale*wire_scale'
Cw_seli29 seli29 vss '0.15f*cap_scale*wire_scale'
Cw_selq29 selq29 vss '0.15f*cap_scale*wire_scale'
Cw_seli30 seli30 vss '0.15f*cap_scale*wire_scale'
Cw_selq30 selq30 vss '0.15f*cap_scale*wire_scale'
Cw_seli31 seli31 vss '0.15f*cap_scale*wire_scale'
Cw_selq31 selq31 vss '0.15f*cap_scale*wire_scale'
Cw_outp outp vss '0.15f*cap_scale*wire_scale'
Cw_outn outn vss '0.15f*cap_scale*wire_scale'
.ends
