* rx_term: pad termination, vcm divider with its reset precharge, and the lane's bias reference
.subckt rx_term pad_p pad_n vcm vbn rst_n vdd vss

* termination
Rtp pad_p vcm {50*rscale}      ; 50 ohm a side to the common-mode node
Rtn pad_n vcm {50*rscale}
Cpadp pad_p vss {150f*cscale}  ; pad and ESD capacitance
Cpadn pad_n vss {150f*cscale}

* common mode
Rtop vdd vcm {15k*rscale}      ; 33k/48k of vdd is 0.48 V at 0.7 V, 14.6 uA
Rbot vcm vss {33k*rscale}
Cvcm vcm vss {2p*cscale}       ; keeps vcm still under the pads' common-mode current

* precharge while rst_n is low
* A second divider of the same 15:33 ratio, about 20 ohm, charges the board's coupling capacitors
* in tens of us instead of ms. Each switch is about a fifth of its leg at ss 100 C, and the switches
* are regular Vt because their off current flows into vcm once reset is released.
Xrstinv rst_n rst vdd vss rx_term_inv
Npre_p pre_top rst_n vdd vdd pmos_rvt l=20n nfin=10 m=220 asej={10*fin_area} psej={10*fin_perimeter} adej={10*fin_area} pdej={10*fin_perimeter}   ; 5.8 ohm at ss 100 C, a fifth of the 29.1 ohm leg
Rpre_top pre_top vcm {23.3*rscale}                           ; rest of the upper leg
Rpre_bot vcm pre_bot {51.2*rscale}                           ; rest of the lower leg
Npre_n pre_bot rst vss vss nmos_rvt l=20n nfin=5 m=143 asej={5*fin_area} psej={5*fin_perimeter} adej={5*fin_area} pdej={5*fin_perimeter}      ; 12.6 ohm at ss 100 C, a fifth of the 64 ohm leg

* bias reference, four unit stacks diode-connected on vbn
Nref1 vbn vbn ref_mid vss nmos_lvt l=20n nfin=2 m=4 asej=0 psej=0 adej={2*fin_area} pdej={2*fin_perimeter}   ; upper device of the unit stack
Nref2 ref_mid vbn vss vss nmos_lvt l=20n nfin=2 m=4 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; lower device, 12.5 uA a stack from 50 uA
Cw1 ref_mid vss {0.15f*cscale*wire_scale}
Cw2 rst vss {0.15f*cscale*wire_scale}
Cw3 pre_top vss {0.15f*cscale*wire_scale}
Cw4 pre_bot vss {0.15f*cscale*wire_scale}
.ends

* inverter for the precharge NMOS gate
* At the release the PMOS switch opens first, and the NMOS leg alone pulls vcm down by about
* 0.2 V for 0.4 ns (ff) until this gate falls. The pads keep their charge, and the dip and its
* echo from the far end are gone long before the first search decision. Four times the width
* shortens the dip, but the start-up deck then stopped at power-up with a time step too small (ff).
.subckt rx_term_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, rst_n is static
Np y a vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}   ; minimum, rst_n is static
.ends
