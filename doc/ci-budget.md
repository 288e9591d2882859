# CI Budget

CI must end within 60 minutes on a machine of 2 cores, and signoff spreads its runs over every core, so the budget is kept in CPU seconds: the user and system time of each run under `/usr/bin/time`, with one ngspice thread a run and never more runs than cores (architecture, Section 7). The figures below were measured on this project's machine (8 cores, Debian 13) on 2026-12-24. A run that shared its cores with more runs than the cores could hold read up to 16 times its user time in a trial of this issue, so every figure here comes from runs pinned by `taskset` to at least as many cores as they ran at once.

## 1 Benches in CPU Seconds

Table 1 gives each bench of the SKY130 sign-off in CPU seconds, summed over every run that its rows hold. The before column is `signoff sim signoff/colamp_sky130.toml BENCH -j 1` at commit 39e9775, five benches at a time on cores 3 to 7 (the step bench with `-j 5` on the same five cores, alone). The after column is the same command at commit 4a1583b (the code of commit 83f6436), four benches at a time on cores 0 to 5, the step and noise benches at `-j 2`. noise_sampled did not exist before; the four sampled cases then ran inside noise_method at tt alone.

| Bench | Runs | Before (CPU s) | After (CPU s) | Form after |
|-------|------|----------------|---------------|------------|
| step | 51 | 1346.2 | 555.4 | trim runs at reltol 1e-4 and 10 ns; measured run at 1e-5 and 5 ns |
| noise | 3 | 646.6 | 705.6 | steps at 0.90 of each source's variance, rms corrected for the share |
| noise_x, noise_az, noise_vbp, noise_inverter, noise_column | 5 | 451.9 | 538.8 | as noise |
| noise_rst | 2 | 171.1 | 189.4 | as noise |
| noise_method (held case, and before it the sampled cases) | 1 | 78.0 | 55.8 | held case at tt |
| noise_sampled | 3 | (in noise_method) | 305.0 | 1000 openings a switch in short periods, every corner |
| startup | 3 | 462.4 | 237.4 | trim runs at 1e-4 and 10 ns; measured run at 1e-5 and 5 ns |
| offset | 40 | 320.0 | 188.6 | 1e-5 and 5 ns |
| psrr | 3 | 114.2 | 125.0 | unchanged, 1e-6 and 2 ns |
| zdomain | 3 | 87.6 | 103.5 | unchanged |
| bright | 1 | 16.5 | 21.6 | unchanged, 1e-6 and 2 ns |
| spec in all | 118 | 3708.7 | 3026.1 | |

The faults check runs, for each entry, the runs of the row that it names in a patched copy, after the build the entry gives. Its cost is estimated from the same per-run figures, because `signoff run --only faults` runs the whole clean spec check first: at commit 39e9775 that run took 4111 CPU seconds for the clean check and the faults together.

| Fault | Runs | Before (CPU s) | After (CPU s) |
|-------|------|----------------|---------------|
| cf_doubled | build, 3 step runs | about 80 | about 33 |
| az_switch_dropped | build, 40 offset runs | about 320 | about 189 |
| inverter_l_halved | sizing (42.5 s), build, 3 step runs | about 120 | about 76 |
| inverter_l_halved_current | the same | about 120 | about 76 |
| noise_power_doubled | 1 held case | about 78 | about 56 |

## 2 Whole Runs

| Run | Commit | Cores | Wall time | CPU s |
|-----|--------|-------|-----------|-------|
| `signoff run signoff/colamp_sky130.toml`, spec and faults | a2740d5 | 6 (`taskset -c 0-5`) | 20 min 17 s | 5617 |
| the same | caaf651 (steps at 0.75) | 8 | 8 min 11 s | 2652 |
| `.ci/run` on a fresh clone with an empty HOME | d5da623 | 8 | 20 min 30 s | 5798 |
| the same | 83f6436 | 2 (`taskset -c 6,7`) | 32 min 0 s | 3566 |

