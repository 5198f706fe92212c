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

* offset trim into the second stage's loads
Xtrim ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 ctrim5 outp outn vbn vdd vss ctle_offset_dac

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

* offset trim: binary current steering into the second stage's loads, offset binary
* Bit k steers 2^k units to outn when high and to outp when low, and one more unit always sinks
* from outp, so samp_p - samp_n moves by 2 x unit x Rl a code and is zero at code 32.
.subckt ctle_offset_dac c0 c1 c2 c3 c4 c5 outp outn vbn vdd vss

* bit complements
Xinv0 c0 cb0 vdd vss ctle_inv
Xinv1 c1 cb1 vdd vss ctle_inv
Xinv2 c2 cb2 vdd vss ctle_inv
Xinv3 c3 cb3 vdd vss ctle_inv
Xinv4 c4 cb4 vdd vss ctle_inv
Xinv5 c5 cb5 vdd vss ctle_inv

* steering switches, 4 to 8 uA a fin
Nsn0 outn c0 s0 vss nmos_slvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ slvt, so the source leaves the stack 0.3 V at ss
Nsp0 outp cb0 s0 vss nmos_slvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nsn0
Nsn1 outn c1 s1 vss nmos_slvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as bit 0
Nsp1 outp cb1 s1 vss nmos_slvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nsn1
Nsn2 outn c2 s2 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ 8.4 uA a fin from here up, 0.3 V left at ss
Nsp2 outp cb2 s2 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter} $ as Nsn2
Nsn3 outn c3 s3 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter} $ as bit 2
Nsp3 outp cb3 s3 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter} $ as Nsn3
Nsn4 outn c4 s4 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} psej={8*fin_perimeter} adej={8*fin_area} pdej={8*fin_perimeter} $ as bit 2
Nsp4 outp cb4 s4 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} psej={8*fin_perimeter} adej={8*fin_area} pdej={8*fin_perimeter} $ as Nsn4
Nsn5 outn c5 s5 vss nmos_slvt l=20n nfin=16 asej={16*fin_area} psej={16*fin_perimeter} adej={16*fin_area} pdej={16*fin_perimeter} $ lvt at 4 fins left its stack 0.1 V and the MSB 11 % short at ss
Nsp5 outp cb5 s5 vss nmos_slvt l=20n nfin=16 asej={16*fin_area} psej={16*fin_perimeter} adej={16*fin_area} pdej={16*fin_perimeter} $ as Nsn5

* unit stacks on vbn, 4.2 uA each, a third of a tail unit
Nu0a s0 vbn u0a vss nmos_lvt l=20n nfin=1 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ three high, so a code is about 2 mV at tt
Nu0b u0a vbn u0b vss nmos_lvt l=20n nfin=1 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ as Nu0a
Nu0c u0b vbn vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nu0a
Nu1a s1 vbn u1a vss nmos_lvt l=20n nfin=1 m=2 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ 2 units
Nu1b u1a vbn u1b vss nmos_lvt l=20n nfin=1 m=2 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ as Nu1a
Nu1c u1b vbn vss vss nmos_lvt l=20n nfin=1 m=2 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nu1a
Nu2a s2 vbn u2a vss nmos_lvt l=20n nfin=1 m=4 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ 4 units
Nu2b u2a vbn u2b vss nmos_lvt l=20n nfin=1 m=4 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ as Nu2a
Nu2c u2b vbn vss vss nmos_lvt l=20n nfin=1 m=4 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nu2a
Nu3a s3 vbn u3a vss nmos_lvt l=20n nfin=1 m=8 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ 8 units
Nu3b u3a vbn u3b vss nmos_lvt l=20n nfin=1 m=8 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ as Nu3a
Nu3c u3b vbn vss vss nmos_lvt l=20n nfin=1 m=8 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nu3a
Nu4a s4 vbn u4a vss nmos_lvt l=20n nfin=1 m=16 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ 16 units
Nu4b u4a vbn u4b vss nmos_lvt l=20n nfin=1 m=16 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ as Nu4a
Nu4c u4b vbn vss vss nmos_lvt l=20n nfin=1 m=16 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nu4a
Nu5a s5 vbn u5a vss nmos_lvt l=20n nfin=1 m=32 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ 32 units
Nu5b u5a vbn u5b vss nmos_lvt l=20n nfin=1 m=32 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ as Nu5a
Nu5c u5b vbn vss vss nmos_lvt l=20n nfin=1 m=32 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nu5a

* the unit that makes code 32 zero
Nsz outp vdd sz vss nmos_slvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ always on, as the switches of bit 0
Nuza sz vbn uza vss nmos_lvt l=20n nfin=1 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ as Nu0a
Nuzb uza vbn uzb vss nmos_lvt l=20n nfin=1 asej=0 psej=0 adej={fin_area} pdej={fin_perimeter} $ as Nu0a
Nuzc uzb vbn vss vss nmos_lvt l=20n nfin=1 asej={fin_area} psej={fin_perimeter} adej={fin_area} pdej={fin_perimeter} $ as Nu0a

* wire load
Cw1 cb0 vss {0.15f*cscale*wire_scale}
Cw2 cb1 vss {0.15f*cscale*wire_scale}
Cw3 cb2 vss {0.15f*cscale*wire_scale}
Cw4 cb3 vss {0.15f*cscale*wire_scale}
Cw5 cb4 vss {0.15f*cscale*wire_scale}
Cw6 cb5 vss {0.15f*cscale*wire_scale}
Cw7 s0 vss {0.15f*cscale*wire_scale}
Cw8 s1 vss {0.15f*cscale*wire_scale}
Cw9 s2 vss {0.15f*cscale*wire_scale}
Cw10 s3 vss {0.15f*cscale*wire_scale}
Cw11 s4 vss {0.15f*cscale*wire_scale}
Cw12 s5 vss {0.15f*cscale*wire_scale}
Cw13 sz vss {0.15f*cscale*wire_scale}
Cw14 u0a vss {0.15f*cscale*wire_scale}
Cw15 u0b vss {0.15f*cscale*wire_scale}
Cw16 u1a vss {0.15f*cscale*wire_scale}
Cw17 u1b vss {0.15f*cscale*wire_scale}
Cw18 u2a vss {0.15f*cscale*wire_scale}
Cw19 u2b vss {0.15f*cscale*wire_scale}
Cw20 u3a vss {0.15f*cscale*wire_scale}
Cw21 u3b vss {0.15f*cscale*wire_scale}
Cw22 u4a vss {0.15f*cscale*wire_scale}
Cw23 u4b vss {0.15f*cscale*wire_scale}
Cw24 u5a vss {0.15f*cscale*wire_scale}
Cw25 u5b vss {0.15f*cscale*wire_scale}
Cw26 uza vss {0.15f*cscale*wire_scale}
Cw27 uzb vss {0.15f*cscale*wire_scale}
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
