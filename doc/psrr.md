# Supply Rejection of the SKY130 Slice

The column slice, its bias edge and its eight phase buffers all run from the column supply vdd (bedcol Architecture, Sections 1.3 and 3.5). The row psrr asks for at least 40 dB at 1 kHz, referred to the input, and is a stretch row. The PSRR bench measures the extracted slice in two forms: a quasi-static supply step, which is the bench that the row reads, and a full 1 kHz ripple, which was run once at tt so that the step form may stand in. The slice measures about 30 dB at each locked corner. Nearly all of the output's response to the supply is charge that the auto-zero and bias switches leave on the floating gates as phi1 ends, because the amount of that charge follows the phase levels and so vdd. The auto-zero cancels the inverter's own trip point at any static supply, but not this charge.

## 1 Benches

Table 1 lists the two forms of the bench.

| Form | Bench | Deck | Supply | Samples |
|------|-------|------|--------|---------|
| step | psrr | benches/psrr.sp | 1.2 V, raised by 10 mV from 16.1 to 16.2 us, in phi1 | out at the end of phi2 (989 ns), mean of the last 4 periods of each 16-period level |
| ripple | psrr_ripple | benches/psrr_ripple.sp | 1.2 V plus a 10 mV, 1 kHz sine from 16 us | out at the end of phi2 in 1000 periods, one ripple period at fs = 1 MHz, fitted with a 1 kHz sine |

Both forms drive the extracted slice from the 3T pixel, the column load, the bias edge and the phase buffers of the step bench (benches/bias.spice). Only vdd moves. The pixel supply, vref and ibias are clean bench sources, as the chip's references would be. Both decks run at reltol 1e-6, as the step bench does. The ripple deck limits the time step to 4 ns and prints the wave with 15 digits, for the reasons given in Section 2.

The post script `benches/psrr_post.py` is given the form (step or ripple) and prints psrr_db = 20*log10(dVdd/(dVout/2)), with dVout the output change and dVdd the supply change, or their amplitudes in the ripple form. It also prints out_per_vdd, the output's in-phase change per volt of supply.

Table 2 gives the conditions under which the post script forms a figure. When one fails, it prints its reason and no psrr_db, so the row fails. A missing or unreadable file stops it with an error.

| Condition | Form | Limit |
|-----------|------|-------|
| supply step or ripple amplitude | both | 1 to 50 mV |
| output change between the last two read windows of a level | step | at most 5 % of the output step |
| supply spread over the read windows of a level | step | at most 2 % of the supply step |
| length of each level | step | a whole number of periods, at least 8 |
| supply's rms departure from a 1 kHz sine | ripple | at most 2 % of the ripple |
| output ripple | ripple | at least 5 standard errors of its fit |
| samples | ripple | a whole number of ripple periods, at least one |

## 2 Step Form against the Ripple at tt

Table 3 compares the two forms at tt. Each figure was printed by the command beside it. The scratch configuration included signoff/colamp_sky130.limits.toml and held the col_slice cell and the two benches of Table 1, each with `.venv/bin/python benches/psrr_post.py` and its form as the post script.

| Form | Command | dVout or ripple | out_per_vdd | psrr_db | Wall time |
|------|---------|-----------------|-------------|---------|-----------|
| step | `taskset -c 3 signoff sim build/scratch/B/psrr.toml psrr --corner tt --out build/scratch/B/step_tt` | 633.09 uV | 0.06331 | 29.99 dB | 52 s |
| ripple | `taskset -c 3 signoff sim build/scratch/B/psrr.toml psrr_ripple --corner tt --out build/scratch/B/psrr_ripple_tt` | 648.65 uV | 0.06485 | 29.78 dB | 934 s |

The ripple run gives 0.21 dB less than the step form, within the 1 dB that the step form must meet to stand in, so the row reads the step form. The output follows the supply with a lag of 1.2 degrees, and its residual from the fitted sine is 5.5 uV rms.

The ripple deck was run three times before this. With a 2 ns step limit, ngspice stopped with a time step too small at a phi2 edge at 977.48 us, once with trapezoidal and once with Gear integration (`signoff sim build/scratch/B/psrr.toml psrr_ripple --corner tt --out build/scratch/B/ripple_tt`, and the bench psrr_ripple_gear). With 1 ns it stopped at the same kind of edge at 488.48 us. ngspice's least step is 1e-11 of the step limit (each run stopped at an eighth of it, 2.5e-21 s and 1.25e-21 s), and both stops came where the time's resolution reached ten times that least step, so the deck now limits the step to 4 ns. The wave of the first run also repeated some time points, because ten digits resolve only 1e-14 s near 1 ms, and the post script refuses a wave whose time does not increase, so the deck prints 15 digits. Table 4 shows that the step limit hardly moves the figure.

