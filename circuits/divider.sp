* Clock divider, 6.4 GHz to 3.2 and 1.6 GHz
.subckt divider ckx ck3g2 ck1g6 vdd vss

* two toggle stages
Xfirst ckx half vdd vss divider_toggle
Xsecond half quarter vdd vss divider_toggle

* outputs
Nc_n ck3g2 half vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ for observation only, light load on half
Nc_p ck3g2 half vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nc_n
Nd1_n qd1 quarter vss vss nmos_rvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ smallest and rvt: with Nd2 adds about 12 ps (tt), which moves the word capture towards the middle of the bit
Nd1_p qd1 quarter vdd vdd pmos_rvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nd1_n
Nd2_n qd2 qd1 vss vss nmos_rvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nd1_n
Nd2_p qd2 qd1 vdd vdd pmos_rvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nd1_n
Nd3_n qd3 qd2 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ fanout of 4 into the driver
Nd3_p qd3 qd2 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nd3_n
Nd4_n ck1g6 qd3 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter} $ four word clock inverters and the logic's clock pin
Nd4_p ck1g6 qd3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter} $ as Nd4_n

* wire loads
Cwhalf half vss {0.15f*cscale*wire_scale}
Cwquarter quarter vss {0.15f*cscale*wire_scale}
Cwqd1 qd1 vss {0.15f*cscale*wire_scale}
Cwqd2 qd2 vss {0.15f*cscale*wire_scale}
Cwqd3 qd3 vss {0.15f*cscale*wire_scale}
.ends divider

* TSPC flop, rising edge of ck, with its inverted output fed back to its input
* Every node is rewritten each cycle, so the stage starts from any state.
.subckt divider_toggle ck q vdd vss

* input stage, follows q while ck is low
Nin_p1 in1 q vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ smallest: toggles well within a half cycle at ss
Nin_p2 a ck in1 vdd pmos_lvt l=20n nfin=1 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ as Nin_p1
Nin_n a q vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nin_p1

* precharged stage, evaluates while ck is high
Nev_p b ck vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nin_p1
Nev_n1 b a ev1 vss nmos_lvt l=20n nfin=1 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ as Nin_p1
Nev_n2 ev1 ck vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nin_p1

* output stage, drives while ck is high
Nout_p q b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ drives the next stage's clock gates
Nout_n1 q ck out1 vss nmos_lvt l=20n nfin=2 asej=0 psej=0 adej={2*fin_area} pdej={2*fin_perimeter} $ as Nout_p
Nout_n2 out1 b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ as Nout_p

* wire loads
Cwin1 in1 vss {0.15f*cscale*wire_scale}
Cwa a vss {0.15f*cscale*wire_scale}
Cwb b vss {0.15f*cscale*wire_scale}
Cwev1 ev1 vss {0.15f*cscale*wire_scale}
Cwout1 out1 vss {0.15f*cscale*wire_scale}
.ends divider_toggle
