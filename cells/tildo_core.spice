* Tildo regulator core
.subckt tildo_core VIN VSS VOUT VREF_F X G2 IBIAS LDO_EN BYPASS
xea VIN VSS VOUT VREF_F fb X G2 vg IBIAS quiet_bias LDO_EN BYPASS tildo_ea
xpass VIN VSS vg VOUT fb tildo_pass
.ends tildo_core
