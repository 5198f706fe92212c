* Retiming flop and 1:4 deserialiser of one sampler stream
.subckt deser d ckr ck ckb ck1g6 q0 q1 q2 q3 vdd vss

* retiming flop, on the rising edge of ckr (ck or ckb, by stream)
Nr1_n rn ckr vss vss nmos_lvt l=20n nfin=2     $ one flop of clock load
Nr1_p rn ckr vdd vdd pmos_lvt l=20n nfin=2     $ same as Nr1_n
Nr2_n rp rn vss vss nmos_lvt l=20n nfin=2      $ same as Nr1_n
Nr2_p rp rn vdd vdd pmos_lvt l=20n nfin=2      $ same as Nr1_p
Xretime d rp rn retimed vdd vss deser_dff

* shift clock, one inverter from each phase so that ck and ckb carry equal loads
Ns1_n sp ckb vss vss nmos_lvt l=20n nfin=3     $ four flops of clock load
Ns1_p sp ckb vdd vdd pmos_lvt l=20n nfin=3     $ same as Ns1_n
Ns2_n sn ck vss vss nmos_lvt l=20n nfin=3      $ same as Ns1_n
Ns2_p sn ck vdd vdd pmos_lvt l=20n nfin=3      $ same as Ns1_p

* shift register, on the rising edge of ck for every stream
Xalign retimed sp sn bit3 vdd vss deser_dff
Xshift1 bit3 sp sn bit2 vdd vss deser_dff
Xshift2 bit2 sp sn bit1 vdd vss deser_dff
Xshift3 bit1 sp sn bit0 vdd vss deser_dff

* word clock
* The word flops take the falling edge of ck1g6 about 25 ps late (tt), which places their
* capture near the middle of the shift register's bit. ck1g6 itself falls only 40 to 70 ps
* after the rising edge of ck that moves the shift register.
Nw1_n wd1 ck1g6 vss vss nmos_lvt l=20n nfin=1  $ weak on purpose, delay stage
Nw1_p wd1 ck1g6 vdd vdd pmos_lvt l=20n nfin=1  $ same as Nw1_n
Cwd1 wd1 vss {0.5f*cscale}                      $ sets the delay of the first stage
Nw2_n wd2 wd1 vss vss nmos_lvt l=20n nfin=1    $ as Nw1_n
Nw2_p wd2 wd1 vdd vdd pmos_lvt l=20n nfin=1    $ as Nw1_p
Cwd2 wd2 vss {0.5f*cscale}                      $ as Cwd1
Nw3_n wp wd2 vss vss nmos_lvt l=20n nfin=2     $ four flops of clock load
Nw3_p wp wd2 vdd vdd pmos_lvt l=20n nfin=2     $ same as Nw3_n
Nw4_n wn wp vss vss nmos_lvt l=20n nfin=2      $ same as Nw3_n
Nw4_p wn wp vdd vdd pmos_lvt l=20n nfin=2      $ same as Nw3_p

* word flops, launched on the falling edge of ck1g6, q0 oldest
Xword0 bit0 wp wn q0 vdd vss deser_dff
Xword1 bit1 wp wn q1 vdd vss deser_dff
Xword2 bit2 wp wn q2 vdd vss deser_dff
Xword3 bit3 wp wn q3 vdd vss deser_dff

* wire loads
Cwrn rn vss {0.15f*cscale*wire_scale}
Cwrp rp vss {0.15f*cscale*wire_scale}
Cwsp sp vss {0.15f*cscale*wire_scale}
Cwsn sn vss {0.15f*cscale*wire_scale}
Cwwd1 wd1 vss {0.15f*cscale*wire_scale}
Cwwd2 wd2 vss {0.15f*cscale*wire_scale}
Cwwp wp vss {0.15f*cscale*wire_scale}
Cwwn wn vss {0.15f*cscale*wire_scale}
Cwretimed retimed vss {0.15f*cscale*wire_scale}
Cwbit3 bit3 vss {0.15f*cscale*wire_scale}
Cwbit2 bit2 vss {0.15f*cscale*wire_scale}
Cwbit1 bit1 vss {0.15f*cscale*wire_scale}
Cwbit0 bit0 vss {0.15f*cscale*wire_scale}
.ends deser

* static master-slave flop, rising edge of cp, cn its complement
.subckt deser_dff d cp cn q vdd vss

* master, open while cp is low
Nt1_n d cn m vss nmos_lvt l=20n nfin=2         $ passes d to m in a few ps, light load on d
Nt1_p d cp m vdd pmos_lvt l=20n nfin=2         $ same as Nt1_n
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
No_n q s vss vss nmos_lvt l=20n nfin=2         $ output inverter, drives the next flop or a lane output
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
.ends deser_dff
