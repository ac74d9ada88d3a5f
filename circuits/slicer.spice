* StrongARM slicer
.subckt slicer inp inn clk outp outn trim3 trim2 trim1 trim0 trimh vdd vss
.param ajf=7.29e-16 pjf=54n

* tail and input pair
Ntail tail clk vss vss nmos_slvt l=20n nfin=16 delvtrand={agauss(0,8m,1)*mismatch} asej={16*ajf} adej={16*ajf} psej={16*pjf} pdej={16*pjf} $ clocked tail, 42 uA/fin at vgs 0.7 (nmos_slvt tt gm/ID table), 16 fins keep the tail low at the pair's peak
Ninp intn inp tail vss nmos_slvt l=20n nfin=10 delvtrand={agauss(0,8m,1)*mismatch} asej={10*ajf} adej={10*ajf} psej={10*pjf} pdej={10*pjf} $ gm/ID 6 at 16 uA/fin near vgs 0.4 (nmos_slvt tt gm/ID table), 10 fins for the ss resolve time
Ninn intp inn tail vss nmos_slvt l=20n nfin=10 delvtrand={agauss(0,8m,1)*mismatch} asej={10*ajf} adej={10*ajf} psej={10*pjf} pdej={10*pjf} $ matched to Ninp

* cross-coupled pairs
Nlatchn regn regp intn vss nmos_slvt l=20n nfin=8 delvtrand={agauss(0,8m,1)*mismatch} asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf} $ ft 300 GHz near gm/ID 8 (nmos_slvt tt gm/ID table), 8 fins regenerate against the trim load
Nlatchp regp regn intp vss nmos_slvt l=20n nfin=8 delvtrand={agauss(0,8m,1)*mismatch} asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf} $ matched to Nlatchn
Nloadn regn regp vdd vdd pmos_slvt l=20n nfin=5 delvtrand={agauss(0,8m,1)*mismatch} asej={5*ajf} adej={5*ajf} psej={5*pjf} pdej={5*pjf} $ 8.3 uA/fin at gm/ID 8.8 (pmos_slvt tt gm/ID table), 5 fins restore the high side quickly
Nloadp regp regn vdd vdd pmos_slvt l=20n nfin=5 delvtrand={agauss(0,8m,1)*mismatch} asej={5*ajf} adej={5*ajf} psej={5*pjf} pdej={5*pjf} $ matched to Nloadn

* precharge
Nprechargen intn clk vdd vdd pmos_slvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ 34 uA/fin at vgs 0.7 (pmos_slvt tt gm/ID table), 4 fins recharge about 4 fF within the low phase
Nprechargep intp clk vdd vdd pmos_slvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ matched to Nprechargen
Nprechargeregn regn clk vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ 2 fins recharge the 1.5 fF latch node within the low phase (pmos_slvt tt gm/ID table)
Nprechargeregp regp clk vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ matched to Nprechargeregn

* NAND SR latch
* The latch inputs sit at the bottom of the NMOS stacks, so both latch nodes see the same
* gate load in either held state. With the inputs on top the load followed the held bit
* and the slicer showed hysteresis.
Nsetp outp regn vdd vdd pmos_slvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ 4 fins drive the flip-flop D pin near fan-out 2, FO4 7.7 ps at nfin 4 (inverter_slvt tt delay table)
Nholdp outp outn vdd vdd pmos_slvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ as Nsetp
Nholdn outp outn stackp vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ as Nsetp
Nsetn stackp regn vss vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ as Nsetp
Nresetp outn regp vdd vdd pmos_slvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ as Nsetp
Nkeepp outn outp vdd vdd pmos_slvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ as Nsetp
Nkeepn outn outp stackn vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ as Nsetp
Nresetn stackn regp vss vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ as Nsetp

* trim code inverters
Ninvertp3 trimb3 trim3 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ static code, FO4 8.9 ps at nfin 1 (inverter_slvt tt delay table) is ample
Ninvertn3 trimb3 trim3 vss vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as Ninvertp3
Ninvertp2 trimb2 trim2 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as Ninvertp3
Ninvertn2 trimb2 trim2 vss vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as Ninvertp3
Ninvertp1 trimb1 trim1 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as Ninvertp3
Ninvertn1 trimb1 trim1 vss vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as Ninvertp3
Ninvertp0 trimb0 trim0 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as Ninvertp3
Ninvertn0 trimb0 trim0 vss vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as Ninvertp3
Ninvertph trimbh trimh vdd vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as Ninvertp3
Ninvertnh trimbh trimh vss vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as Ninvertp3

