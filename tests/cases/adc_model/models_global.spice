* mismatch coefficients, trimmed to the one that the converter model reads
.param
+ sw_mm_cvpp = 9.000e-03 ;  Vertical Plate capacitors
+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor Ca CBCM data
