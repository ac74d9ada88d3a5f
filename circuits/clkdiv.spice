* Clock divider

* clocked inverter flip-flop, captures d on the rising edge of clk
* Both nodes are dynamic and hold for half a period of their own clock, 500 ps at most.
* Clocked inverters pass nothing while clk and clkb overlap, so each stage takes its
* complement straight from the stage before, one inverter late.
* master is the master latch's node, the complement of d, held while clk is high.
.subckt clkdiv_flop d q master clk clkb vdd vss
.param ajf=7.29e-16 pjf=54n

* master, open while clk is low
Nmaster_up_data master_up d vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, an FO1 load on the feedback inverter (inverter_lvt ss FO1 8.3 ps)
Nmaster_up_clock master clk master_up vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin beside the output, least clock load
Nmaster_down_clock master clkb master_down vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin beside the output, least clock load
Nmaster_down_data master_down d vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, an FO1 load on the feedback inverter (inverter_lvt ss FO1 8.3 ps)

* slave, open while clk is high
Nslave_up_data slave_up master vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, FO1 on the master stack, about 2x FO1 of delay
Nslave_up_clock q clkb slave_up vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin beside the output, least clock load
Nslave_down_clock q clk slave_down vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin beside the output, least clock load
Nslave_down_data slave_down master vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, FO1 on the master stack, about 2x FO1 of delay

Cw_master_up master_up vss {0.15f*cscale*wscale}
Cw_master master vss {0.15f*cscale*wscale}
Cw_master_down master_down vss {0.15f*cscale*wscale}
Cw_slave_up slave_up vss {0.15f*cscale*wscale}
Cw_slave_down slave_down vss {0.15f*cscale*wscale}
.ends clkdiv_flop

.subckt clkdiv clk clk_e clk_2g clk_1g clk_word clk_code_d clk_code_e vdd vss
.param ajf=7.29e-16 pjf=54n

* local clock pair from clk alone
* clk and clkb come from two mixers, and after a large code jump the second mixer follows half a
* period late, so both can sit high for a period. A divider clocked by both slipped there.
Nclk_local_b_n clk_local_b clk vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins, the only load that the divider puts on clk, as the PI bench's stand-in
Nclk_local_b_p clk_local_b clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as above
Nclk_local_n clk_local clk_local_b vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO2 into four 1-fin clock gates
Nclk_local_p clk_local clk_local_b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as above

* divide clk on its rising edge
Xdiv2g feedback_2g state_2g master_2g clk_local clk_local_b vdd vss clkdiv_flop
Nfeedback_2g_n feedback_2g state_2g vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO3 into the clk_2g driver, its own master and the next stage (inverter_lvt ss nfin=2 FO4 12.6 ps)
Nfeedback_2g_p feedback_2g state_2g vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO3 into the clk_2g driver, its own master and the next stage (inverter_lvt ss nfin=2 FO4 12.6 ps)
Nclk_2g_n clk_2g feedback_2g vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ 4 fins at FO4 into 20 demux latch clocks, two demux inverters and the next stage (inverter_lvt ss nfin=4 FO4 11.8 ps)
Nclk_2g_p clk_2g feedback_2g vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ 4 fins at FO4 into 20 demux latch clocks, two demux inverters and the next stage (inverter_lvt ss nfin=4 FO4 11.8 ps)

* divide clk_2g on its falling edge
* feedback_2g rises one inverter ahead of the clk_2g fall, so it serves as this stage's clock.
Xdiv1g feedback_1g state_1g master_1g feedback_2g clk_2g vdd vss clkdiv_flop
Nfeedback_1g_n feedback_1g state_1g vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO5 into the clk_1g driver (inverter_lvt ss nfin=2 FO4 12.6 ps)
Nfeedback_1g_p feedback_1g state_1g vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO5 into the clk_1g driver (inverter_lvt ss nfin=2 FO4 12.6 ps)
Nclk_1g_n clk_1g feedback_1g vss vss nmos_lvt l=20n nfin=10 delvtrand={agauss(0,8m,1)*mismatch} asej={10*ajf} adej={10*ajf} psej={10*pjf} pdej={10*pjf} $ 10 fins at FO4 into 40 demux latch clocks and two demux inverters (inverter_lvt ss nfin=8 FO4 11.4 ps)
Nclk_1g_p clk_1g feedback_1g vdd vdd pmos_lvt l=20n nfin=10 delvtrand={agauss(0,8m,1)*mismatch} asej={10*ajf} adej={10*ajf} psej={10*pjf} pdej={10*pjf} $ as above

