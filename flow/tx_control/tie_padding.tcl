# Pad tie cells before legalisation

# A conb_1 that abuts some cells breaks the sky130 rule npc.2, so it keeps
# one free site on each side in every step that legalises.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
