# jewdac_ctrl: keep one free site on each side of the tie cell at every legalisation (ORFS hooks
# PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL and PRE_GLOBAL_ROUTE_TCL). sky130_fd_sc_hd__conb_1 beside some
# cells breaks the kit's npc.2 rule (nitride poly cut spacing); a filler in the gap does not.
# A padding given for a master stands beside the flow's global padding, which is zero here.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
