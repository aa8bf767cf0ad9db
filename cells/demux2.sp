* demux2: 1:2 demux of the four ways' d and e, retimed to clk2g

* static transmission-gate flop, rising edge
.subckt demux2_dff d ck q vdd vss
Nckn_p ckn ck vdd vdd pmos_lvt nfin=1 l=20n    $ local clock inverse, minimum
Nckn_n ckn ck vss vss nmos_lvt nfin=1 l=20n    $ local clock inverse, minimum

* master, open while ck is low
Nmt_n d ckn m1 vss nmos_lvt nfin=1 l=20n       $ input gate, minimum
Nmt_p d ck m1 vdd pmos_lvt nfin=1 l=20n        $ input gate, minimum
Nmi_p m2 m1 vdd vdd pmos_lvt nfin=1 l=20n      $ minimum
Nmi_n m2 m1 vss vss nmos_lvt nfin=1 l=20n      $ minimum
Nmf_pa mfp m2 vdd vdd pmos_lvt nfin=1 l=20n    $ clocked keeper, minimum
Nmf_pb m1 ckn mfp vdd pmos_lvt nfin=1 l=20n    $ keeper on while ck is high
Nmf_nb m1 ck mfn vss nmos_lvt nfin=1 l=20n     $ keeper on while ck is high
Nmf_na mfn m2 vss vss nmos_lvt nfin=1 l=20n    $ clocked keeper, minimum

* slave, open while ck is high
Nst_n m2 ck s1 vss nmos_lvt nfin=1 l=20n       $ minimum
Nst_p m2 ckn s1 vdd pmos_lvt nfin=1 l=20n      $ minimum
Nsi_p s2 s1 vdd vdd pmos_lvt nfin=1 l=20n      $ keeper loop inverter, minimum
Nsi_n s2 s1 vss vss nmos_lvt nfin=1 l=20n      $ keeper loop inverter, minimum
Nsf_pa sfp s2 vdd vdd pmos_lvt nfin=1 l=20n    $ clocked keeper, minimum
Nsf_pb s1 ck sfp vdd pmos_lvt nfin=1 l=20n     $ keeper on while ck is low
Nsf_nb s1 ckn sfn vss nmos_lvt nfin=1 l=20n    $ keeper on while ck is low
Nsf_na sfn s2 vss vss nmos_lvt nfin=1 l=20n    $ clocked keeper, minimum

* output driver kept off the keeper loop
Nq_p q s1 vdd vdd pmos_lvt nfin=2 l=20n        $ a few fF of logic input plus wire
Nq_n q s1 vss vss nmos_lvt nfin=2 l=20n        $ a few fF of logic input plus wire

Cw_ckn ckn vss '0.15f*cap_scale*wire_scale'
Cw_m1 m1 vss '0.15f*cap_scale*wire_scale'
Cw_m2 m2 vss '0.15f*cap_scale*wire_scale'
Cw_mfp mfp vss '0.15f*cap_scale*wire_scale'
Cw_mfn mfn vss '0.15f*cap_scale*wire_scale'
Cw_s1 s1 vss '0.15f*cap_scale*wire_scale'
Cw_s2 s2 vss '0.15f*cap_scale*wire_scale'
Cw_sfp sfp vss '0.15f*cap_scale*wire_scale'
Cw_sfn sfn vss '0.15f*cap_scale*wire_scale'
.ends demux2_dff

.subckt demux2 d0 d1 d2 d3 e0 e1 e2 e3 ck0 ck90 ck180 ck270 od0 od1 od2 od3 od4 od5 od6 od7 oe0 oe1 oe2 oe3 oe4 oe5 oe6 oe7 clk2g vdd vss

* divide by 2 on ck270, then one retimed copy per way
* Each way's bank clock c_n is c0 retimed by the phase that opens way n+3, so it samples d_n near mid-bit.
* Every retiming flop takes its input at least two phase steps old, because a slow flop at ss misses a 62.5 ps step.
Xdiv c0n ck270 c0 vdd vss demux2_dff
Ndv_p c0n c0 vdd vdd pmos_lvt nfin=1 l=20n     $ toggle feedback, minimum
Ndv_n c0n c0 vss vss nmos_lvt nfin=1 l=20n     $ toggle feedback, minimum
Xc2 c0 ck90 c2 vdd vss demux2_dff
Xc3 c0 ck180 c3 vdd vss demux2_dff
Xc1 c2b ck0 c1 vdd vss demux2_dff