* divide clk_1g on its falling edge
Xdiv_word feedback_word state_word master_word feedback_1g clk_1g vdd vss clkdiv_flop
Nfeedback_word_n feedback_word state_word vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ 4 fins at FO3.5 into the three word-rate drivers and the retiming flop (inverter_lvt ss nfin=4 FO4 11.8 ps)
Nfeedback_word_p feedback_word state_word vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ as above

* logic clock root
* Its own driver, because the logic's clock tree root, the route to it and the 1:2 stage's
* capture pins (about 11 fF) would otherwise slow the code register's clock.
Nclk_word_n clk_word feedback_word vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,8m,1)*mismatch} asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf} $ 8 fins at FO5 into about 11 fF (inverter_lvt ss nfin=8 FO4 11.4 ps)
Nclk_word_p clk_word feedback_word vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,8m,1)*mismatch} asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf} $ as above

* data code clock, retimed on clk_d
* The data PI captures 229 to 247 ps after a clk_d rising edge, where the ripple path's codes
* arrive at ss with doubled wire loads. Retimed on the next clk_d rising edge, the codes leave
* the register 45 to 135 ps after it instead.
Xretime_word feedback_word retime_word retime_master clk_local clk_local_b vdd vss clkdiv_flop
Nclk_code_d_n clk_code_d retime_word vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO2 into the register's data clock stage, a sharp edge (inverter_lvt ss nfin=2 FO4 12.6 ps)
Nclk_code_d_p clk_code_d retime_word vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as above

* edge code clock, retimed on clk_e
* pie is always pid + 16, so the edge PI captures a quarter period after the data PI, 32 to 51 ps
* after a clk_d rising edge at ss. On the word stage's ripple path, two delay stages after it, the
* edge codes reached its retiming flops 185 to 207 ps after that edge at ss and about 60 ps later
* with doubled wire loads, where they met the next capture. A flop on clk_e takes the data retiming
* flop's master, which holds from each clk_d rising edge for half a period, so the edge half's clock
* follows clk_e by one flop as the data half's follows clk_d, and its codes arrive a quarter period
* after the data codes at every corner.
Nclk_e_local_b_n clk_e_local_b clk_e vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins, the only load that the divider puts on clk_e, as on clk
Nclk_e_local_b_p clk_e_local_b clk_e vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as above
Nclk_e_local_n clk_e_local clk_e_local_b vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO1 into two 1-fin clock gates, the same edge as clk_local
Nclk_e_local_p clk_e_local clk_e_local_b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as above
Xretime_edge retime_master edge_word edge_master clk_e_local clk_e_local_b vdd vss clkdiv_flop
Nedge_word_b_n edge_word_b edge_word vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO1; the flop passes the complement of feedback_word, so this stage gives clk_code_e the polarity of clk_code_d (inverter_lvt ss nfin=2 FO4 12.6 ps)
Nedge_word_b_p edge_word_b edge_word vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as above
Nclk_code_e_n clk_code_e edge_word_b vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO2 into the register's edge clock stage, a sharp edge (inverter_lvt ss nfin=2 FO4 12.6 ps)
Nclk_code_e_p clk_code_e edge_word_b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as above

* wire loads
Cw_clk_local_b clk_local_b vss {0.15f*cscale*wscale}
Cw_clk_local clk_local vss {0.15f*cscale*wscale}
Cw_state_2g state_2g vss {0.15f*cscale*wscale}
Cw_feedback_2g feedback_2g vss {0.15f*cscale*wscale}
Cw_state_1g state_1g vss {0.15f*cscale*wscale}
Cw_feedback_1g feedback_1g vss {0.15f*cscale*wscale}
Cw_state_word state_word vss {0.15f*cscale*wscale}
Cw_feedback_word feedback_word vss {0.15f*cscale*wscale}
Cw_retime_word retime_word vss {0.15f*cscale*wscale}
Cw_retime_master retime_master vss {0.15f*cscale*wscale}
Cw_clk_e_local_b clk_e_local_b vss {0.15f*cscale*wscale}
Cw_clk_e_local clk_e_local vss {0.15f*cscale*wscale}
Cw_edge_word edge_word vss {0.15f*cscale*wscale}
Cw_edge_word_b edge_word_b vss {0.15f*cscale*wscale}
.ends clkdiv
