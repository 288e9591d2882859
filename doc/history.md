<!-- ==================================================================
     history.md  Figures of the earlier SKY130 slices
     ================================================================== -->

# SKY130 Slice History

The SKY130 slice went through a first cut, a mend of its auto-zero when cold and at low supply, and a sizing from the project's own gm/ID tables. This document keeps the figures of those steps, each with the commit or run that made it. The README gives the figures of the present slice, and `doc/design_review.rst` ties each finding to its test or run.

## 1 Bench Change on the First Slice

Table 1 gives the step rows of the first slice before and after the change of README Section 5.3, which reads the settled gain error and the sink's current and puts the linear capacitor on the photodiode node (signoff run of the extracted slice at commit 638c4e9 and at commit 4c76bec). The pixel still had its NMOS reset in both runs. The settled gain error stood above the end-of-phi2 value at every corner, and settle_full_ns at ss_hot rose from 443.7 to 466.8 ns once the junction's leakage no longer cancelled part of the settling tail.

| Row | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|-----|-----------|----------|---------------|--------------|----------------|---------------|
| gain_error (%) | 0.311 | 0.930 | 0.243 | 1.053 | 0.520 | 0.922 |
| settling (ns) | 432.3 | 434.3 | 443.7 | 466.8 | 389.4 | 391.6 |
| supply_current (uA) | 2.464 | 2.464 | 2.450 | 2.450 | 2.455 | 2.454 |

## 2 Auto-zero When Cold

The figures below are those of the first-cut slice, up to commit 48245db, before the sizing replaced its sizes.

The first pixel used an NMOS reset from a 1.0 V drain. It stopped working at the crossings. At ss, -20 C and 1.08 V its full-scale column fell to 0.072 V, with the sink in triode, and at ss, -40 C with the pixel supply at 1.62 V the reset did not recharge the photodiode, so the column made a CDS step of 71.6 mV in place of 150 mV (`make crossings` at commit ca3eb21). With the PMOS reset the lowest column level leaves the sink 302.9 mV above its saturation voltage at that case (`make crossings` at commit 8b649b7).

The six cases of the review were reproduced on the first slice at commit 638c4e9 (extracted, `signoff sim`) before any change. Table 2 lists them.

| Case | Reproduced | After the mend |
|------|------------|----------------|
| ss, -40 C, 1.08 V, passives high: gain error | 8.80 % | 0.54 % |
| ss, -20 C, 1.08 V, passives high: gain error | 17.11 % | 0.45 % |
| ss, 0 C, 1.08 V, passives high: gain error | 18.20 % | 0.41 % |
| ss, -20 C, 1.08 V, passives low: gain error | 24.49 % | 0.47 % |
| tt, -40 C, 1.08 V: gain error | 14.43 % | 0.31 % |
| ff, 85 C, 1.08 V, passives low: settle_dark_ns | 507.5 ns | 352.6 ns |

The figures after the mend are the crossing study's (`make crossings` at commit 8b649b7), whose gain error is the greater of the end-of-phi2 and the settled value.


When cold at 1.08 V the auto-zero had not finished at the end of phi1. The column falls at the start of a full-scale phi1, x dips through Cs, and the gates follow it. The NMOS auto-zero switch between gn and out, at about 0.55 V, was nearly off, so out was left far from gn and clipped toward the top rail, and the 1 um PMOS switch from x to vref at 0.60 V was slow to pull x back. Table 3 gives the node levels at the end of phi1e in the full-scale period at two of the worst crossings, before (`make crossings` at commit ca3eb21) and after the mend (`make crossings` at commit 8b649b7).

| Node | ss, -20 C, 1.08 V, passives low, before | after | ss, -40 C, 1.08 V, passives high, before | after |
|------|------|------|------|------|
| x (vref 0.60 V) | 0.596 V | 0.598 V | 0.575 V | 0.589 V |
| gn | 0.559 V | 0.541 V | 0.547 V | 0.556 V |
| gp | 0.351 V | 0.408 V | 0.315 V | 0.370 V |
| out | 0.682 V | 0.539 V | 0.993 V | 0.551 V |

After the mend out lies within 6 mV of gn at every case of the study, so the auto-zero loop has closed by the end of phi1e. The changes are these:

- The auto-zero switch is a transmission gate of two 2 um fingers of each type (sw_az_n on phi1e, sw_az_p on phi1e_b). At the gn level of 0.43 to 0.56 V an lvt NMOS alone is nearly off when cold and slow, and it left out 123 mV from gn at ss, -20 C (Table 3); the PMOS half conducts there.
- The x switch is two 1 um PMOS fingers in place of one.
- The inverter NMOS is 4/1 um in place of 4/2 um, which halves its gate capacitance, and the inverter PMOS is 12 fingers of 0.84/2 um in place of 0.42/2 um, which moves it from strong toward weak inversion and raises its gm at the same current. Both speed the transfer at fast, hot, low supply, where the dark period travels farthest. The inverter PMOS keeps L at 2 um because at 1 um its mismatch spread the supply current too far (Section 3).
- vref stays at 0.60 V. A higher vref would strengthen the PMOS x switch but lengthen the dark transfer from the auto-zero level, which is the slowest one at ff, 85 C, 1.08 V.

## 3 Mismatch of the Mended Slice

