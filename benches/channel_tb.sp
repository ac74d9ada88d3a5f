channel_tb
.param mismatch=0

* Channel ladder
* The path is relative to the run folder build/<area>/<corner>/channel_tb that the runner creates, so run the deck with a workdir two levels under build.
.include ../../../../channel/stripline_ladder.spice

* Transmitter, as written by rowlock.tx.transmitter([0]*4 + [1] + [0]*20, ac=1)
Vtx_p tx_srcp 0 AC 0.5 PWL(
+ 0 0.3 5.875e-10 0.3 6.125e-10 0.7 7.125e-10 0.7 7.375e-10 0.3)
Vtx_n tx_srcn 0 AC 0.5 180 PWL(
+ 0 0.7 5.875e-10 0.7 6.125e-10 0.3 7.125e-10 0.3 7.375e-10 0.7)
* Bench driver resistors and pads, not scaled by rscale or cscale (bench, not IP)
Rtx_p tx_srcp txp 50
Rtx_n tx_srcn txn 50
Ctx_p txp 0 1.5e-13
Ctx_n txn 0 1.5e-13

* Channel
Xchannel txp txn rxp rxn 0 stripline

* Termination and pads
* 100 ohm differential, the lane termination
Rterm rxp rxn 100
* 150 fF receiver pads
Crx_p rxp 0 150f
Crx_n rxn 0 150f

.control
* Find the single-bit pulse above the settled low level
tran 1p 3n 0 1p
let far = v(rxp) - v(rxn)
meas tran baseline avg far from=400p to=550p
meas tran far_max max far from=600p to=2n
meas tran far_max_time max_at far from=600p to=2n
let pulse_peak_mv = 1000 * (far_max - baseline)
let pulse_delay_ps = 1e12 * (far_max_time - 662.5p)
echo "pulse_peak_mv = $&pulse_peak_mv"
echo "pulse_delay_ps = $&pulse_delay_ps"

* Take loss from the open-circuit source to the pads
ac lin 3 3.9G 4.1G
let loss = -db(2 * (v(rxp) - v(rxn)))
meas ac loss_4g_db find loss at=4G
.endc
.end
