* Offset trim: resistor voltage DAC into an auxiliary pair on the sampler's integrating nodes
.subckt trim_dac t0 t1 t2 t3 t4 t5 clk xp xn vbn vdd vss

* The threshold moves by gm(aux)/gm(main) times the DAC voltage. The auxiliary pair is the same
* device at the same current density as the sampler's input pair, so that ratio holds over the
* corners, and the DAC voltage is a resistor ratio of vdd. vbn is not used.

* bit complements
Nib0 b0 t0 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ drives one unit inverter
Npib0 b0 t0 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nib0
Nib1 b1 t1 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ two unit inverters
Npib1 b1 t1 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nib1
Nib2 b2 t2 vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ four unit inverters, static, speed does not matter
Npib2 b2 t2 vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nib2
Nib3 b3 t3 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ eight unit inverters
Npib3 b3 t3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ as Nib3
Nib4 b4 t4 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ 16 unit inverters
Npib4 b4 t4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ as Nib4
Nib5 b5 t5 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter} $ 32 unit inverters
Npib5 b5 t5 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter} $ as Nib5

* true side, gp = vdd*code/64 before the network below
* Each unit is an inverter of one fin and 1.28 Mohm, and bit k is 2^k units in parallel, so the
* switch resistance (about 1 % of a unit) scales with the weight and the steps stay equal.
Nup0 up0 b0 vss vss nmos_lvt l=20n nfin=1 m=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ one unit
Npup0 up0 b0 vdd vdd pmos_lvt l=20n nfin=1 m=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ one unit
Rup0 up0 gp {1.28meg*rscale} $ unit resistor, 20 kohm for all 64 units in parallel
Nup1 up1 b1 vss vss nmos_lvt l=20n nfin=1 m=2 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ two units
Npup1 up1 b1 vdd vdd pmos_lvt l=20n nfin=1 m=2 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ two units
Rup1 up1 gp {640k*rscale} $ two units
Nup2 up2 b2 vss vss nmos_lvt l=20n nfin=1 m=4 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ four units
Npup2 up2 b2 vdd vdd pmos_lvt l=20n nfin=1 m=4 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ four units
Rup2 up2 gp {320k*rscale} $ four units
Nup3 up3 b3 vss vss nmos_lvt l=20n nfin=1 m=8 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ eight units
Npup3 up3 b3 vdd vdd pmos_lvt l=20n nfin=1 m=8 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ eight units
Rup3 up3 gp {160k*rscale} $ eight units
Nup4 up4 b4 vss vss nmos_lvt l=20n nfin=1 m=16 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ 16 units
Npup4 up4 b4 vdd vdd pmos_lvt l=20n nfin=1 m=16 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ 16 units
Rup4 up4 gp {80k*rscale} $ 16 units
Nup5 up5 b5 vss vss nmos_lvt l=20n nfin=1 m=32 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ 32 units
Npup5 up5 b5 vdd vdd pmos_lvt l=20n nfin=1 m=32 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ 32 units
Rup5 up5 gp {40k*rscale} $ 32 units
Nzp zp vdd vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ 64th unit, always low
Npzp zp vdd vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ off, keeps the unit's capacitance equal
Rzp zp gp {1.28meg*rscale} $ unit resistor

