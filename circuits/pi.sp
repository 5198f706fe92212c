* pi: 6-bit current-mode phase interpolator with retimed control rank

* steering cell of N unit stacks, current to the Q pair when sel is high
.subckt pi_cell gi_p gi_n gq_p gq_n sel selb outp outn vbn vss units=4
Nip outn gi_p si vss nmos_slvt l=20n nfin={units} asej={units*fin_area} psej={units*fin_perimeter} adej={units*fin_area} pdej={units*fin_perimeter}  $ one fin a unit stack keeps every cell at the same current density
Nin outp gi_n si vss nmos_slvt l=20n nfin={units} asej={units*fin_area} psej={units*fin_perimeter} adej={units*fin_area} pdej={units*fin_perimeter}
Nqp outn gq_p sq vss nmos_slvt l=20n nfin={units} asej={units*fin_area} psej={units*fin_perimeter} adej={units*fin_area} pdej={units*fin_perimeter}
Nqn outp gq_n sq vss nmos_slvt l=20n nfin={units} asej={units*fin_area} psej={units*fin_perimeter} adej={units*fin_area} pdej={units*fin_perimeter}
Nsi si selb tail vss nmos_lvt l=20n nfin={2*units} asej={2*units*fin_area} psej={2*units*fin_perimeter} adej={2*units*fin_area} pdej={2*units*fin_perimeter}  $ wide so the steering drop stays under 20 mV
Nsq sq sel tail vss nmos_lvt l=20n nfin={2*units} asej={2*units*fin_area} psej={2*units*fin_perimeter} adej={2*units*fin_area} pdej={2*units*fin_perimeter}
Nt1 tail vbn mid vss nmos_lvt l=20n nfin=2 m={units} asej=0 psej=0 adej={2*fin_area} pdej={2*fin_perimeter}  $ unit stack mirror, 12.5 uA each
Nt2 mid vbn vss vss nmos_lvt l=20n nfin=2 m={units} asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Cw_si si vss {0.15f*cscale*wire_scale}
Cw_sq sq vss {0.15f*cscale*wire_scale}
Cw_tail tail vss {0.15f*cscale*wire_scale}
Cw_mid mid vss {0.15f*cscale*wire_scale}
.ends pi_cell

* positive-edge TSPC flop with buffered true and complement outputs
.subckt pi_dff d ck q qb vdd vss
Np1 n1 d vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}  $ minimum flop, 18 of them load the rank clock
Np2 x ck n1 vdd pmos_lvt l=20n nfin=2 asej=0 psej=0 adej={2*fin_area} pdej={2*fin_perimeter}
Nn1 x d vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Np3 y ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Nn2 y x n2 vss nmos_lvt l=20n nfin=2 asej=0 psej=0 adej={2*fin_area} pdej={2*fin_perimeter}
Nn3 n2 ck vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Np4 z y vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Nn4 z ck n3 vss nmos_lvt l=20n nfin=2 asej=0 psej=0 adej={2*fin_area} pdej={2*fin_perimeter}
Nn5 n3 y vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Np6 q z vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Nn6 q z vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Np7 qb q vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Nn7 qb q vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Cw_n1 n1 vss {0.15f*cscale*wire_scale}
Cw_x x vss {0.15f*cscale*wire_scale}
Cw_y y vss {0.15f*cscale*wire_scale}
Cw_n2 n2 vss {0.15f*cscale*wire_scale}
Cw_z z vss {0.15f*cscale*wire_scale}
Cw_n3 n3 vss {0.15f*cscale*wire_scale}
.ends pi_dff

.subckt pi ck_i ck_ib ck_q ck_qb c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 outp outn vbn vdd vss

* input attenuators
* The bench sine is cut to about a third at the pair gates, because an undegenerated pair
* fed the full 0.4 Vpp a side switches hard and the interpolator turns into a phase selector.
Raip ck_i aip {1200*rscale}  $ 3.5 kohm differential load on the 50 ohm bench source
Rain ck_ib ain {1200*rscale}
Raid aip ain {1100*rscale}  $ shunt across the pair, about 0.3 of the swing reaches the gates at their 0.5 V common mode
Raqp ck_q aqp {1200*rscale}
Raqn ck_qb aqn {1200*rscale}
Raqd aqp aqn {1100*rscale}

