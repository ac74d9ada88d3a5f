* Phase interpolator

* Code flop, C2MOS on the rising clk edge, q cleared while clr is high
.subckt pi_flop d q qb clk clkb clr vdd vss
.param ajf=7.29e-16 pjf=54n
Nmpa mp d vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, FO1 5.5 ps tt and 8.3 ps ss, far inside the half period the code has
Nmpe m clk mp vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, as above
Nmne m clkb mn vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, as above
Nmna mn d vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, as above
Nspa sp m vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin into the output inverter, two gates and up to four select gates
Nspe q clkb sp vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, as above
Nsne q clk sn vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, as above
Nsna sn m vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, as above
Nqbp qb q vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, lvt FO4 10.3 ps tt, into up to four select gates
Nqbn qb q vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, as above
Nclr q clr vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ lvt two fins, outdrives the slave's two 1-fin PMOS where a stopped clock left a one in the master
Cw_mp mp vss {0.15f*cscale*wscale}
Cw_m m vss {0.15f*cscale*wscale}
Cw_mn mn vss {0.15f*cscale*wscale}
Cw_sp sp vss {0.15f*cscale*wscale}
Cw_sn sn vss {0.15f*cscale*wscale}
.ends pi_flop

* Retiming latch of the second mixer, q follows d while clk is high and stop is low
* stop is the first mixer's clock, whose rising edge launches d, so the latch shuts on that
* edge whatever the duty. qb floats while the latch is shut, and clrb low sets it.
.subckt pi_latch d q qb clk clkb stop stopb clrb vdd vss
.param ajf=7.29e-16 pjf=54n
Nmpa mp d vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, three high, d is settled for most of half a period before the latch opens
Nmps ms stop mp vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, as above
Nmpe qb clkb ms vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, as above
Nmne qb clk ns vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, as above
Nmns ns stopb mn vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, as above
Nmna mn d vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, as above
Nqp q qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, lvt FO4 10.3 ps tt, into up to four select gates
Nqn q qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, as above
Nclr qb clrb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, d is cleared too, so nothing pulls against it
Cw_mp mp vss {0.15f*cscale*wscale}
Cw_ms ms vss {0.15f*cscale*wscale}
Cw_ns ns vss {0.15f*cscale*wscale}
Cw_mn mn vss {0.15f*cscale*wscale}
.ends pi_latch

* Pass-gate select, y follows b while sel is high
.subckt pi_select a b sel selb y vdd vss fins=1
.param ajf=7.29e-16 pjf=54n
Nan y selb a vss nmos_slvt l=20n nfin={fins} delvtrand={agauss(0,8m,1)*mismatch} asej={fins*ajf} adej={fins*ajf} psej={fins*pjf} pdej={fins*pjf} $ slvt, fins set per use
Nap y sel a vdd pmos_slvt l=20n nfin={fins} delvtrand={agauss(0,8m,1)*mismatch} asej={fins*ajf} adej={fins*ajf} psej={fins*pjf} pdej={fins*pjf} $ slvt, fins set per use
Nbn y sel b vss nmos_slvt l=20n nfin={fins} delvtrand={agauss(0,8m,1)*mismatch} asej={fins*ajf} adej={fins*ajf} psej={fins*pjf} pdej={fins*pjf} $ slvt, fins set per use
Nbp y selb b vdd pmos_slvt l=20n nfin={fins} delvtrand={agauss(0,8m,1)*mismatch} asej={fins*ajf} adej={fins*ajf} psej={fins*pjf} pdej={fins*pjf} $ slvt, fins set per use
.ends pi_select

* Mixer leg
.subckt pi_leg in mix vdd vss
.param ajf=7.29e-16 pjf=54n
Np mix in vdd vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ slvt one fin, the 16 legs drive like one 16-fin inverter
Nn mix in vss vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ slvt one fin, as above
.ends pi_leg

