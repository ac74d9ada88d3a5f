* Clock divider
.subckt clkdiv clk clkb clk_2g clk_1g clk_word vdd vss
.param ajf=7.29e-16 pjf=54n

* divide clk on its rising edge
* Each toggle stage feeds its slave keeper node back to the master input, which is the inverse of
* its output.
Ndiv2g_master_pass_n div2g_master_x clkb div2g_slave_fb vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, least clock load, passes into an FO2 node (inverter_lvt ss FO2 10.4 ps)
Ndiv2g_master_pass_p div2g_master_x clk div2g_slave_fb vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, least clock load, passes into an FO2 node (inverter_lvt ss FO2 10.4 ps)
Ndiv2g_master_inv_n div2g_master_xb div2g_master_x vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into keeper and next pass gate (inverter_lvt ss FO2 10.4 ps)
Ndiv2g_master_inv_p div2g_master_xb div2g_master_x vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into keeper and next pass gate (inverter_lvt ss FO2 10.4 ps)
Ndiv2g_master_loop_n div2g_master_fb div2g_master_xb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin keeper at FO1 (inverter_lvt ss 8.3 ps), never fights the open pass gate
Ndiv2g_master_loop_p div2g_master_fb div2g_master_xb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin keeper at FO1 (inverter_lvt ss 8.3 ps), never fights the open pass gate
Ndiv2g_master_hold_n div2g_master_x clk div2g_master_fb vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, keeper gate off while the latch is open
Ndiv2g_master_hold_p div2g_master_x clkb div2g_master_fb vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, keeper gate off while the latch is open
Ndiv2g_slave_pass_n div2g_slave_x clk div2g_master_xb vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, least clock load, passes into an FO2 node (inverter_lvt ss FO2 10.4 ps)
Ndiv2g_slave_pass_p div2g_slave_x clkb div2g_master_xb vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, least clock load, passes into an FO2 node (inverter_lvt ss FO2 10.4 ps)
Ndiv2g_slave_inv_n div2g_slave_xb div2g_slave_x vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into keeper and next pass gate (inverter_lvt ss FO2 10.4 ps)
Ndiv2g_slave_inv_p div2g_slave_xb div2g_slave_x vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into keeper and next pass gate (inverter_lvt ss FO2 10.4 ps)
Ndiv2g_slave_loop_n div2g_slave_fb div2g_slave_xb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin keeper at FO1 (inverter_lvt ss 8.3 ps), never fights the open pass gate
Ndiv2g_slave_loop_p div2g_slave_fb div2g_slave_xb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin keeper at FO1 (inverter_lvt ss 8.3 ps), never fights the open pass gate
Ndiv2g_slave_hold_n div2g_slave_x clkb div2g_slave_fb vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, keeper gate off while the latch is open
Ndiv2g_slave_hold_p div2g_slave_x clk div2g_slave_fb vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, keeper gate off while the latch is open
Nclk_2g_n clk_2g div2g_slave_xb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO4 into two demux clk_2g buffers and the next stage (inverter_lvt ss FO4 12.6 ps)
Nclk_2g_p clk_2g div2g_slave_xb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO4 into two demux clk_2g buffers and the next stage (inverter_lvt ss FO4 12.6 ps)

