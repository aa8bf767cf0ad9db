* Behavioural stand-ins for the lane's leaf cells, same names and ports
* Used only by the behavioural lane (benches/lane.py --behavioural); never listed as cells.
* Logic levels are smooth tanh steps so that the solver sees no hard edge.

.param bw_edge=0.02
.func sig(x) {0.5*(1+tanh(max(min(x/bw_edge, 20), -20)))}
.func sharp(x) {tanh(max(min(x/0.5m, 20), -20))}

* bias
.subckt bias_gen vbn vbp vpwr vss
bn vbn vss v=0.35
bp vbp vss v={0.7-0.35}
.ends bias_gen

.subckt rdac r0 r1 r2 r3 vrdac vpwr vss
b1 vx vss v='0.35 + 0.02*(sig(v(r0)-0.35) + 2*sig(v(r1)-0.35) + 4*sig(v(r2)-0.35) + 8*sig(v(r3)-0.35) - 8)'
r1 vx vrdac 10k
c1 vrdac vss 100f
.ends rdac

* termination, cal switch closes across the pads
.subckt rx_term padp padn cal vpwr vss
r1 padp vcm 50
r2 padn vcm 50
bcm vcm vss v=0.5
bcal padp padn i='(v(padp)-v(padn))*0.1*sig(v(cal)-0.35)'
.ends rx_term

* CTLE stage: lead network (zero, pole) then a second pole
.param ctle_r1=1.1k ctle_r2=1k ctle_c1=58f ctle_gain=1.0 ctle_c2=6f
.subckt ctle_stage inp inn vbn outp outn vpwr vss
ein a vss inp inn 1
r1 a b {ctle_r1}
c1 a b {ctle_c1}
r2 b vss {ctle_r2}
eb c vss b vss {ctle_gain}
rp c d 1k
cp d vss {ctle_c2}
bop outp vss v='0.5 + 0.5*v(d)'
bon outn vss v='0.5 - 0.5*v(d)'
.ends ctle_stage

* integrating summer: window current, strobed tap, precharge to the supply
.param sum_gm=1.0m sum_c=20f sum_i0=100u sum_gtap=1.2m
.subckt summer inp inn tapp tapn int rstb stb vbn vtap outp outn vpwr vss
cp outp vss {sum_c}
cn outn vss {sum_c}
rlp outp vpwr 1g
rln outn vpwr 1g
bp outp vss i='sig(v(int)-0.35)*(sum_i0/2 - sum_gm*(v(inp)-v(inn))/2) + sig(v(stb)-0.35)*sum_gtap*v(vtap)*sig(v(tapp)-0.35) - 5m*sig(0.35-v(rstb))*(v(vpwr)-v(outp))'
bn outn vss i='sig(v(int)-0.35)*(sum_i0/2 + sum_gm*(v(inp)-v(inn))/2) + sig(v(stb)-0.35)*sum_gtap*v(vtap)*sig(v(tapn)-0.35) - 5m*sig(0.35-v(rstb))*(v(vpwr)-v(outn))'
.ends summer

* tap weight as a control voltage, 0 to 63 mV
.subckt tap_dac t0 t1 t2 t3 t4 t5 vbn vtap vpwr vss
b1 vtap vss v='1m*(sig(v(t0)-0.35) + 2*sig(v(t1)-0.35) + 4*sig(v(t2)-0.35) + 8*sig(v(t3)-0.35) + 16*sig(v(t4)-0.35) + 32*sig(v(t5)-0.35))'
.ends tap_dac

* slicers: track while clk is low, hold and decide while high
.param sa_trim_step=2m sa_level_step=4m
.subckt strongarm inp inn clk t0 t1 t2 t3 t4 t5 t6 outp outn vpwr vss
ch h vss 1f
bh h vss i='-1m*sig(0.35-v(clk))*((v(inp)-v(inn)) - v(h))'
bth th vss v='sa_trim_step*(1-2*sig(v(t6)-0.35))*(sig(v(t0)-0.35) + 2*sig(v(t1)-0.35) + 4*sig(v(t2)-0.35) + 8*sig(v(t3)-0.35) + 16*sig(v(t4)-0.35) + 32*sig(v(t5)-0.35))'
rh h vss 1g
bop op vss v='v(vpwr)*sig(v(clk)-0.35)*0.5*(1+sharp(v(h)-v(th)))'
bon on vss v='v(vpwr)*sig(v(clk)-0.35)*0.5*(1-sharp(v(h)-v(th)))'
rop op outp 1k
con outp vss 10f
ron on outn 1k
cxn outn vss 10f
.ends strongarm

