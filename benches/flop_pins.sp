* Load flip-flop pin stand-in

* DFFHQNx1_ASAP7_75t_R seen from its D and CLK pins: the clock inverters and the clocked input
* stage of its master, with the kit's device names and sizes, and without the rest of the cell.
* Like the kit cell, the devices carry no junction areas and no mismatch.
* Keep NMM4 and NMM1 with clkn and clkb, because without them pd1 and pu1 never swing while
* the master is open and the D pin draws 21% less charge on those edges.
.subckt flop_pins d clk vdd vss

* clock inverters
NMM20 clkn clk vss vss nmos_rvt l=20n nfin=2
NMM21 clkn clk vdd vdd pmos_rvt l=20n nfin=2
NMM23 clkb clkn vss vss nmos_rvt l=20n nfin=2
NMM22 clkb clkn vdd vdd pmos_rvt l=20n nfin=2

* master input stage
NMM5 pd1 d vss vss nmos_rvt l=20n nfin=3
NMM4 mh clkn pd1 vss nmos_rvt l=20n nfin=3
NMM3 pu1 d vdd vdd pmos_rvt l=20n nfin=3
NMM1 mh clkb pu1 vdd pmos_rvt l=20n nfin=3
.ends flop_pins
