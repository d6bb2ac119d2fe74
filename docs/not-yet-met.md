# Figures not yet met

One row per figure that a target of an issue asks for and the project does not reach yet.

| figure | target | measured | command |
|---|---|---|---|
| committed files a first `make` on a clean clone changes | 0 (issue 13: no wall times in committed files) | 2, wall-time fields only: `reports/topology.md` (bench/report.tcl session times), `reports/liberty.md` (char/report.tcl wall/CPU columns and totals) | `git clone -b infra <repo> c && cd c && make && git status --short` |
