* CTLE tail bias
.subckt bias nbias vdd vss
.param ajf=7.29e-16 pjf=54n

* Divide the supply to the output target
Rtop vdd tap {40k*rscale}  $ 5 uA divider, tap at 0.714 vdd
Rbottom tap vss {100k*rscale}  $ 5 uA divider, tap at 0.714 vdd
Cw_tap tap vss {0.15f*cscale*wscale}

* Replicate one twelfth of a CTLE half
Rreplica vdd replica {8.88k*rscale}  $ twelve times the CTLE load
Nreplica_in replica tap source vss nmos_slvt nfin=3 l=20n delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}  $ CTLE pair over 12
Nreplica_tail source nbias vss vss nmos_slvt nfin=1 l=20n delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}  $ CTLE tail over 12
Cw_replica replica vss {0.15f*cscale*wscale}
Cw_source source vss {0.15f*cscale*wscale}

* Servo the replica drop to the divider
Rota_tail ota_source vss {50k*rscale}  $ 5 uA for the amplifier
Nota_plus mirror replica ota_source vss nmos_slvt nfin=1 l=20n delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}  $ gm/ID 19 at 2.6 uA, nmos_slvt tt gm/ID table
Nota_minus nbias tap ota_source vss nmos_slvt nfin=1 l=20n delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}  $ gm/ID 19 at 2.6 uA, nmos_slvt tt gm/ID table
Nmirror_in mirror mirror vdd vdd pmos_slvt nfin=1 l=20n delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}  $ gm/ID 15 at 2.6 uA, pmos_slvt tt gm/ID table
Nmirror_out nbias mirror vdd vdd pmos_slvt nfin=1 l=20n delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}  $ gm/ID 15 at 2.6 uA, pmos_slvt tt gm/ID table
Cw_ota_source ota_source vss {0.15f*cscale*wscale}
Cw_mirror mirror vss {0.15f*cscale*wscale}

* Compensate and filter the tail gate
Ccomp nbias vss {1p*cscale}  $ dominant pole of the servo loop
Cw_nbias nbias vss {0.15f*cscale*wscale}
.ends bias
