* extracted DAC wiring for the model's parser
.subckt cdac TOPP TOPN VREF VSS
X0 TOPP bottom9_p cap_cmim l=3.41u w=3.41u
Cw0 VSS bottom9_p 1e-13
Cw1 bottom7_p bottom9_p 5e-14
Cw2 bottom9_p bottom7_p 2.5e-14
Cw3 TOPP bottom9_p 1e-14
Cw4 bottom0_n VDD 2e-15
Cw5 bottom0_n lsb_n 4e-15
Cw6 bottom9_n bottom0_p 3e-15
.ends cdac
.subckt decap VREF VSS
Cw0 bottom9_p VSS 1e-12
.ends decap
