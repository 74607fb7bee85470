# Sequencer flow slack at each corner

The first run of the sequencer through the stock flow stopped in its final report, in the step
that writes the worst slack of each library corner. The flow's own reports give the worst setup
and hold slack over both corners together, and the timer in this OpenROAD keeps its corners as
scenes. report_worst_slack takes no corner, and sta::worst_slack_corner does not exist.

`flow/corner_slack.tcl` runs after the flow's final report (POST_FINAL_REPORT_TCL) on the routed
and extracted design, and writes the setup (max) and hold (min) slack of each corner with
sta::worst_slack_scene to `6_corner_slack.rpt`. `flow/run.py` fails when a corner or a check is
missing there.

Note that the detailed router leaves its violation report and the antenna report empty when the
design is clean. The script takes both counts from the route step's metrics (`5_2_route.json`)
and fails unless the router's report holds as many violations as its metric.
