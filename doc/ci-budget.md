# CI Budget

CI must end within 60 minutes on a machine with 2 cores. The figures below were measured on this project's machine (8 cores, Debian 13) with every step pinned to 2 cores by `taskset`, in fresh clones with an empty HOME, on 2026-12-23. They cover the sizing of both kits, the table check and charts, the SKY130 slice with its step bench, its kept crossing rows and its mismatch rows at tt and at ff, 85 C, 1.32 V, and the SG13G2 configuration, which has no slice yet.

## 1 CI Steps

Table 1 gives the wall time of the steps that were timed. The whole run is `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a fresh clone of commit 76725f6. The test and sign-off times are those that pytest and signoff printed in that run. The environment, the sizing of both configurations, the build, the table check and the charts were not timed apart. Of these the sizing is the longest, about 2 minutes for SKY130 and 30 s for SG13G2, single-threaded (`bedcol size`, run alone on this machine).

| Step | Command | Wall time |
|------|---------|-----------|
| Unit tests (273 cases) | `make test` | 48 s |
| Spec check of the SKY130 sign-off, 51 step bench runs | `make signoff` | 637 s |
| Environment, sizing, build, table check, charts, the other checks and `bedcol compare` | rest of `make check` | about 300 s |
| Whole run, system packages included | `.ci/run` | 986 s |

The budget of the architecture (Section 7) allows 5 minutes for installation and tests, 5 for the build and 45 for sign-off, so the present run uses about 27 % of the hour.

## 2 Sign-off Checks

Table 2 gives the time of each check in the SKY130 run of the same CI run, as signoff printed it. The SG13G2 run took under 5 s, because every check stops on a missing file.

| Check | Items | Wall time |
|-------|-------|-----------|
| drc (KLayout deck and Magic full rules) on col_slice | 1 built, 3 arrays missing | 7 s |
| lvs on col_slice | 1 built, 3 arrays missing | 1 s |
| pex on col_slice | 1 built, 3 arrays missing | 1 s |
| spec, 51 runs of the step bench on the extracted slice | see Table 3 | 637 s |
| faults | 4 entries, no patch yet | 4 s |

## 3 Bench Runs

Table 3 lists the step bench runs of the spec check. Each run holds a photocurrent trim of two or three 5 us transients, a final 17 us transient and a 1 kHz small-signal point, and took 8 to 11 s single-threaded when the runs were last timed one by one, on the first-cut slice.

| Runs | Count |
|------|-------|
| tt, ss_hot, ff_cold | 3 |
| kept crossings: ss_hot at -40, -20 and 0 C, tt at -40 C and 1.08 V, ff_cold at 85 C and 1.08 and 1.32 V | 6 |
| kept crossings: ss_hot at 85 and -40 C with the pixel supply at 1.62 V | 2 |
| mismatch samples at tt | 20 |
| mismatch samples at ff_cold, 85 C, 1.32 V | 20 |

## 4 Table Build

`bedcol tables` is not part of CI, because the tables are committed. Pinned to 2 cores with two workers (`taskset -c 0,1 bedcol tables KIT -j 2`), the SKY130 build of 24 sweeps, their off-state sweeps, the mismatch table and the charts took 153 s, and the SG13G2 build of 9 sweeps took 27 s. The check of the tables against fresh runs (`make tables-check`) is part of CI.

## 5 Studies Outside CI

`make crossings JOBS=6` took 5 minutes on 6 cores (`taskset -c 2-7`) for its 28 cases, one run each, with the sizing of both configurations before them. It is not part of CI.
