# Test cases

| Files | What they are |
|---|---|
| ctrl_modes_tb.sv | testbench of the logic's mode changes |
| flow_*.rpt, flow_route.log, flow_report.json | excerpts of the OpenROAD flow's reports on ctrl, with a DRC report of two violations typed in the router's format |
| kv_*.csv | count-mode captures of CKS and DATA, written by `kv_captures.py` in this folder (run `python3 tests/cases/kv_captures.py` to write them again) |
