* CML to CMOS clock buffer
.subckt clkbuf inp inn ck ckb ckx vdd vss

* AC coupling and self-biased first stage, true side
* Each side is biased at its own trip point through its feedback resistor, so the duty cycle
* does not depend on the common mode or the swing of the interpolator output.
* The second stage is AC-coupled too and biased from its side's clock output, three inversions on.
* A threshold shift between the first and second stage then no longer moves the duty cycle, and
* the third stage and driver sit inside that loop as well.
Ccp inp ap {20f*cscale}                        $ keeps about 95 % of the swing against 0.3 fF of gate
Rfp ap bp {40k*rscale}                         $ high-pass corner far below 6.4 GHz, light load on bp
Nap_n bp ap vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} psej={3*fin_perimeter} adej={3*fin_area} pdej={3*fin_perimeter}      $ small first stage, little gate on the coupling node
Nap_p bp ap vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} psej={3*fin_perimeter} adej={3*fin_area} pdej={3*fin_perimeter}      $ equal fins put the trip point near vdd/2
Cqp bp qp {10f*cscale}                        $ large against the second stage's gates, so little swing is lost
Rqp qp ck {40k*rscale}                         $ holds the mean of ck at the second stage's input, far below 6.4 GHz
Nbp_n1 cp qp vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} psej={1*fin_perimeter} adej={1*fin_area} pdej={1*fin_perimeter}  $ four 1-fin units a type, each with its own shift, so the trip point averages four
Nbp_n2 cp qp vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} psej={1*fin_perimeter} adej={1*fin_area} pdej={1*fin_perimeter}
Nbp_n3 cp qp vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} psej={1*fin_perimeter} adej={1*fin_area} pdej={1*fin_perimeter}
Nbp_n4 cp qp vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} psej={1*fin_perimeter} adej={1*fin_area} pdej={1*fin_perimeter}
Nbp_p1 cp qp vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} psej={1*fin_perimeter} adej={1*fin_area} pdej={1*fin_perimeter}  $ same as Nbp_n1
Nbp_p2 cp qp vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} psej={1*fin_perimeter} adej={1*fin_area} pdej={1*fin_perimeter}
Nbp_p3 cp qp vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} psej={1*fin_perimeter} adej={1*fin_area} pdej={1*fin_perimeter}
Nbp_p4 cp qp vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} psej={1*fin_perimeter} adej={1*fin_area} pdej={1*fin_perimeter}
Ncp_n1 dp cp vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}  $ four 2-fin units a type for the same reason
Ncp_n2 dp cp vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ncp_n3 dp cp vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ncp_n4 dp cp vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ncp_p1 dp cp vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}  $ same as Ncp_n1
Ncp_p2 dp cp vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ncp_p3 dp cp vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ncp_p4 dp cp vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndp_n1 ck dp vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}  $ eight 2-fin units a type, two sampler clock pins and the deserialiser clocks
Ndp_n2 ck dp vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndp_n3 ck dp vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndp_n4 ck dp vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndp_n5 ck dp vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndp_n6 ck dp vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndp_n7 ck dp vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndp_n8 ck dp vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndp_p1 ck dp vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}  $ same as Ndp_n1
Ndp_p2 ck dp vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndp_p3 ck dp vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndp_p4 ck dp vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndp_p5 ck dp vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndp_p6 ck dp vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndp_p7 ck dp vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndp_p8 ck dp vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} psej={3*fin_perimeter} adej={3*fin_area} pdej={3*fin_perimeter}  $ one extra fin centres the duty cycle over the corners

* complement side, same sizes
Ccn inn an {20f*cscale}                        $ as Ccp
Rfn an bn {40k*rscale}                         $ as Rfp
Nan_n bn an vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} psej={3*fin_perimeter} adej={3*fin_area} pdej={3*fin_perimeter}      $ as Nap_n
Nan_p bn an vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} psej={3*fin_perimeter} adej={3*fin_area} pdej={3*fin_perimeter}      $ as Nap_p
Cqn bn qn {10f*cscale}                        $ as Cqp
Rqn qn ckb {40k*rscale}                        $ as Rqp
Nbn_n1 cn qn vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} psej={1*fin_perimeter} adej={1*fin_area} pdej={1*fin_perimeter}  $ as Nbp_n1
Nbn_n2 cn qn vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} psej={1*fin_perimeter} adej={1*fin_area} pdej={1*fin_perimeter}
Nbn_n3 cn qn vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} psej={1*fin_perimeter} adej={1*fin_area} pdej={1*fin_perimeter}
Nbn_n4 cn qn vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} psej={1*fin_perimeter} adej={1*fin_area} pdej={1*fin_perimeter}
Nbn_p1 cn qn vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} psej={1*fin_perimeter} adej={1*fin_area} pdej={1*fin_perimeter}  $ as Nbp_p1
Nbn_p2 cn qn vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} psej={1*fin_perimeter} adej={1*fin_area} pdej={1*fin_perimeter}
Nbn_p3 cn qn vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} psej={1*fin_perimeter} adej={1*fin_area} pdej={1*fin_perimeter}
Nbn_p4 cn qn vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} psej={1*fin_perimeter} adej={1*fin_area} pdej={1*fin_perimeter}
Ncn_n1 dn cn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}  $ as Ncp_n1
Ncn_n2 dn cn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ncn_n3 dn cn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ncn_n4 dn cn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ncn_p1 dn cn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}  $ as Ncp_p1
Ncn_p2 dn cn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ncn_p3 dn cn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ncn_p4 dn cn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndn_n1 ckb dn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}  $ as Ndp_n1
Ndn_n2 ckb dn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndn_n3 ckb dn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndn_n4 ckb dn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndn_n5 ckb dn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndn_n6 ckb dn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndn_n7 ckb dn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndn_n8 ckb dn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndn_p1 ckb dn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}  $ as Ndp_p1
Ndn_p2 ckb dn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndn_p3 ckb dn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndn_p4 ckb dn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndn_p5 ckb dn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndn_p6 ckb dn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndn_p7 ckb dn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ndn_p8 ckb dn vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} psej={3*fin_perimeter} adej={3*fin_area} pdej={3*fin_perimeter}  $ as Ndp_p8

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
Cwqp qp vss {0.15f*cscale*wire_scale}
Cwan an vss {0.15f*cscale*wire_scale}
Cwbn bn vss {0.15f*cscale*wire_scale}
Cwcn cn vss {0.15f*cscale*wire_scale}
Cwdn dn vss {0.15f*cscale*wire_scale}
Cwen en vss {0.15f*cscale*wire_scale}
Cwqn qn vss {0.15f*cscale*wire_scale}
.ends clkbuf