* Mixer with its ports, leg selects and output stages
* Port I takes ilow while reqi is low and ihigh while it is high, port Q qlow and qhigh with c5.
.subckt pi_mixer ilow ihigh qlow qhigh count0 count0_b count1 count1_b count2 count2_b count3 count3_b
+ c4 c4_b c5 reqi hold hold_b clrb out fclk fclkb vdd vss
.param ajf=7.29e-16 pjf=54n

* Switch the ports on the falling edge
* A port changes its input half a period after the legs left it. clrb low sets both ports to
* code 0, whose request is low, so the latch pulls the same way.
Nportipa porti_p reqi vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, the flop master latch
Nportipe porti_b fclk porti_p vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nportine porti_b fclkb porti_n vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nportina porti_n reqi vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nportiip porti porti_b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin into one pass-gate pair
Nportiin porti porti_b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nportqpa portq_p c5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, the flop master latch
Nportqpe portq_b fclk portq_p vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nportqne portq_b fclkb portq_n vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nportqna portq_n c5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nportqip portq portq_b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin into one pass-gate pair
Nportqin portq portq_b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nporticlr porti_b clrb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin
Nportqclr portq_b clrb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above

* Hold the port selects
* porti_b and portq_b float while the latch is shut and sit on the gates of pass gates that carry a
* quadrant clock. With the wire load alone that clock pulled them 0.22 V below ground at ff.
Cs_porti_b porti_b vss {1f*cscale} $ holds the bounce within 0.08 V and still lets the port switch in a few ps
Cs_portq_b portq_b vss {1f*cscale} $ as above

* Select the quadrant clocks
Xsel_ini ilow ihigh porti porti_b ini vdd vss pi_select fins=2 $ two fins, about an FO1 delay (3.7 ps tt) on the port edge
Xsel_inq qlow qhigh portq portq_b inq vdd vss pi_select fins=2 $ as above

* Shape the port edges
* The edge must still span most of the 62.5 ps port spacing at ff and settle inside half a period at ss.
* Each shaper is four lines in parallel, because its slow edge turns its drive mismatch straight into
* port delay, and one 12-fin line put 3 ps between the two mixers' ports at ss.
Nshapeip0 slowi ini vdd vdd pmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ slvt 3 fins, four lines give 12 fins into 35 fF, 20 to 80 percent in about 30 ps ff, 45 ps tt and 60 ps ss
Nshapeip1 slowi ini vdd vdd pmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ as above
Nshapeip2 slowi ini vdd vdd pmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ as above
Nshapeip3 slowi ini vdd vdd pmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ as above
Nshapein0 slowi ini vss vss nmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ as above
Nshapein1 slowi ini vss vss nmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ as above
Nshapein2 slowi ini vss vss nmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ as above
Nshapein3 slowi ini vss vss nmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ as above
Nshapeqp0 slowq inq vdd vdd pmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ as above
Nshapeqp1 slowq inq vdd vdd pmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ as above
Nshapeqp2 slowq inq vdd vdd pmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ as above
Nshapeqp3 slowq inq vdd vdd pmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ as above
Nshapeqn0 slowq inq vss vss nmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ as above
Nshapeqn1 slowq inq vss vss nmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ as above
Nshapeqn2 slowq inq vss vss nmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ as above
Nshapeqn3 slowq inq vss vss nmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ as above
* Half of each load is gate capacitance, which grows at ff and shrinks at ss where the capacitor does the
* opposite, so the load stays near 35 fF at every corner.
Nshapecapin vss slowi vss vss nmos_slvt l=20n nfin=170 delvtrand={agauss(0,8m,1)*mismatch} asej={170*ajf} adej={170*ajf} psej={170*pjf} pdej={170*pjf} $ 170 fins a side, about 17 fF at tt, 21 fF at ff and 15 fF at ss over the swing
Nshapecapip vdd slowi vdd vdd pmos_slvt l=20n nfin=170 delvtrand={agauss(0,8m,1)*mismatch} asej={170*ajf} adej={170*ajf} psej={170*pjf} pdej={170*pjf} $ as above
Nshapecapqn vss slowq vss vss nmos_slvt l=20n nfin=170 delvtrand={agauss(0,8m,1)*mismatch} asej={170*ajf} adej={170*ajf} psej={170*pjf} pdej={170*pjf} $ as above
Nshapecapqp vdd slowq vdd vdd pmos_slvt l=20n nfin=170 delvtrand={agauss(0,8m,1)*mismatch} asej={170*ajf} adej={170*ajf} psej={170*pjf} pdej={170*pjf} $ as above
Cs_slowi slowi vss {17.5f*cscale} $ with the gate load well above the tree and leg load that moves between the ports with the code
Cs_slowq slowq vss {17.5f*cscale} $ as above

