* ctle_stage: source-degenerated CML gain stage with a thermometer-switched degeneration capacitor
.subckt ctle_stage inp inn outp outn t1 t2 t3 t4 t5 t6 t7 vbn vdd vss

* loads
Rlp vdd outp {250*rscale}   ; 0.48 mA x 288 ohm at ss leaves an output common mode of 0.52 V
Rln vdd outn {250*rscale}

* input pair
Nip outn inp srcp vss nmos_slvt l=20n nfin=160 asej={160*fin_area} psej={160*fin_perimeter} adej={160*fin_area} pdej={160*fin_perimeter}   ; slvt and wide so the sources sit near 0.2 V at ss with vcm 0.46 V
Nin outp inn srcn vss nmos_slvt l=20n nfin=160 asej={160*fin_area} psej={160*fin_perimeter} adej={160*fin_area} pdej={160*fin_perimeter}

* degeneration
Rdeg srcp srcn {500*rscale}        ; sets DC gain and the largest boost, 1 + gm*Rdeg/2
C0p srcp vss {20f*cscale}          ; fixed zero that flattens boost code 0 against the output pole
C0n srcn vss {20f*cscale}
Xcap1 srcp srcn t1 vss ctle_stage_cap
Xcap2 srcp srcn t2 vss ctle_stage_cap
Xcap3 srcp srcn t3 vss ctle_stage_cap
Xcap4 srcp srcn t4 vss ctle_stage_cap
Xcap5 srcp srcn t5 vss ctle_stage_cap
Xcap6 srcp srcn t6 vss ctle_stage_cap
Xcap7 srcp srcn t7 vss ctle_stage_cap

* tails, 0.5 mA a side
Ntp1 srcp vbn tailp vss nmos_lvt l=20n nfin=2 m=41 asej=0 psej=0 adej={2*fin_area} pdej={2*fin_perimeter}   ; 41 unit stacks, 0.5 mA at tt and about 11.6 uA each at the 0.19 V left at ss
Ntp2 tailp vbn vss vss nmos_lvt l=20n nfin=2 m=41 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Ntn1 srcn vbn tailn vss nmos_lvt l=20n nfin=2 m=41 asej=0 psej=0 adej={2*fin_area} pdej={2*fin_perimeter}
Ntn2 tailn vbn vss vss nmos_lvt l=20n nfin=2 m=41 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}

* wire load
Cw1 srcp vss {0.15f*cscale*wire_scale}
Cw2 srcn vss {0.15f*cscale*wire_scale}
Cw3 tailp vss {0.15f*cscale*wire_scale}
Cw4 tailn vss {0.15f*cscale*wire_scale}
.ends

* one boost step: a capacitor from each source to ground through an NMOS switch
.subckt ctle_stage_cap srcp srcn on vss
Cp srcp botp {68f*cscale}                          ; one code step; 45 fF left code 6 at 8.7 dB and 52 fF at 9.4 dB with slow devices and fast passives
Cn srcn botn {68f*cscale}
Nswp botp on vss vss nmos_lvt l=20n nfin=48 asej={48*fin_area} psej={48*fin_perimeter} adej={48*fin_area} pdej={48*fin_perimeter}        ; about 150 ohm at ss, well under the 370 ohm of 68 fF at 6.4 GHz
Nswn botn on vss vss nmos_lvt l=20n nfin=48 asej={48*fin_area} psej={48*fin_perimeter} adej={48*fin_area} pdej={48*fin_perimeter}
Cw1 botp vss {0.15f*cscale*wire_scale}
Cw2 botn vss {0.15f*cscale*wire_scale}
.ends
