* Tildo analog blocks
.subckt tildo_ldo VIN VSS VOUT VREF BIAS_EN LDO_EN BYPASS
xfilter VIN VSS VREF vref_f BYPASS tildo_filter
xbias VIN VSS BIAS_EN ibias tildo_bias
xcore VIN VSS VOUT vref_f x x ibias LDO_EN BYPASS tildo_core
xdischarge VIN VSS VOUT LDO_EN tildo_discharge
.ends tildo_ldo
