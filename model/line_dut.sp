* Model: the line model with the parameters fitted at this corner, under the same line load
.include header.spice
.include benches/loads.sp
.include fitted.sp

Nline lvf in line 0 nb_line_fitted
Xload line 0 line_load
