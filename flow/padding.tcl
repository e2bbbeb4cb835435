# Tie cell padding

# Keep a site free each side of conb_1, because it breaks npc.2 beside some cells. The padding lives in the
# session only, so it is set again before every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