* Decode the row of the count
Nupper1pa upper1_p count3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin, lvt FO4 10.3 ps tt, the decode has half a period
Nupper1pb upper1_b count2 upper1_p vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nupper1na upper1_b count3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nupper1nb upper1_b count2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nupper1ip upper1 upper1_b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nupper1in upper1 upper1_b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nupper3pa upper3_b count3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nupper3pb upper3_b count2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nupper3na upper3_b count3 upper3_n vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nupper3nb upper3_n count2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nupper3ip upper3 upper3_b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nupper3in upper3 upper3_b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nrow1pa row1_p count3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nrow1pb row1 count2_b row1_p vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nrow1na row1 count3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nrow1nb row1 count2_b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nrow1ip row1_b row1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nrow1in row1_b row1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nrow2pa row2_p count3_b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nrow2pb row2 count2 row2_p vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nrow2na row2 count3_b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nrow2nb row2 count2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nrow2ip row2_b row2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Nrow2in row2_b row2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above

* Pick the port of each leg
* Leg j sits on the Q port when the count is above j, so every one-code step moves one leg.
* A partly filled row takes the column ports, every other row its whole-row port.
Xsel_part0 slowi slowq count0 count0_b part0 vdd vss pi_select fins=1 $ one fin, each column port carries one leg
Xsel_part1 part0 slowq count1 count1_b part1 vdd vss pi_select fins=1 $ as above
Xsel_part2 slowi slowq count1 count1_b part2 vdd vss pi_select fins=1 $ as above
Xsel_part3 slowi part0 count1 count1_b part3 vdd vss pi_select fins=1 $ as above
Xsel_full0 slowi slowq upper1 upper1_b full0 vdd vss pi_select fins=1 $ one fin, a wider gate moved more load between the ports at each row change
Xsel_full1 slowi slowq count3 count3_b full1 vdd vss pi_select fins=1 $ as above
Xsel_full2 slowi slowq upper3 upper3_b full2 vdd vss pi_select fins=1 $ as above
Nfull3n full3 vdd slowi vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ one fin, gives the last row the same depth as the others
Nfull3p full3 vss slowi vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Xsel_pick0 full0 part1 upper1_b upper1 pick0 vdd vss pi_select fins=1 $ one fin into one leg
Xsel_leg1 full0 part2 upper1_b upper1 leg1 vdd vss pi_select fins=1 $ as above
Xsel_leg2 full0 part3 upper1_b upper1 leg2 vdd vss pi_select fins=1 $ as above
Xsel_leg4 full1 part1 row1 row1_b leg4 vdd vss pi_select fins=1 $ as above
Xsel_leg5 full1 part2 row1 row1_b leg5 vdd vss pi_select fins=1 $ as above
Xsel_leg6 full1 part3 row1 row1_b leg6 vdd vss pi_select fins=1 $ as above
Xsel_leg8 full2 part1 row2 row2_b leg8 vdd vss pi_select fins=1 $ as above
Xsel_leg9 full2 part2 row2 row2_b leg9 vdd vss pi_select fins=1 $ as above
Xsel_leg10 full2 part3 row2 row2_b leg10 vdd vss pi_select fins=1 $ as above
Xsel_leg12 full3 part1 upper3 upper3_b leg12 vdd vss pi_select fins=1 $ as above
Xsel_leg13 full3 part2 upper3 upper3_b leg13 vdd vss pi_select fins=1 $ as above
Xsel_pick14 full3 part3 upper3 upper3_b pick14 vdd vss pi_select fins=1 $ as above
Xsel_pick15 slowi slowq c4 c4_b pick15 vdd vss pi_select fins=1 $ as above

