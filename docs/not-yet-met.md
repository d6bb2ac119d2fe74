# Figures not yet met

One row per figure that a target of an issue asks for and the project does not reach yet.

| figure | target | measured | command |
|---|---|---|---|
| committed files a first `make` on a clean clone changes | 0 (issue 13: no wall times in committed files) | 2, wall-time fields only: `reports/topology.md` (bench/report.tcl session times), `reports/liberty.md` (char/report.tcl wall/CPU columns and totals) | `git clone -b infra <repo> c && cd c && make && git status --short` |
| `make test` on a clean clone, two cores (`taskset -c 0,1 bash .ci/run`) | under 60 min | not measured to the end: build stages 40 min, checks unfinished after 49 more min on cores shared with other sessions (load 15-20 on 8 cores); run stopped | `git clone -b infra <repo> c && cd c && time taskset -c 0,1 bash .ci/run` |
