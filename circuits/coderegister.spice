* Code register

* Static flop, takes d on the rising edge of ck
* Both latches hold for half a clk_word period (1 ns), so each keeps its state with a clocked
* feedback inverter rather than on a floating node.
.subckt coderegister_flop d q ck ckb vdd vss
.param ajf=7.29e-16 pjf=54n

* master, open while ck is low
Nmaster_pass_n master ckb d vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ lvt 1 fin, d has half a word to settle, so the least clock load
Nmaster_pass_p master ck d vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ as above
Nmaster_inv_n master_b master vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ lvt 1 fin into the slave pass gate and the keeper, FO1 8.3 ps ss
Nmaster_inv_p master_b master vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ as above
Nmaster_keep_pd master_keep_p master_b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ lvt 1 fin keeper, off while the pass gate is open
Nmaster_keep_pc master ckb master_keep_p vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ as above
Nmaster_keep_nc master ck master_keep_n vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ as above
Nmaster_keep_nd master_keep_n master_b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ as above

* slave, open while ck is high
Nslave_pass_n slave ck master_b vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ lvt 1 fin, one pass gate into the 2-fin output stage, about 2 FO1 to q
Nslave_pass_p slave ckb master_b vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ as above
Nslave_keep_pd slave_keep_p q vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ lvt 1 fin keeper, off while the pass gate is open
Nslave_keep_pc slave ck slave_keep_p vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ as above
Nslave_keep_nc slave ckb slave_keep_n vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ as above
Nslave_keep_nd slave_keep_n q vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={ajf} adej={ajf} psej={pjf} pdej={pjf} $ as above

* output into the PI code pin
Nout_n q slave vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ lvt 2 fins at FO3.5 into the heaviest PI pin (code4, 12 gate fins), the keeper and the wire, lvt nfin=2 FO4 12.6 ps ss
Nout_p q slave vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as above

Cw_master master vss {0.15f*cscale*wscale}
Cw_master_b master_b vss {0.15f*cscale*wscale}
Cw_master_keep_p master_keep_p vss {0.15f*cscale*wscale}
Cw_master_keep_n master_keep_n vss {0.15f*cscale*wscale}
Cw_slave slave vss {0.15f*cscale*wscale}
Cw_slave_keep_p slave_keep_p vss {0.15f*cscale*wscale}
Cw_slave_keep_n slave_keep_n vss {0.15f*cscale*wscale}
.ends coderegister_flop

.subckt coderegister clk_word pid5 pid4 pid3 pid2 pid1 pid0 pie5 pie4 pie3 pie2 pie1 pie0
+ cd5 cd4 cd3 cd2 cd1 cd0 ce5 ce4 ce3 ce2 ce1 ce0 vdd vss
.param ajf=7.29e-16 pjf=54n

* local clocks
* ckb falls one stage after clk_word and opens the slave pass PMOS, so q moves two stages and
* the pass gate after clk_word. In the glitch run (mismatch on) the codes reach the PIs'
* retiming flops 113 to 130, 160 to 182 and 83 to 96 ps after the clk_d rising edge at tt, ss
* and ff. The data PI captures 234 to 247 ps and the edge PI 43 to 57 ps after that edge, so
* the arrival keeps 54 ps from the data capture at ss and 29 ps from the edge capture at ff.
* The register draws 4.1 uW at tt in that run.
Nckb_n ckb clk_word vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,8m,1)*mismatch} asej={6*ajf} adej={6*ajf} psej={6*pjf} pdej={6*pjf} $ lvt 6 fins at FO5 into 48 flop clock gates and the ck stage (lvt nfin=4 FO4 11.8 ps ss)
Nckb_p ckb clk_word vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,8m,1)*mismatch} asej={6*ajf} adej={6*ajf} psej={6*pjf} pdej={6*pjf} $ as above
Nck_n ck ckb vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,8m,1)*mismatch} asej={6*ajf} adej={6*ajf} psej={6*pjf} pdej={6*pjf} $ lvt 6 fins at FO4 into 48 flop clock gates (lvt nfin=4 FO4 11.8 ps ss)
Nck_p ck ckb vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,8m,1)*mismatch} asej={6*ajf} adej={6*ajf} psej={6*pjf} pdej={6*pjf} $ as above

* data PI code
Xpid5 pid5 cd5 ck ckb vdd vss coderegister_flop
Xpid4 pid4 cd4 ck ckb vdd vss coderegister_flop
Xpid3 pid3 cd3 ck ckb vdd vss coderegister_flop
Xpid2 pid2 cd2 ck ckb vdd vss coderegister_flop
Xpid1 pid1 cd1 ck ckb vdd vss coderegister_flop
Xpid0 pid0 cd0 ck ckb vdd vss coderegister_flop

* edge PI code
Xpie5 pie5 ce5 ck ckb vdd vss coderegister_flop
Xpie4 pie4 ce4 ck ckb vdd vss coderegister_flop
Xpie3 pie3 ce3 ck ckb vdd vss coderegister_flop
Xpie2 pie2 ce2 ck ckb vdd vss coderegister_flop
Xpie1 pie1 ce1 ck ckb vdd vss coderegister_flop
Xpie0 pie0 ce0 ck ckb vdd vss coderegister_flop

* wire loads
Cw_ckb ckb vss {0.15f*cscale*wscale}
Cw_ck ck vss {0.15f*cscale*wscale}
.ends coderegister
