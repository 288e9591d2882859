# CI Budget

CI must end within 60 minutes on a machine with 2 cores. The figures below were measured on this project's machine (8 cores, Debian 13) with every step pinned to 2 cores by `taskset`, in a fresh clone with an empty HOME, on 2026-12-24. They cover the sizing of both kits, the table check and charts, the SKY130 slice with its step, noise, offset, PSRR and z-domain benches, the noise method check, the runs of each noise term, the kept crossing rows, the mismatch rows, the faults, and the SG13G2 configuration, which has no slice yet.

## 1 CI Steps

Table 1 gives the wall time of the steps that were timed. The whole run is `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a fresh clone of commit c8c3f9f. The test and sign-off times are those that pytest and signoff printed in that run. The environment, the sizing of both configurations, the build, the table check and the charts were not timed apart; of these the sizing is the longest, about 70 s for SKY130, single-threaded.

| Step | Command | Wall time |
|------|---------|-----------|
| Unit tests (527 cases) | `make test` | 33 s |
| Spec check of the SKY130 sign-off, 108 bench runs | `make signoff` | 1651 s |
| Faults check of the SKY130 sign-off, 5 entries | `make signoff` | 302 s |
| Environment, sizing, build, table check, charts, the other checks and `bedcol compare` | rest of `make check` | about 130 s |
| Whole run, system packages included | `.ci/run` | 2119 s |

The budget of the architecture (Section 7) allows 5 minutes for installation and tests, 5 for the build and 45 for sign-off, so the present run uses about 59 % of the hour. Since the last recorded run (986 s) the step bench runs at reltol 1e-6, which doubled its runs, and the noise benches added about 1300 s of run time on one core.

## 2 Bench Runs

Table 2 gives the bench runs of the spec check in the same CI run, with the time of each run from its folder's first and last file, on one core each, two at a time.

| Bench | Runs | Total | Longest |
|-------|------|-------|---------|
| step: tt, ss_hot, ff_cold, 8 kept crossings, 20 mismatch samples at tt and 20 at ff_cold, 85 C, 1.32 V | 51 | 1384 s | 33 s |
| noise, at the three corners | 3 | 631 s | 213 s |
| noise terms at tt (x, az, vbp, rst, inverter, column) and rst at ss_hot | 7 | 604 s | 149 s |
| noise_method at tt | 1 | 80 s | 80 s |
| offset, 40 mismatch samples at tt | 40 | 276 s | 8 s |
| psrr, step form, at the three corners | 3 | 109 s | 41 s |
| zdomain, at the three corners | 3 | 95 s | 33 s |
| bright, 124 nA and 1.12 uA at tt in one deck | 1 | 16 s | 16 s |
| startup, at the three corners | 3 | 593 s | 208 s |

The bright bench was added after that CI run. Its line comes from the same kind of folder times in `taskset -c 4,5 signoff run signoff/colamp_sky130.toml --only spec -j 2` at commit f968221, on a machine shared with other runs, where the spec check took 1896 s. ngspice alone took 13.8 to 17.1 CPU s (user time of `ngspice -b` on the bench's run deck) in five runs on one core.

The 1 kHz ripple form of the PSRR bench, which took 934 s on one core, is not part of CI (`doc/psrr.md`).

The startup line is not from that CI run. It gives the CPU time (user and system) of `signoff sim signoff/colamp_sky130.toml startup --corner CORNER` under `/usr/bin/time`, pinned to 2 cores, at commit 05e3384: 193 s at tt, 191 s at ss_hot and 208 s at ff_cold. The budget of the architecture (Section 7) allows this bench 300 s a kit, so it runs at about twice its budget. The run is 128 periods long because vcp on the bench bias edge stays more than 1 mV from its level until period 96 at ss_hot (README, Section 8.4), and it can be shortened once the arrays' bias edge brings the lines up within 10 periods.

With the bench in, `taskset -c 6,7 signoff run signoff/colamp_sky130.toml --only spec -j 2` at commit 05e3384 printed 2274 s for the spec check (4474 CPU seconds under `/usr/bin/time`), against the 1651 s of Table 1. Other runs shared the machine at the time, so the two figures do not compare closely.

The whole SKY130 sign-off with both new benches and the faults of Section 3, `signoff run signoff/colamp_sky130.toml` at commit a2740d5 pinned to 6 cores (`taskset -c 0-5`), took 20 min 17 s and 5617 CPU seconds (5454 s user and 163 s system under `/usr/bin/time`). Its spec check took 824 s and its faults check 391 s. On 2 cores that is about 47 minutes of sign-off before the rest of `make check`, which was not measured on 2 cores for this change. The whole `.ci/run` on a fresh clone of commit d5da623 with an empty HOME, on all 8 cores, took 20 min 30 s and 5798 CPU seconds (5619 s user and 179 s system under `/usr/bin/time`), with `make check` ending after 1230 s.

## 3 Faults

The faults check patches a copy of the project for each entry, rebuilds what the patch touches and runs the row that the entry names. cf_doubled and az_switch_dropped rebuild the slice, inverter_l_halved and inverter_l_halved_current size it again (about 100 s on one core) before the rebuild, and noise_power_doubled needs no build. slice_off_pitch has no patch yet. The check took 302 s in the CI run of Table 1, with five entries, and 391 s in the run above, with six.

## 4 Table Build

`bedcol tables` is not part of CI, because the tables are committed. Pinned to 2 cores with two workers (`taskset -c 0,1 bedcol tables KIT -j 2`), the SKY130 build of 24 sweeps, their off-state sweeps, the mismatch table and the charts took 153 s, and the SG13G2 build of 9 sweeps took 27 s, when .noise ran at two frequencies a point. Since eps is read in the noise band, .noise runs at 15 frequencies a point, and `bedcol tables sg13g2 -j 3` took 73 s and 160 CPU seconds on the 8-core machine at commit 18d50ff. The SKY130 build of that commit was not timed. The check of the tables against fresh runs (`make tables-check`) is part of CI.

## 5 Studies Outside CI

`make crossings JOBS=8` took 2 min 49 s on 8 cores for its 28 cases of the step bench, one run each, with the sizing of both configurations before them. It is not part of CI. The noise, offset and PSRR benches are not part of it yet.
