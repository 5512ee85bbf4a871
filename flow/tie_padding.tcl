# ==============================================================================
# tie_padding.tcl : keep a site clear beside each tie cell
# ==============================================================================
# conb_1 abutting some cells breaks the kit's npc.2 rule, which the router does
# not check. The padding lives in the session, so each legalising step sources
# this file again.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