In the 2-core run `make check` ended with exit 0 after 1919 s; signoff printed 1466 s for the SKY130 spec check and 229 s for its faults, and the unit tests (712 cases) took 60 s. Its 3566 CPU s cover both kits and every step of `make check`; they lie under the sum of Section 1 and its fault estimate, which were measured apart, and the two were not reconciled.

The SKY130 sign-off, spec and faults together, at commit 83f6436 takes about 3,460 CPU seconds (Section 1: 3,026 measured for the spec check and about 430 estimated for the faults), against the 2,000 of the architecture's Table 16. It stands in `signoff/pending` as bedcol:ci:slice_cpu_sky130 with the three attempts of Section 3.

## 3 Cheaper Forms and Tolerances by Record

### 3.1 Photocurrent trim

The step bench trimmed its photocurrent by a secant search on runs of the whole bench, 5 us each at reltol 1e-6 and a 2 ns step, two runs in every folder of the sign-off at commit 39e9775, before its 17 us measured run. The trim reads only the column line, which the pixel's follower drives and which keeps no charge, so its runs now use reltol 1e-4 and a 10 ns step. At tt, on the run deck of the sign-off before this issue with ngspice alone on one core, the whole run took 28.6 CPU s and its measured run alone 14.1 s, so the two trim runs about 14 s; in the cheap form the two trim runs took 5.1 s, the deck's parsing and operating point included. The trim still ends within 0.2 % of the 150 mV step by its own reading; the measured run at tt then read 150.013 mV, and the 2 % window that voids every figure is unchanged. The start-up bench trims in the same cheap form.

### 3.2 The measured runs

Table 4 gives the measured run of the step bench at tt in six forms (ngspice alone on one core, the photocurrent of the old trim, the run deck of the sign-off at commit 39e9775).

| reltol | Step at most | CPU s | Gain error end (%) | Settled (%) | Dark settling (ns) | Full settling (ns) |
|--------|--------------|-------|--------------------|-------------|--------------------|--------------------|
| 1e-6 | 2 ns | 14.1 | 1.20082 | 0.93485 | 324.404 | 363.507 |
| 1e-6 | 5 ns | 11.4 | 1.20019 | 0.93462 | 324.362 | 363.421 |
| 1e-6 | 10 ns | 10.1 | 1.19922 | 0.93425 | 324.269 | 363.166 |
| 1e-5 | 2 ns | 11.0 | 1.20019 | 0.93400 | 324.403 | 363.389 |
| 1e-5 | 5 ns | 7.7 | 1.20544 | 0.93448 | 324.380 | 363.255 |
| 1e-5 | 10 ns | 6.6 | 1.19843 | 0.93282 | 324.254 | 362.883 |
| 1e-4 | 2 ns | 9.9 | 1.12468 | 0.92806 | 324.035 | 363.235 |

