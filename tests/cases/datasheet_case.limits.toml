# Test configuration of tests/test_datasheet*.py: rows of the specification.
[[spec]]
name   = "gain"
figure = "chop.gain"
about  = "Differential gain"

[[spec]]
name    = "offset_mismatch"
figure  = "chop.offset_uv"
about   = "Input offset while chopping, mismatch"
samples = 10

[[spec]]
name   = "logic_bench"
figure = "logic.failures"
about  = "Sequencer testbench errors"

[[spec]]
name   = "unmeasured"
figure = "model.agreement_pct"
about  = "A row not measured"

[[spec]]
name    = "drift"
figure  = "drift.drift_uv_per_c"
about   = "Offset drift"
samples = 10
stretch = true
