* Demultiplexer 1:8

* clocked inverter latch, open while clk is high
* q is the inverse of d. The latch is dynamic, and q floats while clk is low for at most half a
* clk_1g period (500 ps). Every latch in a chain is of this kind, so the overlap of a clock and
* its local inverse passes no data.
.subckt demux_latch d q clk clkb vdd vss
.param ajf=7.29e-16 pjf=54n
Nup_data up d vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, an FO1 load on the stage before (inverter_lvt ss FO1 8.3 ps)
Nup_clock q clkb up vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin beside q, least clock load; the stack drives the next latch in about 2x FO1
Ndown_clock q clk down vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin beside q, least clock load; the stack drives the next latch in about 2x FO1
Ndown_data down d vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin, an FO1 load on the stage before (inverter_lvt ss FO1 8.3 ps)
Cw_up up vss {0.15f*cscale*wscale}
Cw_down down vss {0.15f*cscale*wscale}
.ends demux_latch

* flip-flop, captures d on the rising edge of clk
.subckt demux_flop d q clk clkb vdd vss
Xmaster d master clkb clk vdd vss demux_latch
Xslave master q clk clkb vdd vss demux_latch
Cw_master master vss {0.15f*cscale*wscale}
.ends demux_flop

.subckt demux s0 s1 clk clkb clk_2g clk_1g w0 w1 w2 w3 w4 w5 w6 w7 vdd vss
.param ajf=7.29e-16 pjf=54n

* delay slicer outputs
* One inverter delays s0 and s1 by about 9 ps at ss, so a data decision 30 ps after its clock
* still holds past the retiming edge and an edge decision 142.5 ps late still sets up.
Ns0_late_n s0_late s0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO1, 8.3 ps at ss and 3.8 ps at ff (inverter_lvt)
Ns0_late_p s0_late s0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO1, 8.3 ps at ss and 3.8 ps at ff (inverter_lvt)
Ns1_late_n s1_late s1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO1, 8.3 ps at ss and 3.8 ps at ff (inverter_lvt)
Ns1_late_p s1_late s1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO1, 8.3 ps at ss and 3.8 ps at ff (inverter_lvt)

* retime s0 on clk and s1 on clkb
* The s0 latch closes on the clk rising edge and stays shut while clk is high, which covers the
* 2 GHz capture a divider delay later, so s0 needs no second latch. ret0 follows s0, ret1 is
* the inverse of s1.
Xretime0 s0_late ret0 clkb clk vdd vss demux_latch
Xretime1 s1_late ret1 clkb clk vdd vss demux_flop

* invert clk_2g
Nclk_2g_b_n clk_2g_b clk_2g vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO2.5 into 10 latch clock gates (inverter_lvt ss nfin=2 FO4 12.6 ps)
Nclk_2g_b_p clk_2g_b clk_2g vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO2.5 into 10 latch clock gates (inverter_lvt ss nfin=2 FO4 12.6 ps)

* split pairs at 2 GHz
* Both streams change while clk is low, and clk_2g moves a divider delay after clk rises.
Xrise0 ret0 branch3 clk_2g clk_2g_b vdd vss demux_flop
Xfall0 ret0 fall0 clk_2g_b clk_2g vdd vss demux_flop
Xsync0 fall0 branch1 clk_2g clk_2g_b vdd vss demux_latch
Xrise1 ret1 branch2 clk_2g clk_2g_b vdd vss demux_flop
Xfall1 ret1 fall1 clk_2g_b clk_2g vdd vss demux_flop
Xsync1 fall1 branch0 clk_2g clk_2g_b vdd vss demux_latch

* invert clk_1g
Nclk_1g_b_n clk_1g_b clk_1g vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ 4 fins at FO2.5 into 20 latch clock gates (inverter_lvt ss nfin=4 FO4 11.8 ps)
Nclk_1g_b_p clk_1g_b clk_1g vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ 4 fins at FO2.5 into 20 latch clock gates (inverter_lvt ss nfin=4 FO4 11.8 ps)

* match word polarity
* branch0 and branch3 carry their bits, branch1 and branch2 the inverse. A three-latch
* chain inverts once more than a flip-flop, so one chain of each pair takes an inverted copy.
Nbranch0_b_n branch0_b branch0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO1 (inverter_lvt ss 8.3 ps)
Nbranch0_b_p branch0_b branch0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO1 (inverter_lvt ss 8.3 ps)
Nbranch1_b_n branch1_b branch1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO1 (inverter_lvt ss 8.3 ps)
Nbranch1_b_p branch1_b branch1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO1 (inverter_lvt ss 8.3 ps)
Nbranch2_b_n branch2_b branch2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO1 (inverter_lvt ss 8.3 ps)
Nbranch2_b_p branch2_b branch2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO1 (inverter_lvt ss 8.3 ps)
Nbranch3_b_n branch3_b branch3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO1 (inverter_lvt ss 8.3 ps)
Nbranch3_b_p branch3_b branch3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ 1 fin at FO1 (inverter_lvt ss 8.3 ps)

