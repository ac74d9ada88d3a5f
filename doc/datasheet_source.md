# rowlock datasheet

rowlock is an 8 Gb/s NRZ receiver slice for a die-to-die port on an organic package, on the ASAP7 predictive FinFET kit at 0.70 V ±5% from −40 to 125 °C. A 100 Ω termination feeds a source-degenerated CTLE. Four StrongARM slicers with 4-bit offset trims take data and edge samples at half rate. Two 6-bit phase interpolators (PIs) with clock buffers place the data and edge clocks from quadrature 4 GHz clocks, a divider makes the word clocks, and two demultiplexers deliver 8-bit data and edge words at 1 GHz. A code register takes the PI codes from the logic, each half on its own clock clear of its PI's captures. The logic runs at 500 MHz and holds the sequencer, offset calibration, a second-order bang-bang loop, a PRBS7 generator and checker, and the registers.

Every figure in this datasheet comes from the {{run}}, unless its table says otherwise. The From column says what made each figure:

| From | Meaning |
|---|---|
| schematic | transistor simulation in ngspice of the netlists in `circuits/`, with estimated wire loads and mismatch where stated |
| model | the Python link model, built from the block runs of the same corner |
| model and schematic | a comparison of the model with the transistor lane |
| RTL, RTL on the model | the SystemVerilog in Icarus, closed around the model |
| routed | the logic after the OpenROAD flow, timed with OpenSTA |
| netlist | a value written in the netlist, at the corner's passive spread |
| run | the cost of the run itself |

{{plots}} Nothing here is extracted from a layout. A figure that the run does not hold is written as missing. Error rates are estimates of the model, made with the noise and jitter listed under the assumptions below. A transient run proves no low error rate, because ngspice's devices are silent in transient, so every error count comes with the number of bits compared.

## Conditions of use

| Condition | Value |
|---|---|
| Supply (vdd) | 0.665 to 0.735 V |
| Temperature | −40 to 125 °C |
| Data rate | 8 Gb/s NRZ |
| Reference clocks (ck0, ck90, ck180, ck270) | 4 GHz, in quadrature, from a real source impedance with real edges |
| Word clock (clk_word) | 500 MHz, made by the lane's own divider |
| Far-end transmitter | 400 mVppd, 25 ps edges, 50 Ω per side, 150 fF pad |
| Channel | 20 mm differential stripline in organic substrate, 6 dB loss at 4 GHz |
| Frequency offset, far end to reference clocks | at most ±100 ppm |
| Far end during calibration | quiet at its 0.50 V common mode |
| Far-end differential during calibration, largest (mV) | {{figure far_end smallest_far_end_limit_mv}} |

While `cal` is high, a transmission gate joins the CTLE inputs, but the pads stay connected, so most of any far-end differential still reaches the CTLE and moves the offsets that calibration finds. You must keep the far end within the limit above, which keeps the slicer residual offset within its row, until cal_done is asserted. The limit is the smallest over tt, ss, ff and the four crossed corners, each with the residual that the logic's calibration rule leaves on that corner's trim ladder and noise, from the far-end study (`make far-end`), whose table is in the section on crossed corners below. The corners that every table uses are these:

| Corner | Devices | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 0.70 V | 25 °C | nominal |
| ss | slow | 0.665 V | 125 °C | 1.2 times nominal |
| ff | fast | 0.735 V | −40 °C | 0.8 times nominal |

Every local net carries 0.15 fF of estimated wire load, scaled with the capacitors. Mismatch is an 8 mV sigma threshold offset on every device, drawn from a fixed seed.

## Specification rows

Each row of the specification is given at every corner, with the status that signoff gave it in the run. A row held at one corner reads "not specified" at the others. The logic bench and the flow run once without a process corner, and their figures are filed under tt. The idle recovery row stays missing in a run made before the idle state was built.

{{rows}}

## Lane

The lane bench carries PRBS7 through the transmitter, the channel and the transistor lane with the trims and PI codes that the RTL found on the model of the same corner, and compares the words with the bits sent. It also compares the model with the transistors on the eye width and on each slicer's sampling instant.

{{figures lane}}

![Lane eye at tt](img/lane_eye_tt.png)

![Lane eye at ss](img/lane_eye_ss.png)

![Lane eye at ff](img/lane_eye_ff.png)

The lane's top level is the subcircuit `rowlock_lane`:

