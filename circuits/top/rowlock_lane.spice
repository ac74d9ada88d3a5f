* rowlock lane
.subckt rowlock_lane rxp rxn ck0 ck90 ck180 ck270
+ pid5 pid4 pid3 pid2 pid1 pid0 pie5 pie4 pie3 pie2 pie1 pie0
+ trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0 cal
+ dword0 dword1 dword2 dword3 dword4 dword5 dword6 dword7 eword0 eword1 eword2 eword3 eword4 eword5 eword6 eword7 clk_1g clk_word rst_n vdd vss

* front end
Xterm rxp rxn vss rx_term
Xbias nbias vdd vss bias
Xctle rxp rxn ctp ctn cal nbias vdd vss ctle

* slicers, the half-LSB trim step is held on by cal
Xsd0 ctp ctn clk_d d0p d0n trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 cal vdd vss slicer
Xsd1 ctp ctn clk_db d1p d1n trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0 cal vdd vss slicer
Xse0 ctp ctn clk_e e0p e0n trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0 cal vdd vss slicer
Xse1 ctp ctn clk_eb e1p e1n trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0 cal vdd vss slicer

* codes from the logic, each half on its own clock, cleared by the logic's reset
Xcodes clk_code_d clk_code_e rst_n pid5 pid4 pid3 pid2 pid1 pid0 pie5 pie4 pie3 pie2 pie1 pie0
+ cd5 cd4 cd3 cd2 cd1 cd0 ce5 ce4 ce3 ce2 ce1 ce0 vdd vss coderegister

* clock path, each PI cleared to code 0 with the register
Xpid ck0 ck90 ck180 ck270 cd5 cd4 cd3 cd2 cd1 cd0 rst_n pdo pdob vdd vss pi
Xbufd pdo pdob clk_d clk_db vdd vss clkbuf
Xpie ck0 ck90 ck180 ck270 ce5 ce4 ce3 ce2 ce1 ce0 rst_n peo peob vdd vss pi
Xbufe peo peob clk_e clk_eb vdd vss clkbuf
Xdiv clk_d clk_e clk_2g clk_1g clk_word clk_code_d clk_code_e vdd vss clkdiv

* demultiplexers, edge samples retimed on the data clocks
Xdmd d0p d1p clk_d clk_db clk_2g clk_1g dword0 dword1 dword2 dword3 dword4 dword5 dword6 dword7 vdd vss demux
Xdme e0p e1p clk_d clk_db clk_2g clk_1g eword0 eword1 eword2 eword3 eword4 eword5 eword6 eword7 vdd vss demux

* wire loads between blocks
Cw_ctp ctp vss {0.15f*cscale*wscale}
Cw_ctn ctn vss {0.15f*cscale*wscale}
Cw_nbias nbias vss {0.15f*cscale*wscale}
Cw_pdo pdo vss {0.15f*cscale*wscale}
Cw_pdob pdob vss {0.15f*cscale*wscale}
Cw_peo peo vss {0.15f*cscale*wscale}
Cw_peob peob vss {0.15f*cscale*wscale}
Cw_clk_d clk_d vss {0.15f*cscale*wscale}
Cw_clk_db clk_db vss {0.15f*cscale*wscale}
Cw_clk_e clk_e vss {0.15f*cscale*wscale}
Cw_clk_eb clk_eb vss {0.15f*cscale*wscale}
Cw_d0p d0p vss {0.15f*cscale*wscale}
Cw_d0n d0n vss {0.15f*cscale*wscale}
Cw_d1p d1p vss {0.15f*cscale*wscale}
Cw_d1n d1n vss {0.15f*cscale*wscale}
Cw_e0p e0p vss {0.15f*cscale*wscale}
Cw_e0n e0n vss {0.15f*cscale*wscale}
Cw_e1p e1p vss {0.15f*cscale*wscale}
Cw_e1n e1n vss {0.15f*cscale*wscale}
Cw_clk_2g clk_2g vss {0.15f*cscale*wscale}
Cw_clk_word clk_word vss {0.15f*cscale*wscale}
Cw_clk_code_d clk_code_d vss {0.15f*cscale*wscale}
Cw_clk_code_e clk_code_e vss {0.15f*cscale*wscale}
Cw_pid5 pid5 vss {0.15f*cscale*wscale}
Cw_pid4 pid4 vss {0.15f*cscale*wscale}
Cw_pid3 pid3 vss {0.15f*cscale*wscale}
Cw_pid2 pid2 vss {0.15f*cscale*wscale}
Cw_pid1 pid1 vss {0.15f*cscale*wscale}
Cw_pid0 pid0 vss {0.15f*cscale*wscale}
Cw_pie5 pie5 vss {0.15f*cscale*wscale}
Cw_pie4 pie4 vss {0.15f*cscale*wscale}
Cw_pie3 pie3 vss {0.15f*cscale*wscale}
Cw_pie2 pie2 vss {0.15f*cscale*wscale}
Cw_pie1 pie1 vss {0.15f*cscale*wscale}
Cw_pie0 pie0 vss {0.15f*cscale*wscale}
Cw_cd5 cd5 vss {0.15f*cscale*wscale}
Cw_cd4 cd4 vss {0.15f*cscale*wscale}
Cw_cd3 cd3 vss {0.15f*cscale*wscale}
Cw_cd2 cd2 vss {0.15f*cscale*wscale}
Cw_cd1 cd1 vss {0.15f*cscale*wscale}
Cw_cd0 cd0 vss {0.15f*cscale*wscale}
Cw_ce5 ce5 vss {0.15f*cscale*wscale}
Cw_ce4 ce4 vss {0.15f*cscale*wscale}
Cw_ce3 ce3 vss {0.15f*cscale*wscale}
Cw_ce2 ce2 vss {0.15f*cscale*wscale}
Cw_ce1 ce1 vss {0.15f*cscale*wscale}
Cw_ce0 ce0 vss {0.15f*cscale*wscale}
.ends rowlock_lane