* complement side, gn = vdd*(64 - code)/64, so gp - gn is zero at code 32
Nun0 un0 t0 vss vss nmos_lvt l=20n nfin=1 m=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nup0
Npun0 un0 t0 vdd vdd pmos_lvt l=20n nfin=1 m=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Npup0
Run0 un0 gn {1.28meg*rscale} $ as Rup0
Nun1 un1 t1 vss vss nmos_lvt l=20n nfin=1 m=2 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nup1
Npun1 un1 t1 vdd vdd pmos_lvt l=20n nfin=1 m=2 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Npup1
Run1 un1 gn {640k*rscale} $ as Rup1
Nun2 un2 t2 vss vss nmos_lvt l=20n nfin=1 m=4 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nup2
Npun2 un2 t2 vdd vdd pmos_lvt l=20n nfin=1 m=4 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Npup2
Run2 un2 gn {320k*rscale} $ as Rup2
Nun3 un3 t3 vss vss nmos_lvt l=20n nfin=1 m=8 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nup3
Npun3 un3 t3 vdd vdd pmos_lvt l=20n nfin=1 m=8 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Npup3
Run3 un3 gn {160k*rscale} $ as Rup3
Nun4 un4 t4 vss vss nmos_lvt l=20n nfin=1 m=16 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nup4
Npun4 un4 t4 vdd vdd pmos_lvt l=20n nfin=1 m=16 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Npup4
Run4 un4 gn {80k*rscale} $ as Rup4
Nun5 un5 t5 vss vss nmos_lvt l=20n nfin=1 m=32 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nup5
Npun5 un5 t5 vdd vdd pmos_lvt l=20n nfin=1 m=32 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Npup5
Run5 un5 gn {40k*rscale} $ as Rup5
Nzn zn vss vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ off, as Npzp
Npzn zn vss vdd vdd pmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ 64th unit, always high
Rzn zn gn {1.28meg*rscale} $ as Rzp

* level and scale
Rlp vdd gp {20k*rscale} $ equal to the units' 20 kohm, lifts the common mode to 3/4 vdd
Rln vdd gn {20k*rscale} $ as Rlp
Rs gp gn {3.75k*rscale} $ 1.7 mV of gp - gn a code, about 1.55 mV at the sampler input at tt
* gp and gn must hold against the kickback of the pair and its tail. At 2 fF they kept about
* 0.5 mV of the previous decisions in the threshold at ff, and they scale with the pair.
Cgp gp vss {8f*cscale} $ 80 ps with the network
Cgn gn vss {8f*cscale} $ as Cgp

* auxiliary pair, a copy of the sampler's input pair and tail
Nan xn gp atail vss nmos_lvt l=20n nfin=16 asej={16*fin_area} psej={16*fin_perimeter} adej={16*fin_area} pdej={16*fin_perimeter} $ the input device's size, so the gain ratio is about 1 and the trim stays linear
Nap xp gn atail vss nmos_lvt l=20n nfin=16 asej={16*fin_area} psej={16*fin_perimeter} adej={16*fin_area} pdej={16*fin_perimeter} $ as Nan
Nat atail clk vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} psej={32*fin_perimeter} adej={32*fin_area} pdej={32*fin_perimeter} $ same as the sampler's tail, same current density

* wire loads
Cw1 b0 vss {0.15f*cscale*wire_scale}
Cw2 b1 vss {0.15f*cscale*wire_scale}
Cw3 b2 vss {0.15f*cscale*wire_scale}
Cw4 b3 vss {0.15f*cscale*wire_scale}
Cw5 b4 vss {0.15f*cscale*wire_scale}
Cw6 b5 vss {0.15f*cscale*wire_scale}
Cw7 up0 vss {0.15f*cscale*wire_scale}
Cw8 up1 vss {0.15f*cscale*wire_scale}
Cw9 up2 vss {0.15f*cscale*wire_scale}
Cw10 up3 vss {0.15f*cscale*wire_scale}
Cw11 up4 vss {0.15f*cscale*wire_scale}
Cw12 up5 vss {0.15f*cscale*wire_scale}
Cw13 zp vss {0.15f*cscale*wire_scale}
Cw14 un0 vss {0.15f*cscale*wire_scale}
Cw15 un1 vss {0.15f*cscale*wire_scale}
Cw16 un2 vss {0.15f*cscale*wire_scale}
Cw17 un3 vss {0.15f*cscale*wire_scale}
Cw18 un4 vss {0.15f*cscale*wire_scale}
Cw19 un5 vss {0.15f*cscale*wire_scale}
Cw20 zn vss {0.15f*cscale*wire_scale}
Cw21 gp vss {0.15f*cscale*wire_scale}
Cw22 gn vss {0.15f*cscale*wire_scale}
Cw23 atail vss {1f*cscale*wire_scale} $ as the sampler's tail
.ends
