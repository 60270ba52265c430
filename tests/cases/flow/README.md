# Cases of flow/flow_figures.py

Report excerpts written for the tests in tests/flow/test_flow_figures.py, shaped on
what the stock OpenROAD flow writes for ldo_seq: `reports/.../5_route_drc.rpt`,
`reports/.../6_finish.rpt`, `logs/.../5_2_route.json` and `logs/.../6_report.json`.

`base/` is a clean run's four files, with the path tables cut short. Every other
folder is that case's difference from base/: the files it replaces, an `absent`
file naming those it removes, and `expected`, the reader's exact output or `fail`.

| case | what it holds | expected |
|---|---|---|
| base | empty DRC report, metric 0; setup 77.6501 (metric) against 77.65 (path); hold 0.0984 (metric) against 0.10 (path); an unconstrained section to be ignored | 0, 77.6500, 0.0984 |
| worst_first | hold paths slow 0.12 then fast 0.31; setup paths slow 77.65 then fast 80.12 | 0, 77.6500, 0.1200 |
| worst_last | the same paths in the other order | 0, 77.6500, 0.1200 |
| violated | 3 DRC entries and metric 3; setup -1.23 VIOLATED (metric -1.2345); hold -0.05 VIOLATED (metric -0.0512) | 3, -1.2345, -0.0512 |
| no_finish_report, no_drc_report, no_route_metrics | a file missing | fail |
| garbled_slack | "0.1O slack (MET)" beside a good path that the metric agrees with | fail |
| garbled_drc | "violation type Short" beside a good entry that the metric counts | fail |
| drc_disagrees | 3 entries, metric 2 | fail |
| no_min_section | no hold section | fail |
| one_corner | timed at the slow corner only | fail |
| metrics_disagree | hold metric 0.25 against a 0.10 path | fail |
| no_hold_metric | no finish__timing__hold__ws | fail |
| met_negative | "-0.10 slack (MET)" | fail |
| unknown_corner | a path at corner tt | fail |
| no_paths | "No paths found." in the hold section | fail |
