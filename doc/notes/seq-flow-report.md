# witra_seq: flow report without the flow's variables

The first run of `make seq-flow` routed the sequencer, but the report step stopped at once. The stock flow writes its variable file (objects/.../vars.sh) only for its own `vars` target, not during `finish`, so openroad started without SCRIPTS_DIR, RESULTS_DIR or the corner lists.

flow/run.sh now runs flow/report.tcl through the flow's own `run` target, which passes every variable of flow/config.mk. That target pipes openroad through tee and so loses its exit status. report.tcl therefore prints its figures only after every check has passed, and run.sh fails unless all three lines (route_violations, setup_slack_ns, hold_slack_ns) are in the log.
