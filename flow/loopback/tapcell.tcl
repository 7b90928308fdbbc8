# end caps and taps from our own cell

# The platform's tap script only cuts rows, because the kit has no tap cell.
# epb_tap_1 serves as both, so every row ends in it.
# Taps stand 120 um apart in a row, so that the 90 um of epb_bias_1 fits
# between two. Every cell carries its own ties, so LU.b needs no closer taps.
tapcell -distance 60 -tapcell_master epb_tap_1 -endcap_master epb_tap_1
