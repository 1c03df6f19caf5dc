* Tildo regulator core
.subckt tildo_core VIN VSS VOUT VREF_F X G2 IBIAS LDO_EN
xea VIN VSS VOUT VREF_F fb X G2 vg IBIAS LDO_EN tildo_ea
xpass VIN VSS vg VOUT fb tildo_pass
.ends tildo_core
