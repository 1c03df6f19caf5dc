* Quiet-mode controls
.subckt quiet_controls DRIVE VSS BIAS_EN LDO_EN BYPASS
* enables high and bypass open, each through a kit buffer
xbias_buffer DRIVE VSS VSS DRIVE DRIVE BIAS_EN sky130_fd_sc_hd__buf_2
xldo_buffer DRIVE VSS VSS DRIVE DRIVE LDO_EN sky130_fd_sc_hd__buf_2
xbypass_buffer VSS VSS VSS DRIVE DRIVE BYPASS sky130_fd_sc_hd__buf_2
.ends quiet_controls