* Hold the boundary legs for one cycle
* Only legs 0, 14 and 15 can join a port whose input changes. Next to every boundary the
* whole-row ports carry the port that keeps its input, so the three legs wait there, one on
* each, until the port has switched. Three legs on one row port delayed its legs by 3 ps at ss.
Xsel_hold0 pick0 full2 hold hold_b leg0 vdd vss pi_select fins=1
Xsel_hold14 pick14 full0 hold hold_b leg14 vdd vss pi_select fins=1
Xsel_hold15 pick15 full1 hold hold_b leg15 vdd vss pi_select fins=1

* Mix
Xleg0 leg0 mix vdd vss pi_leg
Xleg1 leg1 mix vdd vss pi_leg
Xleg2 leg2 mix vdd vss pi_leg
Xleg3 full0 mix vdd vss pi_leg
Xleg4 leg4 mix vdd vss pi_leg
Xleg5 leg5 mix vdd vss pi_leg
Xleg6 leg6 mix vdd vss pi_leg
Xleg7 full1 mix vdd vss pi_leg
Xleg8 leg8 mix vdd vss pi_leg
Xleg9 leg9 mix vdd vss pi_leg
Xleg10 leg10 mix vdd vss pi_leg
Xleg11 full2 mix vdd vss pi_leg
Xleg12 leg12 mix vdd vss pi_leg
Xleg13 leg13 mix vdd vss pi_leg
Xleg14 leg14 mix vdd vss pi_leg
Xleg15 leg15 mix vdd vss pi_leg

* Integrate on gate capacitors
* Gate capacitance grows at ff, where the legs are fastest, so the mixer spans the port spacing
* at every corner. An ideal capacitor large enough for ff stopped the clock at ss. With 300 fins the ff mixer
* crossed its threshold while the late port was still falling, and the sixth code of a quadrant stepped 8 ps.
* With 400 fins the data PI stopped at ss after a jump from code 42 to 63.
Nmixcapn vss mix vss vss nmos_slvt l=20n nfin=360 delvtrand={agauss(0,8m,1)*mismatch} asej={360*ajf} adej={360*ajf} psej={360*pjf} pdej={360*pjf} $ about 37 fF over the swing at tt, 44 fF at ff and 32 fF at ss
Nmixcapp vdd mix vdd vdd pmos_slvt l=20n nfin=360 delvtrand={agauss(0,8m,1)*mismatch} asej={360*ajf} adej={360*ajf} psej={360*pjf} pdej={360*pjf} $ as above, the pair keeps the load even over the swing

* Restore the edge
Nrestp rest mix vdd vdd pmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ slvt, fan-out about 2 into the output and clock stages
Nrestn rest mix vss vss nmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ as above
Noutp out rest vdd vdd pmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ slvt into the clock buffer's 2-fin stage
Noutn out rest vss vss nmos_slvt l=20n nfin=3 delvtrand={agauss(0,8m,1)*mismatch} asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf} $ as above
Nfclkp fclk rest vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ slvt 2 fins into up to 23 clock gates and the fclkb stage, FO4 8.1 ps tt
Nfclkn fclk rest vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as above
Nfclkbp fclkb fclk vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ slvt 2 fins into up to 23 clock gates, FO4 8.1 ps tt
Nfclkbn fclkb fclk vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as above

