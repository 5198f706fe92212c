* Receiver lane: wiring only
.subckt rx_lane pad_p pad_n ck_i ck_q ck_ib ck_qb ibias rst_n
+ pi_d0 pi_d1 pi_d2 pi_d3 pi_d4 pi_d5 pi_d6 pi_d7 pi_d8 pi_d9 pi_d10 pi_d11 pi_d12 pi_d13 pi_d14 pi_d15 pi_d16 pi_d17
+ pi_e0 pi_e1 pi_e2 pi_e3 pi_e4 pi_e5 pi_e6 pi_e7 pi_e8 pi_e9 pi_e10 pi_e11 pi_e12 pi_e13 pi_e14 pi_e15 pi_e16 pi_e17
+ boost0 boost1 boost2 cal
+ trim_de0 trim_de1 trim_de2 trim_de3 trim_de4 trim_de5 trim_do0 trim_do1 trim_do2 trim_do3 trim_do4 trim_do5 trim_ee0 trim_ee1 trim_ee2 trim_ee3 trim_ee4 trim_ee5 trim_eo0 trim_eo1 trim_eo2 trim_eo3 trim_eo4 trim_eo5
+ q_de0 q_de1 q_de2 q_de3 q_do0 q_do1 q_do2 q_do3 q_ee0 q_ee1 q_ee2 q_ee3 q_eo0 q_eo1 q_eo2 q_eo3 ck1g6 vdd vss

* front end
Xterm pad_p pad_n vcm ibias rst_n vdd vss rx_term
Xctle pad_p pad_n vcm samp_p samp_n boost0 boost1 boost2 cal ibias vdd vss ctle

* interpolators and clock buffers
Xpi_d ck_i ck_ib ck_q ck_qb pi_d0 pi_d1 pi_d2 pi_d3 pi_d4 pi_d5 pi_d6 pi_d7 pi_d8 pi_d9 pi_d10 pi_d11 pi_d12 pi_d13 pi_d14 pi_d15 pi_d16 pi_d17 pid_p pid_n ibias vdd vss pi
Xpi_e ck_i ck_ib ck_q ck_qb pi_e0 pi_e1 pi_e2 pi_e3 pi_e4 pi_e5 pi_e6 pi_e7 pi_e8 pi_e9 pi_e10 pi_e11 pi_e12 pi_e13 pi_e14 pi_e15 pi_e16 pi_e17 pie_p pie_n ibias vdd vss pi
Xclkbuf_d pid_p pid_n ckd ckdb ckdx vdd vss clkbuf
Xclkbuf_e pie_p pie_n cke ckeb ckex vdd vss clkbuf

* samplers and trims
Xsamp_de samp_p samp_n ckd out_de out_de_b xde_p xde_n vdd vss sampler
Xtrim_de trim_de0 trim_de1 trim_de2 trim_de3 trim_de4 trim_de5 ckd xde_p xde_n ibias vdd vss trim_dac
Xsamp_do samp_p samp_n ckdb out_do out_do_b xdo_p xdo_n vdd vss sampler
Xtrim_do trim_do0 trim_do1 trim_do2 trim_do3 trim_do4 trim_do5 ckdb xdo_p xdo_n ibias vdd vss trim_dac
Xsamp_ee samp_p samp_n cke out_ee out_ee_b xee_p xee_n vdd vss sampler
Xtrim_ee trim_ee0 trim_ee1 trim_ee2 trim_ee3 trim_ee4 trim_ee5 cke xee_p xee_n ibias vdd vss trim_dac
Xsamp_eo samp_p samp_n ckeb out_eo out_eo_b xeo_p xeo_n vdd vss sampler
Xtrim_eo trim_eo0 trim_eo1 trim_eo2 trim_eo3 trim_eo4 trim_eo5 ckeb xeo_p xeo_n ibias vdd vss trim_dac

* divider and deserialisers
* data even and edge odd retime on the falling edge of ckd, data odd and edge even on the rising edge
Xdivider ckdx ck3g2 ck1g6 vdd vss divider
Xdeser_de out_de ckdb ckd ckdb ck1g6 q_de0 q_de1 q_de2 q_de3 vdd vss deser
Xdeser_do out_do ckd ckd ckdb ck1g6 q_do0 q_do1 q_do2 q_do3 vdd vss deser
Xdeser_ee out_ee ckd ckd ckdb ck1g6 q_ee0 q_ee1 q_ee2 q_ee3 vdd vss deser
Xdeser_eo out_eo ckdb ckd ckdb ck1g6 q_eo0 q_eo1 q_eo2 q_eo3 vdd vss deser

* wire loads
* Routes between blocks, estimated at about 0.13 fF a micron: the sampler input and clock buses
* cross four samplers and four deserialisers (about 15 um), the other nets join neighbours (about
* 7 um). ngspice with the kit's models also fails to converge on a clock edge into a bare output.
Cw_samp_p samp_p vss {2f*cscale*wire_scale}
Cw_samp_n samp_n vss {2f*cscale*wire_scale}
Cw_ckd ckd vss {2f*cscale*wire_scale}
Cw_ckdb ckdb vss {2f*cscale*wire_scale}
Cw_cke cke vss {2f*cscale*wire_scale}
Cw_ckeb ckeb vss {2f*cscale*wire_scale}
Cw_vcm vcm vss {1f*cscale*wire_scale}
Cw_pid_p pid_p vss {1f*cscale*wire_scale}
Cw_pid_n pid_n vss {1f*cscale*wire_scale}
Cw_pie_p pie_p vss {1f*cscale*wire_scale}
Cw_pie_n pie_n vss {1f*cscale*wire_scale}
Cw_ckdx ckdx vss {1f*cscale*wire_scale}
Cw_ckex ckex vss {1f*cscale*wire_scale}
Cw_ck3g2 ck3g2 vss {1f*cscale*wire_scale}
Cw_out_de out_de vss {1f*cscale*wire_scale}
Cw_out_de_b out_de_b vss {1f*cscale*wire_scale}
Cw_out_do out_do vss {1f*cscale*wire_scale}
Cw_out_do_b out_do_b vss {1f*cscale*wire_scale}
Cw_out_ee out_ee vss {1f*cscale*wire_scale}
Cw_out_ee_b out_ee_b vss {1f*cscale*wire_scale}
Cw_out_eo out_eo vss {1f*cscale*wire_scale}
Cw_out_eo_b out_eo_b vss {1f*cscale*wire_scale}
Cw_xde_p xde_p vss {0.15f*cscale*wire_scale}
Cw_xde_n xde_n vss {0.15f*cscale*wire_scale}
Cw_xdo_p xdo_p vss {0.15f*cscale*wire_scale}
Cw_xdo_n xdo_n vss {0.15f*cscale*wire_scale}
Cw_xee_p xee_p vss {0.15f*cscale*wire_scale}
Cw_xee_n xee_n vss {0.15f*cscale*wire_scale}
Cw_xeo_p xeo_p vss {0.15f*cscale*wire_scale}
Cw_xeo_n xeo_n vss {0.15f*cscale*wire_scale}
.ends rx_lane
