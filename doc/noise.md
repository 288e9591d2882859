# Noise Bench of the SKY130 Slice

The noise bench measures vn_in_uv of Table 6 on the extracted slice. A dark, noiseless 3T pixel drives the column, the phases and loads are those of the step bench, and the output is read at 989 ns, the end of phi2, in 100 periods after 3 periods that let the bias lines settle. vn_in_uv is the standard deviation of the 100 output samples divided by the nominal gain of 2. Every noisy device of the slice and of the bench's bias edge carries a transient noise source, and nothing else in the bench is noisy. The bench is the command `python -m bedcol.noise bench`, which signoff runs once at each corner on the extracted netlist.

## 1 Sources

Each run first sizes its sources on the held circuit at its own corner. The held circuit is the slice with the bench's bias edge and a pixel held in reset, with every phase held at a level. Its operating point is taken with the phases of auto-zero (phi1) and then with those of the transfer phase (phi2), and in phi2 the floating nets x, gn and gp are held at their auto-zero levels through 1e9 H inductors, which hold the operating point and leave the loop free above a few hertz. A 1 Tohm resistor was tried first, and the off switches' leakage moved the gates far enough that the open loop's gain put the output on a rail. Table 1 lists the sources.

| Term | Devices | Form | Density | Band | Sampled at |
|------|---------|------|---------|------|------------|
| x_switch | sw_x | voltage in series with every finger, on the vref side | 4kT over the summed gds in phi1 | gds over the capacitance of x | 470 ns |
| az_switch | sw_az_n, sw_az_p | as above, on the out side | 4kT over the summed gds in phi1 | gds over the capacitance of gn | 465 ns |
| vbp_switch | sw_bp_n, sw_bp_p | as above, on the vbp side | 4kT over the summed gds in phi1 | gds over the capacitance of gp | 470 ns |
| rst_switch | sw_rst | as above, on the vref side | 4kT over the summed gds in phi1 | gds over the capacitance of fo | 470 ns |
| phi2_switch | sw_f2_n, sw_f2_p | as above, on the out side | 4kT over the summed gds in phi2 | that of inv_n, the transfer loop's | 990 ns |
| inverter | inv_n, inv_p, cas_n, cas_p | current across drain and source, one per role | thermal part of .noise in phi2 over the squared transimpedance, 100 kHz to 10 MHz | gm over the capacitance of out | 465 and 990 ns |
| column_source | src_col | current across drain and source | as above | gm over the capacitance of col | 470 and 990 ns |
| bias | the bias edge's strings, one source per line | current from the line to vss | as above, 1 kHz to 300 kHz | gm over the line's decoupling | every step |

The thermal part is the total .noise contribution of a device less its 1/f part. Flicker noise is not modelled, because the sources are white. The sizing's prediction leaves it out too.

## 2 Steps, Windows and Seeds

Each source is a PWL waveform of Gaussian samples, linearly interpolated between its time steps as ngspice's trnoise interpolates its own. bedcol.noise writes the samples from numpy with a generator seeded by the run's seed (SIGNOFF_SEED) and the source's name, so that a run repeats exactly. signoff's seed moves only with the mismatch samples, so BEDCOL_NOISE_SEED, where it is set to a whole number, joins the seed for a new draw outside CI; CI leaves it unset and keeps its draws, and a garbled value stops the bench. ngspice 45's trnoise does not repeat under `.option seed`, setseed or a seed in .spiceinit, which was seen in three runs of the same deck, and signoff's own help says the same.

A linearly interpolated source of step h has a density that falls as sinc(f h)^4. The step of each source is the coarsest that passes 90 % of its variance through a single pole at its band (Table 1), and the steps of one run are then rounded down to the finest step times a power of two, so that every grid is a subset of the finer ones and the simulator breaks at no more time points than the finest grid of each moment needs. The rms of each source's samples is then divided by the square root of the share that its step passes through that pole, so that the pole sees the whole density (Design Review of the Column Amplifier Plan, Section 6, finding D1). Uncorrected, the steps read the noise a few per cent low. Coarser steps, at 0.75 of the variance, passed the sampled case of Section 3 but moved the bench's figures by more than its draws explain (`doc/ci-budget.md`, Section 3.5), so the steps stay at 0.90.

