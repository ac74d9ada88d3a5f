* Receiver termination
.subckt rx_term rxp rxn vss

* Terminate each side into the centre tap
Rp rxp ctap {50*rscale}  $ half of the 100 ohm differential termination
Rn rxn ctap {50*rscale}  $ half of the 100 ohm differential termination
Cctap ctap vss {1p*cscale}  $ shunts common-mode pickup above 6 GHz against the 25 ohm tap

* Pad capacitance
Cpadp rxp vss {150f*cscale}  $ pad and ESD load per side
Cpadn rxn vss {150f*cscale}  $ pad and ESD load per side

* Wire load
Cw_ctap ctap vss {0.15f*cscale*wscale}
.ends rx_term
