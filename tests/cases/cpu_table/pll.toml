[[bench]]
name = "pump"
deck = "benches/pump.sp"
minutes = 6

[[bench]]
name = "loop"
command = "python3 benches/loop.py"
minutes = 45

[[bench]]
name = "pfd"
deck = "benches/pfd.sp"

[[bench]]
name = "model"
command = "python3 benches/model.py"
minutes = 25