* divide clk_2g on its falling edge
Ndiv1g_clock_n_n div1g_clock_n clk_2g vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into one toggle stage (inverter_lvt ss FO2 10.4 ps)
Ndiv1g_clock_n_p div1g_clock_n clk_2g vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into one toggle stage (inverter_lvt ss FO2 10.4 ps)
Ndiv1g_clock_p_n div1g_clock_p div1g_clock_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into one toggle stage (inverter_lvt ss FO2 10.4 ps)
Ndiv1g_clock_p_p div1g_clock_p div1g_clock_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into one toggle stage (inverter_lvt ss FO2 10.4 ps)
Ndiv1g_master_pass_n div1g_master_x div1g_clock_p div1g_slave_fb vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, least clock load, passes into an FO2 node (inverter_lvt ss FO2 10.4 ps)
Ndiv1g_master_pass_p div1g_master_x div1g_clock_n div1g_slave_fb vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, least clock load, passes into an FO2 node (inverter_lvt ss FO2 10.4 ps)
Ndiv1g_master_inv_n div1g_master_xb div1g_master_x vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into keeper and next pass gate (inverter_lvt ss FO2 10.4 ps)
Ndiv1g_master_inv_p div1g_master_xb div1g_master_x vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into keeper and next pass gate (inverter_lvt ss FO2 10.4 ps)
Ndiv1g_master_loop_n div1g_master_fb div1g_master_xb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin keeper at FO1 (inverter_lvt ss 8.3 ps), never fights the open pass gate
Ndiv1g_master_loop_p div1g_master_fb div1g_master_xb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin keeper at FO1 (inverter_lvt ss 8.3 ps), never fights the open pass gate
Ndiv1g_master_hold_n div1g_master_x div1g_clock_n div1g_master_fb vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, keeper gate off while the latch is open
Ndiv1g_master_hold_p div1g_master_x div1g_clock_p div1g_master_fb vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, keeper gate off while the latch is open
Ndiv1g_slave_pass_n div1g_slave_x div1g_clock_n div1g_master_xb vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, least clock load, passes into an FO2 node (inverter_lvt ss FO2 10.4 ps)
Ndiv1g_slave_pass_p div1g_slave_x div1g_clock_p div1g_master_xb vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, least clock load, passes into an FO2 node (inverter_lvt ss FO2 10.4 ps)
Ndiv1g_slave_inv_n div1g_slave_xb div1g_slave_x vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into keeper and next pass gate (inverter_lvt ss FO2 10.4 ps)
Ndiv1g_slave_inv_p div1g_slave_xb div1g_slave_x vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into keeper and next pass gate (inverter_lvt ss FO2 10.4 ps)
Ndiv1g_slave_loop_n div1g_slave_fb div1g_slave_xb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin keeper at FO1 (inverter_lvt ss 8.3 ps), never fights the open pass gate
Ndiv1g_slave_loop_p div1g_slave_fb div1g_slave_xb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin keeper at FO1 (inverter_lvt ss 8.3 ps), never fights the open pass gate
Ndiv1g_slave_hold_n div1g_slave_x div1g_clock_p div1g_slave_fb vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, keeper gate off while the latch is open
Ndiv1g_slave_hold_p div1g_slave_x div1g_clock_n div1g_slave_fb vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, keeper gate off while the latch is open
Nclk_1g_pre_n clk_1g_pre div1g_slave_xb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO4 into the clk_1g driver (inverter_lvt ss FO4 12.6 ps)
Nclk_1g_pre_p clk_1g_pre div1g_slave_xb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO4 into the clk_1g driver (inverter_lvt ss FO4 12.6 ps)
Nclk_1g_n clk_1g clk_1g_pre vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,8m,1)*mismatch} asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf} $ 8 fins at FO5 into sixteen kit flip-flop clocks and two demux buffers (inverter_lvt ss nfin=8 FO4 11.4 ps)
Nclk_1g_p clk_1g clk_1g_pre vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,8m,1)*mismatch} asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf} $ 8 fins at FO5 into sixteen kit flip-flop clocks and two demux buffers (inverter_lvt ss nfin=8 FO4 11.4 ps)

