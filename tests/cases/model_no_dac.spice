* a netlist without the DAC
.subckt decap VREF VSS
Cw0 VREF VSS 1e-12
.ends decap
