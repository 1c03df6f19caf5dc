* Tildo macro
.subckt tildo VIN VSS VOUT VREF EN CLK READY
xseq VIN VSS CLK EN bias_en ldo_en bypass READY tildo_seq
xldo VIN VSS VOUT VREF bias_en ldo_en bypass tildo_ldo
.ends tildo
