demux2 unit bench: both divider start states and the bit order, on cml2cmos phases and sr_latch inputs
* tt as written. For ss and ff swap the model file, .temp and the corner line below.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vsup=0.7 res_scale=1 cap_scale=1 wire_scale=1
.include ../../cells/cml2cmos.sp
.include ../../cells/sr_latch.sp
.include ../../cells/demux2.sp

* start: initial level of the divider, 0 or 1
* lag: slicer output edge after the bench clock crossing that ends its way's window
.param start=0 lag=60p

vdd vdd 0 'vsup'
vss vss 0 0

* PI output stand-in, as in the assist bench: ideal 500 ohm loads, nmos pairs on a mirrored 0.6 mA
Nrefc vbt vbt vss vss nmos_lvt nfin=64 l=20n
iref vdd vbt dc 0.6m
Rlip vdd pi_ip '500*res_scale'
Rlin vdd pi_in '500*res_scale'
Ndi1 pi_in cip ti vss nmos_lvt nfin=32 l=20n
Ndi2 pi_ip cin ti vss nmos_lvt nfin=32 l=20n
Nti ti vbt vss vss nmos_lvt nfin=64 l=20n
Rlqp vdd pi_qp '500*res_scale'
Rlqn vdd pi_qn '500*res_scale'
Ndq1 pi_qn cqp tq vss nmos_lvt nfin=32 l=20n
Ndq2 pi_qp cqn tq vss nmos_lvt nfin=32 l=20n
Ntq tq vbt vss vss nmos_lvt nfin=64 l=20n
vcip cip 0 pulse(0.25 0.75 0 40p 40p 85p 250p)
vcin cin 0 pulse(0.75 0.25 0 40p 40p 85p 250p)
vcqp cqp 0 pulse(0.25 0.75 62.5p 40p 40p 85p 250p)
vcqn cqn 0 pulse(0.75 0.25 62.5p 40p 40p 85p 250p)

* CMOS phases, each loaded as in the lane by four clk_way inputs, pbpd and the PI code retiming
xc2c0 pi_ip pi_in ck0 vdd vss cml2cmos
xc2c90 pi_qp pi_qn ck90 vdd vss cml2cmos
xc2c180 pi_in pi_ip ck180 vdd vss cml2cmos
xc2c270 pi_qn pi_qp ck270 vdd vss cml2cmos
Clk0 ck0 0 4f
Clk90 ck90 0 4f
Clk180 ck180 0 4f
Clk270 ck270 0 4f