Table 4 gives the step and ripple forms at tt with other numerical settings, each from a scratch copy of the deck with the one change named.

| Form | Change | Bench in the scratch configuration | psrr_db | Wall time |
|------|--------|------------------------------------|---------|-----------|
| step | none (2 ns) | psrr | 29.99 dB | 52 s |
| step | 1 ns step limit | psrr_fine | 29.97 dB | 52 s |
| step | 4 ns step limit | psrr_4n | 29.98 dB | 37 s |
| step | Gear integration | psrr_gear | 30.01 dB | 53 s |
| ripple | none (4 ns) | psrr_ripple | 29.78 dB | 934 s |
| ripple | 5 ns step limit | psrr_ripple_5n | 29.78 dB | 894 s |

Each of these was run as `taskset -c N signoff sim build/scratch/B/psrr.toml BENCH --corner tt --out build/scratch/B/BENCH_tt`, on core 2 or 3.

## 3 Step Form at the Locked Corners

Table 5 gives the step form at the three locked corners, each run by `taskset -c 3 signoff sim build/scratch/B/psrr.toml psrr --corner CORNER --out build/scratch/B/step_CORNER`. The predicted figure is that of `bedcol size configs/sky130.toml` with the switch charge term of Section 5.

| Corner | dVout | out_per_vdd | psrr_db | Predicted | Predicted / measured | Wall time |
|--------|-------|-------------|---------|-----------|----------------------|-----------|
| tt      | 633.09 uV | 0.06331 | 29.99 dB | 26.53 dB | 0.88 | 52 s |
| ss_hot  | 646.87 uV | 0.06469 | 29.80 dB | 28.25 dB | 0.95 | 41 s |
| ff_cold | 627.22 uV | 0.06272 | 30.07 dB | 24.88 dB | 0.83 | 46 s |

## 4 What Moves the Output

The output moves with the supply level and not with its slope, so the step and the ripple agree. Between the auto-zero and the read, vdd is the same in the step form, and the inverter's trip point is auto-zeroed anew in every period. What remains is the charge that each switch leaves on its floating node as it opens. The phase buffers swing the switch gates between vss and vdd, so the channel charge of an NMOS switch on a node that stays put (gn) grows with vdd, and that of a PMOS switch on a node that follows vdd (gp, charged to vbp) grows too. The charge on gn and gp reaches the output through the phi2 loop, amplified by about Cx/Cf.

Table 6 separates the terms. Each run is `taskset -c 3 ngspice -b NAME.sp` on a copy of the deck that signoff wrote for the step form at tt, with the one change in the table, and the figure is the output change for the 10 mV step, read as the step form reads it. The copies are not kept in the repository. The change from the first row is the part of the response that the changed item carries.

| Change to the tt step deck | dVout | Part carried |
|----------------------------|-------|--------------|
| none | 633.5 uV | |
| phi1e and phi1e_b buffers (auto-zero switch) on a clean 1.2 V supply | -583.7 uV | +1217 uV |
| phi1 and phi1_b buffers (x and vbp switches) on a clean supply | 309.6 uV | +324 uV |
| x switch's gate alone from its own buffer on a clean supply | 645.5 uV | -12 uV |
| rst and rst_b buffers on a clean supply | 703.4 uV | -70 uV |
| phi2 and phi2_b buffers on a clean supply | 602.5 uV | +31 uV |
| all eight phase buffers on a clean supply | -873.7 uV | +1507 uV |
| bias edge and phase buffers on a clean supply, so only the slice's own vdd moves | 249.7 uV | +384 uV |

The phase buffers carry +1507 uV, nearly all of it through the auto-zero switch's gate level. The remaining -874 uV appears when the slice and the bias edge move together with clean phase levels. It is chiefly the vbp switch, whose PMOS channel charge grows as gp follows vdd. The two terms have opposite signs and partly cancel. Runs with only the bias edge or only the slice on a clean supply move vbp against vdd, which shifts the inverter's current by about 13 %, and they are not used to separate the terms.

The bench therefore measures what the row asks: the slice with its bias edge and phase buffers, all on vdd, as the architecture places them.

