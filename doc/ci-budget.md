# CI Budget

CI must end within 60 minutes on a machine with 2 cores. The figures below were measured on this project's machine (8 cores, Debian 13) with every step pinned to 2 cores by `taskset -c 0,1`, in a fresh clone with an empty HOME, on 2026-12-23. They cover the SKY130 slice with its step bench and the SG13G2 configuration, which has nothing built yet.

## 1 CI Steps

Table 1 gives the wall time of each step of `.ci/run`.

| Step | Command | Wall time |
|------|---------|-----------|
| System packages | `apt-get update` and `apt-get install` (all present already) | 2 s |
| Python environment and default build | `make` | 17 s |
| Unit tests (54 cases) | `make test` | 5 s |
| Sign-off, both kits side by side | `make signoff` | 16 s |
| Whole run | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` | 37 s |

The budget of the architecture (Section 7) allows 5 minutes for installation and tests, 5 for the build and 45 for sign-off, so the present run uses about 1 % of the hour.

## 2 Sign-off Checks

Table 2 gives the time of each check in the SKY130 run of `make signoff` above, as signoff printed it. The SG13G2 run took under 1 s, because every check stops on a missing file.

| Check | Items | Wall time |
|-------|-------|-----------|
| lock | 3 | 0 s |
| drc (KLayout deck and Magic full rules) on col_slice | 1 built, 3 arrays missing | 5 s |
| lvs on col_slice | 1 built, 3 arrays missing | 1 s |
| pex on col_slice | 1 built, 3 arrays missing | 1 s |
| spec, step bench at tt, ss_hot and ff_cold on the extracted slice | 3 runs | 14 s |
| faults | 4 entries, no patch yet | 1 s |

## 3 Benches

Table 3 gives the wall time of one step bench run, single-threaded, from the run folders of the same sign-off. Each run holds a photocurrent trim of two or three 5 us transients and a final 17 us transient.

| Bench | Corner | Wall time |
|-------|--------|-----------|
| step | tt | 11 s |
| step | ss_hot | 8 s |
| step | ff_cold | 5 s |
