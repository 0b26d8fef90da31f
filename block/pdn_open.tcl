# ------------------------------------------------------------------------------
# pdn_open.tcl
# Lifts do not touch so supplies can connect
# ------------------------------------------------------------------------------

unset_dont_touch [get_cells -filter "ref_name =~ undel__*" *]
