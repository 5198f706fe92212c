* Clock divider, 6.4 GHz to 3.2 and 1.6 GHz
.subckt divider ckx ck3g2 ck1g6 vdd vss

* first stage, on ckx
Na1_n an ckx vss vss nmos_lvt l=20n nfin=2     $ light load on the clock buffer's ckx
Na1_p an ckx vdd vdd pmos_lvt l=20n nfin=2     $ same as Na1_n
Na2_n ap an vss vss nmos_lvt l=20n nfin=4      $ drives half of the flop's clock gates
Na2_p ap an vdd vdd pmos_lvt l=20n nfin=4      $ same as Na2_n
Xfirst ap an half vdd vss divider_dff

* second stage, on the 3.2 GHz clock
Nb1_n bn half vss vss nmos_lvt l=20n nfin=2    $ as Na1_n
Nb1_p bn half vdd vdd pmos_lvt l=20n nfin=2    $ as Na1_p
Nb2_n bp bn vss vss nmos_lvt l=20n nfin=4      $ as Na2_n
Nb2_p bp bn vdd vdd pmos_lvt l=20n nfin=4      $ as Na2_p
Xsecond bp bn quarter vdd vss divider_dff

* outputs
Nc1_n ck3g2 bn vss vss nmos_lvt l=20n nfin=2   $ for observation only
Nc1_p ck3g2 bn vdd vdd pmos_lvt l=20n nfin=2   $ same as Nc1_n
Nd1_n qn quarter vss vss nmos_lvt l=20n nfin=2 $ fanout of 4 into the driver
Nd1_p qn quarter vdd vdd pmos_lvt l=20n nfin=2 $ same as Nd1_n
Nd2_n ck1g6 qn vss vss nmos_lvt l=20n nfin=8   $ four deserialisers and the logic's clock pin
Nd2_p ck1g6 qn vdd vdd pmos_lvt l=20n nfin=8   $ same as Nd2_n

* wire loads
Cwan an vss {0.15f*cscale*wire_scale}
Cwap ap vss {0.15f*cscale*wire_scale}
Cwhalf half vss {0.15f*cscale*wire_scale}
Cwbn bn vss {0.15f*cscale*wire_scale}
Cwbp bp vss {0.15f*cscale*wire_scale}
Cwquarter quarter vss {0.15f*cscale*wire_scale}
Cwqn qn vss {0.15f*cscale*wire_scale}
.ends divider

* toggle flop, rising edge of cp: the master takes the slave's inverted node
.subckt divider_dff cp cn q vdd vss

* master, open while cp is low
Nt1_n s cn m vss nmos_lvt l=20n nfin=2         $ passes s to m within a quarter cycle at ss
Nt1_p s cp m vdd pmos_lvt l=20n nfin=2         $ same as Nt1_n
Nm_n mb m vss vss nmos_lvt l=20n nfin=2        $ drives the slave gate and keeper
Nm_p mb m vdd vdd pmos_lvt l=20n nfin=2        $ same as Nm_n
Nkm_p1 km1 mb vdd vdd pmos_lvt l=20n nfin=1    $ keeper, smallest device, clocked off while m is written
Nkm_p2 m cn km1 vdd pmos_lvt l=20n nfin=1      $ keeper clock gate
Nkm_n2 m cp km2 vss nmos_lvt l=20n nfin=1      $ keeper clock gate
Nkm_n1 km2 mb vss vss nmos_lvt l=20n nfin=1    $ keeper, smallest device

* slave, open while cp is high
Nt2_n mb cp s vss nmos_lvt l=20n nfin=2        $ as Nt1_n
Nt2_p mb cn s vdd pmos_lvt l=20n nfin=2        $ as Nt1_p
Ns_n sb s vss vss nmos_lvt l=20n nfin=2        $ drives the slave keeper only
Ns_p sb s vdd vdd pmos_lvt l=20n nfin=2        $ same as Ns_n
Nks_p1 ks1 sb vdd vdd pmos_lvt l=20n nfin=1    $ as Nkm_p1
Nks_p2 s cp ks1 vdd pmos_lvt l=20n nfin=1      $ keeper clock gate
Nks_n2 s cn ks2 vss nmos_lvt l=20n nfin=1      $ keeper clock gate
Nks_n1 ks2 sb vss vss nmos_lvt l=20n nfin=1    $ as Nkm_n1
No_n q s vss vss nmos_lvt l=20n nfin=2         $ output inverter, isolates s from the next stage
No_p q s vdd vdd pmos_lvt l=20n nfin=2         $ same as No_n

* wire loads
Cwm m vss {0.15f*cscale*wire_scale}
Cwmb mb vss {0.15f*cscale*wire_scale}
Cws s vss {0.15f*cscale*wire_scale}
Cwsb sb vss {0.15f*cscale*wire_scale}
Cwkm1 km1 vss {0.15f*cscale*wire_scale}
Cwkm2 km2 vss {0.15f*cscale*wire_scale}
Cwks1 ks1 vss {0.15f*cscale*wire_scale}
Cwks2 ks2 vss {0.15f*cscale*wire_scale}
.ends divider_dff
