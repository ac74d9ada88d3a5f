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

* Each weight is a pair of cells, one per integrating node, and the code turns on exactly
* one of them, so the node load is the same at every code. A cell of weight w is w unit
* cells merged, with w unit wires, so the weights stay binary when the wire load changes.
* The switch sits between the integrating node and the capacitor, so the cell's own wire
* adds to the capacitance it switches. With the capacitor on the node and the switch at its
* bottom plate, the wire sat in series with an off cell, and doubled wire loads cut the LSB
* by more than a third. A PMOS switch conducts near vdd, where the nodes start.

* trim weight 8
Nswitchp3 platep3 trim3 intp vdd pmos_slvt l=20n nfin=8 delvtrand={agauss(0,8m,1)*mismatch} asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf} $ one fin per unit, about 10 kOhm a fin (34 uA at vds 0.35, pmos_slvt tt gm/ID table), 2 ps per unit with its wire
Ctrimp3 platep3 vss {0.32f*cscale} $ 8 units of 0.04 fF, unit and ballast sized by trim runs for an LSB inside 8.7 to 16 mV at every corner with locked and doubled wire loads, and the small unit keeps the ss resolve time within 50 ps
Nswitchn3 platen3 trimb3 intn vdd pmos_slvt l=20n nfin=8 delvtrand={agauss(0,8m,1)*mismatch} asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf} $ one fin per unit
Ctrimn3 platen3 vss {0.32f*cscale} $ 8 units

* trim weight 4
Nswitchp2 platep2 trimb2 intp vdd pmos_slvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ one fin per unit
Ctrimp2 platep2 vss {0.16f*cscale} $ 4 units
Nswitchn2 platen2 trim2 intn vdd pmos_slvt l=20n nfin=4 delvtrand={agauss(0,8m,1)*mismatch} asej={4*ajf} adej={4*ajf} psej={4*pjf} pdej={4*pjf} $ one fin per unit
Ctrimn2 platen2 vss {0.16f*cscale} $ 4 units

* trim weight 2
Nswitchp1 platep1 trimb1 intp vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ one fin per unit
Ctrimp1 platep1 vss {0.08f*cscale} $ 2 units
Nswitchn1 platen1 trim1 intn vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ one fin per unit
Ctrimn1 platen1 vss {0.08f*cscale} $ 2 units

* trim weight 1
Nswitchp0 platep0 trimb0 intp vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ one fin per unit
Ctrimp0 platep0 vss {0.04f*cscale} $ one unit
Nswitchn0 platen0 trim0 intn vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ one fin per unit
Ctrimn0 platen0 vss {0.04f*cscale} $ one unit

* The cell on intn cancels the pairs' one-unit lean toward intp. Releasing it with trimh
* gives the half step, and the dummy, always off, balances its off cell on intp.
Nswitchh plateh trimh intn vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as a unit switch
Ctrimh plateh vss {0.04f*cscale} $ one unit, half an LSB
Nswitchd plated vdd intp vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as a unit switch, held off
Cdummy plated vss {0.04f*cscale} $ one unit

* Unit cells held on at both nodes set the share of the node capacitance that one unit
* switches, so the LSB follows a ratio of unit counts and moves little with corner and wire
* load. Without them the same unit gave an LSB of 15 to 21 mV.
Nballastp ballastp vss intp vdd pmos_slvt l=20n nfin=7 delvtrand={agauss(0,8m,1)*mismatch} asej={7*ajf} adej={7*ajf} psej={7*pjf} pdej={7*pjf} $ held on, one fin per unit as in the trim cells
Cballastp ballastp vss {0.28f*cscale} $ 7 units, count sized by trim runs to centre the LSB in 8.7 to 16 mV
Nballastn ballastn vss intn vdd pmos_slvt l=20n nfin=7 delvtrand={agauss(0,8m,1)*mismatch} asej={7*ajf} adej={7*ajf} psej={7*pjf} pdej={7*pjf} $ matched to Nballastp
Cballastn ballastn vss {0.28f*cscale} $ 7 units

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
Cw_platep3 platep3 vss {8*0.15f*cscale*wscale}
Cw_platen3 platen3 vss {8*0.15f*cscale*wscale}
Cw_platep2 platep2 vss {4*0.15f*cscale*wscale}
Cw_platen2 platen2 vss {4*0.15f*cscale*wscale}
Cw_platep1 platep1 vss {2*0.15f*cscale*wscale}
Cw_platen1 platen1 vss {2*0.15f*cscale*wscale}
Cw_platep0 platep0 vss {0.15f*cscale*wscale}
Cw_platen0 platen0 vss {0.15f*cscale*wscale}
Cw_plateh plateh vss {0.15f*cscale*wscale}
Cw_plated plated vss {0.15f*cscale*wscale}
Cw_ballastp ballastp vss {7*0.15f*cscale*wscale}
Cw_ballastn ballastn vss {7*0.15f*cscale*wscale}
.ends slicer