* divide clk_1g on its falling edge
Ndiv_word_clock_n_n div_word_clock_n clk_1g vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into one toggle stage (inverter_lvt ss FO2 10.4 ps)
Ndiv_word_clock_n_p div_word_clock_n clk_1g vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into one toggle stage (inverter_lvt ss FO2 10.4 ps)
Ndiv_word_clock_p_n div_word_clock_p div_word_clock_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into one toggle stage (inverter_lvt ss FO2 10.4 ps)
Ndiv_word_clock_p_p div_word_clock_p div_word_clock_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into one toggle stage (inverter_lvt ss FO2 10.4 ps)
Ndiv_word_master_pass_n div_word_master_x div_word_clock_p div_word_slave_fb vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, least clock load, passes into an FO2 node (inverter_lvt ss FO2 10.4 ps)
Ndiv_word_master_pass_p div_word_master_x div_word_clock_n div_word_slave_fb vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, least clock load, passes into an FO2 node (inverter_lvt ss FO2 10.4 ps)
Ndiv_word_master_inv_n div_word_master_xb div_word_master_x vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into keeper and next pass gate (inverter_lvt ss FO2 10.4 ps)
Ndiv_word_master_inv_p div_word_master_xb div_word_master_x vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into keeper and next pass gate (inverter_lvt ss FO2 10.4 ps)
Ndiv_word_master_loop_n div_word_master_fb div_word_master_xb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin keeper at FO1 (inverter_lvt ss 8.3 ps), never fights the open pass gate
Ndiv_word_master_loop_p div_word_master_fb div_word_master_xb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin keeper at FO1 (inverter_lvt ss 8.3 ps), never fights the open pass gate
Ndiv_word_master_hold_n div_word_master_x div_word_clock_n div_word_master_fb vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, keeper gate off while the latch is open
Ndiv_word_master_hold_p div_word_master_x div_word_clock_p div_word_master_fb vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, keeper gate off while the latch is open
Ndiv_word_slave_pass_n div_word_slave_x div_word_clock_n div_word_master_xb vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, least clock load, passes into an FO2 node (inverter_lvt ss FO2 10.4 ps)
Ndiv_word_slave_pass_p div_word_slave_x div_word_clock_p div_word_master_xb vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, least clock load, passes into an FO2 node (inverter_lvt ss FO2 10.4 ps)
Ndiv_word_slave_inv_n div_word_slave_xb div_word_slave_x vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into keeper and next pass gate (inverter_lvt ss FO2 10.4 ps)
Ndiv_word_slave_inv_p div_word_slave_xb div_word_slave_x vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO2 into keeper and next pass gate (inverter_lvt ss FO2 10.4 ps)
Ndiv_word_slave_loop_n div_word_slave_fb div_word_slave_xb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin keeper at FO1 (inverter_lvt ss 8.3 ps), never fights the open pass gate
Ndiv_word_slave_loop_p div_word_slave_fb div_word_slave_xb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin keeper at FO1 (inverter_lvt ss 8.3 ps), never fights the open pass gate
Ndiv_word_slave_hold_n div_word_slave_x div_word_clock_p div_word_slave_fb vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, keeper gate off while the latch is open
Ndiv_word_slave_hold_p div_word_slave_x div_word_clock_n div_word_slave_fb vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, keeper gate off while the latch is open
Nclk_word_n clk_word div_word_slave_xb vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ 4 fins at FO4 into four kit flip-flop clocks (inverter_lvt ss FO4 11.7 ps)
Nclk_word_p clk_word div_word_slave_xb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ 4 fins at FO4 into four kit flip-flop clocks (inverter_lvt ss FO4 11.7 ps)

* wire loads
Cw_div2g_master_x div2g_master_x vss {0.15f*cscale*wscale}
Cw_div2g_master_xb div2g_master_xb vss {0.15f*cscale*wscale}
Cw_div2g_master_fb div2g_master_fb vss {0.15f*cscale*wscale}
Cw_div2g_slave_x div2g_slave_x vss {0.15f*cscale*wscale}
Cw_div2g_slave_xb div2g_slave_xb vss {0.15f*cscale*wscale}
Cw_div2g_slave_fb div2g_slave_fb vss {0.15f*cscale*wscale}
Cw_div1g_clock_n div1g_clock_n vss {0.15f*cscale*wscale}
Cw_div1g_clock_p div1g_clock_p vss {0.15f*cscale*wscale}
Cw_div1g_master_x div1g_master_x vss {0.15f*cscale*wscale}
Cw_div1g_master_xb div1g_master_xb vss {0.15f*cscale*wscale}
Cw_div1g_master_fb div1g_master_fb vss {0.15f*cscale*wscale}
Cw_div1g_slave_x div1g_slave_x vss {0.15f*cscale*wscale}
Cw_div1g_slave_xb div1g_slave_xb vss {0.15f*cscale*wscale}
Cw_div1g_slave_fb div1g_slave_fb vss {0.15f*cscale*wscale}
Cw_clk_1g_pre clk_1g_pre vss {0.15f*cscale*wscale}
Cw_div_word_clock_n div_word_clock_n vss {0.15f*cscale*wscale}
Cw_div_word_clock_p div_word_clock_p vss {0.15f*cscale*wscale}
Cw_div_word_master_x div_word_master_x vss {0.15f*cscale*wscale}
Cw_div_word_master_xb div_word_master_xb vss {0.15f*cscale*wscale}
Cw_div_word_master_fb div_word_master_fb vss {0.15f*cscale*wscale}
Cw_div_word_slave_x div_word_slave_x vss {0.15f*cscale*wscale}
Cw_div_word_slave_xb div_word_slave_xb vss {0.15f*cscale*wscale}
Cw_div_word_slave_fb div_word_slave_fb vss {0.15f*cscale*wscale}
.ends clkdiv
