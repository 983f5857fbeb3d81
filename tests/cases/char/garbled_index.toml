# ------------------------------------------------------------------------------------------------
# garbled_index.toml: a slew index out of order (test case)
# ------------------------------------------------------------------------------------------------
# Slews are 20% to 80% times of a straight ramp, as the kit's own Liberty measures them. The
# indices take six of the kit's slews and four of its loads, so that the two libraries can be read
# side by side without interpolation, and fill in the small loads that an X1 cell drives in a block.

# ------------------------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------------------------
[tables]
slew_ns            = [0.04, 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263]
load_pf            = [0.001, 0.0025, 0.005, 0.0105, 0.0234, 0.039, 0.0648]
constraint_slew_ns = [0.0186, 0.174, 0.6408]
# the entry each Verilog specify delay takes: slew index and load index (the middle point), and
# the constraint entry (both slews at the middle index)
specify_entry      = [3, 3]
constraint_entry   = [1, 1]

[thresholds]
input_pct      = 50
output_pct     = 50
slew_lower_pct = 20
slew_upper_pct = 80

# ------------------------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------------------------
# function and three_state in Liberty syntax; pairs switch together (a complementary clock); a
# flop names its clock, data and output pins. Fill cells carry area only.
[cell.INV_X1]
function = "!A"

[cell.CE2_X1]
function    = "!A"
three_state = "(A&!B)|(!A&B)"

[cell.CECG2_X1]
function    = "!A"
three_state = "!CK|CKN|(A&!B)|(!A&B)"
pairs       = [["CK", "CKN"]]

[cell.HLRFF_X1]
flop = {clock = "CLK", data = "D", output = "Q"}

[cell.FILL_X1]
fill = true

[cell.FILL_X2]
fill = true

[cell.FILL_X4]
fill = true
