* Analog front end

.include afe_core.sp
.include afe_switches.sp

.subckt afe VDDA VSSA VIN VCM VREFP VREFN VG V1 TSEL GSEL0 GSEL1 GSEL2 GSEL3 GSEL4 GSEL5 GSEL6 GSEL7 D1N D1P IB1
xsw VDDA VSSA VIN VCM VREFP VREFN LT DN TSEL GSEL0 GSEL1 GSEL2 GSEL3 GSEL4 GSEL5 GSEL6 GSEL7 D1N D1P
+ G0 G1 G2 G3 G4 G5 G6 G7 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 afe_switches
xcore VDDA VSSA LT VCM VG V1 DN IB1 G0 G1 G2 G3 G4 G5 G6 G7 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 afe_core
.ends afe
