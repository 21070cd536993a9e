# dco_logic constraints

# Clocks
# DIV16 is timed at 3.0 GHz / 16, the highest divided rate that the count range accepts
set ref_period 25.0
set div16_period [expr {16.0 / 3.0}]

create_clock -name REF -period $ref_period [get_ports REF]
create_clock -name DIV16 -period $div16_period [get_ports DIV16]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads
# Every FINE line and DITHER drive the A pin of a boundary sky130_fd_sc_hd__buf_1,
# whose largest capacitance is the rise value of 0.002258 pF in ff_n40C_1v95.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.00226 [get_ports {FINE[*] DITHER}]
# The other outputs go to nearby logic, so 5 fF stands for a few gate inputs and a short wire.
set_load 0.005 [get_ports {DELTA_N[*] GAIN_LOCK EST_ERROR DEV_CODE[*] DEV_VALID DEV_ERROR COUNT[*] OVERFLOW CNT_MASK}]

# Port delays
set ref_inputs [get_ports {RST_N START MASK_CYCLES[*] FINE_IN[*] FINE_FRAC[*] DITHER_EN DATA_EN TX_DATA
                           DEVIATION[*] MSB[*] LSB[*]}]
set ref_outputs [get_ports {FINE[*] DELTA_N[*] GAIN_LOCK EST_ERROR DEV_CODE[*] DEV_VALID DEV_ERROR CNT_MASK}]
set div16_outputs [get_ports {COUNT[*] OVERFLOW DITHER}]

set_input_delay -clock REF -max [expr {0.2 * $ref_period}] $ref_inputs
set_input_delay -clock REF -min 0.0 $ref_inputs
set_output_delay -clock REF -max [expr {0.2 * $ref_period}] $ref_outputs
set_output_delay -clock REF -min 0.0 $ref_outputs
set_output_delay -clock DIV16 -max [expr {0.2 * $div16_period}] $div16_outputs
set_output_delay -clock DIV16 -min 0.0 $div16_outputs

# Clock crossings
# CNT_MASK, the dither enable and the fraction request enter the DIV16 domain
# through two-stage synchronisers, and the counter clear and the reset reach the
# clear pins of release pairs. The held fraction is loaded only after its request
# has passed both stages, so one DIV16 period bounds it with margin. Each of these
# REF-to-DIV16 paths keeps one DIV16 period as its bound and has no hold check.
set ref_to_div16 [get_pins -hierarchical {*mask_meta*/D *dither_enable_meta*/D *request_meta*/D *dither_fraction*/D
                                         *release_meta*/RESET_B *release_sync*/RESET_B
                                         *dither_reset_meta*/RESET_B *dither_reset_n*/RESET_B}]
set_max_delay -ignore_clock_latency -from [get_clocks REF] -to $ref_to_div16 $div16_period
set_false_path -hold -from [get_clocks REF] -to $ref_to_div16

# The REF domain reads COUNT and OVERFLOW three REF cycles after the mask has
# closed and the counter has stopped, and takes the fraction acknowledgement
# through two stages. The bound keeps these paths inside one REF period.
set_max_delay -ignore_clock_latency -from [get_clocks DIV16] -to [get_clocks REF] $ref_period
set_false_path -hold -from [get_clocks DIV16] -to [get_clocks REF]
