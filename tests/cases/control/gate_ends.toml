# the stand-in's gate at both ends of its range, as reset and as signal
drive = "FD"
rows = [
  ["x1", 3.59, 2.08, "bright"],
  ["x1", 2.08, 3.59, "dark"],
]
