# Two devices on one drain net, run from this folder
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["pair"]
layout = "build/gds/pair.gds"
schematic = "pair.sp"
