* qctl in icarus between xspice bridges, on the controls clk, rst_n, load,
* load_ceiling and target0 to target5 at vddd level; the deck supplies the
* d_cosim model qctl_model with the compiled wrapper
ainput [clk rst_n load load_ceiling target5 target4 target3 target2 target1 target0]
+ [dclk drst_n dload dload_ceiling dtarget5 dtarget4 dtarget3 dtarget2 dtarget1 dtarget0] qctl_input
.model qctl_input adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

aqctl [dclk drst_n dload dload_ceiling dtarget5 dtarget4 dtarget3 dtarget2 dtarget1 dtarget0]
+ [dq5 dq4 dq3 dq2 dq1 dq0 dqf1 dqf0 dkick dcal_en drefused dflops_high] qctl_model

aoutput [dq5 dq4 dq3 dq2 dq1 dq0 dqf1 dqf0 dkick dcal_en drefused dflops_high]
+ [qa5 qa4 qa3 qa2 qa1 qa0 qfa1 qfa0 kicka cal_ena refused flops_high] qctl_output
.model qctl_output dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* port buffers, the cell that the flow puts on every output
xport0 q0 qa0 vddd 0 sg13g2_buf_1
xport1 q1 qa1 vddd 0 sg13g2_buf_1
xport2 q2 qa2 vddd 0 sg13g2_buf_1
xport3 q3 qa3 vddd 0 sg13g2_buf_1
xport4 q4 qa4 vddd 0 sg13g2_buf_1
xport5 q5 qa5 vddd 0 sg13g2_buf_1
* the calibration pins, which qctl holds at 0
xportf0 qf0 qfa0 vddd 0 sg13g2_buf_1
xportf1 qf1 qfa1 vddd 0 sg13g2_buf_1
xportk kick kicka vddd 0 sg13g2_buf_1
xportc cal_en cal_ena vddd 0 sg13g2_buf_1
