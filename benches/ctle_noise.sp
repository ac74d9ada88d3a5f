CTLE output noise
.param mismatch=0

* Use the sparse solver, because KLU breaks noise analysis
.options sparse
.option noopiter

* Supplies
Vdd_ctle vdd_ctle 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdd_load vdd_load 0 {vdd}

* Transmitter, 50 ohm per side at 0.50 V common mode
Vtxp txp 0 dc 0.5 ac 1
Vtxn txn 0 dc 0.5
Rtxp txp rxp 50
Rtxn txn rxn 50

* Calibration bit low through a code-bit source resistance
Vcal cal_src 0 0
Rcal cal_src cal 1k

* Receiver under test
Xterm rxp rxn 0 rx_term
Xctle rxp rxn outp outn cal nbias vdd_ctle 0 ctle
Xbias nbias vdd_bias 0 bias

* Four slicers on each output pair, as in the lane. Their clocks are held low, so each
* input pair shows its precharge-phase gate load, and trims and the half step are off.
Vclk_low clk_low 0 0
Xload0 outp outn clk_low load0p load0n 0 0 0 0 0 vdd_load 0 slicer
Xload1 outp outn clk_low load1p load1n 0 0 0 0 0 vdd_load 0 slicer
Xload2 outp outn clk_low load2p load2n 0 0 0 0 0 vdd_load 0 slicer
Xload3 outp outn clk_low load3p load3n 0 0 0 0 0 vdd_load 0 slicer
Cw_rxp rxp 0 {0.15f*cscale*wscale}
Cw_rxn rxn 0 {0.15f*cscale*wscale}
Cw_outp outp 0 {0.15f*cscale*wscale}
Cw_outn outn 0 {0.15f*cscale*wscale}

.control
echo "progress: noise 10 MHz to 20 GHz"
noise v(outp,outn) Vtxp dec 40 10meg 20g
setplot noise2
let noise_out_uv_rms = onoise_total * 1e6
print noise_out_uv_rms
.endc
