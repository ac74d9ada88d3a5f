# Channel

The channel is a 20 mm differential stripline in organic package substrate. It is modelled in the odd-mode view as two uncoupled 50 Ω lines, one per side, each returned through vss. For two identical uncoupled lines the differential S21 at 100 Ω equals the single-ended S21 at 50 Ω, and `channel/stripline.py` builds the mixed-mode four-port to show it.

The channel is part of the bench, not the IP. None of its elements is scaled by `rscale` or `cscale`, so it is the same at every corner.

## Equations

Each side has the following per-unit-length series impedance and shunt admittance:

```
Z(f) = Rdc + (1 + j) Rs sqrt(f) + j w L        L = Z0 sqrt(er) / c
Y(f) = j w C eps(w) / er                       C = sqrt(er) / (Z0 c)
eps(w) = eps_inf + delta / ln(w2/w1) * ln((w2 + j w) / (w1 + j w))
```

The skin term carries an internal reactance equal to its resistance, so R(f) = Rdc + Rs sqrt(f) and Z stays causal. The permittivity follows the Djordjevic-Sarkar wideband Debye model, and delta and eps_inf are set so that the real part is er and the loss tangent is tan δ at 4 GHz. The propagation constant is sqrt(Z Y) and the characteristic impedance sqrt(Z / Y). S-parameters come from `skrf.media.DefinedGammaZ0` with 50 Ω ports.

| Constant | Value | Reason |
|---|---|---|
| `LENGTH` | 20 mm | die-to-die route on the package |
| `IMPEDANCE` | 50 Ω | half of the 100 Ω differential termination |
| `EPSILON_R` | 3.1 | build-up film, gives about 130 ps with the skin inductance |
| `LOSS_TANGENT` | 0.015 at 4 GHz | epoxy build-up film |
| `RDC` | 150 Ω/m | copper trace of about 10 µm by 12 µm |
| `RS` | 0.0624 Ω/(m·√Hz) | sets 6.0 dB of loss at 4 GHz |
| `DIELECTRIC_LOW_HZ`, `DIELECTRIC_HIGH_HZ` | 10 MHz, 1 THz | band of near-constant tan δ |

Note that the internal inductance of the skin term adds about 53% to the external inductance at 4 GHz on a line this lossy. Without it a homogeneous stripline of er = 3.8 would give 130 ps, but with it er = 3.8 gives 143 ps of group delay, which is why er is 3.1.

## Ladder

`channel/make_ladder.py` writes `channel/stripline_ladder.spice`, which holds `.subckt stripline inp inn outp outn vss`. Each side has 34 sections of 0.59 mm in π form, with half the shunt network at each end. A section delays about 3.8 ps, which puts the ladder's Bragg cutoff near 83 GHz. The netlist contains ideal R, L and C only.

| Part of a section | Elements | How the values are found |
|---|---|---|
| series conductor | one R, one L, then 6 parallel R–L branches in series | non-negative least squares of the branch resistances to (1 + j) Rs sqrt(f) from 10 MHz to 25 GHz |
| shunt dielectric | one C beside 6 series R–C branches | non-negative least squares to C(w) = Y / jw over the same band |

Both branch sets share 6 poles spaced evenly in log frequency from 6 MHz to 50 GHz. No pole lies above 50 GHz, so every branch time constant is at least 3.18 ps. The series nodes between the skin branches carry no capacitance, so a faster branch would be a stiff mode for a transient run at a 4 ps step without a smaller maximum step.

A lumped ladder gains phase as the cube of frequency. To offset it, the external inductance and the plain capacitance are both scaled by 0.995, which keeps the impedance and shortens the delay slightly. The generator picks this trim from a fixed grid as the one with the least phase error up to 16 GHz. With the trim, 26 sections would hold S21 within 0.5 dB and 2° of the line up to 16 GHz, but the pulse peak would then arrive about 4 ps early. 34 sections keep it within 3 ps.

The figures below are printed by `python3 -m channel.make_ladder` (model, no corner). The cascade rows are the π sections evaluated in Python between 50 Ω ports.

