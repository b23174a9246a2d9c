include = "tests/cases/datasheet.limits.toml"

[[cell]]
name = "fine_array"
layout = "build/gds/fine_array.gds"
parasitics = "c"

[[bench]]
name = "cover_on"
deck = "benches/cover_on.sp"

[[bench]]
name = "fine_dnl"
deck = "benches/fine_dnl.sp"

[[bench]]
name = "lo"
deck = "benches/lo.sp"

[[bench]]
name = "buffer_loop"
deck = "benches/buffer_loop.sp"

[[bench]]
name = "logic"
command = "make -s logic"

[[bench]]
name = "model_sweep"
command = "python3 tools/model.py sweep"

[[spec]]
name = "model_track_step"
figure = "model_sweep.track_step_khz"
max = 90
unit = "kHz"
about = "model track step"
corners = ["typ"]
reason = "the model's sweep is a typical-corner record"
