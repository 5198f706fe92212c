* Offset-binary trim current into the sampler's integrating nodes
.subckt trim_dac t0 t1 t2 t3 t4 t5 clk xp xn vbn vdd vss

* local bias
Nr1 pg vbn rm vss nmos_lvt l=20n nfin=2 $ one unit stack, 12.5 uA
Nr2 rm vbn vss vss nmos_lvt l=20n nfin=2 $ unit stack, lower device
Npd pg pg vdd vdd pmos_lvt l=20n nfin=1 m=16 $ divides the unit current by 16
Npo vt pg vdd vdd pmos_lvt l=20n nfin=1 $ 0.8 uA into the lvt diode
* The cells are slvt and their reference is lvt, both in weak inversion. The cell current then
* rises about 1.9 times from ss to ff, as the sampler's input gm does, so the step holds over corners.
Nd vt vt vdm vss nmos_lvt l=20n nfin=1 m=17 $ sets the cell current, about 1.4 mV a step at tt
Nd2 vdm vt vss vss nmos_lvt l=20n nfin=1 m=17 $ stacked like the cells

* shared cascodes, keep the code-dependent cell capacitance off xp and xn
Ncn en vbn dn vss nmos_slvt l=20n nfin=8 $ carries up to 64 units with dn above 0.09 V
Ncp ep vbn dp vss nmos_slvt l=20n nfin=8 $ matches Ncn

* evaluation steering
* The current goes to vdd while clk is low. Drawn through the precharge devices, it lowers xp or xn
* by an amount that depends on the corner and moves the threshold.
Nck ckb clk vss vss nmos_lvt l=20n nfin=1 $ local clock inverter, light load on clk
Npck ckb clk vdd vdd pmos_lvt l=20n nfin=1 $ local clock inverter
Nen xn clk en vss nmos_lvt l=20n nfin=2 $ to xn while clk is high
Nep xp clk ep vss nmos_lvt l=20n nfin=2 $ matches Nen
Nvn vdd ckb en vss nmos_lvt l=20n nfin=2 $ holds en near vdd - vth so xn sees no charge step
Nvp vdd ckb ep vss nmos_lvt l=20n nfin=2 $ matches Nvn

* extra unit that centres code 32
Nux dp vt sx vss nmos_slvt l=20n nfin=1 m=2 $ one unit, always on the xp side
Nvx sx vt vss vss nmos_slvt l=20n nfin=1 m=2 $ stacked against DIBL

* bit 0
Nib0 tb0 t0 vss vss nmos_lvt l=20n nfin=1 $ complement for the xp switch
Npib0 tb0 t0 vdd vdd pmos_lvt l=20n nfin=1 $ complement for the xp switch
Nu0 c0 vt s0 vss nmos_slvt l=20n nfin=1 m=2 $ 1 unit(s) of 2 fins
Nv0 s0 vt vss vss nmos_slvt l=20n nfin=1 m=2 $ stacked: the upper device cuts DIBL as dn moves
Nsn0 dn t0 c0 vss nmos_lvt l=20n nfin=1 $ 1 to xn (raises the threshold)
Nsp0 dp tb0 c0 vss nmos_lvt l=20n nfin=1 $ 0 to xp

* bit 1
Nib1 tb1 t1 vss vss nmos_lvt l=20n nfin=1 $ complement for the xp switch
Npib1 tb1 t1 vdd vdd pmos_lvt l=20n nfin=1 $ complement for the xp switch
Nu1 c1 vt s1 vss nmos_slvt l=20n nfin=1 m=4 $ 2 unit(s) of 2 fins
Nv1 s1 vt vss vss nmos_slvt l=20n nfin=1 m=4 $ stacked: the upper device cuts DIBL as dn moves
Nsn1 dn t1 c1 vss nmos_lvt l=20n nfin=1 $ 1 to xn (raises the threshold)
Nsp1 dp tb1 c1 vss nmos_lvt l=20n nfin=1 $ 0 to xp

* bit 2
Nib2 tb2 t2 vss vss nmos_lvt l=20n nfin=1 $ complement for the xp switch
Npib2 tb2 t2 vdd vdd pmos_lvt l=20n nfin=1 $ complement for the xp switch
Nu2 c2 vt s2 vss nmos_slvt l=20n nfin=1 m=8 $ 4 unit(s) of 2 fins
Nv2 s2 vt vss vss nmos_slvt l=20n nfin=1 m=8 $ stacked: the upper device cuts DIBL as dn moves
Nsn2 dn t2 c2 vss nmos_lvt l=20n nfin=2 $ 1 to xn (raises the threshold)
Nsp2 dp tb2 c2 vss nmos_lvt l=20n nfin=2 $ 0 to xp

