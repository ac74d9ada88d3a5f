* slicer resolve time, power and input capacitance
.param mismatch=0

* supplies
Vsupply vdd 0 {vdd}
Vslicer vdds 0 {vdd}
Vss vss 0 0

* clock source and CMOS driver
Vclock clocksrc 0 pulse({vdd} 0 100p 25p 25p 100p 250p)
Rclock clocksrc clockin 100
Ndriverp clk clockin vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins give a 12 ps edge at ss into 28 fins of clock gate
Ndrivern clk clockin vss vss nmos_slvt l=20n nfin=4 $ 4 fins, FO4 7.7 ps at nfin 4 (inverter_slvt tt delay table)
Cw_clk clk vss {0.15f*cscale*wscale}

* input, +20 mV then -20 mV on alternate cycles at 0.50 V
Vinp inpsrc 0 pulse(0.51 0.49 250p 10p 10p 240p 500p)
Vinn innsrc 0 pulse(0.49 0.51 250p 10p 10p 240p 500p)
Rinp inpsrc inp 50
Rinn innsrc inn 50
Cw_inp inp vss {0.15f*cscale*wscale}
Cw_inn inn vss {0.15f*cscale*wscale}

* trim code 0 through 1 kOhm
Vtrim trimsrc 0 0
Rtrim3 trimsrc trim3 1k
Rtrim2 trimsrc trim2 1k
Rtrim1 trimsrc trim1 1k
Rtrim0 trimsrc trim0 1k
Rtrimh trimsrc trimh 1k

Vprobe inp inppin 0
Xslicer inppin inn clk outp outn trim3 trim2 trim1 trim0 trimh vdds vss slicer

* demultiplexer flip-flop D inputs, master transparent
* D input stage of the kit's DFFHQNx1_ASAP7_75t_R with its clock held low
Xloadp outp vdd vss flop_input
Xloadn outn vdd vss flop_input

.subckt flop_input d vdd vss
Nstagen pd1 d vss vss nmos_rvt l=20n nfin=3
Nclockn master vdd pd1 vss nmos_rvt l=20n nfin=3
Nstagep pu1 d vdd vdd pmos_rvt l=20n nfin=3
Nclockp master vss pu1 vdd pmos_rvt l=20n nfin=3
Nkeepn slave master vss vss nmos_rvt l=20n nfin=1
Nkeepp slave master vdd vdd pmos_rvt l=20n nfin=1
.ends flop_input

.control
tran 0.5p 2.1n uic
let half = v(vdd)[0]/2
meas tran clock_rise when v(clk)=$&half rise=1 td=1.0n
meas tran clock_rise_next when v(clk)=$&half rise=1 td=1.25n
meas tran clock_fall when v(clk)=$&half fall=1 td=1.0n
meas tran plus_outp when v(outp)=$&half rise=1 td=1.0n
meas tran plus_outn when v(outn)=$&half fall=1 td=1.0n
meas tran minus_outp when v(outp)=$&half fall=1 td=1.25n
meas tran minus_outn when v(outn)=$&half rise=1 td=1.25n
meas tran edge_rise trig v(clk) val=0.1 rise=1 td=1.0n targ v(clk) val=0.6 rise=1 td=1.0n
meas tran supply_current avg i(vslicer) from=1.0n to=2.0n
let plus_delay = max(plus_outp, plus_outn) - clock_rise
let minus_delay = max(minus_outp, minus_outn) - clock_rise_next
let resolve_ps = max(plus_delay, minus_delay)*1e12
* Difference the charge of a falling and a rising input step to cancel the precharge kickback
meas tran charge_fall integ i(vprobe) from=1.25n to=1.35n
meas tran charge_rise integ i(vprobe) from=1.5n to=1.6n
let input_cap_ff = abs(charge_rise - charge_fall)/(2*0.02)*1e15
let power_uw = -supply_current*v(vdd)[0]*1e6
let edge_ps = edge_rise*1e12
print resolve_ps power_uw input_cap_ff edge_ps
.endc
.end
