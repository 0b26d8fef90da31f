# ------------------------------------------------------------------------------
# final_no_components.def
# Routed block with no COMPONENTS section
# ------------------------------------------------------------------------------
VERSION 5.8 ;
DESIGN undel_block ;
END DESIGN