.subckt strongarm_err inp inn clk t0 t1 t2 t3 t4 t5 t6 l0 l1 l2 l3 l4 l5 outp outn vpwr vss
ch h vss 1f
bh h vss i='-1m*sig(0.35-v(clk))*((v(inp)-v(inn)) - v(h))'
bth th vss v='sa_level_step*(sig(v(l0)-0.35) + 2*sig(v(l1)-0.35) + 4*sig(v(l2)-0.35) + 8*sig(v(l3)-0.35) + 16*sig(v(l4)-0.35) + 32*sig(v(l5)-0.35)) + sa_trim_step*(1-2*sig(v(t6)-0.35))*(sig(v(t0)-0.35) + 2*sig(v(t1)-0.35) + 4*sig(v(t2)-0.35) + 8*sig(v(t3)-0.35) + 16*sig(v(t4)-0.35) + 32*sig(v(t5)-0.35))'
rh h vss 1g
bop op vss v='v(vpwr)*sig(v(clk)-0.35)*0.5*(1+sharp(v(h)-v(th)))'
bon on vss v='v(vpwr)*sig(v(clk)-0.35)*0.5*(1-sharp(v(h)-v(th)))'
rop op outp 1k
con outp vss 10f
ron on outn 1k
cxn outn vss 10f
.ends strongarm_err

.subckt sr_latch s r q qb vpwr vss
cq m vss 1f
rq m vss 1g
bq m vss i='-1m*(sig(v(s)-0.35)*(v(vpwr)-v(m)) - sig(v(r)-0.35)*v(m))'
bo qi vss v='v(vpwr)*sig(v(m)-0.35)'
bob qbi vss v='v(vpwr)*sig(0.35-v(m))'
rqo qi q 1k
cqo q vss 20f
rqbo qbi qb 1k
cqbo qb vss 20f
.ends sr_latch

* generic latch and flip-flop for the logic stand-ins
.subckt beh_latch d en q vpwr vss
cm m vss 1f
rm m vss 1g
bm m vss i='-1m*sig(v(en)-0.35)*(v(d)-v(m))'
bo q vss v='v(vpwr)*sig(v(m)-0.35)'
.ends beh_latch

.subckt beh_dff d ck q vpwr vss
bckb ckb vss v='v(vpwr)*sig(0.35-v(ck))'
xm d ckb m vpwr vss beh_latch
xs m ck q vpwr vss beh_latch
.ends beh_dff

* way clocks
.subckt clk_way cka ckb ckc ckd int rstb sclk stb cpg vpwr vss
rd cka ad 1k
cd ad vss 40f
bad adl vss v='v(vpwr)*sig(v(ad)-0.35)'
rb ckb bd 1k
cb bd vss 55f
bbd bdl vss v='v(vpwr)*sig(v(bd)-0.35)'
bint int vss v='v(vpwr)*sig(v(cka)-0.35)*sig(v(ckd)-0.35)'
brst rstb vss v='v(vpwr)*(1 - sig(v(ckc)-0.35)*sig(v(ckd)-0.35))'
bsclk sclk vss v='v(vpwr)*sig(v(ckb)-0.35)'
bstb stb vss v='v(vpwr)*sig(v(adl)-0.35)*sig(v(ckd)-0.35)'
bcpg cpg vss v='v(vpwr)*sig(v(ckb)-0.35)*sig(0.35-v(bdl))'
.ends clk_way