| Port | Direction | Function |
|---|---|---|
| rxp, rxn | in | differential input from the pads |
| ck0, ck90, ck180, ck270 | in | 4 GHz quadrature clocks |
| pid5 to pid0, pie5 to pie0 | in | data and edge PI codes from the logic, pie taken on the rising edge of clk_code_e and pid on that of clk_code_d |
| trim_d0_3 to trim_e1_0 | in | 4-bit offset trims of d0, d1, e0 and e1 |
| cal | in | high during offset calibration |
| dword0 to dword7 | out | data word, dword0 the oldest bit; even bits from d1 (clk_db), odd bits from d0 (clk_d) |
| eword0 to eword7 | out | edge word, eword0 the oldest sample; even bits from e1 (clk_eb), odd bits from e0 (clk_e) |
| clk_1g | out | word output clock, 1 GHz |
| clk_word | out | logic clock, 500 MHz, with a driver of its own for the logic's clock tree root |
| rst_n | in | the logic's reset, low clears the code register and every PI state flop and latch to code 0 |
| vdd, vss | supply | |

The data demultiplexer retimes d1 on clk_db half a period before it retimes d0 on clk_d, so bit 0 of each word, the oldest, is a d1 decision taken one UI before the word's first d0 decision. The edge word follows the same order, and each edge bit lies between its data bit and the next. The logic's calibration and the model read the words in this order, and the lane's offset run reads every slicer's crossing code through the words in it and compares them with the codes at the slicer pins (row offset_word_slot_errors).

## Blocks

Each block is a hand-written netlist in `circuits/`. The block figures come from the blocks bench of the run, with nominal devices unless a figure names its mismatch. The divider and demultiplexer figures come from `python3 -m rowlock.demux --corner C --workdir RUN/spec/demux/C`, which is not part of signoff, run at the same commit with its log kept beside the run's own benches. A figure is written as missing where the run holds no such log.

### rx_term

| Port | Direction | Function |
|---|---|---|
| rxp, rxn | in | pads, each terminated in 50 Ω to a centre tap with 1 pF to vss |
| vss | supply | |

{{figures rx_term}}

### bias

The bias servoes a replica of one twelfth of a CTLE half to a divider tap, so the CTLE output common mode tracks the supply.

| Port | Direction | Function |
|---|---|---|
| nbias | out | gate bias of the CTLE tails |
| vdd, vss | supply | |

{{figures bias}}

### ctle

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input from the termination |
| outp, outn | out | equalised output to the four slicers |
| cal | in | high joins inp and inn through a transmission gate for offset calibration |
| nbias | in | tail bias from the bias block |
| vdd, vss | supply | |

{{figures ctle}}

### slicer

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | CTLE output |
| clk | in | samples on the rising edge and precharges while low |
| outp, outn | out | decision, held by an SR latch through the precharge |
| trim3 to trim0 | in | offset trim, trim3 the most significant bit |
| trimh | in | half-LSB step, tied to cal in the lane |
| vdd, vss | supply | |

{{figures slicer}}

### pi

Each PI holds two mixers. The second takes the complement of each quadrant clock, and its latches take the first mixer's retimed count half a period later, so out and outb both rise on PMOS legs. The clock buffer couples the two mixers at the strength of its first stage. The data PI's and the edge PI's figures each include their own clock buffer, loaded by two slicer clock pins and the demultiplexer or divider inputs that they drive in the lane. The glitch run steps both codes through the code register and the real divider, and restarts the lane after clears at three phases of clk_d.

| Port | Direction | Function |
|---|---|---|
| ck0, ck90, ck180, ck270 | in | 4 GHz quadrature clocks |
| code5 to code0 | in | phase code, 64 codes a turn, code5 the most significant bit |
| rst_n | in | low clears every state flop and latch of both mixers to code 0 |
| out, outb | out | the first mixer's clock and the second mixer's, its complement, to the clock buffer |
| vdd, vss | supply | |

{{figures pi}}

### clkbuf

| Port | Direction | Function |
|---|---|---|
| in, inb | in | PI output pair |
| out, outb | out | slicer clocks (clk_d and clk_db, or clk_e and clk_eb) |
| vdd, vss | supply | |

The clock pair figures are measured from the rising crossing of out to that of outb, less half a period, over the 64 codes with mismatch.

{{figures clkbuf}}

### clkdiv

| Port | Direction | Function |
|---|---|---|
| clk | in | clk_d, 4 GHz |
| clk_e | in | clk_e, 4 GHz, a quarter period after clk, clocks only the edge code clock's retiming flop |
| clk_2g | out | clk divided by 2 on its rising edge |
| clk_1g | out | clk_2g divided by 2 on its falling edge, word output clock |
| clk_word | out | clk_1g divided by 2, 500 MHz, the logic's clock root |
| clk_code_e | out | the word stage retimed on the rising edge of clk_e that follows the data retiming, clocks the register's edge half |
| clk_code_d | out | the word stage retimed on the next rising edge of clk, clocks the register's data half |
| vdd, vss | supply | |

{{figures clkdiv}}

### coderegister

