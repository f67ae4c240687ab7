# DFE loop slowed by the doubled feedback wire

With twice 0.15 fF on the summer and DT feedback nets, the DT tap's step at the summer reached 98% of its value 2.8 ps later at ss_hot, 71.2 ps after the even clock edge against 68.5 ps, and the margin to the opposite slicer's edge less its set-up fell from 56.55 to 53.76 ps (dfe bench, records `dfe_ss_hot_before_wire1.txt` and `dfe_ss_hot_before_wire2.txt`, commit 130b493). Of the 2.8 ps, 1.2 ps was the slicer's rz into its heavier net, 1.1 ps the path from rz to `d` in `dfe_sel`, and the rest the step itself.

Three re-sizings were tried at ss_hot with the doubled loads, each in a dfe bench run.

| Change | To 98% (ps) | Margin 98% (ps) |
|---|---|---|
| None | 71.2 | 53.8 |
| Slicer rz pull-ups 4 to 5 fins | 71.0 | 54.0 |
| DT sign mux 8 to 12 fins | 72.4 | 52.6 |
| `dfe_sel` pull-ups 6 to 8 fins, pull-downs 4 to 5 | 67.1 | 58.0 |
| `dfe_sel` pull-ups 6 to 10 fins, pull-downs 4 to 5 | 65.7 | 59.4 |

A larger mux loads `d` with more drain than it saves on the steering gates. The 8 and 5 fin `dfe_sel` brought the 98% margin back but left the 90% margin 0.3 ps short at ss_hot and ss_cold, so the pull-ups went to 10 fins. The tap deck of the model and the summer bench drive `d` through stand-ins of the same sizes.
