kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 0

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 70

[[spec]]
name = "coverage_all_on"
figure = "cover_on.f_ghz"
max = 2.35
unit = "GHz"
about = "all caps on"
at = { temp = [0, 70] }

[[spec]]
name = "track_dnl_low"
figure = "fine_dnl.rollover_min_lsb"
min = 0.5
unit = "LSB"
about = "smallest rollover step"
samples = 3
corners = ["typ", "slow", "fast"]

[[spec]]
name = "power"
figure = "lo.power_mw"
max = 4.6
unit = "mW"
about = "supply power"
corners = ["typ"]
reason = "power is specified at the typical corner"

[[spec]]
name = "buffer_stability"
figure = "buffer_loop.phase_margin_deg"
min = 45
unit = "deg"
about = "buffer phase margin"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "logic bench failures"
corners = ["typ"]
reason = "a logic simulation has no process corner"
