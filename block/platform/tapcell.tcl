# ------------------------------------------------------------------------------------------------
# tapcell.tcl: no tap cells on the ebret template
# ------------------------------------------------------------------------------------------------
# Every ebret cell ties its own NWell and substrate through its rings, so no tap cell is placed.
cut_rows