* Wire loads
Cw_porti_p porti_p vss {0.15f*cscale*wscale}
Cw_porti_b porti_b vss {0.15f*cscale*wscale}
Cw_porti_n porti_n vss {0.15f*cscale*wscale}
Cw_porti porti vss {0.15f*cscale*wscale}
Cw_portq_p portq_p vss {0.15f*cscale*wscale}
Cw_portq_b portq_b vss {0.15f*cscale*wscale}
Cw_portq_n portq_n vss {0.15f*cscale*wscale}
Cw_portq portq vss {0.15f*cscale*wscale}
Cw_ini ini vss {0.15f*cscale*wscale}
Cw_inq inq vss {0.15f*cscale*wscale}
Cw_slowi slowi vss {0.15f*cscale*wscale}
Cw_slowq slowq vss {0.15f*cscale*wscale}
Cw_upper1_p upper1_p vss {0.15f*cscale*wscale}
Cw_upper1_b upper1_b vss {0.15f*cscale*wscale}
Cw_upper1 upper1 vss {0.15f*cscale*wscale}
Cw_upper3_b upper3_b vss {0.15f*cscale*wscale}
Cw_upper3_n upper3_n vss {0.15f*cscale*wscale}
Cw_upper3 upper3 vss {0.15f*cscale*wscale}
Cw_row1_p row1_p vss {0.15f*cscale*wscale}
Cw_row1 row1 vss {0.15f*cscale*wscale}
Cw_row1_b row1_b vss {0.15f*cscale*wscale}
Cw_row2_p row2_p vss {0.15f*cscale*wscale}
Cw_row2 row2 vss {0.15f*cscale*wscale}
Cw_row2_b row2_b vss {0.15f*cscale*wscale}
Cw_part0 part0 vss {0.15f*cscale*wscale}
Cw_part1 part1 vss {0.15f*cscale*wscale}
Cw_part2 part2 vss {0.15f*cscale*wscale}
Cw_part3 part3 vss {0.15f*cscale*wscale}
Cw_full0 full0 vss {0.15f*cscale*wscale}
Cw_full1 full1 vss {0.15f*cscale*wscale}
Cw_full2 full2 vss {0.15f*cscale*wscale}
Cw_full3 full3 vss {0.15f*cscale*wscale}
Cw_pick0 pick0 vss {0.15f*cscale*wscale}
Cw_leg1 leg1 vss {0.15f*cscale*wscale}
Cw_leg2 leg2 vss {0.15f*cscale*wscale}
Cw_leg4 leg4 vss {0.15f*cscale*wscale}
Cw_leg5 leg5 vss {0.15f*cscale*wscale}
Cw_leg6 leg6 vss {0.15f*cscale*wscale}
Cw_leg8 leg8 vss {0.15f*cscale*wscale}
Cw_leg9 leg9 vss {0.15f*cscale*wscale}
Cw_leg10 leg10 vss {0.15f*cscale*wscale}
Cw_leg12 leg12 vss {0.15f*cscale*wscale}
Cw_leg13 leg13 vss {0.15f*cscale*wscale}
Cw_pick14 pick14 vss {0.15f*cscale*wscale}
Cw_pick15 pick15 vss {0.15f*cscale*wscale}
Cw_leg0 leg0 vss {0.15f*cscale*wscale}
Cw_leg14 leg14 vss {0.15f*cscale*wscale}
Cw_leg15 leg15 vss {0.15f*cscale*wscale}
Cw_mix mix vss {0.15f*cscale*wscale}
Cw_rest rest vss {0.15f*cscale*wscale}
.ends pi_mixer

* Two mixers, out from the first and outb from the second
* The second mixer takes each quadrant clock's complement, so both rising edges come from PMOS
* legs and pass the same device chain, and the pair no longer follows one mixer's duty.
.subckt pi ck0 ck90 ck180 ck270 code5 code4 code3 code2 code1 code0 rst_n out outb vdd vss
.param ajf=7.29e-16 pjf=54n

