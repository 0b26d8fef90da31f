# ------------------------------------------------------------------------------
# stand_in.toml
# Stand-in corners of the period bench tests
# ------------------------------------------------------------------------------

# Only the corner names and their Liberty files are read by the bench

[[corner]]
name = "tt"
lib  = ["tests/cases/period/undel__div2_1_tt.lib"]

[[corner]]
name = "tt_half"
lib  = ["tests/cases/period/undel__div2_1_tt_half.lib"]

[[corner]]
name = "no_period"
lib  = ["tests/cases/period/undel__div2_1_no_period.lib"]

[[corner]]
name = "old_form"
lib  = ["tests/cases/period/undel__div2_1_old_form.lib"]

[[corner]]
name = "garbled"
lib  = ["tests/cases/period/undel__div2_1_garbled.lib"]

[[corner]]
name = "missing"
lib  = ["tests/cases/period/undel__div2_1_missing.lib"]

[[corner]]
name = "twice"
lib  = ["tests/cases/period/undel__div2_1_tt.lib", "tests/cases/period/undel__div2_1_tt_half.lib"]

[[corner]]
name = "no_lib"
