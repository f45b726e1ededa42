# second check of the noise bench: dark rows at x8, with eight fill rows for the RC source to settle
drive = "FD"
rows = [
  ["x8", 3.54, 3.54, "fill"],
  ["x8", 3.54, 3.54, "fill"],
  ["x8", 3.54, 3.54, "fill"],
  ["x8", 3.54, 3.54, "fill"],
  ["x8", 3.54, 3.54, "fill"],
  ["x8", 3.54, 3.54, "fill"],
  ["x8", 3.54, 3.54, "fill"],
  ["x8", 3.54, 3.54, "fill"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
  ["x8", 3.54, 3.54, "noise"],
]
