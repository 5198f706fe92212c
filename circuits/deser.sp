* Retiming flop and 1:4 deserialiser of one sampler stream
.subckt deser d ckr ck ckb ck1g6 q0 q1 q2 q3 vdd vss

* retiming, on the rising edge of ckr (ck or ckb, by stream)
Xretime d ckr dr vdd vss deser_rise

* shift register, moved by the rising edge of ck
* Two stages clock on ck and two on the falling edge of ckb, so that ck and ckb carry the same
* load. The retiming flop and the first stage invert twice between them, and the other stages
* carry an output inverter, so every bit reaches the word flops in the polarity of d.
Xalign dr ck bit3 vdd vss deser_rise
Xshift1 bit3 ckb s1b vdd vss deser_fall
Nshift1_n bit2 s1b vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ drives two flop inputs
Nshift1_p bit2 s1b vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nshift1_n
Xshift2 bit2 ck s2b vdd vss deser_rise
Nshift2_n bit1 s2b vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nshift1_n
Nshift2_p bit1 s2b vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nshift1_n
Xshift3 bit1 ckb s3b vdd vss deser_fall
Nshift3_n bit0 s3b vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ drives one flop input
Nshift3_p bit0 s3b vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nshift3_n

* word clock
* One slow inverter turns the falling edge of ck1g6 into the rising edge of wck about 15 ps
* later (tt). With the divider's own delay this places the capture about 70 ps after the edge
* of ck that moved the shift register (tt), past the settling of its bits at 10 to 25 ps.
Nword_n wck ck1g6 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ smallest, the delay is wanted
Nword_p wck ck1g6 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nword_n

* word flops, q0 oldest
Xword0 bit0 wck w0b vdd vss deser_rise
Nword0_n q0 w0b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ static output into the logic's wiring
Nword0_p q0 w0b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ as Nword0_n
Xword1 bit1 wck w1b vdd vss deser_rise
Nword1_n q1 w1b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ as Nword0_n
Nword1_p q1 w1b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ as Nword0_n
Xword2 bit2 wck w2b vdd vss deser_rise
Nword2_n q2 w2b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ as Nword0_n
Nword2_p q2 w2b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ as Nword0_n
Xword3 bit3 wck w3b vdd vss deser_rise
Nword3_n q3 w3b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ as Nword0_n
Nword3_p q3 w3b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ as Nword0_n

* wire loads
Cwdr dr vss {0.15f*cscale*wire_scale}
Cwbit3 bit3 vss {0.15f*cscale*wire_scale}
Cws1b s1b vss {0.15f*cscale*wire_scale}
Cwbit2 bit2 vss {0.15f*cscale*wire_scale}
Cws2b s2b vss {0.15f*cscale*wire_scale}
Cwbit1 bit1 vss {0.15f*cscale*wire_scale}
Cws3b s3b vss {0.15f*cscale*wire_scale}
Cwbit0 bit0 vss {0.15f*cscale*wire_scale}
Cwwck wck vss {0.15f*cscale*wire_scale}
Cww0b w0b vss {0.15f*cscale*wire_scale}
Cww1b w1b vss {0.15f*cscale*wire_scale}
Cww2b w2b vss {0.15f*cscale*wire_scale}
Cww3b w3b vss {0.15f*cscale*wire_scale}
.ends deser

* TSPC flop, rising edge of ck, inverted output
* The stages hold their state on gate capacitance for up to half a clock cycle, which is 312 ps
* in the word flops.
.subckt deser_rise d ck qb vdd vss

* input stage, follows d while ck is low
Nin_p1 in1 d vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ smallest: light load on d and on the clock
Nin_p2 a ck in1 vdd pmos_lvt l=20n nfin=1 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ as Nin_p1
Nin_n a d vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nin_p1

* precharged stage, evaluates while ck is high
Nev_p b ck vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ precharge has half a cycle
Nev_n1 b a ev1 vss nmos_slvt l=20n nfin=2 asej=0 psej=0 adej={2*fin_area} pdej={2*fin_perimeter} $ discharges b before the output stage can follow it
Nev_n2 ev1 ck vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ as Nev_n1

* output stage, drives while ck is high
Nout_p qb b vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nin_p1
Nout_n1 qb ck out1 vss nmos_rvt l=20n nfin=1 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ rvt: turns on after Nev_n2, keeps the precharge glitch shallow
Nout_n2 out1 b vss vss nmos_rvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nout_n1

* wire loads
Cwin1 in1 vss {0.15f*cscale*wire_scale}
Cwa a vss {0.15f*cscale*wire_scale}
Cwb b vss {0.15f*cscale*wire_scale}
Cwev1 ev1 vss {0.15f*cscale*wire_scale}
Cwout1 out1 vss {0.15f*cscale*wire_scale}
.ends deser_rise

* TSPC flop, falling edge of ckb, inverted output, the dual of deser_rise
.subckt deser_fall d ckb qb vdd vss

* input stage, follows d while ckb is high
Nin_n1 in1 d vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as in deser_rise
Nin_n2 a ckb in1 vss nmos_lvt l=20n nfin=1 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ as Nin_n1
Nin_p a d vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nin_n1

* discharged stage, evaluates while ckb is low
Nev_n b ckb vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nin_n1
Nev_p1 b a ev1 vdd pmos_slvt l=20n nfin=2 asej=0 psej=0 adej={2*fin_area} pdej={2*fin_perimeter} $ as in deser_rise
Nev_p2 ev1 ckb vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ as in deser_rise

* output stage, drives while ckb is low
Nout_n qb b vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nin_n1
Nout_p1 qb ckb out1 vdd pmos_rvt l=20n nfin=1 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ as in deser_rise
Nout_p2 out1 b vdd vdd pmos_rvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as in deser_rise

* wire loads
Cwin1 in1 vss {0.15f*cscale*wire_scale}
Cwa a vss {0.15f*cscale*wire_scale}
Cwb b vss {0.15f*cscale*wire_scale}
Cwev1 ev1 vss {0.15f*cscale*wire_scale}
Cwout1 out1 vss {0.15f*cscale*wire_scale}
.ends deser_fall
