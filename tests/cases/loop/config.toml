# Rows of the loop table in tests/test_datasheet.py, with the titles of table.md
[[spec]]
name  = "rrl_fast"
about = "Fast-gear fraction"

[[spec]]
name  = "rrl_slow"
about = "Slow-gear fraction"

[[spec]]
name  = "rrl_fast_updates"
about = "Updates in the fast gear"

[[spec]]
name  = "ripple_settle"
about = "E0 to the ripple within 50 uV"

[[spec]]
name  = "step_ripple"
about = "Ripple after a 20 mV step"

[[spec]]
name  = "ripple_hold"
about = "Drift of the hold in power-down"

[[spec]]
name  = "ripple"
about = "Ripple, loop settled"

[[spec]]
name  = "wake"
about = "Wake, nominal part"

[[spec]]
name  = "wake_aligned"
about = "Wake on aligned windows"

[[spec]]
name  = "wake_mismatch"
about = "Wake on trailing windows"

[[spec]]
name  = "gain"
about = "Differential gain"