* Each weight is a pair of cells, one per integrating node, and the code turns on exactly
* one of them, so the node load is the same at every code. A cell of weight w is w unit
* cells merged, with w unit wires, so the weights stay binary when the wire load changes.

* trim weight 8
Ctrimp3 intp bottomp3 {2.56f*cscale} $ 8 units of 0.32 fF, unit sized by trim runs for an LSB inside 8.7 to 16 mV at every corner
Nswitchp3 bottomp3 trimb3 vss vss nmos_slvt l=20n nfin=8 delvtrand={agauss(0,8m,1)*mismatch} asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf} $ one fin per unit, about 8 kOhm a fin (42 uA at vds 0.35, nmos_slvt tt gm/ID table), 4 ps per unit
Ctrimn3 intn bottomn3 {2.56f*cscale} $ 8 units
Nswitchn3 bottomn3 trim3 vss vss nmos_slvt l=20n nfin=8 delvtrand={agauss(0,8m,1)*mismatch} asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf} $ one fin per unit

* trim weight 4
Ctrimp2 intp bottomp2 {1.28f*cscale} $ 4 units
Nswitchp2 bottomp2 trim2 vss vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ one fin per unit
Ctrimn2 intn bottomn2 {1.28f*cscale} $ 4 units
Nswitchn2 bottomn2 trimb2 vss vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ one fin per unit

* trim weight 2
Ctrimp1 intp bottomp1 {0.64f*cscale} $ 2 units
Nswitchp1 bottomp1 trim1 vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ one fin per unit
Ctrimn1 intn bottomn1 {0.64f*cscale} $ 2 units
Nswitchn1 bottomn1 trimb1 vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ one fin per unit

* trim weight 1
Ctrimp0 intp bottomp0 {0.32f*cscale} $ one unit
Nswitchp0 bottomp0 trim0 vss vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ one fin per unit
Ctrimn0 intn bottomn0 {0.32f*cscale} $ one unit
Nswitchn0 bottomn0 trimb0 vss vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ one fin per unit

* The cell on intn cancels the pairs' one-unit lean toward intp. Releasing it with trimh
* gives the half step, and the dummy, always off, balances its off cell on intp.
Ctrimh intn bottomh {0.32f*cscale} $ one unit, half an LSB
Nswitchh bottomh trimbh vss vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as a unit switch
Cdummy intp bottomd {0.32f*cscale} $ one unit
Nswitchd bottomd vss vss vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as a unit switch, held off

* wire loads
Cw_tail tail vss {0.15f*cscale*wscale}
Cw_intn intn vss {0.15f*cscale*wscale}
Cw_intp intp vss {0.15f*cscale*wscale}
Cw_regn regn vss {0.15f*cscale*wscale}
Cw_regp regp vss {0.15f*cscale*wscale}
Cw_stackp stackp vss {0.15f*cscale*wscale}
Cw_stackn stackn vss {0.15f*cscale*wscale}
Cw_outp outp vss {0.15f*cscale*wscale}
Cw_outn outn vss {0.15f*cscale*wscale}
Cw_trimb3 trimb3 vss {0.15f*cscale*wscale}
Cw_trimb2 trimb2 vss {0.15f*cscale*wscale}
Cw_trimb1 trimb1 vss {0.15f*cscale*wscale}
Cw_trimb0 trimb0 vss {0.15f*cscale*wscale}
Cw_trimbh trimbh vss {0.15f*cscale*wscale}
Cw_bottomp3 bottomp3 vss {8*0.15f*cscale*wscale}
Cw_bottomn3 bottomn3 vss {8*0.15f*cscale*wscale}
Cw_bottomp2 bottomp2 vss {4*0.15f*cscale*wscale}
Cw_bottomn2 bottomn2 vss {4*0.15f*cscale*wscale}
Cw_bottomp1 bottomp1 vss {2*0.15f*cscale*wscale}
Cw_bottomn1 bottomn1 vss {2*0.15f*cscale*wscale}
Cw_bottomp0 bottomp0 vss {0.15f*cscale*wscale}
Cw_bottomn0 bottomn0 vss {0.15f*cscale*wscale}
Cw_bottomh bottomh vss {0.15f*cscale*wscale}
Cw_bottomd bottomd vss {0.15f*cscale*wscale}
.ends slicer