The rows settling_mismatch and supply_current_mismatch were added on the mended first-cut slice. With single reference units in the bench mirror and a 0.42/1 um inverter PMOS, in a state that was never committed, the supply current of 30 samples with seed 101 spread from 2.08 to 3.03 uA (`signoff sim signoff/colamp_sky130.toml step --corner tt --samples 30 --seed 101`), because the inverter PMOS works in weak inversion, where its current follows its threshold closely. The reference pairs of README Table 2 and the 0.84/2 um PMOS narrowed the spread. On the mended slice the same command gave 2.22 to 2.71 uA and at most 433.4 ns, and seed 202 gave 2.30 to 2.64 uA and at most 407.5 ns. The case that the review found with a seed the project never used (516.6 ns and 2.974 uA in 30 samples) stood in `signoff/pending` until a review with a new seed found no sample over a limit. On the sized slice of Section 4, 30 samples with seed 303, which the project had not used, settled in at most 412.3 ns and drew at most 2.763 uA (`signoff sim signoff/colamp_sky130.toml step --corner tt --samples 30 --seed 303`), so the row is out.

## 4 Sizing of the Slice

Table 5 of the README gives the sized slice. The sizing's own choice of current is 13 inverter units and 8 sink units, which it predicts to meet every limit and to miss only the settling margins at ff, 85 C. Over signoff's 20 mismatch samples at ff, 85 C, 1.32 V that slice settled in up to 532.4 ns, past the row's 500 ns (`signoff sim` of the step bench at that case, 20 samples). The sizing spreads the settling time over mismatch by the mirrors' current alone, while in the dark period the output also travels further from an auto-zero level that mismatch lowers (0.399 V in the slowest sample against 0.416 V in the fastest, in the sign-off run of the 13-unit slice at the default reltol). `configs/sky130.toml` therefore holds the inverter at 14 units (`inverter_units` of `[slice]`), and the sizing sizes everything else around it. The 14-unit slice meets those rows, with 0.8 ns to spare in settling in the sign-off run of commit 7e0a731, and it misses the supply current margins of the sizing (`signoff/pending`, bedcol:sizing:sky130). A reference of 0.55 V met the settling row with 13 units as well at the default reltol (492.4 ns), but the PMOS rst switch to vref then fails its settling criterion at ss, -40 C (finding M2), so vref stays at 0.60 V. The step bench now runs at reltol 1e-6. At the default, the floating gates kept the Newton error of the switch edges as charge, and one of the 20 samples at ff, 85 C, 1.32 V printed 7.03 % gain error at the end of phi2 on the 13-unit slice, where the same 20 samples at 1e-6 printed at most 2.85 %.

The first sized slices failed cases that the equations did not yet hold, and each led to a term of the sizing (`doc/design_review.rst`, Section 5). Two were found between the corners at ff, 85 C, 1.32 V.

On the first sized slice (12 inverter units, 9 sink units, the bias switch at 0.35 um) the dark period settled in 648.7 ns there with passives low and 507.0 ns with passives high (`make crossings` before commit 797578f). The PMOS half of the bias switch, lvt at 0.35 um, has its gate only about 0.3 V past its source when open. It leaked about 10 pA a finger from gp toward vbp, and the output drifted 0.55 mV/us over the 5 us hold that gives the settled value. The off-state tables, the hold drift in the settling prediction, its criterion and lengths up to 1 um for the hold switches moved the bias switch to 1/0.5 um. The case then settled in 465.2 ns, with the output drifting 0.10 mV/us over the dark hold (`make signoff` at commit 797578f). The sizing predicts 0.057 mV/us there, about half. It reads the off-state table at a fixed 15 mV across the bias switch, where the run held 17.7 mV, and the rest of the gap is not explained yet. The leak of one device at that bias agrees with a fresh ngspice operating point within 3 % (`tests/test_sizing.py`).

Mismatch at the same case once failed with a seed that CI does not use. With seed 404, one of 20 samples of the 13-unit slice settled in 505.0 ns and one printed 6.22 % gain error (`signoff sim signoff/colamp_sky130.toml step --corner ff_cold --at temp=85 --at vdd=1.32 --samples 20 --seed 404`). The gain error was the Newton error that the floating gates keep at the default reltol: on the present slice the same seed printed 5.87 % in one sample at the default and 1.90 % at 1e-6, and with the bench at 1e-6 its 20 samples met every row, with 491.0 ns, 2.929 uA and 2.340 % at most. A change of the bench's device order, when its bias edge moved into an include, changed which values signoff's 20 fixed seeds draw, and with those draws the 13-unit slice settled in up to 532.4 ns, which led to the 14 units of Section 4.

The supply current of the clock edges was 0.12 uA over the sizing's estimate at ff, 85 C, 1.32 V, from crowbar current in the bench's phase buffers. The allowance per phase line is therefore 16 fF, read from that run, and with it the supply current predictions lie within 3 % of the measured ones.

The nominal cases at 1.08 and 1.32 V are kept as the rows gain_error_ff_hot, settling_ff_hot and supply_current_ff_hot, and the README, Section 6, gives the crossing study of the present slice.

## 5 Offset and Faults on the Slice of 13 Units

On the slice of 13 units, runs with each device group's threshold moved by 5 mV put parts of the offset's spread in the inverter NMOS threshold, the bench bias edge and the phase buffers, besides the switches' channel charge that the sizing holds.

The figures of cf_doubled and inverter_l_halved come from `signoff sim` of the step bench in patched copies of the slice of 13 inverter units, and that of az_switch_dropped from the offset bench in a patched copy, two samples with the steady-output rule and 40 before it, when the drifting output still gave a sigma of 0.478 mV. On the present slice signoff's faults check caught cf_doubled, az_switch_dropped and noise_power_doubled and found no gain_error item that inverter_l_halved turned from pass to fail (`make check`, CI run of commit c8c3f9f).
