* Load flip-flop pin stand-in

* DFFHQNx1_ASAP7_75t_R seen from its D and CLK pins: the clock inverters and the clocked input
* stage of its master, with the kit's device names and sizes, and without the rest of the cell.
* Like the kit cell, the devices carry no junction areas and no mismatch.
.subckt flop_pins d clk vdd vss

* clock inverters
NMM20 clkn clk vss vss nmos_rvt l=20n nfin=2
NMM21 clkn clk vdd vdd pmos_rvt l=20n nfin=2
NMM23 clkb clkn vss vss nmos_rvt l=20n nfin=2
NMM22 clkb clkn vdd vdd pmos_rvt l=20n nfin=2

* master input stage
Xinput d clkn clkb vdd vss flop_d_stage
.ends flop_pins

* Clocked input stage of the master, which the D pin drives
* Keep NMM4 and NMM1 with clkn and clkb, because without them pd1 and pu1 never swing while
* the master is open and the D pin draws 21% less charge on those edges.
* Cmh stands for the load that the rest of the master latch puts on mh: the gates of its inverter
* and the drains of its keeper, 1 fin each, which draw 0.092 fC on a 0 to 0.7 V ramp at tt with
* the keeper off (0.13 fF). With nothing on mh but the drains of NMM4 and NMM1, the ff lane
* stopped with "timestep too small" at the first clk_1g edges. The latch's own six devices ran
* the ff lane too, at 11% more CPU time over the first 4 ns of its PRBS run.
.subckt flop_d_stage d clkn clkb vdd vss
NMM5 pd1 d vss vss nmos_rvt l=20n nfin=3
NMM4 mh clkn pd1 vss nmos_rvt l=20n nfin=3
NMM3 pu1 d vdd vdd pmos_rvt l=20n nfin=3
NMM1 mh clkb pu1 vdd pmos_rvt l=20n nfin=3

* load of the master latch on mh
Cmh mh vss 0.13f
.ends flop_d_stage
