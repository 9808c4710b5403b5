* charge-domain core

.include cap_array.sp
.include sample_switches.sp

.subckt core VIN VREF TOP REFP PH1 PH2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HYS VDD VSS

xarray TOP REFP BRAIL BOFF BHYS B0 B1 B2 B3 B4 B5 VSS cap_array
xswitches VIN VREF TOP REFP BRAIL BOFF BHYS B0 B1 B2 B3 B4 B5 PH1 PH2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HYS VDD VSS sample_switches

.ends core