* sign selection, switched only while its pair is idle
Nsnipp aip qb16 gip vss nmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}  $ the pmos half carries the 0.5 V common mode
Nspipp aip q16 gip vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}
Nsninn ain qb16 gin vss nmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}
Nspinn ain q16 gin vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}
Nsninp ain q16 gip vss nmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}
Nspinp ain qb16 gip vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}
Nsnipn aip q16 gin vss nmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}
Nspipn aip qb16 gin vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}
Nsnqpp aqp qb17 gqp vss nmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}
Nspqpp aqp q17 gqp vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}
Nsnqnn aqn qb17 gqn vss nmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}
Nspqnn aqn q17 gqn vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}
Nsnqnp aqn q17 gqp vss nmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}
Nspqnp aqn qb17 gqp vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}
Nsnqpn aqp q17 gqn vss nmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}
Nspqpn aqp qb17 gqn vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} psej={4*fin_perimeter} adej={4*fin_area} pdej={4*fin_perimeter}

* steering cells, current weighted along a sine so that the phase, not the amplitude, steps evenly
Xcell0 gip gin gqp gqn q0 qb0 outp outn vbn vss pi_cell units=6
Xcell1 gip gin gqp gqn q1 qb1 outp outn vbn vss pi_cell units=5
Xcell2 gip gin gqp gqn q2 qb2 outp outn vbn vss pi_cell units=4
Xcell3 gip gin gqp gqn q3 qb3 outp outn vbn vss pi_cell units=4
Xcell4 gip gin gqp gqn q4 qb4 outp outn vbn vss pi_cell units=4
Xcell5 gip gin gqp gqn q5 qb5 outp outn vbn vss pi_cell units=3
Xcell6 gip gin gqp gqn q6 qb6 outp outn vbn vss pi_cell units=3
Xcell7 gip gin gqp gqn q7 qb7 outp outn vbn vss pi_cell units=3
Xcell8 gip gin gqp gqn q8 qb8 outp outn vbn vss pi_cell units=3
Xcell9 gip gin gqp gqn q9 qb9 outp outn vbn vss pi_cell units=3
Xcell10 gip gin gqp gqn q10 qb10 outp outn vbn vss pi_cell units=3
Xcell11 gip gin gqp gqn q11 qb11 outp outn vbn vss pi_cell units=4
Xcell12 gip gin gqp gqn q12 qb12 outp outn vbn vss pi_cell units=4
Xcell13 gip gin gqp gqn q13 qb13 outp outn vbn vss pi_cell units=4
Xcell14 gip gin gqp gqn q14 qb14 outp outn vbn vss pi_cell units=5
Xcell15 gip gin gqp gqn q15 qb15 outp outn vbn vss pi_cell units=6

* loads
Rlp vdd outp {620*rscale}  $ 0.45 V output common mode at 0.8 mA, about 0.2 Vpp a side
Rln vdd outn {620*rscale}

* rank clock from the interpolator output
Ccp outp cka {8f*cscale}  $ large against the inverter gate, so little swing is lost
Rfbp ckb cka {40k*rscale}  $ holds the input at the trip point
Npa ckb cka vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}  $ minimum load on the interpolator output
Nna ckb cka vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Npb ckc ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Nnb ckc ckb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Npc ckd ckc vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} psej={3*fin_perimeter} adej={3*fin_area} pdej={3*fin_perimeter}
Nnc ckd ckc vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} psej={3*fin_perimeter} adej={3*fin_area} pdej={3*fin_perimeter}
Npd ckr ckd vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} psej={8*fin_perimeter} adej={8*fin_area} pdej={8*fin_perimeter}  $ drives 72 clock gates of the rank
Nnd ckr ckd vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} psej={8*fin_perimeter} adej={8*fin_area} pdej={8*fin_perimeter}
* dummy on outn to keep the two output loads equal
Ccn outn dka {8f*cscale}
Rfbn dkb dka {40k*rscale}
Npe dkb dka vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Nne dkb dka vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Npf dkc dkb vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}
Nnf dkc dkb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} psej={2*fin_perimeter} adej={2*fin_area} pdej={2*fin_perimeter}