* split quads at 1 GHz
* The older four bits are caught on the falling edge of clk_1g and passed on its rising edge.
Xfall_word0 branch0 word_fall0 clk_1g_b clk_1g vdd vss demux_flop
Xsync_word0 word_fall0 final0 clk_1g clk_1g_b vdd vss demux_latch
Xfall_word1 branch1_b word_fall1 clk_1g_b clk_1g vdd vss demux_flop
Xsync_word1 word_fall1 final1 clk_1g clk_1g_b vdd vss demux_latch
Xfall_word2 branch2_b word_fall2 clk_1g_b clk_1g vdd vss demux_flop
Xsync_word2 word_fall2 final2 clk_1g clk_1g_b vdd vss demux_latch
Xfall_word3 branch3 word_fall3 clk_1g_b clk_1g vdd vss demux_flop
Xsync_word3 word_fall3 final3 clk_1g clk_1g_b vdd vss demux_latch
Xrise_word0 branch0_b final4 clk_1g clk_1g_b vdd vss demux_flop
Xrise_word1 branch1 final5 clk_1g clk_1g_b vdd vss demux_flop
Xrise_word2 branch2 final6 clk_1g clk_1g_b vdd vss demux_flop
Xrise_word3 branch3_b final7 clk_1g clk_1g_b vdd vss demux_flop

* drive the word outputs
Nout0_n w0 final0 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO1.5 into the kit flip-flop D pin (inverter_lvt ss nfin=2 FO1 6.3 ps)
Nout0_p w0 final0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO1.5 into the kit flip-flop D pin (inverter_lvt ss nfin=2 FO1 6.3 ps)
Nout1_n w1 final1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO1.5 into the kit flip-flop D pin (inverter_lvt ss nfin=2 FO1 6.3 ps)
Nout1_p w1 final1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO1.5 into the kit flip-flop D pin (inverter_lvt ss nfin=2 FO1 6.3 ps)
Nout2_n w2 final2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO1.5 into the kit flip-flop D pin (inverter_lvt ss nfin=2 FO1 6.3 ps)
Nout2_p w2 final2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO1.5 into the kit flip-flop D pin (inverter_lvt ss nfin=2 FO1 6.3 ps)
Nout3_n w3 final3 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO1.5 into the kit flip-flop D pin (inverter_lvt ss nfin=2 FO1 6.3 ps)
Nout3_p w3 final3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO1.5 into the kit flip-flop D pin (inverter_lvt ss nfin=2 FO1 6.3 ps)
Nout4_n w4 final4 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO1.5 into the kit flip-flop D pin (inverter_lvt ss nfin=2 FO1 6.3 ps)
Nout4_p w4 final4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO1.5 into the kit flip-flop D pin (inverter_lvt ss nfin=2 FO1 6.3 ps)
Nout5_n w5 final5 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO1.5 into the kit flip-flop D pin (inverter_lvt ss nfin=2 FO1 6.3 ps)
Nout5_p w5 final5 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO1.5 into the kit flip-flop D pin (inverter_lvt ss nfin=2 FO1 6.3 ps)
Nout6_n w6 final6 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO1.5 into the kit flip-flop D pin (inverter_lvt ss nfin=2 FO1 6.3 ps)
Nout6_p w6 final6 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO1.5 into the kit flip-flop D pin (inverter_lvt ss nfin=2 FO1 6.3 ps)
Nout7_n w7 final7 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO1.5 into the kit flip-flop D pin (inverter_lvt ss nfin=2 FO1 6.3 ps)
Nout7_p w7 final7 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins at FO1.5 into the kit flip-flop D pin (inverter_lvt ss nfin=2 FO1 6.3 ps)

* wire loads
Cw_s0_late s0_late vss {0.15f*cscale*wscale}
Cw_s1_late s1_late vss {0.15f*cscale*wscale}
Cw_ret0 ret0 vss {0.15f*cscale*wscale}
Cw_ret1 ret1 vss {0.15f*cscale*wscale}
Cw_clk_2g_b clk_2g_b vss {0.15f*cscale*wscale}
Cw_fall0 fall0 vss {0.15f*cscale*wscale}
Cw_fall1 fall1 vss {0.15f*cscale*wscale}
Cw_branch0 branch0 vss {0.15f*cscale*wscale}
Cw_branch1 branch1 vss {0.15f*cscale*wscale}
Cw_branch2 branch2 vss {0.15f*cscale*wscale}
Cw_branch3 branch3 vss {0.15f*cscale*wscale}
Cw_clk_1g_b clk_1g_b vss {0.15f*cscale*wscale}
Cw_branch0_b branch0_b vss {0.15f*cscale*wscale}
Cw_branch1_b branch1_b vss {0.15f*cscale*wscale}
Cw_branch2_b branch2_b vss {0.15f*cscale*wscale}
Cw_branch3_b branch3_b vss {0.15f*cscale*wscale}
Cw_word_fall0 word_fall0 vss {0.15f*cscale*wscale}
Cw_word_fall1 word_fall1 vss {0.15f*cscale*wscale}
Cw_word_fall2 word_fall2 vss {0.15f*cscale*wscale}
Cw_word_fall3 word_fall3 vss {0.15f*cscale*wscale}
Cw_final0 final0 vss {0.15f*cscale*wscale}
Cw_final1 final1 vss {0.15f*cscale*wscale}
Cw_final2 final2 vss {0.15f*cscale*wscale}
Cw_final3 final3 vss {0.15f*cscale*wscale}
Cw_final4 final4 vss {0.15f*cscale*wscale}
Cw_final5 final5 vss {0.15f*cscale*wscale}
Cw_final6 final6 vss {0.15f*cscale*wscale}
Cw_final7 final7 vss {0.15f*cscale*wscale}
.ends demux
