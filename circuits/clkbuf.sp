* CML to CMOS clock buffer
.subckt clkbuf inp inn ck ckb ckx vdd vss

* AC coupling and self-biased first stage, true side
* Each side is biased at its own trip point through its feedback resistor, so the duty cycle
* does not depend on the common mode or the swing of the interpolator output.
Ccp inp ap {20f*cscale}                        $ keeps about 95 % of the swing against 0.3 fF of gate
Rfp ap bp {40k*rscale}                         $ high-pass corner far below 6.4 GHz, light load on bp
Nap_n bp ap vss vss nmos_lvt l=20n nfin=3      $ small first stage, little gate on the coupling node
Nap_p bp ap vdd vdd pmos_lvt l=20n nfin=3      $ equal fins put the trip point near vdd/2
Nbp_n cp bp vss vss nmos_lvt l=20n nfin=4      $ fanout of about 2 from bp
Nbp_p cp bp vdd vdd pmos_lvt l=20n nfin=4      $ same as Nbp_n
Ncp_n dp cp vss vss nmos_lvt l=20n nfin=8      $ fanout of about 3 into the driver
Ncp_p dp cp vdd vdd pmos_lvt l=20n nfin=8      $ same as Ncp_n
Ndp_n ck dp vss vss nmos_lvt l=20n nfin=16     $ two sampler clock pins and the deserialiser clocks
Ndp_p ck dp vdd vdd pmos_lvt l=20n nfin=17     $ one extra fin centres the duty cycle over the corners

* complement side, same sizes
Ccn inn an {20f*cscale}                        $ as Ccp
Rfn an bn {40k*rscale}                         $ as Rfp
Nan_n bn an vss vss nmos_lvt l=20n nfin=3      $ as Nap_n
Nan_p bn an vdd vdd pmos_lvt l=20n nfin=3      $ as Nap_p
Nbn_n cn bn vss vss nmos_lvt l=20n nfin=4      $ as Nbp_n
Nbn_p cn bn vdd vdd pmos_lvt l=20n nfin=4      $ as Nbp_p
Ncn_n dn cn vss vss nmos_lvt l=20n nfin=8      $ as Ncp_n
Ncn_p dn cn vdd vdd pmos_lvt l=20n nfin=8      $ as Ncp_p
Ndn_n ckb dn vss vss nmos_lvt l=20n nfin=16    $ as Ndp_n
Ndn_p ckb dn vdd vdd pmos_lvt l=20n nfin=17    $ as Ndp_p

* cross-coupled pair holds the two sides in antiphase
Nxp_n cn cp vss vss nmos_lvt l=20n nfin=2      $ half the stage that drives cn, corrects without fighting it
Nxp_p cn cp vdd vdd pmos_lvt l=20n nfin=2      $ same as Nxp_n
Nxn_n cp cn vss vss nmos_lvt l=20n nfin=2      $ mirror of Nxp_n
Nxn_p cp cn vdd vdd pmos_lvt l=20n nfin=2      $ mirror of Nxp_p

* divider clock, tapped from cp so that the divider load stays off ck
Nep_n ep cp vss vss nmos_lvt l=20n nfin=2      $ small tap on cp
Nep_p ep cp vdd vdd pmos_lvt l=20n nfin=2      $ same as Nep_n
Nfp_n ckx ep vss vss nmos_lvt l=20n nfin=4     $ drives one divider input inverter
Nfp_p ckx ep vdd vdd pmos_lvt l=20n nfin=4     $ same as Nfp_n
Nen_n en cn vss vss nmos_lvt l=20n nfin=2      $ dummy tap, loads cn exactly as cp
Nen_p en cn vdd vdd pmos_lvt l=20n nfin=2      $ same as Nen_n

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
