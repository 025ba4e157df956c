# operating points off every grid line of the gm/ID tables, at swept finger widths and various finger counts;
# lengths and voltages in um and V, as magnitudes for both kinds

[[point]]
kind = "nmos"
corner = "tt"
l = 0.6
vgs = 0.5125
vds = 0.6375
vsb = 0.05
finger = 0.5
fingers = 3

[[point]]
kind = "pmos"
corner = "tt"
l = 0.45
vgs = 0.5625
vds = 0.4125
vsb = 0.15
finger = 1.0
fingers = 1

[[point]]
kind = "nmos"
corner = "ss_hot"
l = 1.2
vgs = 0.4375
vds = 0.3125
vsb = 0.25
finger = 2.0
fingers = 5

[[point]]
kind = "pmos"
corner = "ff_cold"
l = 0.35
vgs = 0.6125
vds = 0.8625
vsb = 0.05
finger = 4.0
fingers = 2

[[point]]
kind = "nmos"
corner = "ff_cold"
l = 0.27
vgs = 0.4625
vds = 0.2375
vsb = 0.35
finger = 1.0
fingers = 4

[[point]]
kind = "pmos"
corner = "ss_hot"
l = 2.5
vgs = 0.6875
vds = 0.5125
vsb = 0.45
finger = 0.5
fingers = 6

[[point]]
kind = "nmos"
corner = "sf"
l = 0.8
vgs = 0.5375
vds = 0.9125
vsb = 0.15
finger = 4.0
fingers = 1

[[point]]
kind = "pmos"
corner = "fs"
l = 0.33
vgs = 0.7625
vds = 0.3375
vsb = 0.25
finger = 2.0
fingers = 3
