.param
+ sw_mm_cvpp = 9.000e-03 ;  Vertical Plate capacitors