The case that called for reltol 1e-6 was one of 20 mismatch samples with seed 404 at ff, 85 C, 1.32 V, which printed 5.87 % gain error at the default on an earlier slice. The same 20 samples of the present slice (`signoff sim signoff/colamp_sky130.toml step --corner ff_cold --at temp=85 --at vdd=1.32 --samples 20 --seed 404`, with the deck's reltol set in a copy of the project) gave:

| reltol, step at most | Largest gain error (%) | Largest gain error change from 1e-6 (points) | Largest settling change from 1e-6 (ns) |
|----------------------|------------------------|----------------------------------------------|----------------------------------------|
| 1e-6, 2 ns (old deck) | 2.340 | - | - |
| 1e-5, 2 ns | 2.354 | 0.045 | 0.15 |
| 1e-4, 2 ns | 2.426 | 0.30 | 1.1 |
| 1e-5, 5 ns, cheap trim (new deck, commit d889c8f) | 2.355 | 0.027 | 0.19 |

At 1e-4 the sample 4040006 read 1.73 % against 2.03 %, a jump of the kind the old case showed. At 1e-5 no sample moved by more than 0.05 points, a hundredth of the 5 % row, and the step, offset and start-up benches run at 1e-5 with a step of 5 ns at most. The step rows at the three corners and the kept crossing at tt, -40 C, 1.08 V moved as Table 6 gives (step folders of the runs of Section 1, before and at commit caaf651, whose step bench is that of the present commit). Every settling time moved by less than 0.5 ns. The gain error moved by at most 0.005 points but at ff_cold, where it fell by 0.012 points, within the 0.045 points that reltol 1e-5 moved the seed-404 samples.

| Case | Gain error before (%) | after (%) | Settling before (ns) | after (ns) | Supply current before (uA) | after (uA) |
|------|-----------------------|-----------|----------------------|------------|----------------------------|------------|
| tt | 1.2007 | 1.2049 | 363.504 | 363.314 | 2.6993 | 2.6994 |
| ss_hot | 1.2243 | 1.2241 | 385.831 | 385.655 | 2.7463 | 2.7463 |
| ff_cold | 1.2712 | 1.2589 | 334.128 | 333.962 | 2.6634 | 2.6635 |
| tt, -40 C, 1.08 V | 1.0554 | 1.0552 | 304.093 | 303.895 | 2.6558 | 2.6557 |

The offset bench's 40 samples at tt, against its runs at 1e-6 and 2 ns in Section 1's before column (`signoff sim signoff/colamp_sky130.toml offset -j 3` in copies of the project with the deck's reltol and step set):

| reltol, step at most | CPU s, 40 runs | sigma (mV) | Largest change of a sample (mV) | Samples without a figure |
|----------------------|----------------|------------|---------------------------------|--------------------------|
| 1e-6, 2 ns | 320.0 | 0.6507 | - | 0 |
| 1e-5, 2 ns | 194.5 | 0.6545 | 0.031 | 0 |
| 1e-5, 5 ns | 144.2 | 0.6546 | 0.026 | 0 |
| 1e-4, 2 ns | 152.7 | 0.7064 | 0.24 | 9 |
| 1e-3, 2 ns | 121.5 | 0.9164 | 1.71 | 1 |

At 1e-4 nine samples moved more than the bench's 50 uV over their last period and formed no figure. The start-up bench at tt counted the same last failing period for every line, out, gain and current (81 in all) at 1e-6 with 2 ns, as in Section 1's before column, and, on copies of its run deck with the cheap trim, at 1e-5 with 2, 5 and 10 ns, in 92.2, 71.0 and 63.7 CPU s against 154 s.

### 3.3 Forms tried and not kept

The PSRR bench at tt read 29.496 dB at 1e-6 and 2 ns, 29.631 dB at 1e-5 and 2 ns and 29.785 dB at 1e-5 and 5 ns (35.6, 27.9 and 18.8 CPU s). No recorded case bounds its change, and 0.3 dB is 3 % of the output's move, so it keeps 1e-6. The noise bench without sources at tt took 46.9 CPU s at reltol 1e-5, 58.5 s with the gear method, whose output scattered by 5.9 uV against 3.6 uV, and 39.0 s with trtol 20 at the same scatter. With trtol 20 the whole noise bench at tt took 160.9 CPU s against 175.1 s and read 363.5 against 362.1 uV, and the x switch's term read 98.2 against 96.7 uV at the same draws; trtol was not kept, because no recorded case bounds what it does to the sources' bands. The tmax of the noise bench made no difference to its cost (63.7, 61.8 and 62.0 CPU s for the x term at 10, 20 and 50 ns), because its time points are those of its phase edges and sources.

### 3.4 Three attempts at the 2,000 CPU seconds

1. The cheap trim and the reltol of Section 3.2 (commit d889c8f): the step bench from 1346 to about 555.4 CPU s, the offset bench from 320 to 188.6 and the start-up bench from 462 to 237.
2. Noise steps at 0.75 of each source's variance with the correction of Section 3.5 (commit caaf651): the whole SKY130 sign-off took 2652 CPU s, 491 s on 8 cores. The form was not kept (Section 3.5).
3. trtol 20 on the noise bench and reltol 1e-5 on the PSRR bench (Section 3.3): about 14 s a noise run and 16 s a PSRR run, not kept.

The rest lies in the noise benches: ten runs of 103 periods, about 45 CPU s each for the circuit alone at reltol 1e-5, and the sources' time points on top. The noise bench costs about 2.3 CPU s per CDS sample at tt (705.6 CPU s for three runs of 103 periods), which is the lever of Section 5. The steps at 0.90 (Section 3.5) undid most of what the noise benches had gained at 0.75, and the sampled case at every corner added 305 CPU s, so the spec check fell from 3,709 to 3,026 CPU s only.

### 3.5 Noise steps

Each source's samples are drawn so that the step passes at least a share KEEP of its variance through a pole at its band, and its rms is divided by the square root of the share that the step passes (Design Review of the Column Amplifier Plan, Section 6, finding D1). The sampled case of the method check runs at every corner with 1000 openings a switch (a standard error of 2.2 % in rms) and must read within 6 % of sqrt(kT/C). Table 9 gives it at three values of KEEP (`signoff sim signoff/colamp_sky130.toml noise_sampled --corner CORNER` in copies of the project with KEEP set).

| KEEP | Corner | x | az | vbp | rst |
|------|--------|---|----|-----|-----|
| 0.90 | ff_cold | 0.989 | 0.918 | 0.990 | 1.011 |
| 0.85 | tt (2000 openings) | 1.001 | 1.009 | 0.989 | 0.999 |
| 0.85 | ss_hot | 1.013 | 1.011 | 1.043 | 1.044 |
| 0.85 | ff_cold | 1.010 | 0.924 | 1.039 | 1.016 |
| 0.75 | tt | 1.011 | 0.997 | 1.009 | 0.974 |
| 0.75 | ss_hot | 0.985 | 0.989 | 1.015 | 0.994 |
| 0.75 | ff_cold | 1.025 | 0.943 | 0.995 | 0.995 |

The auto-zero switch reads low at ff_cold at every step, 0.918, 0.924 and 0.943, so the step is not its cause; it is a listed miss at 0.90 (colamp_sky130:spec:noise_method_az). The sampled case allowed 0.75, but the noise bench did not follow it: at 0.75 it read 418.1 uV at ss_hot and 363.7 uV at tt, against 350.6 and 379.2 uV at 0.90, and the x switch's term 74.7 against 96.8 uV at tt before the correction, about three standard errors of a 100-sample figure. The bench reads most sources through other bands than the pole their step was sized for (the inverter's sources through the transfer loop, whose held case read 1.113 at 0.75 against 0.989 at 0.90 uncorrected), which the sampled case does not test, so the steps stay at 0.90 and the correction raises them by 5 % at most. The held case runs at tt only, as before.

## 4 Faults

The faults check patches a copy of the project for each entry, rebuilds what the patch touches and runs the row that the entry names. cf_doubled and az_switch_dropped rebuild the slice, inverter_l_halved and inverter_l_halved_current size it again before the rebuild, and noise_power_doubled needs no build. slice_off_pitch has no patch yet.

## 5 Plan for SG13G2 and the Arrays

Table 11 gives the CPU seconds that the whole proof will need: both slices, both kits' arrays and their benches. The SKY130 lines are measured (Sections 1 and 2); the SG13G2 slice is taken at the SKY130 figure; the array lines are the figures of the Design Review of the Column Amplifier Plan, Section 5, finding V8 (array_step 968 s for three patterns, about 1,150 s with the all-dark repeat of finding D5, array_offset about 700 s), with the start-up bench at its SKY130 figure.

| Part | CPU s | From |
|------|-------|------|
| install, unit tests, build, table check, charts, compare | about 300 | architecture, Table 16 |
| SKY130 slice benches and faults | about 3,460 | Sections 1 and 2 |
| SG13G2 slice benches and faults | about 3,460 | taken at the SKY130 figure; not built |
| array_step, three patterns and the all-dark repeat, both kits | about 2,300 | finding V8 and D5, 1,150 a kit |
| array_offset, 5 samples, both kits | about 1,400 | finding V8, 700 a kit |
| start-up bench on col_bias with the largest array's loads | inside the slice lines | the slice's start-up bench becomes it |
| total before array_noise | about 10,900 | |
| array_noise, 16 columns, 167 samples each, three corners, both kits | 30,400 to 49,700 | 16,032 sample-columns at 1.9 to 3.1 CPU s |
| total | 41,300 to 60,600 | |

array_noise reads the noise of every column from its own CDS samples. Its count per column is set from both error rates of `python -m bedcol.samples` (bedcol/samples.py), for the slice's largest measured noise, 379.2 uV at tt (`signoff sim signoff/colamp_sky130.toml noise` at commit 4a1583b, Section 1), against the 500 uV of the row:

| Samples a column | A column at 379.2 uV prints over 500 uV | A column at 550 uV prints under 500 uV |
|------------------|-----------------------------------------|----------------------------------------|
| 50 | 0.10 % | 19.9 % |
| 100 | 0.0007 % | 10.5 % |
| 167 | 1e-6 % | 4.99 % |
| 200 | below 1e-7 % | 3.52 % |
| 300 | below 1e-7 % | 1.28 % |

The second rate sets the count, because the slice lies 24 % under its limit: 167 samples a column hold both rates at 5 % (`sample_count(379.2, 500, 0.05)`), 105 at 10 % and 256 at 2 %. array_noise is therefore set at 167 samples a column, written beside its row when the bench is built. The cost per sample and column is that of finding V8, 1.7 to 2.8 CPU s on the hand-built 16-column array, times 1.09, the rise of the slice's noise bench from before to after this issue (646.6 to 705.6 CPU s), so 1.9 to 3.1 s. One corner of one kit is 167 x 16 samples, 5,100 to 8,300 CPU s, so each corner splits into at least 6 to 10 parallel runs of at most 15 minutes.

The total before array_noise, about 10,900 CPU s, passes the 7,200 that an hour on 2 cores allows, which stands in `signoff/pending` as bedcol:ci:two_core_hour. With array_noise the total, 41,300 to 60,600 CPU s, passes the 13,000 that two hours on 2 cores allow. Closing 13,000 leaves about 2,100 CPU s for 16,032 sample-columns of both kits, a noise cost of about 0.13 CPU s per sample and column, 15 to 24 times cheaper than now; at the present cost 13,000 holds 7 to 11 samples a column after the rest, where at 10 samples a column 10 % over the limit prints under it 41 % of the time.

## 6 Table Build

`bedcol tables` is not part of CI, because the tables are committed. Pinned to 2 cores with two workers (`taskset -c 0,1 bedcol tables KIT -j 2`), the SKY130 build of 24 sweeps, their off-state sweeps, the mismatch table and the charts took 153 s, and the SG13G2 build of 9 sweeps took 27 s, when .noise ran at two frequencies a point. Since eps is read in the noise band, .noise runs at 15 frequencies a point, and `bedcol tables sg13g2 -j 3` took 73 s and 160 CPU seconds on the 8-core machine at commit 18d50ff. The SKY130 build of that commit was not timed. The check of the tables against fresh runs (`make tables-check`) is part of CI.

## 7 Studies Outside CI

`make crossings JOBS=8` took 2 min 49 s on 8 cores for its 28 cases of the step bench, one run each, with the sizing of both configurations before them, before the step bench's cheaper form. It is not part of CI. The noise, offset and PSRR benches are not part of it yet.
