# Tie cell padding

# Keep one site free on each side of conb_1 before the stage legalises.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
