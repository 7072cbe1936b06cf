# Test configuration of tests/test_datasheet*.py: the project's own rows.
[[spec]]
name   = "phase_match"
figure = "clkgen.phase_diff_ns"
about  = "ph1 and ph2 lengths differ"

[[spec]]
name    = "offset_duty"
figure  = "chop.offset_uv"
about   = "Input offset at the duty limit"
samples = 10