* slicer output stand-ins, 15 ps edges through 1 kohm
* Input x of way n is set in group 0 and reset in group j of every K groups (K, j in the names' order):
* d0 3 1, d1 5 1, d2 7 2, d3 5 3, e0 5 2, e1 7 3, e2 3 2, e3 7 1. Unequal periods catch a swap.
.param first=1000p group=250p way=62.5p
.param width=100p
vsd0 sd0s 0 pulse(0 'vsup' 'first+1*way+lag' 15p 15p 'width' '3*group')
vrd0 rd0s 0 pulse(0 'vsup' 'first+1*group+1*way+lag' 15p 15p 'width' '3*group')
vsd1 sd1s 0 pulse(0 'vsup' 'first+2*way+lag' 15p 15p 'width' '5*group')
vrd1 rd1s 0 pulse(0 'vsup' 'first+1*group+2*way+lag' 15p 15p 'width' '5*group')
vsd2 sd2s 0 pulse(0 'vsup' 'first+3*way+lag' 15p 15p 'width' '7*group')
vrd2 rd2s 0 pulse(0 'vsup' 'first+2*group+3*way+lag' 15p 15p 'width' '7*group')
vsd3 sd3s 0 pulse(0 'vsup' 'first+4*way+lag' 15p 15p 'width' '5*group')
vrd3 rd3s 0 pulse(0 'vsup' 'first+3*group+4*way+lag' 15p 15p 'width' '5*group')
vse0 se0s 0 pulse(0 'vsup' 'first+1*way+lag' 15p 15p 'width' '5*group')
vre0 re0s 0 pulse(0 'vsup' 'first+2*group+1*way+lag' 15p 15p 'width' '5*group')
vse1 se1s 0 pulse(0 'vsup' 'first+2*way+lag' 15p 15p 'width' '7*group')
vre1 re1s 0 pulse(0 'vsup' 'first+3*group+2*way+lag' 15p 15p 'width' '7*group')
vse2 se2s 0 pulse(0 'vsup' 'first+3*way+lag' 15p 15p 'width' '3*group')
vre2 re2s 0 pulse(0 'vsup' 'first+2*group+3*way+lag' 15p 15p 'width' '3*group')
vse3 se3s 0 pulse(0 'vsup' 'first+4*way+lag' 15p 15p 'width' '7*group')
vre3 re3s 0 pulse(0 'vsup' 'first+1*group+4*way+lag' 15p 15p 'width' '7*group')
Rsd0 sd0s sd0 1k
Rrd0 rd0s rd0 1k
Rsd1 sd1s sd1 1k
Rrd1 rd1s rd1 1k
Rsd2 sd2s sd2 1k
Rrd2 rd2s rd2 1k
Rsd3 sd3s sd3 1k
Rrd3 rd3s rd3 1k
Rse0 se0s se0 1k
Rre0 re0s re0 1k
Rse1 se1s se1 1k
Rre1 re1s re1 1k
Rse2 se2s se2 1k
Rre2 re2s re2 1k
Rse3 se3s se3 1k
Rre3 re3s re3 1k
xlatd0 sd0 rd0 dq0 dqb0 vdd vss sr_latch
xlatd1 sd1 rd1 dq1 dqb1 vdd vss sr_latch
xlatd2 sd2 rd2 dq2 dqb2 vdd vss sr_latch
xlatd3 sd3 rd3 dq3 dqb3 vdd vss sr_latch
xlate0 se0 re0 eq0 eqb0 vdd vss sr_latch
xlate1 se1 re1 eq1 eqb1 vdd vss sr_latch
xlate2 se2 re2 eq2 eqb2 vdd vss sr_latch
xlate3 se3 re3 eq3 eqb3 vdd vss sr_latch

* demux under test, outputs loaded by the logic's inputs
xdmx dq0 dq1 dq2 dq3 eq0 eq1 eq2 eq3 ck0 ck90 ck180 ck270
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk2g vdd vss demux2
Cld0 d0 0 1f
Cld1 d1 0 1f
Cld2 d2 0 1f
Cld3 d3 0 1f
Cld4 d4 0 1f
Cld5 d5 0 1f
Cld6 d6 0 1f
Cld7 d7 0 1f
Cle0 e0 0 1f
Cle1 e1 0 1f
Cle2 e2 0 1f
Cle3 e3 0 1f
Cle4 e4 0 1f
Cle5 e5 0 1f
Cle6 e6 0 1f
Cle7 e7 0 1f
Clclk clk2g 0 2f
.ic v(xdmx.div)='start*vsup' v(xdmx.dvy)='(1-start)*vsup'

.options method=gear
.control
save v(vdd) v(ck90) v(clk2g) v(dq0) v(dq1) v(dq2) v(dq3) v(eq0) v(eq1) v(eq2) v(eq3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7)
let failed = 0
foreach lagvalue 30p 60p 90p
  foreach startvalue 0 1
    alterparam lag = $lagvalue
    alterparam start = $startvalue
    reset
    tran 2p 10n 0 2p uic
    * A failed meas keeps its old value, so each one starts from a value that it can't return.
    let supply = -1
    meas tran supply find v(vdd) at=1n
    let half = supply/2

    * phase check: ck90 to way 0's latch edge
    let phase = -1
    let edge = -1
    meas tran phase when v(ck90)=$&half rise=6
    meas tran edge when v(dq0)=$&half cross=1 td=1000p
    let missing = (supply lt 0) + (phase lt 0) + (edge lt 0)
    let slicer = (edge - phase + 4*250e-12)*1e12
    let slicer = slicer - 250*floor(slicer/250)

    * Each word sampled 250 ps after clk2g rises, as the lane bench reads it, is compared with the
    * latches: way n of the earlier half sampled 650 - 62.5 n ps before, of the later half 400 - 62.5 n ps.
    let errors = 0
    let ones = 0
    let words = 0
    let rise = 6
    let previous = 0
    let opening = -1
    meas tran opening when v(clk2g)=$&half rise=6
    let missing = missing + (opening lt 0)
    while rise < 18
      let tick = -1
      meas tran tick when v(clk2g)=$&half rise=$&rise
      let missing = missing + (tick le previous)
      let previous = tick
      let instant = tick + 250e-12
      foreach n 0 1 2 3
        let earlier = instant - 650e-12 + $n*62.5e-12
        let later = instant - 400e-12 + $n*62.5e-12
        let m = $n + 4
        let wanted = -1
        let seen = -1
        meas tran wanted find v(dq$n) at=$&earlier
        meas tran seen find v(d$n) at=$&instant
        let missing = missing + (wanted lt -0.1) + (seen lt -0.1)
        if (abs(seen - half) < 0.2*supply) | ((wanted gt half) ne (seen gt half))
          let errors = errors + 1
        end
        let ones = ones + (wanted gt half)
        let wanted = -1
        let seen = -1
        meas tran wanted find v(dq$n) at=$&later
        meas tran seen find v(d$&m) at=$&instant
        let missing = missing + (wanted lt -0.1) + (seen lt -0.1)
        if (abs(seen - half) < 0.2*supply) | ((wanted gt half) ne (seen gt half))
          let errors = errors + 1
        end
        let ones = ones + (wanted gt half)
        let wanted = -1
        let seen = -1
        meas tran wanted find v(eq$n) at=$&earlier
        meas tran seen find v(e$n) at=$&instant
        let missing = missing + (wanted lt -0.1) + (seen lt -0.1)
        if (abs(seen - half) < 0.2*supply) | ((wanted gt half) ne (seen gt half))
          let errors = errors + 1
        end
        let ones = ones + (wanted gt half)
        let wanted = -1
        let seen = -1
        meas tran wanted find v(eq$n) at=$&later
        meas tran seen find v(e$&m) at=$&instant
        let missing = missing + (wanted lt -0.1) + (seen lt -0.1)
        if (abs(seen - half) < 0.2*supply) | ((wanted gt half) ne (seen gt half))
          let errors = errors + 1
        end
        let ones = ones + (wanted gt half)
      end
      let words = words + 1
      let rise = rise + 1
    end
    let firstps = (opening*1e12) - 500*floor(opening*1e12/500)
    echo "lag $lagvalue start $startvalue: slicer_ps = $&slicer clk2g_rise_ps_mod_500 = $&firstps words = $&words bits = $&ones ones errors = $&errors missing = $&missing"
    if (errors > 0) | (missing > 0) | (words < 12) | (ones < 30) | (ones > 162)
      let failed = failed + 1
    end

    * the two start values must leave the divider in opposite states, which moves clk2g by 250 ps
    let startlevel = $startvalue
    if startlevel eq 0
      set phasezero = "$&firstps"
    else
      let apart = 0
      let apart = abs(firstps - $phasezero)
      if abs(apart - 250) > 50
        echo "lag $lagvalue: both start values gave the same divider state"
        let failed = failed + 1
      end
    end
  end
end
if failed > 0
  echo "demux_tb FAIL in $&failed runs"
else
  echo "demux_tb PASS"
end
.endc
.end
