* CML to CMOS clock buffer
.subckt clkbuf inp inn ck ckb ckx vdd vss

* AC coupling and self-biased first stage, true side
* Each side is biased at its own trip point through its feedback resistor, so the duty cycle
* does not depend on the common mode or the swing of the interpolator output.
Ccp inp ap {20f*cscale}                        $ keeps about 95 % of the swing against 0.3 fF of gate
Rfp ap bp {40k*rscale}                         $ high-pass corner far below 6.4 GHz, light load on bp
Nap_n bp ap vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} psej={3*fin_perimeter} adej={3*fin_area} pdej={3*fin_perimeter}      $ small first stage, little gate on the coupling node
Nap_p bp ap vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} psej={3*fin_perimeter} adej={3*fin_area} pdej={3*fin_perimeter}      $ equal fins put the trip point near vdd/2
Nbp_n cp bp vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}      $ fanout of about 2 from bp
Nbp_p cp bp vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}      $ same as Nbp_n
Ncp_n dp cp vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} psej={8*fin_perimeter} adej={8*fin_area} pdej={8*fin_perimeter}      $ fanout of about 3 into the driver
Ncp_p dp cp vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} psej={8*fin_perimeter} adej={8*fin_area} pdej={8*fin_perimeter}      $ same as Ncp_n
Ndp_n ck dp vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} psej={16*fin_perimeter} adej={16*fin_area} pdej={16*fin_perimeter}     $ two sampler clock pins and the deserialiser clocks
Ndp_p ck dp vdd vdd pmos_lvt l=20n nfin=17 asej={17*fin_area} psej={17*fin_perimeter} adej={17*fin_area} pdej={17*fin_perimeter}     $ one extra fin centres the duty cycle over the corners

* complement side, same sizes
Ccn inn an {20f*cscale}                        $ as Ccp
Rfn an bn {40k*rscale}                         $ as Rfp
Nan_n bn an vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} psej={3*fin_perimeter} adej={3*fin_area} pdej={3*fin_perimeter}      $ as Nap_n
Nan_p bn an vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} psej={3*fin_perimeter} adej={3*fin_area} pdej={3*fin_perimeter}      $ as Nap_p
Nbn_n cn bn vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}      $ as Nbp_n
Nbn_p cn bn vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}      $ as Nbp_p
Ncn_n dn cn vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} psej={8*fin_perimeter} adej={8*fin_area} pdej={8*fin_perimeter}      $ as Ncp_n
Ncn_p dn cn vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} psej={8*fin_perimeter} adej={8*fin_area} pdej={8*fin_perimeter}      $ as Ncp_p
Ndn_n ckb dn vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} psej={16*fin_perimeter} adej={16*fin_area} pdej={16*fin_perimeter}    $ as Ndp_n
Ndn_p ckb dn vdd vdd pmos_lvt l=20n nfin=17 asej={17*fin_area} psej={17*fin_perimeter} adej={17*fin_area} pdej={17*fin_perimeter}    $ as Ndp_p

* cross-coupled pair holds the two sides in antiphase
Nxp_n cn cp vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}      $ half the stage that drives cn, corrects without fighting it
Nxp_p cn cp vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}      $ same as Nxp_n
Nxn_n cp cn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}      $ mirror of Nxp_n
Nxn_p cp cn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}      $ mirror of Nxp_p

* divider clock, tapped from cp so that the divider load stays off ck
Nep_n ep cp vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}      $ small tap on cp
Nep_p ep cp vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}      $ same as Nep_n
Nfp_n ckx ep vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}     $ drives one divider input inverter
Nfp_p ckx ep vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}     $ same as Nfp_n
Nen_n en cn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}      $ dummy tap, loads cn exactly as cp
Nen_p en cn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}      $ same as Nen_n

* wire loads
Cwap ap vss {0.15f*cscale*wire_scale}
Cwbp bp vss {0.15f*cscale*wire_scale}
Cwcp cp vss {0.15f*cscale*wire_scale}
Cwdp dp vss {0.15f*cscale*wire_scale}
Cwep ep vss {0.15f*cscale*wire_scale}
Cwan an vss {0.15f*cscale*wire_scale}
Cwbn bn vss {0.15f*cscale*wire_scale}
Cwcn cn vss {0.15f*cscale*wire_scale}
Cwdn dn vss {0.15f*cscale*wire_scale}
Cwen en vss {0.15f*cscale*wire_scale}
.ends clkbuf
