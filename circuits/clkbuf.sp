* CML to CMOS clock buffer
.subckt clkbuf inp inn ck ckb ckx vdd vss

* AC coupling and self-biased first stage, true side
* Each side is biased at its own trip point through its feedback resistor, so the duty cycle
* does not depend on the common mode or the swing of the interpolator output.
* The second stage is AC-coupled too and biased from its side's clock output, three inversions on.
* A threshold shift between the first and second stage then no longer moves the duty cycle, and
* the third stage and driver sit inside that loop as well.
* Threshold mismatch follows device area, and a shift moves an edge most where the edges are
* slow, so the first three stages carry the area and the driver stays at the size its load needs.
Ccp inp ap {40f*cscale}                        $ keeps about 95 % of the swing against the first stage's gates
Rfp ap bp {20k*rscale}                         $ high-pass corner far below 6.4 GHz, light load on bp
Nap_n bp ap vss vss nmos_lvt l=20n nfin=24 asej={24*fin_area} psej={24*fin_perimeter} adej={24*fin_area} pdej={24*fin_perimeter}  $ 24 fins, fast against its load with a third of the spread of a 3-fin stage
Nap_p bp ap vdd vdd pmos_lvt l=20n nfin=24 asej={24*fin_area} psej={24*fin_perimeter} adej={24*fin_area} pdej={24*fin_perimeter}  $ equal fins put the trip point near vdd/2
Cqp bp qp {80f*cscale}                        $ large against the 32-fin gates, so little swing is lost
Rqp qp ck {5k*rscale}                         $ holds the mean of ck at the second stage's input, 0.4 ns with Cqp
Nbp_n cp qp vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} psej={32*fin_perimeter} adej={32*fin_area} pdej={32*fin_perimeter}  $ slowest input edges after the first stage, so the most area
Nbp_p cp qp vdd vdd pmos_lvt l=20n nfin=32 asej={32*fin_area} psej={32*fin_perimeter} adej={32*fin_area} pdej={32*fin_perimeter}  $ same as Nbp_n
Ncp_n dp cp vss vss nmos_lvt l=20n nfin=24 asej={24*fin_area} psej={24*fin_perimeter} adej={24*fin_area} pdej={24*fin_perimeter}  $ fanout of about 1.5 from cp with the cross pair and tap
Ncp_p dp cp vdd vdd pmos_lvt l=20n nfin=24 asej={24*fin_area} psej={24*fin_perimeter} adej={24*fin_area} pdej={24*fin_perimeter}  $ same as Ncp_n
Ndp_n ck dp vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} psej={16*fin_perimeter} adej={16*fin_area} pdej={16*fin_perimeter}  $ two sampler clock pins and the deserialiser clocks
Ndp_p ck dp vdd vdd pmos_lvt l=20n nfin=17 asej={17*fin_area} psej={17*fin_perimeter} adej={17*fin_area} pdej={17*fin_perimeter}  $ one extra fin centres the duty cycle over the corners

* complement side, same sizes
Ccn inn an {40f*cscale}                        $ as Ccp
Rfn an bn {20k*rscale}                         $ as Rfp
Nan_n bn an vss vss nmos_lvt l=20n nfin=24 asej={24*fin_area} psej={24*fin_perimeter} adej={24*fin_area} pdej={24*fin_perimeter}  $ as Nap_n
Nan_p bn an vdd vdd pmos_lvt l=20n nfin=24 asej={24*fin_area} psej={24*fin_perimeter} adej={24*fin_area} pdej={24*fin_perimeter}  $ as Nap_p
Cqn bn qn {80f*cscale}                        $ as Cqp
Rqn qn ckb {5k*rscale}                        $ as Rqp
Nbn_n cn qn vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} psej={32*fin_perimeter} adej={32*fin_area} pdej={32*fin_perimeter}  $ as Nbp_n
Nbn_p cn qn vdd vdd pmos_lvt l=20n nfin=32 asej={32*fin_area} psej={32*fin_perimeter} adej={32*fin_area} pdej={32*fin_perimeter}  $ as Nbp_p
Ncn_n dn cn vss vss nmos_lvt l=20n nfin=24 asej={24*fin_area} psej={24*fin_perimeter} adej={24*fin_area} pdej={24*fin_perimeter}  $ as Ncp_n
Ncn_p dn cn vdd vdd pmos_lvt l=20n nfin=24 asej={24*fin_area} psej={24*fin_perimeter} adej={24*fin_area} pdej={24*fin_perimeter}  $ as Ncp_p
Ndn_n ckb dn vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} psej={16*fin_perimeter} adej={16*fin_area} pdej={16*fin_perimeter}  $ as Ndp_n
Ndn_p ckb dn vdd vdd pmos_lvt l=20n nfin=17 asej={17*fin_area} psej={17*fin_perimeter} adej={17*fin_area} pdej={17*fin_perimeter}  $ as Ndp_p

* cross-coupled pair holds the two sides in antiphase
Nxp_n cn cp vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} psej={8*fin_perimeter} adej={8*fin_area} pdej={8*fin_perimeter}  $ half the stage that drives cn, corrects without fighting it
Nxp_p cn cp vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} psej={8*fin_perimeter} adej={8*fin_area} pdej={8*fin_perimeter}  $ same as Nxp_n
Nxn_n cp cn vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} psej={8*fin_perimeter} adej={8*fin_area} pdej={8*fin_perimeter}  $ mirror of Nxp_n
Nxn_p cp cn vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} psej={8*fin_perimeter} adej={8*fin_area} pdej={8*fin_perimeter}  $ mirror of Nxp_p

* divider clock, tapped from cp so that the divider load stays off ck
Nep_n ep cp vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}  $ small tap on cp
Nep_p ep cp vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}  $ same as Nep_n
Nfp_n ckx ep vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}  $ drives one divider input inverter
Nfp_p ckx ep vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}  $ same as Nfp_n
Nen_n en cn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}  $ dummy tap, loads cn exactly as cp
Nen_p en cn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}  $ same as Nen_n

* wire loads
Cwap ap vss {0.15f*cscale*wire_scale}
Cwbp bp vss {0.15f*cscale*wire_scale}
Cwcp cp vss {0.15f*cscale*wire_scale}
Cwdp dp vss {0.15f*cscale*wire_scale}
Cwep ep vss {0.15f*cscale*wire_scale}
Cwqp qp vss {0.15f*cscale*wire_scale}
Cwan an vss {0.15f*cscale*wire_scale}
Cwbn bn vss {0.15f*cscale*wire_scale}
Cwcn cn vss {0.15f*cscale*wire_scale}
Cwdn dn vss {0.15f*cscale*wire_scale}
Cwen en vss {0.15f*cscale*wire_scale}
Cwqn qn vss {0.15f*cscale*wire_scale}
.ends clkbuf
