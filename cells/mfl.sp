* mfl: misinformation filter across the four ways
.subckt mfl up0 up1 up2 up3 dn0 dn1 dn2 dn3 up dn vdd vss

* up = (up0 | up1) & (up2 | up3)
Nuplona upa up0 vss vss nmos_lvt nfin=1 l=20n $ minimum, one load
Nuplonb upa up1 vss vss nmos_lvt nfin=1 l=20n $ minimum, one load
Nuplopa uplos up0 vdd vdd pmos_lvt nfin=2 l=20n $ stacked pmos doubled
Nuplopb upa up1 uplos vdd pmos_lvt nfin=2 l=20n $ stacked pmos doubled
Nuphina upb up2 vss vss nmos_lvt nfin=1 l=20n $ minimum, one load
Nuphinb upb up3 vss vss nmos_lvt nfin=1 l=20n $ minimum, one load
Nuphipa uphis up2 vdd vdd pmos_lvt nfin=2 l=20n $ stacked pmos doubled
Nuphipb upb up3 uphis vdd pmos_lvt nfin=2 l=20n $ stacked pmos doubled
Nupoutna up upa vss vss nmos_lvt nfin=2 l=20n $ drives the cpump NAND3
Nupoutnb up upb vss vss nmos_lvt nfin=2 l=20n $ drives the cpump NAND3
Nupoutpa upouts upa vdd vdd pmos_lvt nfin=4 l=20n $ stacked pmos doubled
Nupoutpb up upb upouts vdd pmos_lvt nfin=4 l=20n $ stacked pmos doubled

* dn = (dn0 | dn1) & (dn2 | dn3)
Ndnlona dna dn0 vss vss nmos_lvt nfin=1 l=20n $ minimum, one load
Ndnlonb dna dn1 vss vss nmos_lvt nfin=1 l=20n $ minimum, one load
Ndnlopa dnlos dn0 vdd vdd pmos_lvt nfin=2 l=20n $ stacked pmos doubled
Ndnlopb dna dn1 dnlos vdd pmos_lvt nfin=2 l=20n $ stacked pmos doubled
Ndnhina dnb dn2 vss vss nmos_lvt nfin=1 l=20n $ minimum, one load
Ndnhinb dnb dn3 vss vss nmos_lvt nfin=1 l=20n $ minimum, one load
Ndnhipa dnhis dn2 vdd vdd pmos_lvt nfin=2 l=20n $ stacked pmos doubled
Ndnhipb dnb dn3 dnhis vdd pmos_lvt nfin=2 l=20n $ stacked pmos doubled
Ndnoutna dn dna vss vss nmos_lvt nfin=2 l=20n $ drives the cpump NAND3
Ndnoutnb dn dnb vss vss nmos_lvt nfin=2 l=20n $ drives the cpump NAND3
Ndnoutpa dnouts dna vdd vdd pmos_lvt nfin=4 l=20n $ stacked pmos doubled
Ndnoutpb dn dnb dnouts vdd pmos_lvt nfin=4 l=20n $ stacked pmos doubled

* wire loads
Cw_upa upa vss '0.15f*cap_scale*wire_scale'
Cw_upb upb vss '0.15f*cap_scale*wire_scale'
Cw_uplos uplos vss '0.15f*cap_scale*wire_scale'
Cw_uphis uphis vss '0.15f*cap_scale*wire_scale'
Cw_upouts upouts vss '0.15f*cap_scale*wire_scale'
Cw_up up vss '0.15f*cap_scale*wire_scale'
Cw_dna dna vss '0.15f*cap_scale*wire_scale'
Cw_dnb dnb vss '0.15f*cap_scale*wire_scale'
Cw_dnlos dnlos vss '0.15f*cap_scale*wire_scale'
Cw_dnhis dnhis vss '0.15f*cap_scale*wire_scale'
Cw_dnouts dnouts vss '0.15f*cap_scale*wire_scale'
Cw_dn dn vss '0.15f*cap_scale*wire_scale'
.ends mfl