A source acts only in windows that end where its noise is kept, two steps past the phase edge, each 10 time constants of its band long. Where the tail of one window reaches the next, the two are one window, so that the source's times always increase; with coarse steps the column source's tail past phi2 reached the next period's window and stopped ngspice. The bias sources, whose lines remember the noise for microseconds, act all the time, and so does a source whose window would fill its phase. Outside its windows a source is zero, and it starts and ends each window at zero.

The floating gates and x keep the Newton error of every time step as charge. With the simulator's default reltol, a run without sources jumped between two output levels 0.55 mV apart from period to period, 134 uV rms at the input, so the bench runs at reltol 1e-5, where the same run scattered by 1.3 uV (tmax 10 ns) and 5.6 uV (tmax 2 ns). The runs of this paragraph were made at tt, on the slice of 13 inverter units as signoff's `--only pex` extracted it, by scripts in run folders under build/scratch that are not kept.

## 3 Method Check

Two commands run the static cases of the architecture's Section 6.3 with the sources that the bench sizes at the same corner. `python -m bedcol.noise_method sampled` (bench noise_sampled) runs at every corner. In it the fingers of one switch, as extracted, sit at the operating point of its driven side with the switch's series source as the bench has it, onto a linear capacitor of the value that the band was computed from, and open 1000 times. Each opening has a period of its own as short as the case allows: the switch conducts for 10 time constants of its band, then for the source's window of the bench's length, and stays open for the read 10 ns after the opening and as long again. The standard deviation of the 1000 values, with a standard error of 2.2 %, is held within 6 % of sqrt(kT/C). The phi2 switch is left out, because its step follows the transfer loop's band and not that of fo. `python -m bedcol.noise_method held` (bench noise_method) runs the held case at tt: the held transfer phase runs for 40 us with the four inverter sources on all the time, and the standard deviation of out after the first 2 us is held within 15 % of the integrated thermal .noise of the same four devices above 1/(38 us). Table 2 gives the figures of `signoff sim signoff/colamp_sky130.toml noise_sampled noise_method` at commit 4a1583b.

| Case | tt | ss_hot | ff_cold |
|------|----|--------|---------|
| x switch | 0.969 | 1.020 | 0.989 |
| az switch | 1.000 | 1.033 | 0.918 |
| vbp switch | 1.011 | 1.008 | 0.990 |
| rst switch | 1.012 | 1.015 | 1.011 |
| held inverter | 1.031 | | |

The auto-zero switch reads low at ff_cold at every step that was tried, which stands as a listed miss (colamp_sky130:spec:noise_method_az in `signoff/pending`). The sampled case before the correction read 0.89 to 0.97 at tt with 400 openings. The unit tests in tests/test_noise_method.py plant a factor of 2 in power in both cases, which must fail, and solve the sampled case a second time in numpy, exactly for the source's piecewise-linear samples through an RC, where the corrected source reads within 3 % of 1.00 and a planted uncorrected step at 0.75 of the variance reads 0.87 and fails. The fault noise_power_doubled of `signoff/colamp_sky130.toml` plants the factor of 2 in the bench's own sources, which the held case catches.

## 4 Results

Table 3 gives vn_in_uv at each locked corner against the sizing's prediction, with each source's rms corrected for its step (`signoff sim signoff/colamp_sky130.toml noise` at commit 4a1583b), beside the uncorrected figures of the sign-off at commit a2740d5. Every corner meets the 500 uV of the noise row. Table 4 below and the paragraphs after it are those of commit a2740d5; README Section 7.5 gives the term ratios after the correction.

| Corner | vn_in_uv before (uV) | vn_in_uv (uV) | Predicted (uV) | Predicted over measured |
|--------|----------------------|---------------|----------------|-------------------------|
| tt | 362.1 | 379.2 | 383.6 | 1.01 |
| ss_hot | 336.9 | 350.6 | 399.3 | 1.14 |
| ff_cold | 300.1 | 313.3 | 354.9 | 1.13 |