The logic launches pid and pie on the falling edge of clk_word. The divider retimes the word stage on the next rising edge of clk_d for the data half, which takes pid on clk_code_d, and on the rising edge of clk_e a quarter period later for the edge half, which takes pie on clk_code_e. pie is always pid + 16, so each half's code reaches its PI between that PI's captures at every corner. Both halves clear to code 0 while rst_n is low. The flops are dynamic, and each closed latch holds its node for 1 ns. The glitch bench times the logic's launch from one kit flip-flop run at the corner, on buffer chains of two lengths, and launches the codes from shift registers on the simulated clk_word's falling edges.

| Port | Direction | Function |
|---|---|---|
| clk_code_d | in | takes pid on its rising edge |
| clk_code_e | in | takes pie on its rising edge |
| rst_n | in | low clears every bit |
| pid5 to pid0, pie5 to pie0 | in | data and edge PI codes from the logic |
| cd5 to cd0, ce5 to ce0 | out | codes to the data and edge PIs |
| vdd, vss | supply | |

{{figures coderegister}}

### demux

| Port | Direction | Function |
|---|---|---|
| s0 | in | slicer output sampled on the clk rising edge (d0 or e0) |
| s1 | in | slicer output sampled on the clkb rising edge (d1 or e1) |
| clk, clkb | in | clk_d and clk_db for both demultiplexers |
| clk_2g, clk_1g | in | divider outputs |
| w0 to w7 | out | 8-bit word at clk_1g, w0 the oldest sample; even bits from s1, odd bits from s0 |
| vdd, vss | supply | |

{{figures demux}}

## Model and error-rate estimates

The model of each corner takes its CTLE poles and zeros, noise, slicer offsets, trim LSB, aperture, sampling delay, PI tables and clock pair skews from the blocks bench of the same corner. Lock is counted from the start of acquisition, after the model's own calibration by the RTL's rule. The statistical eye is formed from the pulse response through the slicer aperture, and d0 and d1 are each taken at their own recorded instants.

{{figures model}}

![Statistical eye at tt](img/stat_eye_tt.png)

![Bathtub at tt](img/bathtub_tt.png)

The statistical eyes and bathtubs at ss and ff are `img/stat_eye_ss.png`, `img/stat_eye_ff.png`, `img/bathtub_ss.png` and `img/bathtub_ff.png`.

### Assumptions of the estimates

The random jitter of the clock and of the transmitter is assumed, and every other figure below comes from the blocks bench at the corner. The two jitters add as root sum of squares. The CTLE noise, the slicer noise and the long ISI tail beyond the first 40 UI of the pulse response add the same way, because the statistical eye takes the tail as Gaussian. The model clocks d1 and e1 late by the median pair skew of their PI, and the data and edge spacing error lies in the PI tables.

{{assumptions}}

The transmitter, the statistical eye and the loop trials use these fixed settings:

{{settings}}

## Logic

`rowlock_logic` runs on clk_word. A 1:2 stage on both edges of clk_word forms 16-bit words from the 8-bit data and edge words.

| Port | Direction | Function |
|---|---|---|
| clk_word | in | 500 MHz word clock from the lane |
| rst_n | in | asynchronous reset, released through a synchroniser |
| dword[7:0], eword[7:0] | in | data and edge words from the demultiplexers |
| rx_word[15:0] | out | received 16-bit word |
| pattern[15:0] | out | PRBS7 generator word |
| reg_addr[3:0], reg_wdata[15:0], reg_we | in | register write and address |
| reg_rdata[15:0] | out | register read data |
| cal | out | high during offset calibration |
| trim_d0[3:0] to trim_e1[3:0] | out | slicer trims, two's complement |
| pid[5:0], pie[5:0] | out | data and edge PI codes, launched on the falling edge of clk_word |
| state[2:0], cal_done, cal_timeout, data_timeout, lock_timeout, locked, trim_end[3:0] | out | status, as in register 0x1 |

### Registers

| Address | Register | Access | Bits |
|---|---|---|---|
| 0x0 | control | read and write | [0] enable, [1] data_present, [2] idle |
| 0x1 | status | read, a write clears idle_early | [2:0] state, [3] cal_done, [4] cal_timeout, [5] data_timeout, [6] lock_timeout, [7] locked, [8] idle_ready, [12:9] trim at an end of its range (d0, d1, e0, e1), [13] idle_early |
| 0x2 | trims | read | [3:0] d0, [7:4] d1, [11:8] e0, [15:12] e1, two's complement |
| 0x3 | codes | read | [5:0] pid, [13:8] pie |
| 0x4 | frequency | read | loop integral in 2^−10 code a word, two's complement |
| 0x5 | phase | read | phase accumulator, 6.10 fixed point |
| 0x6 | errors | read, a write clears | PRBS7 checker errors while tracking, saturating |

Unlisted bits and addresses read 0.

### States

