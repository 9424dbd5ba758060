# Taps in every row at most 14 um apart, so every diffusion lies within 7 um of one.
tapcell -distance 7 -tapcell_master "$::env(TAP_CELL_NAME)"
