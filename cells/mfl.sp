* mfl: misinformation filter across the four ways
.subckt mfl up0 up1 up2 up3 dn0 dn1 dn2 dn3 up dn vdd vss

* upb = not ((up0 | up1) & (up2 | up3))
Nupna upm up0 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stacked nmos doubled
Nupnb upm up1 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stacked nmos doubled
Nupnc upb up2 upm vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stacked nmos doubled
Nupnd upb up3 upm vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stacked nmos doubled
Nuppa upp01 up0 vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stacked pmos doubled
Nuppb upb up1 upp01 vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stacked pmos doubled
Nuppc upp23 up2 vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stacked pmos doubled
Nuppd upb up3 upp23 vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stacked pmos doubled
Nupon up upb vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ drives the cpump NAND3
Nupop up upb vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ drives the cpump NAND3

* dnb = not ((dn0 | dn1) & (dn2 | dn3))
Ndnna dnm dn0 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stacked nmos doubled
Ndnnb dnm dn1 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stacked nmos doubled
Ndnnc dnb dn2 dnm vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stacked nmos doubled
Ndnnd dnb dn3 dnm vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stacked nmos doubled
Ndnpa dnp01 dn0 vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stacked pmos doubled
Ndnpb dnb dn1 dnp01 vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stacked pmos doubled
Ndnpc dnp23 dn2 vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stacked pmos doubled
Ndnpd dnb dn3 dnp23 vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ stacked pmos doubled
Ndnon dn dnb vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n $ drives the cpump NAND3
Ndnop dn dnb vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n $ drives the cpump NAND3

* wire loads
Cw_upm upm vss '0.15f*cap_scale*wire_scale'
Cw_upp01 upp01 vss '0.15f*cap_scale*wire_scale'
Cw_upp23 upp23 vss '0.15f*cap_scale*wire_scale'
Cw_upb upb vss '0.15f*cap_scale*wire_scale'
Cw_up up vss '0.15f*cap_scale*wire_scale'
Cw_dnm dnm vss '0.15f*cap_scale*wire_scale'
Cw_dnp01 dnp01 vss '0.15f*cap_scale*wire_scale'
Cw_dnp23 dnp23 vss '0.15f*cap_scale*wire_scale'
Cw_dnb dnb vss '0.15f*cap_scale*wire_scale'
Cw_dn dn vss '0.15f*cap_scale*wire_scale'
.ends mfl
