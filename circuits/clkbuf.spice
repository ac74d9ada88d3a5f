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

.subckt clkbuf in inb out outb dcc vdd vss
.param ajf=7.29e-16 pjf=54n

* Restore edges
Nfirstp mid in vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ slvt 2 fins at fan-out 3, FO4 8.1 ps tt
Nfirstn mid in vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ slvt 2 fins at fan-out 3, FO4 8.1 ps tt
Nfirstbp midb inb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ slvt 2 fins at fan-out 3, FO4 8.1 ps tt
Nfirstbn midb inb vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ slvt 2 fins at fan-out 3, FO4 8.1 ps tt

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
Rsense out sense {100k*rscale} $ 1 ns with Csense, four periods
Csense sense vss {10f*cscale}
Rsenseb outb senseb {100k*rscale} $ as above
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
.ends clkbuf
