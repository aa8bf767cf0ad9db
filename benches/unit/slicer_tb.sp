StrongARM and sr_latch timing, power and kickback at tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../cells/strongarm.sp
.include ../../cells/sr_latch.sp
.temp 25
.param res_scale=1 cap_scale=1 wire_scale=1

vdd vdd 0 0.7
vslicer vslicer 0 0.7
vlatch vlatch 0 0.7

* clock from two inverters, about 10 ps edges
vck ck0 0 pulse(0 0.7 100p 10p 10p 115p 250p)
Nck1n ck1 ck0 0 0 nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
Nck1p ck1 ck0 vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
Nck2n clk ck1 0 0 nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
Nck2p clk ck1 vdd vdd pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n

* summer output stand-in, 100 ohm a leg
* The sign flips during each reset so that q and qb toggle every cycle.
vcm cm 0 0.55
vdp sp cm pulse(0.01 -0.01 240p 5p 5p 245p 500p)
vdn sn cm pulse(-0.01 0.01 240p 5p 5p 245p 500p)
Rsp sp inp 100
Rsn sn inn 100

* trim off
vtrim trim0 0 0
vsign sign 0 0

Xslicer inp inn clk trim0 trim0 trim0 trim0 trim0 trim0 sign outp outn vslicer 0 strongarm

* next way tap pair gates and wire
Ntapp tapx outp tapx 0 nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
Ntapn tapx outn tapx 0 nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
vtap tapx 0 0.3
Cwp outp 0 0.5f
Cwn outn 0 0.5f

Xlatch outp outn q qb vlatch 0 sr_latch
Nloadq1 qx q 0 0 nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Nloadq2 qx q vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Cwq q 0 0.5f

.control
set num_threads=1
foreach v 0.005 0.02 0.05 0.15
  let vh = $v/2
  let vl = -$v/2
  alter @vdp[pulse] = [ $&vh $&vl 240p 5p 5p 245p 500p ]
  alter @vdn[pulse] = [ $&vl $&vh 240p 5p 5p 245p 500p ]
  tran 0.25p 860p
  meas tran tdp trig v(clk) val=0.35 rise=3 targ v(outp) val=0.35 rise=2
  meas tran tdn trig v(clk) val=0.35 rise=2 targ v(outn) val=0.35 rise=1
  meas tran tq trig v(clk) val=0.35 rise=3 targ v(q) val=0.35 rise=1 td=580p
  meas tran tqb trig v(clk) val=0.35 rise=2 targ v(qb) val=0.35 rise=1 td=330p
  meas tran pwr avg i(vslicer) from=360p to=610p
  meas tran kickp pp v(inp) from=505p to=735p
  meas tran kickn pp v(inn) from=505p to=735p
  let pw = -pwr*0.7e6
  let kpmv = kickp*1e3
  let knmv = kickn*1e3
  echo "vid $v slicer_power_uw $&pw kick_inp_mv $&kpmv kick_inn_mv $&knmv"
end
.endc
.end
