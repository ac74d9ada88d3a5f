* CTLE
.subckt ctle inp inn outp outn cal nbias vdd vss
.param ajf=7.29e-16 pjf=54n

* Load resistors
Rloadp vdd outp {740*rscale}  $ 0.2 V drop at 270 uA puts the output at 0.5 V
Rloadn vdd outn {740*rscale}  $ 0.2 V drop at 270 uA puts the output at 0.5 V

* Input pair
Ninp outn inp sourcep vss nmos_slvt nfin=36 l=20n delvtrand={agauss(0,8m,1)*mismatch} asej={36*ajf} adej={36*ajf} psej={36*pjf} pdej={36*pjf}  $ gm/ID 11 at 7.5 uA per fin, nmos_slvt tt gm/ID table
Ninn outp inn sourcen vss nmos_slvt nfin=36 l=20n delvtrand={agauss(0,8m,1)*mismatch} asej={36*ajf} adej={36*ajf} psej={36*pjf} pdej={36*pjf}  $ gm/ID 11 at 7.5 uA per fin, nmos_slvt tt gm/ID table

* Source degeneration
Rdegen sourcep sourcen {1.45k*rscale}  $ DC gain about -1.5 dB against gm R near 4.5 dB
Cdegen sourcep sourcen {180f*cscale}  $ zero at 0.6 GHz keeps 4 GHz peaking 5.8 to 6.4 dB over the RC spread

* Split tails
Ntailp sourcep nbias vss vss nmos_slvt nfin=12 l=20n delvtrand={agauss(0,8m,1)*mismatch} asej={12*ajf} adej={12*ajf} psej={12*pjf} pdej={12*pjf}  $ gm/ID 3 at 22.5 uA per fin, nmos_slvt tt gm/ID table, keeps tail offset under the pair's
Ntailn sourcen nbias vss vss nmos_slvt nfin=12 l=20n delvtrand={agauss(0,8m,1)*mismatch} asej={12*ajf} adej={12*ajf} psej={12*pjf} pdej={12*pjf}  $ gm/ID 3 at 22.5 uA per fin, nmos_slvt tt gm/ID table, keeps tail offset under the pair's

* Calibration short
Ncal_inv_n calb cal vss vss nmos_slvt nfin=1 l=20n delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}  $ static select, 9 ps FO4 at one fin
Ncal_inv_p calb cal vdd vdd pmos_slvt nfin=1 l=20n delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf}  $ static select, 9 ps FO4 at one fin
Nshort_n inp cal inn vss nmos_slvt nfin=8 l=20n delvtrand={agauss(0,8m,1)*mismatch} asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}  $ helps the PMOS near the rails, input load under 1 fF
Nshort_p inp calb inn vdd pmos_slvt nfin=8 l=20n delvtrand={agauss(0,8m,1)*mismatch} asej={8*ajf} adej={8*ajf} psej={8*pjf} pdej={8*pjf}  $ about 1.4 kohm at 0.5 V gate drive, pmos_slvt tt gm/ID table

* Wire loads
Cw_outp outp vss {0.15f*cscale*wscale}
Cw_outn outn vss {0.15f*cscale*wscale}
Cw_sourcep sourcep vss {0.15f*cscale*wscale}
Cw_sourcen sourcen vss {0.15f*cscale*wscale}
Cw_calb calb vss {0.15f*cscale*wscale}
.ends ctle