* bit 3
Nib3 tb3 t3 vss vss nmos_lvt l=20n nfin=1 $ complement for the xp switch
Npib3 tb3 t3 vdd vdd pmos_lvt l=20n nfin=1 $ complement for the xp switch
Nu3 c3 vt s3 vss nmos_slvt l=20n nfin=1 m=16 $ 8 unit(s) of 2 fins
Nv3 s3 vt vss vss nmos_slvt l=20n nfin=1 m=16 $ stacked: the upper device cuts DIBL as dn moves
Nsn3 dn t3 c3 vss nmos_lvt l=20n nfin=4 $ 1 to xn (raises the threshold)
Nsp3 dp tb3 c3 vss nmos_lvt l=20n nfin=4 $ 0 to xp

* bit 4
Nib4 tb4 t4 vss vss nmos_lvt l=20n nfin=1 $ complement for the xp switch
Npib4 tb4 t4 vdd vdd pmos_lvt l=20n nfin=1 $ complement for the xp switch
Nu4 c4 vt s4 vss nmos_slvt l=20n nfin=1 m=32 $ 16 unit(s) of 2 fins
Nv4 s4 vt vss vss nmos_slvt l=20n nfin=1 m=32 $ stacked: the upper device cuts DIBL as dn moves
Nsn4 dn t4 c4 vss nmos_lvt l=20n nfin=8 $ 1 to xn (raises the threshold)
Nsp4 dp tb4 c4 vss nmos_lvt l=20n nfin=8 $ 0 to xp

* bit 5
Nib5 tb5 t5 vss vss nmos_lvt l=20n nfin=1 $ complement for the xp switch
Npib5 tb5 t5 vdd vdd pmos_lvt l=20n nfin=1 $ complement for the xp switch
Nu5 c5 vt s5 vss nmos_slvt l=20n nfin=1 m=64 $ 32 unit(s) of 2 fins
Nv5 s5 vt vss vss nmos_slvt l=20n nfin=1 m=64 $ stacked: the upper device cuts DIBL as dn moves
Nsn5 dn t5 c5 vss nmos_lvt l=20n nfin=16 $ 1 to xn (raises the threshold)
Nsp5 dp tb5 c5 vss nmos_lvt l=20n nfin=16 $ 0 to xp

* wire loads
Cw1 pg vss {0.15f*cscale*wire_scale}
Cw2 rm vss {0.15f*cscale*wire_scale}
Cw3 vt vss {0.15f*cscale*wire_scale}
Cw4 vdm vss {0.15f*cscale*wire_scale}
Cw5 sx vss {0.15f*cscale*wire_scale}
Cw6 dn vss {0.15f*cscale*wire_scale}
Cw7 dp vss {0.15f*cscale*wire_scale}
Cw8 en vss {0.15f*cscale*wire_scale}
Cw9 ep vss {0.15f*cscale*wire_scale}
Cw10 ckb vss {0.15f*cscale*wire_scale}
Cw11 tb0 vss {0.15f*cscale*wire_scale}
Cw12 c0 vss {0.15f*cscale*wire_scale}
Cw13 s0 vss {0.15f*cscale*wire_scale}
Cw14 tb1 vss {0.15f*cscale*wire_scale}
Cw15 c1 vss {0.15f*cscale*wire_scale}
Cw16 s1 vss {0.15f*cscale*wire_scale}
Cw17 tb2 vss {0.15f*cscale*wire_scale}
Cw18 c2 vss {0.15f*cscale*wire_scale}
Cw19 s2 vss {0.15f*cscale*wire_scale}
Cw20 tb3 vss {0.15f*cscale*wire_scale}
Cw21 c3 vss {0.15f*cscale*wire_scale}
Cw22 s3 vss {0.15f*cscale*wire_scale}
Cw23 tb4 vss {0.15f*cscale*wire_scale}
Cw24 c4 vss {0.15f*cscale*wire_scale}
Cw25 s4 vss {0.15f*cscale*wire_scale}
Cw26 tb5 vss {0.15f*cscale*wire_scale}
Cw27 c5 vss {0.15f*cscale*wire_scale}
Cw28 s5 vss {0.15f*cscale*wire_scale}
.ends
