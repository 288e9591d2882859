# CI Budget

CI must end within 60 minutes on a machine with 2 cores. The figures below were measured on this project's machine (8 cores, Debian 13) with every step pinned to 2 cores by `taskset`, in fresh clones with an empty HOME, on 2026-12-23. They cover the SKY130 slice with its step bench, its kept crossing rows and its mismatch rows, and the SG13G2 configuration, which has nothing built yet.

## 1 CI Steps

Table 1 gives the wall time of each step. The whole run is `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`. `make` and `make test` were timed apart in a second clone with `taskset -c 2,3`, and the sign-off time is read from the checks of the whole run.

| Step | Command | Wall time |
|------|---------|-----------|
| Python environment and default build | `make` | 17 s |
| Unit tests (117 cases) | `make test` | 22 s |
| Sign-off, both kits side by side | `make signoff` | about 140 s, of which the spec check took 135 s |
| Whole run, system packages included | `.ci/run` | 175 s |

The budget of the architecture (Section 7) allows 5 minutes for installation and tests, 5 for the build and 45 for sign-off, so the present run uses about 5 % of the hour.

## 2 Sign-off Checks

Table 2 gives the time of each check in the SKY130 run of the whole CI run above, as signoff printed it. The SG13G2 run took under 2 s, because every check stops on a missing file.

| Check | Items | Wall time |
|-------|-------|-----------|
| drc (KLayout deck and Magic full rules) on col_slice | 1 built, 3 arrays missing | 5 s |
| lvs on col_slice | 1 built, 3 arrays missing | 1 s |
| pex on col_slice | 1 built, 3 arrays missing | 1 s |
| spec, 30 runs of the step bench on the extracted slice | see Table 3 | 135 s |
| faults | 4 entries, no patch yet | 1 s |

## 3 Bench Runs

Table 3 gives the step bench runs of the same sign-off and their wall times, single-threaded, from the times at which signoff wrote each run's deck and its post script's log. Each run holds a photocurrent trim of two or three 5 us transients, a final 17 us transient and a 1 kHz small-signal point.

| Runs | Count | Wall time per run |
|------|-------|-------------------|
| tt, ss_hot, ff_cold | 3 | 9 to 11 s |
| kept crossings: ss_hot at -40, -20 and 0 C, tt at -40 C and 1.08 V, ff_cold at 85 C and 1.08 V | 5 | 8 s |
| kept crossings: ss_hot at 85 and -40 C with the pixel supply at 1.62 V | 2 | 8 s |
| mismatch samples at tt | 20 | 8 to 10 s |

The 30 runs took 259 s of CPU time, 135 s of wall time on 2 cores.

## 4 Studies Outside CI

`make crossings JOBS=2` took 139 s on 2 cores (`taskset -c 2,3`, in a fresh clone) for its 28 cases, one run each. It is not part of CI.
