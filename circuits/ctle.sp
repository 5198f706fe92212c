* ctle: calibration switches, boost decoding and two ctle_stage in cascade
.subckt ctle inp inn vcm outp outn boost0 boost1 boost2 cal ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 ctrim5 vbn vdd vss

* cal inverter
Xcalinv cal calb vdd vss ctle_inv

* series input switches, open while cal is high
Xserp inp gatep calb cal vdd vss ctle_tgate   ; opened rather than shorting the pads, so host data stays out of calibration
Xsern inn gaten calb cal vdd vss ctle_tgate

* gates tied together and to vcm while cal is high
Xtiep gatep vcm cal calb vdd vss ctle_tgate
Xtien gaten vcm cal calb vdd vss ctle_tgate
Xtied gatep gaten cal calb vdd vss ctle_tgate

* boost decoding, 3 bits to a 7-line thermometer
Xinv0 boost0 b0n vdd vss ctle_inv
Xinv1 boost1 b1n vdd vss ctle_inv
Xinv2 boost2 b2n vdd vss ctle_inv
Xnor012 boost0 boost1 boost2 t1n vdd vss ctle_nor3
Xt1 t1n t1 vdd vss ctle_inv
Xnor12 boost1 boost2 t2n vdd vss ctle_nor2
Xt2 t2n t2 vdd vss ctle_inv
Xnand01 boost0 boost1 and01n vdd vss ctle_nand2
Xt3 b2n and01n t3 vdd vss ctle_nand2
Xt4 b2n t4 vdd vss ctle_inv
Xnor01 boost0 boost1 or01n vdd vss ctle_nor2
Xt5 b2n or01n t5 vdd vss ctle_nor2
Xt6 b2n b1n t6 vdd vss ctle_nor2
Xnand012 boost0 boost1 boost2 t7n vdd vss ctle_nand3
Xt7 t7n t7 vdd vss ctle_inv

* gain stages, each non-inverting
Xstage1 gatep gaten midp midn t1 t2 t3 t4 t5 t6 t7 vbn vdd vss ctle_stage
Xstage2 midp midn outp outn t1 t2 t3 t4 t5 t6 t7 vbn vdd vss ctle_stage

* wire load
Cw1 calb vss {0.15f*cscale*wire_scale}
Cw2 gatep vss {0.15f*cscale*wire_scale}
Cw3 gaten vss {0.15f*cscale*wire_scale}
Cw4 midp vss {0.15f*cscale*wire_scale}
Cw5 midn vss {0.15f*cscale*wire_scale}
Cw6 b0n vss {0.15f*cscale*wire_scale}
Cw7 b1n vss {0.15f*cscale*wire_scale}
Cw8 b2n vss {0.15f*cscale*wire_scale}
Cw9 t1n vss {0.15f*cscale*wire_scale}
Cw10 t2n vss {0.15f*cscale*wire_scale}
Cw11 and01n vss {0.15f*cscale*wire_scale}
Cw12 or01n vss {0.15f*cscale*wire_scale}
Cw13 t7n vss {0.15f*cscale*wire_scale}
Cw14 t1 vss {0.15f*cscale*wire_scale}
Cw15 t2 vss {0.15f*cscale*wire_scale}
Cw16 t3 vss {0.15f*cscale*wire_scale}
Cw17 t4 vss {0.15f*cscale*wire_scale}
Cw18 t5 vss {0.15f*cscale*wire_scale}
Cw19 t6 vss {0.15f*cscale*wire_scale}
Cw20 t7 vss {0.15f*cscale*wire_scale}
.ends

* transmission gate, closed when en is high
.subckt ctle_tgate a b en enb vdd vss
Nn a en b vss nmos_lvt l=20n nfin=48 asej={48*fin_area} psej={48*fin_perimeter} adej={48*fin_area} pdej={48*fin_perimeter}    ; with the PMOS about 300 ohm at vcm at ss, a pole far above 6.4 GHz
Np a enb b vdd pmos_lvt l=20n nfin=48 asej={48*fin_area} psej={48*fin_perimeter} adej={48*fin_area} pdej={48*fin_perimeter}   ; the NMOS alone is weak at 0.46 V
.ends

* static gates for the decoder and the cal inverter
.subckt ctle_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Np y a vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
.ends

.subckt ctle_nand2 a b y vdd vss
Nna y a mid vss nmos_lvt l=20n nfin=2 asej=0 psej=0 adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Nnb mid b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Npa y a vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Npb y b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Cw1 mid vss {0.15f*cscale*wire_scale}
.ends

.subckt ctle_nand3 a b c y vdd vss
Nna y a mid1 vss nmos_lvt l=20n nfin=2 asej=0 psej=0 adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Nnb mid1 b mid2 vss nmos_lvt l=20n nfin=2 asej=0 psej=0 adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Nnc mid2 c vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Npa y a vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Npb y b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Npc y c vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Cw1 mid1 vss {0.15f*cscale*wire_scale}
Cw2 mid2 vss {0.15f*cscale*wire_scale}
.ends

.subckt ctle_nor2 a b y vdd vss
Nna y a vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Nnb y b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Npa mid a vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Npb y b mid vdd pmos_lvt l=20n nfin=2 asej=0 psej=0 adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Cw1 mid vss {0.15f*cscale*wire_scale}
.ends

.subckt ctle_nor3 a b c y vdd vss
Nna y a vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Nnb y b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Nnc y c vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Npa mid1 a vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Npb mid2 b mid1 vdd pmos_lvt l=20n nfin=2 asej=0 psej=0 adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Npc y c mid2 vdd pmos_lvt l=20n nfin=2 asej=0 psej=0 adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, the lines are static
Cw1 mid1 vss {0.15f*cscale*wire_scale}
Cw2 mid2 vss {0.15f*cscale*wire_scale}
.ends