* Fold the odd quadrants into the count
* The count runs down in odd quadrants, so the legs stand still when code4 and the count flip
* together at a boundary. Only leg 15 follows code4.
Ncode4ip code4_b code4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin into four selects, lvt FO4 10.3 ps tt
Ncode4in code4_b code4 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Ncode0ip code0_b code0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin into one pass gate
Ncode0in code0_b code0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Ncode1ip code1_b code1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Ncode1in code1_b code1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Ncode2ip code2_b code2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Ncode2in code2_b code2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Ncode3ip code3_b code3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Ncode3in code3_b code3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above
Xsel_fold0 code0 code0_b code4 code4_b fold0 vdd vss pi_select fins=1
Xsel_fold1 code1 code1_b code4 code4_b fold1 vdd vss pi_select fins=1
Xsel_fold2 code2 code2_b code4 code4_b fold2 vdd vss pi_select fins=1
Xsel_fold3 code3 code3_b code4 code4_b fold3 vdd vss pi_select fins=1

* Clear every state flop and latch to code 0 while rst_n is low
* The flops are clocked by the mixers' own outputs, so a code from the register cannot restart a
* mixer that has stopped.
Nclrp clr rst_n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ lvt two fins into seven 2-fin clear gates, the clear is not timed
Nclrn clr rst_n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,8m,1)*mismatch} asej={2*ajf} adej={2*ajf} psej={2*pjf} pdej={2*pjf} $ as above

* Retime on the first mixer's clock
* The flop output q floats while clk is low and only drives small selects and gates.
Xflop_count0 fold0 count0 count0_b fclk fclkb clr vdd vss pi_flop
Xflop_count1 fold1 count1 count1_b fclk fclkb clr vdd vss pi_flop
Xflop_count2 fold2 count2 count2_b fclk fclkb clr vdd vss pi_flop
Xflop_count3 fold3 count3 count3_b fclk fclkb clr vdd vss pi_flop
Xflop_c4 code4 c4 c4_b fclk fclkb clr vdd vss pi_flop
Xflop_c5 code5 c5 c5_b fclk fclkb clr vdd vss pi_flop

* Flag the cycle after a quadrant change
Xflop_c4d c4 c4d c4d_b fclk fclkb clr vdd vss pi_flop
Xsel_hold c4 c4_b c4d c4d_b hold vdd vss pi_select fins=1
Nholdp hold_b hold vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ lvt one fin into three selects, lvt FO4 10.3 ps tt
Nholdn hold_b hold vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} asej={1*ajf} adej={1*ajf} psej={1*pjf} pdej={1*pjf} $ as above

* Request the port inputs
Xsel_reqi c4 c4_b c5 c5_b reqi vdd vss pi_select fins=1

* First mixer
Xfirst ck0 ck180 ck90 ck270 count0 count0_b count1 count1_b count2 count2_b count3 count3_b c4 c4_b c5 reqi hold hold_b rst_n out fclk fclkb vdd vss pi_mixer

* Retime the count again on the second mixer's clock
* Each latch takes the first mixer's retimed bits half a period later, so the code meets no
* second capture window and the second mixer's legs move just after its own rising edge.
Xlatch_count0 count0 second_count0 second_count0_b second_fclk second_fclkb fclk fclkb rst_n vdd vss pi_latch
Xlatch_count1 count1 second_count1 second_count1_b second_fclk second_fclkb fclk fclkb rst_n vdd vss pi_latch
Xlatch_count2 count2 second_count2 second_count2_b second_fclk second_fclkb fclk fclkb rst_n vdd vss pi_latch
Xlatch_count3 count3 second_count3 second_count3_b second_fclk second_fclkb fclk fclkb rst_n vdd vss pi_latch
Xlatch_c4 c4 second_c4 second_c4_b second_fclk second_fclkb fclk fclkb rst_n vdd vss pi_latch
Xlatch_c5 c5 second_c5 second_c5_b second_fclk second_fclkb fclk fclkb rst_n vdd vss pi_latch
Xlatch_hold hold second_hold second_hold_b second_fclk second_fclkb fclk fclkb rst_n vdd vss pi_latch
Xsel_second_reqi second_c4 second_c4_b second_c5 second_c5_b second_reqi vdd vss pi_select fins=1

