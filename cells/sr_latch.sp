* set/reset latch holding one slicer decision
.subckt sr_latch s r q qb vdd vss

* input inverters
Ninsn setb s vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ light load on the slicer output
Ninsp setb s vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ light load on the slicer output
Ninrn resetb r vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ matches Ninsn
Ninrp resetb r vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n $ matches Ninsp

* cross-coupled NAND pair
Nqna q setb qmid vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ two-high stack, pulls q down within 10 ps
Nqnb qmid qb vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ two-high stack, pulls q down within 10 ps
Nqpa q setb vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ demux, pbpd gates and wire, about 1 fF
Nqpb q qb vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ demux, pbpd gates and wire, about 1 fF
Nqbna qb resetb qbmid vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ matches Nqna
Nqbnb qbmid q vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ matches Nqnb
Nqbpa qb resetb vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ matches Nqpa
Nqbpb qb q vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ matches Nqpb

* wire load
Cw_setb setb vss '0.15f*cap_scale*wire_scale'
Cw_resetb resetb vss '0.15f*cap_scale*wire_scale'
Cw_qmid qmid vss '0.15f*cap_scale*wire_scale'
Cw_qbmid qbmid vss '0.15f*cap_scale*wire_scale'
Cw_q q vss '0.15f*cap_scale*wire_scale'
Cw_qb qb vss '0.15f*cap_scale*wire_scale'
.ends
