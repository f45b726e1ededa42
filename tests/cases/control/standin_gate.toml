# the gate of the pixel stand-in driven, with the reset window 100 ns longer
drive = "FD"
widen_ns = 100
rows = [
  ["x8", 3.3, 3.3, "dark"],
  ["x8", 3.3, 3.1, "bright"],
  ["x8", 3.3, 3.3, "dark"],
]