* bank clocks for the later group
Nb0_p c0b c0 vdd vdd pmos_lvt nfin=1 l=20n    $ two flop clocks
Nb0_n c0b c0 vss vss nmos_lvt nfin=1 l=20n    $ two flop clocks
Nb1_p c1b c1 vdd vdd pmos_lvt nfin=1 l=20n    $ two flop clocks
Nb1_n c1b c1 vss vss nmos_lvt nfin=1 l=20n    $ two flop clocks
Nb2_p c2b c2 vdd vdd pmos_lvt nfin=3 l=20n    $ also clocks the eight hold flops
Nb2_n c2b c2 vss vss nmos_lvt nfin=3 l=20n    $ also clocks the eight hold flops
Nb3_p c3b c3 vdd vdd pmos_lvt nfin=1 l=20n    $ two flop clocks
Nb3_n c3b c3 vss vss nmos_lvt nfin=1 l=20n    $ two flop clocks

* bank a, earlier group, on c_n rising
Xad0 d0 c0 ad0 vdd vss demux2_dff
Xae0 e0 c0 ae0 vdd vss demux2_dff
Xad1 d1 c1 ad1 vdd vss demux2_dff
Xae1 e1 c1 ae1 vdd vss demux2_dff
Xad2 d2 c2 ad2 vdd vss demux2_dff
Xae2 e2 c2 ae2 vdd vss demux2_dff
Xad3 d3 c3 ad3 vdd vss demux2_dff
Xae3 e3 c3 ae3 vdd vss demux2_dff

* bank b, later group, on c_n falling
Xbd0 d0 c0b bd0 vdd vss demux2_dff
Xbe0 e0 c0b be0 vdd vss demux2_dff
Xbd1 d1 c1b bd1 vdd vss demux2_dff
Xbe1 e1 c1b be1 vdd vss demux2_dff
Xbd2 d2 c2b bd2 vdd vss demux2_dff
Xbe2 e2 c2b be2 vdd vss demux2_dff
Xbd3 d3 c3b bd3 vdd vss demux2_dff
Xbe3 e3 c3b be3 vdd vss demux2_dff

* bank a held half a period so both banks are valid at the clk2g edge
Xhd0 ad0 c2b hd0 vdd vss demux2_dff
Xhe0 ae0 c2b he0 vdd vss demux2_dff
Xhd1 ad1 c2b hd1 vdd vss demux2_dff
Xhe1 ae1 c2b he1 vdd vss demux2_dff
Xhd2 ad2 c2b hd2 vdd vss demux2_dff
Xhe2 ae2 c2b he2 vdd vss demux2_dff
Xhd3 ad3 c2b hd3 vdd vss demux2_dff
Xhe3 ae3 c2b he3 vdd vss demux2_dff

* clk2g buffer
Ng1_p c2m c2 vdd vdd pmos_lvt nfin=2 l=20n     $ taper from c2
Ng1_n c2m c2 vss vss nmos_lvt nfin=2 l=20n     $ taper from c2
Ng2_p clk2g c2m vdd vdd pmos_lvt nfin=6 l=20n  $ sixteen flop clocks plus the logic
Ng2_n clk2g c2m vss vss nmos_lvt nfin=6 l=20n  $ sixteen flop clocks plus the logic

* output retiming on clk2g rising
Xod0 hd0 clk2g od0 vdd vss demux2_dff
Xoe0 he0 clk2g oe0 vdd vss demux2_dff
Xod1 hd1 clk2g od1 vdd vss demux2_dff
Xoe1 he1 clk2g oe1 vdd vss demux2_dff
Xod2 hd2 clk2g od2 vdd vss demux2_dff
Xoe2 he2 clk2g oe2 vdd vss demux2_dff
Xod3 hd3 clk2g od3 vdd vss demux2_dff
Xoe3 he3 clk2g oe3 vdd vss demux2_dff
Xod4 bd0 clk2g od4 vdd vss demux2_dff
Xoe4 be0 clk2g oe4 vdd vss demux2_dff
Xod5 bd1 clk2g od5 vdd vss demux2_dff
Xoe5 be1 clk2g oe5 vdd vss demux2_dff
Xod6 bd2 clk2g od6 vdd vss demux2_dff
Xoe6 be2 clk2g oe6 vdd vss demux2_dff
Xod7 bd3 clk2g od7 vdd vss demux2_dff
Xoe7 be3 clk2g oe7 vdd vss demux2_dff