At tt the bench also runs once for each term that the sizing predicts, with only that term's sources on, and each result must lie between 0.7 and 1.4 of its predicted term (second review, S2). A term that reads under 1 uV gives no ratio, and its row fails. Table 4 gives these runs from the same sign-off run.

| Term | Measured (uV) | Predicted (uV) | Ratio |
|------|---------------|----------------|-------|
| x_switch | 96.8 | 99.5 | 0.97 |
| az_switch | 200.9 | 219.2 | 0.92 |
| vbp_switch | 152.7 | 137.0 | 1.11 |
| rst_switch | 75.4 | 97.6 | 0.77 |
| inverter | 200.4 | 218.6 | 0.92 |
| column_source | 93.6 | 114.3 | 0.82 |

The first runs of these terms, on the slice of 13 inverter units that came before the present one, held them against the sizing as it then stood, which put the x switch at 217.3 uV and the inverter at 102.1 uV, and the bench read 0.40 and 1.81 of them (`signoff sim signoff/colamp_sky130.toml noise_x noise_az noise_vbp noise_rst noise_inverter noise_column --corner tt -j 4`). Two terms were missing from the sizing, and it now models both. The auto-zero switch opens 5 ns before the x switch, and gn keeps x's level through Ccn from that moment, so only the change of x's noise over those 5 ns reaches the output, in the gm share of the NMOS. A run with a constant 1 mV in the x switch's source moved the output by 0.05 mV, which shows the cancellation. In auto-zero the inverter's own noise is sampled onto gn through the loop that the NMOS closes over gn and out, about 190 uV at the input at tt, which the sizing's transfer-phase term did not hold. The auto-zero switch's noise divides between gn and out in the same way, so its term now carries the share of out's capacitance. The sizing's terms are checked against a hand calculation in `tests/test_noise.py`.

The rst term at ss_hot reads 0.69 of the sizing's kT/Cf (68.2 against 99.3 uV in the same sign-off run), and in a probe on the slice of 13 units it read 0.61. The rst switch opens with the x switch, which the sizing leaves out. This case is the row noise_term_rst_ss_hot, a listed miss in `signoff/pending`.

In a probe on the slice of 13 units the terms run alone added up, as a sum of squares, to 333.6 uV at tt against 300.7 uV with every source on. Each source draws the same samples in both, so the difference is the sample correlation of the terms over 100 periods together with each run's own scatter of about 7 % in rms.

## 5 Between the Corners

Probes between the locked corners on the present slice met the row (`signoff sim signoff/colamp_sky130_crossings.toml noise` with the corner and `--at` settings of Table 5, the corners being those of the crossing study). The noise bench is not part of `make crossings` yet.

| Case | Corner and settings | vn_in_uv (uV) |
|------|---------------------|---------------|
| ff, 85 C, 1.08 V, passives high | `--corner ff_high --at temp=85 --at vdd=1.08` | 331.3 |
| ss, 85 C, 1.08 V, passives low | `--corner ss_low --at temp=85 --at vdd=1.08` | 402.6 |
| fs, 27 C, 1.2 V, passives high | `--corner fs_high` | 363.2 |
| sf, 27 C, 1.2 V, passives low | `--corner sf_low` | 381.6 |

The first run at sf stopped without a figure. The x switch's pole there asked for a window of 704 ns ending at 470 ns, which reaches back past the start of the period, and the window check refused it. A source whose window would reach past the start of its period now acts all the time, and `tests/test_noise.py` keeps that case.

The first runs of the bench at ss_hot and ff_cold, on the slice of 13 units, read 403.6 and 326.8 uV at a 1.2 V supply, because the deck's own `.param vdd` came after the corner's header and overrode it. bedcol.noise now writes every parameter that signoff sets into the deck's `.param` lines (`tests/test_noise.py`).

## 6 Cost

One run of the noise bench took about 220 s on one core, the held circuit's operating points and .noise about 15 s of it and the transient the rest. A run with no source took 47 s, so the sources' time points cost about three quarters of the run. A run with one term on took 83 to 129 s, and the method check 85 s.