| Code | State | Leaves when |
|---|---|---|
| 0 | reset | enable is set, to calibrate |
| 1 | calibrate | every slicer has turned to ones during the trim sweep, to wait for data, or the sweep ends with a slicer that has not, to failed (cal_timeout) |
| 2 | wait for data | data_present is set, to acquire, or after 16,384 words, to failed (data_timeout) |
| 3 | acquire | idle is set, to idle, or the PRBS7 checker holds sync for 32 words, to track, or after 4,096 words, to failed (lock_timeout) |
| 4 | track | idle is set, to idle |
| 5 | idle | idle is cleared, to track after 512 words of tracking in a row since acquire, or else to acquire |
| 7 | failed | enable is cleared, to reset |

Clearing enable returns every state to reset. Calibration steps every trim upward from −8, settles each code for 4 words and counts 64 decisions. Acquire uses a proportional step of 2 codes and an integral step of 1/32 code a vote, and track 1/2 and 1/256. The code change is clamped to 2 codes a word.

You must wait for idle_ready before you set idle, and you should set idle no later than the word in which the far end stops. idle_ready is asserted after 512 words of tracking in a row. The write that sets idle takes the lane to idle on its own clock edge, so the vote of the next word is already blocked. In idle the early and late votes are blocked and the PI codes keep turning at a running mean of the integral, formed while tracking with a weight of 1/64 a word, so the clocks follow the frequency that the loop learned. Clearing idle returns to track, and idle_ready is set again after another 512 words of tracking. The idle recovery row of the specification is measured on the model.

A request made in acquire or in track while idle_ready is low is still taken at once, because the far end may already be quiet, and it sets idle_early. The flag stays set until you write to the status register or clear enable. If the lane has tracked 512 words in a row since it last acquired, as after a resume, idle holds the learned mean and returns to track as usual. Before that the mean still carries the acquire integral, which can lie a few hundred ppm off. Idle then holds it all the same, and clearing idle returns to acquire with a new lock timer, so a long idle never ends in lock_timeout. locked is cleared on that return and set again at lock, so you must wait for it before you use the data. The idle bit has no effect in calibration or in wait for data, and a bit still set when acquire begins takes the lane to idle at once.

An early request costs the following in the logic bench (RTL on the model at its typical parameters, commit 8b5e0ff, with 1 µs of idle and the far end stopped from the word of the request):

| Early request | Held frequency, off the far end | After the far end resumes |
|---|---|---|
| 100 words after a resume, +100 and −100 ppm | −10.4 and −14.4 ppm | errors end 48 UI after the resume, as after an idle at idle_ready |
| 16 words into the first tracking, +100 and −100 ppm | −340.3 and −201.4 ppm | locked again 560 UI after the resume |
| 16 words into acquire, +100 and −100 ppm | −222.1 and +344.1 ppm | locked again 560 UI after the resume |

The 560 UI is the same as a first acquisition in the same bench, so an early request before the first 512 tracking words costs a whole acquisition after the resume, where a request at idle_ready costs 48 UI of errors there.

### Logic bench

The bench runs cocotb on Icarus around the model with its typical parameters, through calibration, acquisition and tracking, with cases that must end in a time-out. The acquisition case at +100 ppm writes a training trace (`training_trace.csv`, one row a word with the state, the four trims and both PI codes), which `make plots` draws below. Idle cases set the idle bit 0, 2 and 8 words after the far end stops at +100 and −100 ppm, as soon as idle_ready reads 1, and enter idle at a peak of the integral's ripple, with 0 V differential at the input. Six more set the idle bit early, in the word that stops the far end, at +100 and −100 ppm: 100 words after a resume, 16 words into the first tracking and 16 words into acquire. Each checks the state, idle_early and the frequency register, and then that errors end within 256 UI of the resume or that the lane locks again within 2,000 UI with no time-out.

{{image training_trace.png Training trace of the logic bench}}

{{figures logic}}

### Flow

{{figures flow}}

## Wire loads and crossed corners

Two studies run the blocks and lane benches through `signoff sim` outside CI. The first doubles every estimated wire load, which stands in for layout because nothing analog is drawn on ASAP7. The second runs the crossings that the specification's ranges allow. Their tables follow as committed, and every figure in them is judged by the same rows as in CI.

### Doubled wire loads

{{study wireload}}

### Crossed corners

{{study cross}}

### Far-end differential during calibration

The far-end study runs only the operating point, trim ladder and noise runs that the far-end limit needs, at the locked corners and the same four crossings, outside `signoff`.

{{study far_end}}

## Cost

CPU figures come from the machine that made the run, shared with the other benches of the run, so they grow with its load.

{{figures cost}}

## Channel

The channel is the project's own model of a 20 mm stripline, and no compliance with a standard is claimed. Its loss comes from the analytic model and from the ngspice ladder built from it.

![Channel loss](img/channel_loss.png)
