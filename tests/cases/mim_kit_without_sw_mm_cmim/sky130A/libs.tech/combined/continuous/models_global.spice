* Global mismatch parameters with the MIM capacitor's sw_mm_cmim left out

.param
+ sw_mm_cvpp = 9.000e-03 ;  Vertical Plate capacitors
+ sw_mm_npn_bf = 5.000e-02 ;  NPN BF
