* Clock buffer

* Duty amplifier slice, two input lines and one mirror line on each side
.subckt clkbuf_slice sense senseb dcc mirror tail vdd vss
.param ajf=7.29e-16 pjf=54n
Nsense1 dcc sense tail vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ lvt 2 fins at gm/ID 23 ss and 29 tt, 0.6 to 1 uA a fin
Nsense2 dcc sense tail vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as above
Nsenseb1 mirror senseb tail vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as above
Nsenseb2 mirror senseb tail vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as above
Nmirror mirror mirror vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin at twice the input current, gm/ID 11 ss, half the input gm/ID
Nmirrorout dcc mirror vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
.ends clkbuf_slice

.subckt clkbuf in inb out outb vdd vss
.param ajf=7.29e-16 pjf=54n

* Delay the clk edge by a fixed stage
* The loop moves only the clkb rising edge, so the clk edge, the PI table and its steps stay
* where the mixer puts them.
Nfixp ina in vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ slvt 2 fins into 3 fF, the same as the skew stage
Nfixn ina in fixs vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ slvt 2 fins, a third of the skew stage's pull-down at full gate drive
Nfixs fixs vdd vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ matches the skew stage's stack, gate held on
Cfix ina vss {3f*cscale} $ sets the stage delay well above the pin loads, so dcc has range
Nfixbp inr ina vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ slvt 2 fins restore the slow edge into the first stage, FO4 8.1 ps tt
Nfixbn inr ina vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as above

* Delay the clkb edge by the duty control
Nskewp inba inb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as Nfixp, so the clkb falling edge keeps the clk rising edge's path
Nskewn inba inb skews vss nmos_slvt l=20n nfin=6 delvtrand={agauss(0,8m,1)*mismatch} asej={6*ajf} adej={6*ajf} psej={6*pjf} pdej={6*pjf} $ slvt 6 fins, three times the fixed stage, so dcc can move the clkb rising edge either side of the clk edge
Nskews skews dcc vss vss nmos_slvt l=20n nfin=6 delvtrand={agauss(0,8m,1)*mismatch} asej={6*ajf} adej={6*ajf} psej={6*pjf} pdej={6*pjf} $ as Nskewn, dcc settles at 0.53 V at ss and 0.33 V at ff (data table, seed 1)
Cskew inba vss {3f*cscale} $ as Cfix
Nskewbp inbr inba vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as Nfixbp
Nskewbn inbr inba vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as Nfixbp

* Restore edges
Nfirstp mid inr vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ slvt 2 fins at fan-out 3, FO4 8.1 ps tt
Nfirstn mid inr vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ slvt 2 fins at fan-out 3, FO4 8.1 ps tt
Nfirstbp midb inbr vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ slvt 2 fins at fan-out 3, FO4 8.1 ps tt
Nfirstbn midb inbr vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ slvt 2 fins at fan-out 3, FO4 8.1 ps tt

* Align polarities
Nalignfp midb mid vdd vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ one fin, a quarter of the first stage, pulls the crossings together
Nalignfn midb mid vss vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ one fin, a quarter of the first stage, pulls the crossings together
Nalignrp mid midb vdd vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ one fin, a quarter of the first stage, pulls the crossings together
Nalignrn mid midb vss vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ one fin, a quarter of the first stage, pulls the crossings together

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

* Average the pin clocks
* sense follows outb and senseb follows out, so a long clk high time raises dcc and brings the
* clkb rising edge in.
Rsense outb sense {100k*rscale} $ 1 ns with Csense, four periods
Csense sense vss {10f*cscale}
Rsenseb out senseb {100k*rscale} $ as above
Csenseb senseb vss {10f*cscale}

* Integrate the duty error
* The pins differ by 2 vdd times the duty error, 17.3 mV for 1.3% (3.25 ps) at ss. The loop
* keeps 0.75 ps of the 4 ps pair limit for its own error, so 17.3 mV is three sigma of offset.
* Each device line draws 8 mV whatever its fins: six input lines a side give 8*sqrt(2/6) =
* 4.6 mV, three mirror lines a side at half the input gm/ID give 8*sqrt(2/3)*0.5 = 3.3 mV,
* 5.7 mV in all.
Xslice1 sense senseb dcc mirror tail vdd vss clkbuf_slice
Xslice2 sense senseb dcc mirror tail vdd vss clkbuf_slice
Xslice3 sense senseb dcc mirror tail vdd vss clkbuf_slice
Ntail tail vdd vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin in triode, 14 uA at ss and 17 at tt
Cint dcc vss {240f*cscale} $ loop time constant about 2 ns at ss with 155 uS of gm

* Wire loads
Cw_mid mid vss {0.15f*cscale*wscale}
Cw_midb midb vss {0.15f*cscale*wscale}
Cw_out out vss {0.15f*cscale*wscale}
Cw_outb outb vss {0.15f*cscale*wscale}
Cw_sense sense vss {0.15f*cscale*wscale}
Cw_senseb senseb vss {0.15f*cscale*wscale}
Cw_mirror mirror vss {0.15f*cscale*wscale}
Cw_tail tail vss {0.15f*cscale*wscale}
Cw_dcc dcc vss {0.15f*cscale*wscale}
Cw_ina ina vss {0.15f*cscale*wscale}
Cw_fixs fixs vss {0.15f*cscale*wscale}
Cw_inr inr vss {0.15f*cscale*wscale}
Cw_inba inba vss {0.15f*cscale*wscale}
Cw_skews skews vss {0.15f*cscale*wscale}
Cw_inbr inbr vss {0.15f*cscale*wscale}
.ends clkbuf
