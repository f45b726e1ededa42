# faulty: the reset of row 1 takes the stand-in's gate 10 mV over its range
drive = "FD"
rows = [
  ["x8", 3.6, 3.54, "dark"],
  ["x8", 3.54, 3.54, "dark"],
]
