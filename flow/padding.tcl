# Tie cell padding
# Keep a site free on each side of conb_1 at every legalisation, because conb_1 beside some cells
# breaks the kit's rule npc.2.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
