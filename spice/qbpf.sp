* qbpf: Q-enhanced LC bandpass filter, top level
* qcore, gf, the buffer and the bias are drawn, and the wiring inside each comes
* from its extraction. The detector is not drawn yet. The capacitors below are the estimated wires between the
* blocks, the tank and the pads, about 0.1 fF/um.
.subckt qbpf inp inn outp outn q0 q1 q2 q3 q4 q5 qf0 qf1 kick cal_en osc pd iref vdd vddd vss

xbias iref nb vd vcas vb pd vdd vddd vss bias
* the reference and pd pins to their pads, 100 um each
cwb_iref iref vss 10f
cwb_pd pd vss 10f

xgf inp inn tp tn vb vcas nb vdd vss gf
* gf wire loads: pads to the pair 100 um, pair to the tank 50 um, bias 150 um
cwg_inp inp vss 10f
cwg_inn inn vss 10f
cwg_tp tp vss 5f
cwg_tn tn vss 5f
cwg_vb vb vss 15f
cwg_vcas vcas vss 15f
cwg_nb nb vss 15f

xtank tp tn vdd vss tank k={tank_k}
* tank wire loads: tank to the core, 150 um each side
cwt_tp tp vss 15f
cwt_tn tn vss 15f

xqcore tp tn vd nb q0 q1 q2 q3 q4 q5 qf0 qf1 kick vdd vddd vss qcore
* wire loads between qcore and the other blocks: tank to the divider 80 um, bias
* 100 um, code lines 100 um
cwq_tp tp vss 8f
cwq_tn tn vss 8f
cwq_vd vd vss 10f
cwq_nb nb vss 10f
cwq_q0 q0 vss 10f
cwq_q1 q1 vss 10f
cwq_q2 q2 vss 10f
cwq_q3 q3 vss 10f
cwq_q4 q4 vss 10f
cwq_q5 q5 vss 10f
cwq_qf0 qf0 vss 10f
cwq_qf1 qf1 vss 10f
cwq_kick kick vss 10f

xbuffer tp tn outp outn nb vdd vss buffer
* buffer wire loads: tank to the followers 50 um, followers to the pads 100 um
cwo_tp tp vss 5f
cwo_tn tn vss 5f
cwo_outp outp vss 10f
cwo_outn outn vss 10f
cwo_nb nb vss 15f

xdet outp outn cal_en pd osc nb vcas vdd vddd vss det
* detector wire loads, until it is drawn: beside the output pads, 50 um from
* each output, 150 um of bias lines, 100 um to the cal_en and osc pads
cwd_outp outp vss 5f
cwd_outn outn vss 5f
cwd_nb nb vss 15f
cwd_vcas vcas vss 15f
cwd_pd pd vss 10f
cwd_cal_en cal_en vss 10f
cwd_osc osc vss 10f
.ends qbpf
