# ------------------------------------------------------------------------------------------------
# constraint.sdc: the shift register's clock and ports
# ------------------------------------------------------------------------------------------------
# The clock is ideal: the library has no clock buffer yet, so no clock tree is built.
set clock_period 5.0
create_clock -name clock -period $clock_period [get_ports CLK]

# ports
set_input_delay  0 -clock clock [get_ports {EN_A EN_B SI}]
set_output_delay 0 -clock clock [get_ports {Q[*]}]
