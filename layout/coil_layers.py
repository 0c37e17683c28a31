# Coil layers and ring

# GDS layers of the spiral, its pins and its marker
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)

# The substrate tie of the drawn coil and the ground ring of its EM run share this
# footprint, so that the simulated ground is the drawn one.
RING_GAP = 25.0
RING_WIDTH = 15.0
SLIT = 10.0
