* Clock buffer
.subckt clkbuf in inb out outb vdd vss
.param ajf=7.29e-16 pjf=54n

* Restore edges
Nfirstp mid in vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ slvt 2 fins at fan-out 3, FO4 8.1 ps tt
Nfirstn mid in vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ slvt 2 fins at fan-out 3, FO4 8.1 ps tt
Nfirstbp midb inb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ slvt 2 fins at fan-out 3, FO4 8.1 ps tt
Nfirstbn midb inb vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ slvt 2 fins at fan-out 3, FO4 8.1 ps tt

* Align polarities
* in and inb come from two mixers. At equal strength each slicer clock edge lies midway between one
* mixer's rising edge and the other's falling edge, and the falling edges carry the opposite code
* pattern, so the pair's pattern over the codes halves (4.5 to 2.5 ps peak to peak at ss).
Nalignfp midb mid vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ two fins, as strong as the first stage
Nalignfn midb mid vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ two fins, as strong as the first stage
Nalignrp mid midb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ two fins, as strong as the first stage
Nalignrn mid midb vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ two fins, as strong as the first stage

* Drive slicer clocks
Ndrivep out mid vdd vdd pmos_slvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ slvt 4 fins for 14 fins of pin load, FO4 slew 14.1 ps tt
Ndriven out mid vss vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ slvt 4 fins for 14 fins of pin load, FO4 slew 14.1 ps tt
Ndrivebp outb midb vdd vdd pmos_slvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ slvt 4 fins for 14 fins of pin load, FO4 slew 14.1 ps tt
Ndrivebn outb midb vss vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ slvt 4 fins for 14 fins of pin load, FO4 slew 14.1 ps tt

* Align outputs
Noutfp outb out vdd vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ one fin, a quarter of the driver, aligns the pin crossings
Noutfn outb out vss vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ one fin, a quarter of the driver, aligns the pin crossings
Noutrp out outb vdd vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ one fin, a quarter of the driver, aligns the pin crossings
Noutrn out outb vss vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ one fin, a quarter of the driver, aligns the pin crossings

* Wire loads
Cw_mid mid vss {0.15f*cscale*wscale}
Cw_midb midb vss {0.15f*cscale*wscale}
Cw_out out vss {0.15f*cscale*wscale}
Cw_outb outb vss {0.15f*cscale*wscale}
.ends clkbuf