## 5 Sizing Prediction

The sizing predicted 52.8 dB because it held only the supply's change between the auto-zero and the read, at 1 kHz. It now adds the switch charge term. For every switch that opens onto x, gn or gp, the charge per volt of vdd is half its channel charge's change plus the overlap charge of the gate swing after the channel has gone, with the threshold's body effect. The channel and overlap capacitances come from the gm/ID tables (cgg in the on state less twice cgd at VGS = 0, and cgd at VGS = 0). gp is taken to follow vdd, and x and gn to stay put. The charges reach the output through the phi2 charge network of the gain equations, and the input-referred term is added in quadrature to the trip-point term.

Table 7 gives the terms at tt from `bedcol size configs/sky130.toml`, as the output change per volt of vdd.

| Switch | Node | Charge per volt of vdd | Output per volt of vdd |
|--------|------|------------------------|------------------------|
| sw_az_n | gn | -5.84 fC | +0.1330 |
| sw_az_p | gn | -0.47 fC | +0.0106 |
| sw_bp_n | gp | -0.47 fC | +0.0064 |
| sw_bp_p | gp | +4.28 fC | -0.0584 |
| sw_x | x | -0.29 fC | +0.0026 |
| all | | | +0.0942 |

The prediction of 0.094 V/V against the measured 0.063 V/V at tt puts the figure 3.5 dB low, within the 0.7 to 1.4 that `bedcol compare` allows, and so at the other corners (Table 5). The prediction rises to 0.114 V/V at ff_cold while the measured response hardly changes from corner to corner, because the figure is the difference of two opposing terms and carries the error of both.

Table 8 holds the parts of the prediction against the same split at each corner, from runs made as those of Table 6 on copies of the deck that signoff wrote for each corner. The gate-level part of a switch is the charge that follows its phase level alone (the NMOS channel, and the PMOS overlap swing to vdd). The node part is the rest, and is measured as the response with all eight phase buffers on a clean supply. The rst and phi2 buffers carry what the three measured columns leave (-0.004 V/V at tt). All figures are output volts per volt of vdd.

| Corner | Auto-zero gate level, measured | Predicted | phi1 gate levels, measured | Predicted | Node part, measured | Predicted |
|--------|------|------|------|------|------|------|
| tt      | +0.122 | +0.130 | +0.032 | +0.036 | -0.087 | -0.072 |
| ss_hot  | +0.100 | +0.094 | +0.027 | +0.032 | -0.060 | -0.049 |
| ff_cold | +0.134 | +0.169 | +0.040 | +0.041 | -0.108 | -0.096 |

The half share of the channel charge, taken for every switch, is the least certain input. The auto-zero switch's share at ff_cold is the largest single error.

## 6 Reaching 40 dB

40 dB needs out_per_vdd of at most 0.02 V/V, about a third of the present figure. A run of the tt step deck with half-size dummy switches added to a copy of the extracted slice (an NMOS and a PMOS on gn driven by phi1e_b and phi1e, and on gp by phi1_b and phi1, each with drain and source on the gate) printed -239.6 uV, -0.024 V/V or 38.4 dB, and moved the dark output from 655 to 584 mV, nearer vref. This copy has no layout and was run at tt only. Meeting the row would take dummies sized against the split of Section 4 and held at every corner, or an auto-zero switch whose channel charge does not follow vdd. Neither has been tried, and the slice design has not been changed.

## 7 Present Slice

Sections 2 to 6 were run on the slice of 13 inverter units. The slice now has 14 (README, Section 7.3), and Table 8 gives its figures. The step form is that of the sign-off run (`signoff run signoff/colamp_sky130.toml`), and the ripple form was run again at tt on the same slice (`signoff sim build/scratch/B/psrr.toml psrr_ripple --corner tt -j 1 --out build/scratch/lead/ripple14`, 15 minutes on one core shared with other runs). The two forms again agree within 0.22 dB.

| Corner | Form | dVout or ripple | out_per_vdd | psrr_db | Predicted |
|--------|------|-----------------|-------------|---------|-----------|
| tt | step | 670.9 uV | 0.0671 | 29.49 dB | 26.43 dB |
| tt | ripple | 687.8 uV | 0.0688 | 29.27 dB | |
| ss_hot | step | 674.1 uV | 0.0674 | 29.45 dB | 28.20 dB |
| ff_cold | step | 668.5 uV | 0.0669 | 29.52 dB | 24.76 dB |

