# Test configuration of tests/test_results_table.py: three rows and their titles.
[[spec]]
name  = "gain"
about = "Differential gain"

[[spec]]
name  = "logic_bench"
about = "Sequencer testbench errors"

[[spec]]
name  = "unmeasured"
about = "A row not measured"