* 1:2 demux: group register at ck90, divide by 2, two banks, retime to clk2g
.subckt demux2 d0 d1 d2 d3 e0 e1 e2 e3 ck0 ck90 ck180 ck270
+ od0 od1 od2 od3 od4 od5 od6 od7 oe0 oe1 oe2 oe3 oe4 oe5 oe6 oe7 clk2g vpwr vss
xg0 d0 ck90 g0 vpwr vss beh_dff
xg1 d1 ck90 g1 vpwr vss beh_dff
xg2 d2 ck90 g2 vpwr vss beh_dff
xg3 d3 ck90 g3 vpwr vss beh_dff
xg4 e0 ck90 g4 vpwr vss beh_dff
xg5 e1 ck90 g5 vpwr vss beh_dff
xg6 e2 ck90 g6 vpwr vss beh_dff
xg7 e3 ck90 g7 vpwr vss beh_dff
bdivb divb vss v='v(vpwr)*sig(0.35-v(clk2g))'
xdiv divb ck90 clk2g vpwr vss beh_dff
bcka cka vss v='v(vpwr)*sig(v(ck270)-0.35)*sig(v(clk2g)-0.35)'
bckb ckbk vss v='v(vpwr)*sig(v(ck270)-0.35)*sig(0.35-v(clk2g))'
xa0 g0 cka a0 vpwr vss beh_dff
xa1 g1 cka a1 vpwr vss beh_dff
xa2 g2 cka a2 vpwr vss beh_dff
xa3 g3 cka a3 vpwr vss beh_dff
xa4 g4 cka a4 vpwr vss beh_dff
xa5 g5 cka a5 vpwr vss beh_dff
xa6 g6 cka a6 vpwr vss beh_dff
xa7 g7 cka a7 vpwr vss beh_dff
xb0 g0 ckbk b0 vpwr vss beh_dff
xb1 g1 ckbk b1 vpwr vss beh_dff
xb2 g2 ckbk b2 vpwr vss beh_dff
xb3 g3 ckbk b3 vpwr vss beh_dff
xb4 g4 ckbk b4 vpwr vss beh_dff
xb5 g5 ckbk b5 vpwr vss beh_dff
xb6 g6 ckbk b6 vpwr vss beh_dff
xb7 g7 ckbk b7 vpwr vss beh_dff
xo0 a0 clk2g od0 vpwr vss beh_dff
xo1 a1 clk2g od1 vpwr vss beh_dff
xo2 a2 clk2g od2 vpwr vss beh_dff
xo3 a3 clk2g od3 vpwr vss beh_dff
xo4 b0 clk2g od4 vpwr vss beh_dff
xo5 b1 clk2g od5 vpwr vss beh_dff
xo6 b2 clk2g od6 vpwr vss beh_dff
xo7 b3 clk2g od7 vpwr vss beh_dff
xp0 a4 clk2g oe0 vpwr vss beh_dff
xp1 a5 clk2g oe1 vpwr vss beh_dff
xp2 a6 clk2g oe2 vpwr vss beh_dff
xp3 a7 clk2g oe3 vpwr vss beh_dff
xp4 b4 clk2g oe4 vpwr vss beh_dff
xp5 b5 clk2g oe5 vpwr vss beh_dff
xp6 b6 clk2g oe6 vpwr vss beh_dff
xp7 b7 clk2g oe7 vpwr vss beh_dff
.ends demux2

* phase interpolator: weighted sum of low-passed I and Q, one unit a code
.subckt pi_mixer ckip ckin ckqp ckqn c0 c1 c2 c3 c4 c5 c6 ckr vbn outp outn vpwr vss
ri ckip ci 1k
rin ckin cin 1k
rq ckqp cq 1k
rqn ckqn cqn 1k
cci ci vss 30f
ccin cin vss 30f
ccq cq vss 30f
ccqn cqn vss 30f
bcode code vss v='sig(v(c0)-0.35) + 2*sig(v(c1)-0.35) + 4*sig(v(c2)-0.35) + 8*sig(v(c3)-0.35) + 16*sig(v(c4)-0.35) + 32*sig(v(c5)-0.35) + 64*sig(v(c6)-0.35)'
bwi wi vss v='v(code) < 32 ? (32-v(code))/32 : v(code) < 64 ? -(v(code)-32)/32 : v(code) < 96 ? -(96-v(code))/32 : (v(code)-96)/32'
bwq wq vss v='v(code) < 32 ? v(code)/32 : v(code) < 64 ? (64-v(code))/32 : v(code) < 96 ? -(v(code)-64)/32 : -(128-v(code))/32'
bmix mix vss v='v(wi)*(v(ci)-v(cin)) + v(wq)*(v(cq)-v(cqn))'
bop xp vss v='0.5 + 0.15*tanh(v(mix)/0.08)'
bon xn vss v='0.5 - 0.15*tanh(v(mix)/0.08)'
rop xp outp 500
ron xn outn 500
.ends pi_mixer

* the retiming clock inverter that rx_slice also puts on ck180 and ck270 as a matching load
.subckt pi_mixer_ckinv a y vpwr vss
ca a vss 1f
by y vss v='v(vpwr)*(1-sig(v(a)-0.5*v(vpwr)))'
.ends pi_mixer_ckinv

.subckt cml2cmos inp inn out vpwr vss
bo out vss v='v(vpwr)*sig(v(inp)-v(inn))'
.ends cml2cmos

* varactors: unit 2 fF of swing over 0.3 V of control, weights 1 2 2 4
.subckt varactor_bank node vctrl vrdac k0 k1 k2 k3 vpwr vss
bw wsel vss v='sig(v(k0)-0.35) + 2*sig(v(k1)-0.35) + 2*sig(v(k2)-0.35) + 4*sig(v(k3)-0.35)'
* fixed 36 fF sensed by vs, plus a current in proportion that adds the controlled part
cb node ns 36f
vs ns vss 0
bc node vss i='i(vs)*(v(wsel)*2f*sig((v(vctrl)-0.35)/7.5) + (9-v(wsel))*2f*sig((v(vrdac)-0.35)/7.5))/36f'
.ends varactor_bank