* wire loads
Cw_c0 c0 vss '0.15f*cap_scale*wire_scale'
Cw_c0n c0n vss '0.15f*cap_scale*wire_scale'
Cw_c1 c1 vss '0.15f*cap_scale*wire_scale'
Cw_c2 c2 vss '0.15f*cap_scale*wire_scale'
Cw_c3 c3 vss '0.15f*cap_scale*wire_scale'
Cw_c0b c0b vss '0.15f*cap_scale*wire_scale'
Cw_c1b c1b vss '0.15f*cap_scale*wire_scale'
Cw_c2b c2b vss '0.15f*cap_scale*wire_scale'
Cw_c3b c3b vss '0.15f*cap_scale*wire_scale'
Cw_ad0 ad0 vss '0.15f*cap_scale*wire_scale'
Cw_ad1 ad1 vss '0.15f*cap_scale*wire_scale'
Cw_ad2 ad2 vss '0.15f*cap_scale*wire_scale'
Cw_ad3 ad3 vss '0.15f*cap_scale*wire_scale'
Cw_ae0 ae0 vss '0.15f*cap_scale*wire_scale'
Cw_ae1 ae1 vss '0.15f*cap_scale*wire_scale'
Cw_ae2 ae2 vss '0.15f*cap_scale*wire_scale'
Cw_ae3 ae3 vss '0.15f*cap_scale*wire_scale'
Cw_bd0 bd0 vss '0.15f*cap_scale*wire_scale'
Cw_bd1 bd1 vss '0.15f*cap_scale*wire_scale'
Cw_bd2 bd2 vss '0.15f*cap_scale*wire_scale'
Cw_bd3 bd3 vss '0.15f*cap_scale*wire_scale'
Cw_be0 be0 vss '0.15f*cap_scale*wire_scale'
Cw_be1 be1 vss '0.15f*cap_scale*wire_scale'
Cw_be2 be2 vss '0.15f*cap_scale*wire_scale'
Cw_be3 be3 vss '0.15f*cap_scale*wire_scale'
Cw_hd0 hd0 vss '0.15f*cap_scale*wire_scale'
Cw_hd1 hd1 vss '0.15f*cap_scale*wire_scale'
Cw_hd2 hd2 vss '0.15f*cap_scale*wire_scale'
Cw_hd3 hd3 vss '0.15f*cap_scale*wire_scale'
Cw_he0 he0 vss '0.15f*cap_scale*wire_scale'
Cw_he1 he1 vss '0.15f*cap_scale*wire_scale'
Cw_he2 he2 vss '0.15f*cap_scale*wire_scale'
Cw_he3 he3 vss '0.15f*cap_scale*wire_scale'
Cw_c2m c2m vss '0.15f*cap_scale*wire_scale'
Cw_clk2g clk2g vss '0.15f*cap_scale*wire_scale'
Cw_od0 od0 vss '0.15f*cap_scale*wire_scale'
Cw_od1 od1 vss '0.15f*cap_scale*wire_scale'
Cw_od2 od2 vss '0.15f*cap_scale*wire_scale'
Cw_od3 od3 vss '0.15f*cap_scale*wire_scale'
Cw_od4 od4 vss '0.15f*cap_scale*wire_scale'
Cw_od5 od5 vss '0.15f*cap_scale*wire_scale'
Cw_od6 od6 vss '0.15f*cap_scale*wire_scale'
Cw_od7 od7 vss '0.15f*cap_scale*wire_scale'
Cw_oe0 oe0 vss '0.15f*cap_scale*wire_scale'
Cw_oe1 oe1 vss '0.15f*cap_scale*wire_scale'
Cw_oe2 oe2 vss '0.15f*cap_scale*wire_scale'
Cw_oe3 oe3 vss '0.15f*cap_scale*wire_scale'
Cw_oe4 oe4 vss '0.15f*cap_scale*wire_scale'
Cw_oe5 oe5 vss '0.15f*cap_scale*wire_scale'
Cw_oe6 oe6 vss '0.15f*cap_scale*wire_scale'
Cw_oe7 oe7 vss '0.15f*cap_scale*wire_scale'
.ends demux2
