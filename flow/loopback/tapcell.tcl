# end caps and taps from our own cell

# The platform's tap script only cuts rows, because the kit has no tap cell.
# epb_tap_1 serves as both, so every row ends in it.
tapcell -distance 20 -tapcell_master epb_tap_1 -endcap_master epb_tap_1
