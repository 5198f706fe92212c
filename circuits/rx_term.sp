* rx_term: pad termination, vcm divider and the lane's bias reference
.subckt rx_term pad_p pad_n vcm vbn vdd vss

* termination
Rtp pad_p vcm {50*rscale}      ; 50 ohm a side to the common-mode node
Rtn pad_n vcm {50*rscale}
Cpadp pad_p vss {150f*cscale}  ; pad and ESD capacitance
Cpadn pad_n vss {150f*cscale}

* common mode
Rtop vdd vcm {15k*rscale}      ; 33k/48k of vdd is 0.48 V at 0.7 V, 14.6 uA
Rbot vcm vss {33k*rscale}
Cvcm vcm vss {2p*cscale}       ; keeps vcm still under the pads' common-mode current

* bias reference, four unit stacks diode-connected on vbn
Nref1 vbn vbn ref_mid vss nmos_lvt l=20n nfin=2 m=4   ; upper device of the unit stack
Nref2 ref_mid vbn vss vss nmos_lvt l=20n nfin=2 m=4   ; lower device, 12.5 uA a stack from 50 uA
Cw1 ref_mid vss {0.15f*cscale*wire_scale}
.ends
