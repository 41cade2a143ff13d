* ea_core, extracted by Magic
.subckt ea_core vin gnd
.ends ea_core
