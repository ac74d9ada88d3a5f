CTLE AC response
.param mismatch=0

* Supplies
Vdd_ctle vdd_ctle 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Vdd_cal vdd_cal 0 {vdd}

* Transmitter, 50 ohm per side at 0.50 V common mode
Vtxp txp 0 dc 0.5 ac 0.5
Vtxn txn 0 dc 0.5 ac 0.5 180
Rtxp txp rxp 50
Rtxn txn rxn 50

* Calibration bits through a code-bit source resistance
Vcal_low cal_low_src 0 0
Rcal_low cal_low_src cal_low 1k
Vcal_high cal_high_src 0 {vdd}
Rcal_high cal_high_src cal_high 1k

* Receiver under test
Xterm rxp rxn 0 rx_term
Vsensep rxp inp 0
Vsensen rxn inn 0
Xctle inp inn outp outn cal_low nbias vdd_ctle 0 ctle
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

* Copy with cal asserted
Vtxp_cal txp_cal 0 dc 0.5 ac 0.5
Vtxn_cal txn_cal 0 dc 0.5 ac 0.5 180
Rtxp_cal txp_cal rxp_cal 50
Rtxn_cal txn_cal rxn_cal 50
Xterm_cal rxp_cal rxn_cal 0 rx_term
Xctle_cal rxp_cal rxn_cal outp_cal outn_cal cal_high nbias_cal vdd_cal 0 ctle
Xbias_cal nbias_cal vdd_cal 0 bias
Xload0_cal outp_cal outn_cal clk_low load0p_cal load0n_cal 0 0 0 0 0 vdd_load 0 slicer
Xload1_cal outp_cal outn_cal clk_low load1p_cal load1n_cal 0 0 0 0 0 vdd_load 0 slicer
Xload2_cal outp_cal outn_cal clk_low load2p_cal load2n_cal 0 0 0 0 0 vdd_load 0 slicer
Xload3_cal outp_cal outn_cal clk_low load3p_cal load3n_cal 0 0 0 0 0 vdd_load 0 slicer

* Go straight to gmin stepping, because the first plain iteration of the shorted inputs can be singular
.option noopiter

.control
echo "progress: operating point"
op
let out_cm_v = (v(outp) + v(outn)) / 2
let tail_r_product_v = v(vdd_ctle) - out_cm_v
let ctle_power_uw = -i(Vdd_ctle) * v(vdd_ctle) * 1e6
let bias_power_uw = -i(Vdd_bias) * v(vdd_bias) * 1e6
let power_uw = ctle_power_uw + bias_power_uw
let nbias_v = v(nbias)
let tail_vds_v = v(xctle.sourcep)
let pair_vds_v = v(outn) - v(xctle.sourcep)
print out_cm_v tail_r_product_v ctle_power_uw bias_power_uw power_uw nbias_v tail_vds_v pair_vds_v

echo "progress: AC sweep"
ac dec 40 10meg 100g
let h = (v(outp) - v(outn)) / (v(rxp) - v(rxn))
let gain_db = db(h)
let h_cal = (v(outp_cal) - v(outn_cal)) / (v(txp_cal) - v(txn_cal))
let h_ref = (v(outp) - v(outn)) / (v(txp) - v(txn))
let cal_db = db(h_cal) - db(h_ref)
let cin = imag(i(Vsensep) / v(inp)) / (2 * pi * frequency)
meas ac dc_gain_db find gain_db at=10meg
meas ac gain_4g_db find gain_db at=4g
meas ac cal_off_db find cal_db at=1g
meas ac input_cap_1g find cin at=1g
meas ac input_cap_4g find cin at=4g
let peaking_db = gain_4g_db - dc_gain_db
let zero_level = dc_gain_db + 3
let pole_level = dc_gain_db - 3
meas ac zero_hz when gain_db=zero_level rise=1
let zero_ghz = zero_hz / 1e9
let input_cap_ff = input_cap_1g * 1e15
let input_cap_4g_ff = input_cap_4g * 1e15
print peaking_db zero_ghz input_cap_ff input_cap_4g_ff

* Measure the roll-off only where the sweep reaches it, because a failed meas aborts the run
let last = length(gain_db) - 1
if gain_db[last] < pole_level
  meas ac pole_hz when gain_db=pole_level fall=last
  let pole_ghz = pole_hz / 1e9
  print pole_ghz
else
  echo "pole beyond the sweep"
end

wrdata ctle_ac.dat h
.endc
