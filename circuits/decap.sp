* reference decoupling array
.subckt decap VREF VSS
xc01 VREF VSS cap_cmim w=24.5u l=24.5u $ 900 fF unit, ten give about 7.7 times the DAC side
xc02 VREF VSS cap_cmim w=24.5u l=24.5u
xc03 VREF VSS cap_cmim w=24.5u l=24.5u
xc04 VREF VSS cap_cmim w=24.5u l=24.5u
xc05 VREF VSS cap_cmim w=24.5u l=24.5u
xc06 VREF VSS cap_cmim w=24.5u l=24.5u
xc07 VREF VSS cap_cmim w=24.5u l=24.5u
xc08 VREF VSS cap_cmim w=24.5u l=24.5u
xc09 VREF VSS cap_cmim w=24.5u l=24.5u
xc10 VREF VSS cap_cmim w=24.5u l=24.5u
.ends decap