* Second mixer
Xsecond ck180 ck0 ck270 ck90 second_count0 second_count0_b second_count1 second_count1_b second_count2 second_count2_b second_count3 second_count3_b second_c4 second_c4_b second_c5 second_reqi second_hold second_hold_b rst_n outb second_fclk second_fclkb vdd vss pi_mixer

* Wire loads
Cw_clr clr vss {0.15f*cscale*wscale}
Cw_code4_b code4_b vss {0.15f*cscale*wscale}
Cw_code0_b code0_b vss {0.15f*cscale*wscale}
Cw_code1_b code1_b vss {0.15f*cscale*wscale}
Cw_code2_b code2_b vss {0.15f*cscale*wscale}
Cw_code3_b code3_b vss {0.15f*cscale*wscale}
Cw_fold0 fold0 vss {0.15f*cscale*wscale}
Cw_fold1 fold1 vss {0.15f*cscale*wscale}
Cw_fold2 fold2 vss {0.15f*cscale*wscale}
Cw_fold3 fold3 vss {0.15f*cscale*wscale}
Cw_count0 count0 vss {0.15f*cscale*wscale}
Cw_count0_b count0_b vss {0.15f*cscale*wscale}
Cw_fclk fclk vss {0.15f*cscale*wscale}
Cw_fclkb fclkb vss {0.15f*cscale*wscale}
Cw_count1 count1 vss {0.15f*cscale*wscale}
Cw_count1_b count1_b vss {0.15f*cscale*wscale}
Cw_count2 count2 vss {0.15f*cscale*wscale}
Cw_count2_b count2_b vss {0.15f*cscale*wscale}
Cw_count3 count3 vss {0.15f*cscale*wscale}
Cw_count3_b count3_b vss {0.15f*cscale*wscale}
Cw_c4 c4 vss {0.15f*cscale*wscale}
Cw_c4_b c4_b vss {0.15f*cscale*wscale}
Cw_c5 c5 vss {0.15f*cscale*wscale}
Cw_c5_b c5_b vss {0.15f*cscale*wscale}
Cw_c4d c4d vss {0.15f*cscale*wscale}
Cw_c4d_b c4d_b vss {0.15f*cscale*wscale}
Cw_hold hold vss {0.15f*cscale*wscale}
Cw_hold_b hold_b vss {0.15f*cscale*wscale}
Cw_reqi reqi vss {0.15f*cscale*wscale}
Cw_out out vss {0.15f*cscale*wscale}
Cw_second_count0 second_count0 vss {0.15f*cscale*wscale}
Cw_second_count0_b second_count0_b vss {0.15f*cscale*wscale}
Cw_second_count1 second_count1 vss {0.15f*cscale*wscale}
Cw_second_count1_b second_count1_b vss {0.15f*cscale*wscale}
Cw_second_count2 second_count2 vss {0.15f*cscale*wscale}
Cw_second_count2_b second_count2_b vss {0.15f*cscale*wscale}
Cw_second_count3 second_count3 vss {0.15f*cscale*wscale}
Cw_second_count3_b second_count3_b vss {0.15f*cscale*wscale}
Cw_second_c4 second_c4 vss {0.15f*cscale*wscale}
Cw_second_c4_b second_c4_b vss {0.15f*cscale*wscale}
Cw_second_c5 second_c5 vss {0.15f*cscale*wscale}
Cw_second_c5_b second_c5_b vss {0.15f*cscale*wscale}
Cw_second_hold second_hold vss {0.15f*cscale*wscale}
Cw_second_hold_b second_hold_b vss {0.15f*cscale*wscale}
Cw_second_reqi second_reqi vss {0.15f*cscale*wscale}
Cw_second_fclk second_fclk vss {0.15f*cscale*wscale}
Cw_second_fclkb second_fclkb vss {0.15f*cscale*wscale}
Cw_outb outb vss {0.15f*cscale*wscale}
.ends pi
