# A tie cell (conb_1) abutting some cells breaks the kit's npc.2 rule: one site of padding on
# each side, set before each detailed placement (PRE_DETAIL_PLACE, PRE_CTS, PRE_GLOBAL_ROUTE).
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