| Quantity | Worst error |
|---|---|
| R, 10 MHz to 25 GHz | 1.42% |
| internal L, 10 MHz to 25 GHz | 1.41% |
| G, 10 MHz to 25 GHz | 2.47% |
| C, 10 MHz to 25 GHz | 0.04% |
| cascade S21, up to 8 GHz | 0.072 dB, 1.03° |
| cascade S21, up to 16 GHz | 0.275 dB, 1.03° |

To regenerate the ladder after you change a constant, run these commands from the project root, after `make setup` has built the virtual environment, and commit the netlist and the image together:

```
build/venv/bin/python -m channel.make_ladder
build/venv/bin/python -m channel.plot
build/venv/bin/python -m pytest tests/test_channel.py
```

`build/venv/bin/python -m channel.make_ladder --out PATH` writes the netlist elsewhere, for example to compare a rebuild with the committed file. `tests/test_channel.py` fails when the committed netlist differs from what the generator writes, or when a branch time constant is below 3 ps.

## Results

![Differential insertion loss](../doc/img/channel_loss.png)

The loss and delay below are from `python3 -m pytest -s tests/test_channel.py`. The analytic rows are from the model and the ladder rows from ngspice AC and transient runs of the ladder between 50 Ω ports at tt.

| Figure | Analytic | Ladder |
|---|---|---|
| differential insertion loss at 4 GHz | 6.00 dB | 5.93 dB |
| group delay at 4 GHz | 131.9 ps | 132.5 ps |
| worst S21 magnitude difference, up to 8 GHz | | 0.07 dB |
| worst S21 phase difference, up to 8 GHz | | 1.03° |
| worst S21 magnitude difference, up to 16 GHz | | 0.28 dB |
| worst S21 phase difference, up to 16 GHz | | 1.03° |
| peak of the 125 ps pulse response (1 V open-circuit source) | 343.0 mV | 339.0 mV |
| worst pulse response difference | | 1.50% of peak |
| shift of the pulse peak | | −2.5 ps |

The pulse response is the far-end voltage for a 125 ps pulse with linear 25 ps edges. The analytic one is the inverse FFT of S21 times the pulse spectrum.

## Channel testbench

`benches/channel_tb.sp` drives the ladder from the bench transmitter (400 mVppd launched, 50 Ω per side, 150 fF pads) into a 100 Ω termination with 150 fF pads. The pulse is one 1 bit between 0 bits, measured above the settled low level. The delay runs from the centre of the transmitted bit to the far-end peak. The loss is taken from the open-circuit source to the receiver pads, so it includes both pads.

The deck includes the ladder by a path relative to its run folder. Run it with a workdir two levels below `build/` and give the workdir as an absolute path, because the runner's header include is relative to it:

```
build/venv/bin/python -m rowlock.spice benches/channel_tb.sp --corner tt --workdir $PWD/build/channel/tt
```

| Figure (schematic, ngspice, tt) | Value |
|---|---|
| `pulse_peak_mv` | 267.7 mV |
| `pulse_delay_ps` | 174.5 ps |
| `loss_4g_db` | 6.11 dB |

Only tt was run. The channel has no corner parameters, so the other corners give the same figures.

## Bench sources

`rowlock/tx.py` writes the bench sources as SPICE text, with node names given by the caller. Every edge is a linear ramp whose 0 to 100% time is the edge argument, centred on the nominal instant, so the 10 to 90% time is 0.8 of it.

| Function | Source |
|---|---|
| `prbs7(n_bits, seed=0x7F)` | PRBS7 bits of x^7 + x^6 + 1, 127 bits a period with 64 ones |
| `transmitter(bits, ...)` | two PWL sources at 0.50 V common mode, each through 50 Ω with a 150 fF pad, 400 mVppd into 100 Ω, a 1 bit drives the positive side high |
| `quiet(...)` | both sides at 0.50 V through the same 50 Ω and pads, which is the quiet far end for offset calibration |
| `quadrature_clocks(...)` | ck0, ck90, ck180 and ck270 from 0 to `{vdd}` at 4 GHz through 100 Ω with 25 ps edges, ck90 lagging ck0 by 62.5 ps |
| `code_sources(name, bits, ...)` | code bits at 0 or `{vdd}` through 1 kΩ with 20 ps edges, static or stepped by a schedule of (time, code) pairs, negative codes in two's complement |
