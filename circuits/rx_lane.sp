* Receiver lane: wiring only
.subckt rx_lane pad_p pad_n ck_i ck_q ck_ib ck_qb ibias rst_n
+ pi_d0 pi_d1 pi_d2 pi_d3 pi_d4 pi_d5 pi_d6 pi_d7 pi_d8 pi_d9 pi_d10 pi_d11 pi_d12 pi_d13 pi_d14 pi_d15 pi_d16 pi_d17
+ pi_e0 pi_e1 pi_e2 pi_e3 pi_e4 pi_e5 pi_e6 pi_e7 pi_e8 pi_e9 pi_e10 pi_e11 pi_e12 pi_e13 pi_e14 pi_e15 pi_e16 pi_e17
+ boost0 boost1 boost2 cal
+ trim_de0 trim_de1 trim_de2 trim_de3 trim_de4 trim_de5 trim_do0 trim_do1 trim_do2 trim_do3 trim_do4 trim_do5 trim_ee0 trim_ee1 trim_ee2 trim_ee3 trim_ee4 trim_ee5 trim_eo0 trim_eo1 trim_eo2 trim_eo3 trim_eo4 trim_eo5
+ trim_ctle0 trim_ctle1 trim_ctle2 trim_ctle3 trim_ctle4 trim_ctle5
+ q_de0 q_de1 q_de2 q_de3 q_do0 q_do1 q_do2 q_do3 q_ee0 q_ee1 q_ee2 q_ee3 q_eo0 q_eo1 q_eo2 q_eo3 ck1g6 vdd vss

* front end
Xterm pad_p pad_n vcm ibias rst_n vdd vss rx_term
Xctle pad_p pad_n vcm samp_p samp_n boost0 boost1 boost2 cal trim_ctle0 trim_ctle1 trim_ctle2 trim_ctle3 trim_ctle4 trim_ctle5 ibias vdd vss ctle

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

* edge clock loads
* The data buffer also clocks the four deserialisers and the divider, so the edge buffer carries
* the same flops and a divider as dummies. Without them the edge clocks rise about a code early at
* ss. Half the dummy flops of each kind hold d low and half high, as random data would on average.
Xdummy_r0 vss cke dummy_r0 vdd vss deser_rise $ ten rising flops on ckd: retiming of do and ee, align and shift2 of each deserialiser
Xdummy_r1 vss cke dummy_r1 vdd vss deser_rise $ as Xdummy_r0
Xdummy_r2 vss cke dummy_r2 vdd vss deser_rise $ as Xdummy_r0
Xdummy_r3 vss cke dummy_r3 vdd vss deser_rise $ as Xdummy_r0
Xdummy_r4 vss cke dummy_r4 vdd vss deser_rise $ as Xdummy_r0
Xdummy_r5 vdd cke dummy_r5 vdd vss deser_rise $ as Xdummy_r0
Xdummy_r6 vdd cke dummy_r6 vdd vss deser_rise $ as Xdummy_r0
Xdummy_r7 vdd cke dummy_r7 vdd vss deser_rise $ as Xdummy_r0
Xdummy_r8 vdd cke dummy_r8 vdd vss deser_rise $ as Xdummy_r0
Xdummy_r9 vdd cke dummy_r9 vdd vss deser_rise $ as Xdummy_r0
Xdummy_rb0 vss ckeb dummy_rb0 vdd vss deser_rise $ two rising flops on ckdb: retiming of de and eo
Xdummy_rb1 vdd ckeb dummy_rb1 vdd vss deser_rise $ as Xdummy_rb0
Xdummy_f0 vss ckeb dummy_f0 vdd vss deser_fall $ eight falling flops on ckdb: shift1 and shift3 of each deserialiser
Xdummy_f1 vss ckeb dummy_f1 vdd vss deser_fall $ as Xdummy_f0
Xdummy_f2 vss ckeb dummy_f2 vdd vss deser_fall $ as Xdummy_f0
Xdummy_f3 vss ckeb dummy_f3 vdd vss deser_fall $ as Xdummy_f0
Xdummy_f4 vdd ckeb dummy_f4 vdd vss deser_fall $ as Xdummy_f0
Xdummy_f5 vdd ckeb dummy_f5 vdd vss deser_fall $ as Xdummy_f0
Xdummy_f6 vdd ckeb dummy_f6 vdd vss deser_fall $ as Xdummy_f0
Xdummy_f7 vdd ckeb dummy_f7 vdd vss deser_fall $ as Xdummy_f0
Xdummy_div ckex dummy_ck3g2 dummy_ck1g6 vdd vss divider $ the divider on ckdx, its outputs left unrouted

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
* dummy outputs, local nets only
Cw_dummy_r0 dummy_r0 vss {0.15f*cscale*wire_scale}
Cw_dummy_r1 dummy_r1 vss {0.15f*cscale*wire_scale}
Cw_dummy_r2 dummy_r2 vss {0.15f*cscale*wire_scale}
Cw_dummy_r3 dummy_r3 vss {0.15f*cscale*wire_scale}
Cw_dummy_r4 dummy_r4 vss {0.15f*cscale*wire_scale}
Cw_dummy_r5 dummy_r5 vss {0.15f*cscale*wire_scale}
Cw_dummy_r6 dummy_r6 vss {0.15f*cscale*wire_scale}
Cw_dummy_r7 dummy_r7 vss {0.15f*cscale*wire_scale}
Cw_dummy_r8 dummy_r8 vss {0.15f*cscale*wire_scale}
Cw_dummy_r9 dummy_r9 vss {0.15f*cscale*wire_scale}
Cw_dummy_rb0 dummy_rb0 vss {0.15f*cscale*wire_scale}
Cw_dummy_rb1 dummy_rb1 vss {0.15f*cscale*wire_scale}
Cw_dummy_f0 dummy_f0 vss {0.15f*cscale*wire_scale}
Cw_dummy_f1 dummy_f1 vss {0.15f*cscale*wire_scale}
Cw_dummy_f2 dummy_f2 vss {0.15f*cscale*wire_scale}
Cw_dummy_f3 dummy_f3 vss {0.15f*cscale*wire_scale}
Cw_dummy_f4 dummy_f4 vss {0.15f*cscale*wire_scale}
Cw_dummy_f5 dummy_f5 vss {0.15f*cscale*wire_scale}
Cw_dummy_f6 dummy_f6 vss {0.15f*cscale*wire_scale}
Cw_dummy_f7 dummy_f7 vss {0.15f*cscale*wire_scale}
Cw_dummy_ck3g2 dummy_ck3g2 vss {0.15f*cscale*wire_scale}
Cw_dummy_ck1g6 dummy_ck1g6 vss {0.15f*cscale*wire_scale}
.ends rx_lane