* control rank
* The rank clock follows the rising output crossing, so a new word reaches the cells between
* crossings and never moves an edge in flight.
Xrank0 c0 ckr q0 qb0 vdd vss pi_dff
Xrank1 c1 ckr q1 qb1 vdd vss pi_dff
Xrank2 c2 ckr q2 qb2 vdd vss pi_dff
Xrank3 c3 ckr q3 qb3 vdd vss pi_dff
Xrank4 c4 ckr q4 qb4 vdd vss pi_dff
Xrank5 c5 ckr q5 qb5 vdd vss pi_dff
Xrank6 c6 ckr q6 qb6 vdd vss pi_dff
Xrank7 c7 ckr q7 qb7 vdd vss pi_dff
Xrank8 c8 ckr q8 qb8 vdd vss pi_dff
Xrank9 c9 ckr q9 qb9 vdd vss pi_dff
Xrank10 c10 ckr q10 qb10 vdd vss pi_dff
Xrank11 c11 ckr q11 qb11 vdd vss pi_dff
Xrank12 c12 ckr q12 qb12 vdd vss pi_dff
Xrank13 c13 ckr q13 qb13 vdd vss pi_dff
Xrank14 c14 ckr q14 qb14 vdd vss pi_dff
Xrank15 c15 ckr q15 qb15 vdd vss pi_dff
Xrank16 c16 ckr q16 qb16 vdd vss pi_dff
Xrank17 c17 ckr q17 qb17 vdd vss pi_dff

* wire loads
Cwaip aip vss {0.15f*cscale*wire_scale}
Cwain ain vss {0.15f*cscale*wire_scale}
Cwaqp aqp vss {0.15f*cscale*wire_scale}
Cwaqn aqn vss {0.15f*cscale*wire_scale}
Cwgip gip vss {0.15f*cscale*wire_scale}
Cwgin gin vss {0.15f*cscale*wire_scale}
Cwgqp gqp vss {0.15f*cscale*wire_scale}
Cwgqn gqn vss {0.15f*cscale*wire_scale}
Cwcka cka vss {0.15f*cscale*wire_scale}
Cwckb ckb vss {0.15f*cscale*wire_scale}
Cwckc ckc vss {0.15f*cscale*wire_scale}
Cwckd ckd vss {0.15f*cscale*wire_scale}
Cwckr ckr vss {0.15f*cscale*wire_scale}
Cwdka dka vss {0.15f*cscale*wire_scale}
Cwdkb dkb vss {0.15f*cscale*wire_scale}
Cwdkc dkc vss {0.15f*cscale*wire_scale}
Cwq0 q0 vss {0.15f*cscale*wire_scale}
Cwq1 q1 vss {0.15f*cscale*wire_scale}
Cwq2 q2 vss {0.15f*cscale*wire_scale}
Cwq3 q3 vss {0.15f*cscale*wire_scale}
Cwq4 q4 vss {0.15f*cscale*wire_scale}
Cwq5 q5 vss {0.15f*cscale*wire_scale}
Cwq6 q6 vss {0.15f*cscale*wire_scale}
Cwq7 q7 vss {0.15f*cscale*wire_scale}
Cwq8 q8 vss {0.15f*cscale*wire_scale}
Cwq9 q9 vss {0.15f*cscale*wire_scale}
Cwq10 q10 vss {0.15f*cscale*wire_scale}
Cwq11 q11 vss {0.15f*cscale*wire_scale}
Cwq12 q12 vss {0.15f*cscale*wire_scale}
Cwq13 q13 vss {0.15f*cscale*wire_scale}
Cwq14 q14 vss {0.15f*cscale*wire_scale}
Cwq15 q15 vss {0.15f*cscale*wire_scale}
Cwq16 q16 vss {0.15f*cscale*wire_scale}
Cwq17 q17 vss {0.15f*cscale*wire_scale}
Cwqb0 qb0 vss {0.15f*cscale*wire_scale}
Cwqb1 qb1 vss {0.15f*cscale*wire_scale}
Cwqb2 qb2 vss {0.15f*cscale*wire_scale}
Cwqb3 qb3 vss {0.15f*cscale*wire_scale}
Cwqb4 qb4 vss {0.15f*cscale*wire_scale}
Cwqb5 qb5 vss {0.15f*cscale*wire_scale}
Cwqb6 qb6 vss {0.15f*cscale*wire_scale}
Cwqb7 qb7 vss {0.15f*cscale*wire_scale}
Cwqb8 qb8 vss {0.15f*cscale*wire_scale}
Cwqb9 qb9 vss {0.15f*cscale*wire_scale}
Cwqb10 qb10 vss {0.15f*cscale*wire_scale}
Cwqb11 qb11 vss {0.15f*cscale*wire_scale}
Cwqb12 qb12 vss {0.15f*cscale*wire_scale}
Cwqb13 qb13 vss {0.15f*cscale*wire_scale}
Cwqb14 qb14 vss {0.15f*cscale*wire_scale}
Cwqb15 qb15 vss {0.15f*cscale*wire_scale}
Cwqb16 qb16 vss {0.15f*cscale*wire_scale}
Cwqb17 qb17 vss {0.15f*cscale*wire_scale}
.ends pi