* pattern-based PD on one group and the next group's first data bit
.subckt pbpd d0 d1 d2 d3 e0 e1 e2 e3 ck0 ck90 ck180 ck270
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vpwr vss
xg0 d0 ck90 g0 vpwr vss beh_dff
xg1 d1 ck90 g1 vpwr vss beh_dff
xg2 d2 ck90 g2 vpwr vss beh_dff
xg3 d3 ck90 g3 vpwr vss beh_dff
xg4 e0 ck90 g4 vpwr vss beh_dff
xg5 e1 ck90 g5 vpwr vss beh_dff
xg6 e2 ck90 g6 vpwr vss beh_dff
xg7 e3 ck90 g7 vpwr vss beh_dff
xh0 g0 ck90 h0 vpwr vss beh_dff
xh1 g1 ck90 h1 vpwr vss beh_dff
xh2 g2 ck90 h2 vpwr vss beh_dff
xh3 g3 ck90 h3 vpwr vss beh_dff
xh4 g4 ck90 h4 vpwr vss beh_dff
xh5 g5 ck90 h5 vpwr vss beh_dff
xh6 g6 ck90 h6 vpwr vss beh_dff
xh7 g7 ck90 h7 vpwr vss beh_dff
bu0 up0 vss v='v(vpwr)*sig(v(h0)-0.35)*(sig(v(h4)-0.35)*sig(0.35-v(h1)) + sig(0.35-v(h4))*sig(v(h1)-0.35))'
bu1 up1 vss v='v(vpwr)*sig(v(h1)-0.35)*(sig(v(h5)-0.35)*sig(0.35-v(h2)) + sig(0.35-v(h5))*sig(v(h2)-0.35))'
bu2 up2 vss v='v(vpwr)*sig(v(h2)-0.35)*(sig(v(h6)-0.35)*sig(0.35-v(h3)) + sig(0.35-v(h6))*sig(v(h3)-0.35))'
bu3 up3 vss v='v(vpwr)*sig(v(h3)-0.35)*(sig(v(h7)-0.35)*sig(0.35-v(g0)) + sig(0.35-v(h7))*sig(v(g0)-0.35))'
bd0 dn0 vss v='v(vpwr)*sig(v(h0)-0.35)*(sig(v(h4)-0.35)*sig(v(h1)-0.35) + sig(0.35-v(h4))*sig(0.35-v(h1)))'
bd1 dn1 vss v='v(vpwr)*sig(v(h1)-0.35)*(sig(v(h5)-0.35)*sig(v(h2)-0.35) + sig(0.35-v(h5))*sig(0.35-v(h2)))'
bd2 dn2 vss v='v(vpwr)*sig(v(h2)-0.35)*(sig(v(h6)-0.35)*sig(v(h3)-0.35) + sig(0.35-v(h6))*sig(0.35-v(h3)))'
bd3 dn3 vss v='v(vpwr)*sig(v(h3)-0.35)*(sig(v(h7)-0.35)*sig(v(g0)-0.35) + sig(0.35-v(h7))*sig(0.35-v(g0)))'
.ends pbpd

.subckt mfl up0 up1 up2 up3 dn0 dn1 dn2 dn3 up dn vpwr vss
bu up vss v='v(vpwr)*(1-sig(0.35-v(up0))*sig(0.35-v(up1)))*(1-sig(0.35-v(up2))*sig(0.35-v(up3)))'
bd dn vss v='v(vpwr)*(1-sig(0.35-v(dn0))*sig(0.35-v(dn1)))*(1-sig(0.35-v(dn2))*sig(0.35-v(dn3)))'
.ends mfl

* charge pump into a first-order filter with a leak to vrdac
.subckt cpump up dn gate en u0 u1 u2 w0 w1 w2 vbp vbn vrdac vctrl vpwr vss
bwu wu vss v='sig(v(u0)-0.35) + 2*sig(v(u1)-0.35) + 4*sig(v(u2)-0.35)'
bwd wd vss v='sig(v(w0)-0.35) + 2*sig(v(w1)-0.35) + 4*sig(v(w2)-0.35)'
bq vctrl vss i='-sig(v(en)-0.35)*sig(v(gate)-0.35)*(5u*v(wu)*sig(v(up)-0.35) - 5u*v(wd)*sig(v(dn)-0.35)) + sig(0.35-v(en))*1m*(v(vctrl)-v(vrdac))'
cf vctrl vss 200f
rl vctrl vrdac 200k
.ends cpump
