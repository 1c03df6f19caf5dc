* Tildo analog cells and their levels
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/tildo_ea.spice
.include ../../cells/tildo_pass.spice
.include ../../cells/tildo_filter.spice
.include ../../cells/tildo_bias.spice
.include ../../cells/tildo_discharge.spice
.include ../../cells/tildo_core.spice
.include ../../cells/tildo_ldo.spice
