# ==============================================================================
# tie_padding.tcl   Free site either side of every tie cell
# ==============================================================================

# conb_1 beside some sky130hd cells breaks the kit's npc.2 rule, which the
# flow's own DRC deck does not check. This runs before every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
