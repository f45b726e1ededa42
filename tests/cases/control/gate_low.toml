# faulty: the signal of row 2 takes the stand-in's gate 10 mV under its range
drive = "FD"
rows = [
  ["x1", 3.54, 3.54, "dark"],
  ["x1", 3.54, 2.07, "bright"],
]
